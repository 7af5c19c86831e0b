.subckt lg_bias avdd vss iref vbn vbp

* REFERENCE DIODE
* 100 nA in at about 0.45 V (tt), long for mirror matching
Xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 100 nA at about 0.45 V, long for mirror matching

* PFET REFERENCE
Xmn1 vbp iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; copy of the 100 nA
* 100 nA in 64 fingers of w=2 l=16; every vbp mirror uses the same finger, so ratios are finger counts
Xmp0 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=128 l=16 nf=64 as=19.14 ad=18.56 ps=151.14 pd=146.56 ; 64 fingers of the w=2 l=16 unit, 1.56 nA each

* VBN FILTER
* keeps pin noise and coupling off the nfet mirrors, about 80 kHz corner
XRf iref vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=350
XCf vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOAD ESTIMATES
Cw1 iref vss 5f
Cw2 vbp avdd 5f
.ends
