.subckt lg_bias avdd vss iref vbn vbp

* REFERENCE DIODE
* 100 nA in at about 0.45 V (tt), long for mirror matching
Xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 100 nA at about 0.45 V, long for mirror matching

* PFET REFERENCE
* 400 nA, four times the reference, because vbp carries the gates of the fixed bleeds, the replica
* feed, the sink bias and the trim DAC (about 45,000 um^2), and this current alone pulls them down
* at power-up; with 200 nA the start-up took 531 us at ss, 0.88 V, 0 C
Xmn1 vbp iref vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 as=3.48 ad=2.32 ps=25.74 pd=17.16 ; four copies of the 100 nA
* every vbp mirror uses the same w=2 l=16 finger, so ratios are finger counts
Xmp0 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=512 l=16 nf=256 as=74.82 ad=74.24 ps=590.82 pd=586.24 ; 256 fingers of the w=2 l=16 unit, 1.56 nA each

* VBN FILTER
* keeps pin noise and coupling off the nfet mirrors, about 80 kHz corner
XRf iref vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=350
XCf vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOAD ESTIMATES
Cw1 iref vss 5f
Cw2 vbp avdd 5f
.ends
