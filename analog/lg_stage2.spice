.subckt lg_stage2 avdd vss o1p o1n vbsink eq outp outn

* COMMON SOURCE
* in the o1 n-wells with bulk on the gate, 4 uA a side. L=5 keeps about 62 dB of open-loop gain at
* ff_hot with the least gate capacitance on o1. Drains are the outer strips, so the source junction
* that the load VSG forward-biases is the 150 shared inner strips only.
Xm6p outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=300 l=5 nf=300 as=43.5 ad=43.79 ps=387 pd=389.58 ; 300 fingers of w=1, W/L 60
Xm6n outn o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=300 l=5 nf=300 as=43.5 ad=43.79 ps=387 pd=389.58 ; 300 fingers of w=1, W/L 60

* SINKS
* 20x the fixed bias diode in lg_cmfb; standard VT at L=8 has twice the Early voltage of lvt, and
* a longer sink gains nothing (gds near 0.1 uS a uA at L=8 and L=16)
Xm7p outp vbsink vss vss sky130_fd_pr__nfet_01v8 w=576 l=8 nf=40 as=87.7 ad=83.52 ps=616.98 pd=587.6 ; 40 fingers, 4 uA at VGS near 0.47 V
Xm7n outn vbsink vss vss sky130_fd_pr__nfet_01v8 w=576 l=8 nf=40 as=87.7 ad=83.52 ps=616.98 pd=587.6 ; 40 fingers, 4 uA at VGS near 0.47 V

* MILLER COMPENSATION
* 1.1 pF for a unity gain near 380 kHz; 40 kOhm, above 1/gm6 (12 kOhm), puts the zero in the left
* half plane
XRzp o1p nzp vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4
XCcp nzp outp sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
XRzn o1n nzn vss sky130_fd_pr__res_xhigh_po_0p35 l=5.4
XCcn nzn outn sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4

* EQUALISER
Xmeq outp eq outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; DVDD gate, discharges 10 pF in a few us
.ends
