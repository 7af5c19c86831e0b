.subckt lg_cmfb avdd vss vbn vbp outp outn vcm vcmfb vbsink

* DIFFERENTIAL-DIFFERENCE PAIRS
* bulk-driven, gates on AVDD; the outp and outn devices feed the sense diode, their vcm partners a matched
* diode, so both halves of each pair see the same VDS and the pair splits evenly at balance
Xmc1 vcmfb avdd ta outp sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; W/L 1, so ta sits low enough to leave the pair 0.08 V of VDS at ss and 0 C
Xmc2 ny avdd ta vcm sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches Xmc1
Xmc3 vcmfb avdd tb outn sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches Xmc1
Xmc4 ny avdd tb vcm sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches Xmc1
Xmta ta vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; two reference fingers, 0.2 uA
Xmtb tb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; two reference fingers, 0.2 uA

* SENSE DIODE
* The bleeds of lg_input mirror this diode into o1p and o1n, so the loop corrects the output common
* mode at o1, where the input current enters, and the stage-2 current stays set by the sinks.
* Bulk on gate for VSG near 0.2 V, which leaves the sense devices 0.13 V of VDS under gates on AVDD.
* Its gate sits behind XRg, so the diode looks inductive near the loop crossover and gives the loop
* its phase lead there.
Xmx vcmfb ngx avdd ngx sky130_fd_pr__pfet_01v8_lvt w=384 l=8 nf=96 as=55.68 ad=56.84 ps=411.84 pd=420.42 ; 0.3 uA, 1.5 times the conductance of 64 fingers, which lowers the loop crossover
XRg vcmfb ngx vss sky130_fd_pr__res_xhigh_po_0p35 l=108 ; 0.8 MOhm: with the 64-finger bleeds 66 deg or more at the corners, against 46.5 deg at 0.25 MOhm
* The poly body allows a false operating point hundreds of volts away at a node with gates only, and
* ngx found one in cmsweep at tt, 0.88 V, 0 C. Xmz holds ngx within a threshold above vcmfb and is
* off in operation.
Xmz ngx ngx vcmfb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; smallest square lvt, leaks pA at zero VGS
Xmy ny ny avdd ny sky130_fd_pr__pfet_01v8_lvt w=384 l=8 nf=96 as=55.68 ad=56.84 ps=411.84 pd=420.42 ; matches Xmx

* INTEGRATOR
* Xmo adds current to the sense diode and Xmp the same to Xmy, so the two diodes differ only by the
* pairs' imbalance. Xmq and Xmm compare them (Xmm through the nfet mirror Xmk, Xml), and XCi1 and
* XCi2 integrate the difference, so at DC the pairs balance whatever bleed current lg_input needs.
Xmq vint ngx avdd ngx sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 as=9.28 ad=10.44 ps=68.64 pd=77.22 ; 16 of 96 fingers, 50 nA, so vint slews at 6 mV/us
Xmm nk ny avdd ny sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=16 as=9.28 ad=10.44 ps=68.64 pd=77.22 ; matches Xmq
Xmk nk nk nkr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; half the W/L of Xmo at half its current, so nk sits at vint
XRk nkr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=271 ; 2 MOhm, 0.1 V as under Xmo
Xml vint nk nlr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; matches Xmk
XRl nlr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=271 ; matches XRk
* The halves to AVDD and to ground start vint near AVDD/2 at power-up, close to where it settles.
XCi1 vint vss sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; 4 pF, 8 pF with XCi2 put the integrator near 5 kHz, a seventh of the loop crossover
XCi2 vint avdd sky130_fd_pr__cap_mim_m3_1 w=44.5 l=44.5 ; matches XCi1

* INTEGRATOR OUTPUT
* XRo and XRp degenerate the outputs by 0.1 V, which cuts their transconductance, and with it the
* capacitance that the integrator needs, to a quarter.
Xmo vcmfb vint nor vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; tail finger, 0.1 uA into the sense diode
XRo nor vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135.5 ; 1 MOhm
Xmp ny vint npr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; matches Xmo
XRp npr vss vss sky130_fd_pr__res_xhigh_po_0p35 l=135.5 ; matches XRo

* SINK BIAS
* fixed, so the stage-2 current is 25x the 0.2 uA of msb at every corner
Xmsb vbsink vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=256 l=16 nf=128 as=37.7 ad=37.12 ps=297.7 pd=293.12 ; 128 bias fingers, 0.2 uA
Xmcd vbsink vbsink vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=8 nf=2 as=8.352 ad=4.176 ps=58.76 pd=29.38 ; two fingers of the stage-2 sink
.ends
