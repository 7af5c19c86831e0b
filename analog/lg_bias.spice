.subckt lg_bias avdd vss iref vbn vbp

* REFERENCE DIODE
* 100 nA in at about 0.45 V (tt), long for mirror matching
Xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 100 nA at about 0.45 V, long for mirror matching

* PFET REFERENCE
* 200 nA, twice the reference, because vbp carries the gates of the trim DAC (27,650 um^2) and
* this current alone charges them at power-up
Xmn1 vbp iref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 ; two copies of the 100 nA
* every vbp mirror uses the same w=2 l=16 finger, so ratios are finger counts
Xmp0 vbp vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=256 l=16 nf=128 as=37.7 ad=37.12 ps=297.7 pd=293.12 ; 128 fingers of the w=2 l=16 unit, 1.56 nA each

* VBN FILTER
* keeps pin noise and coupling off the nfet mirrors, about 80 kHz corner
XRf iref vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=350
XCf vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* WIRE LOAD ESTIMATES
Cw1 iref vss 5f
Cw2 vbp avdd 5f
.ends
