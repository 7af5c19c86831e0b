.subckt lg_feedback inp inn outp outn vinp vinn vcm fb_en tie_en vss

* INPUT RESISTORS, 4 UNITS A SIDE
* Every resistor is built from one 500 kOhm unit (w=0.69, l=158.5 gives 500.0 kOhm
* at tt with both heads), so the gain of 4 is a count of units. The w=0.35 unit of the same
* value had 4.6 times less area, and its mismatch alone moved the gain by up to 0.6 %.
xrinp1 inp rinp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinp2 rinp_1 rinp_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinp3 rinp_2 rinp_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinp4 rinp_3 sump vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinn1 inn rinn_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinn2 rinn_1 rinn_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinn3 rinn_2 rinn_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrinn4 rinn_3 sumn vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit

* FEEDBACK RESISTORS, 16 UNITS A SIDE
xrfp1 outn rfp_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp2 rfp_1 rfp_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp3 rfp_2 rfp_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp4 rfp_3 rfp_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp5 rfp_4 rfp_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp6 rfp_5 rfp_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp7 rfp_6 rfp_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp8 rfp_7 rfp_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp9 rfp_8 rfp_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp10 rfp_9 rfp_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp11 rfp_10 rfp_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp12 rfp_11 rfp_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp13 rfp_12 rfp_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp14 rfp_13 rfp_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp15 rfp_14 rfp_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfp16 rfp_15 sump vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn1 outp rfn_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn2 rfn_1 rfn_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn3 rfn_2 rfn_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn4 rfn_3 rfn_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn5 rfn_4 rfn_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn6 rfn_5 rfn_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn7 rfn_6 rfn_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn8 rfn_7 rfn_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn9 rfn_8 rfn_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn10 rfn_9 rfn_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn11 rfn_10 rfn_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn12 rfn_11 rfn_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn13 rfn_12 rfn_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn14 rfn_13 rfn_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn15 rfn_14 rfn_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit
xrfn16 rfn_15 sumn vss sky130_fd_pr__res_xhigh_po_0p69 l=158.5 ; 500k unit

* FEEDBACK CAPACITORS
xcfp outn sump sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 ; 0.55 pF, Rf Cf pole at 36 kHz (28 kHz with the passives high); 0.46 pF left 57 deg of loop margin at ss, 0 C, passives low
xcfn outp sumn sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5 ; 0.55 pF, Rf Cf pole at 36 kHz (28 kHz with the passives high); 0.46 pF left 57 deg of loop margin at ss, 0 C, passives low

* FEEDBACK SWITCHES
xswp sump fb_en vinp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, no signal current, 18 kOhm at ss_cold
xswn sumn fb_en vinn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, no signal current, 18 kOhm at ss_cold

* TIE SWITCHES
xtiep vinp tie_en vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, only holds the OTA inputs
xtien vinn tie_en vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; minimum, only holds the OTA inputs

* WIRE ESTIMATES
cw_sump sump vss 5f ; wire estimate, stub between resistor array and switch
cw_sumn sumn vss 5f ; wire estimate, stub between resistor array and switch
cw_vinp vinp vss 10f ; wire estimate, route to the core input
cw_vinn vinn vss 10f ; wire estimate, route to the core input
cw_outp outp vss 10f ; wire estimate, route from the output to the array
cw_outn outn vss 10f ; wire estimate, route from the output to the array
cw_fb_en fb_en vss 5f ; wire estimate, gate line
cw_tie_en tie_en vss 5f ; wire estimate, gate line
.ends
