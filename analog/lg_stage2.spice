.subckt lg_stage2 avdd vss o1p o1n vbsink eq outp outn

* COMMON SOURCE
* in the o1 n-wells with bulk on the gate, 5 uA a side. L=4 and 5 uA put the second pole where the
* extracted core keeps 300 kHz of unity gain and 60 deg at ff_hot, at the cost of about 1 dB of
* open-loop gain against L=5. Drains are the outer strips, so the source junction that the load VSG
* forward-biases is the 150 shared inner strips only.
Xm6p outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=300 l=4 nf=300 as=43.5 ad=43.79 ps=387 pd=389.58 ; 300 fingers of w=1, W/L 75, 300x the load diode
Xm6n outn o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=300 l=4 nf=300 as=43.5 ad=43.79 ps=387 pd=389.58 ; 300 fingers of w=1, W/L 75, 300x the load diode

* SINKS
* 25x the fixed bias diode in lg_cmfb; standard VT at L=8 has twice the Early voltage of lvt, and
* a longer sink gains nothing (gds near 0.1 uS a uA at L=8 and L=16)
Xm7p outp vbsink vss vss sky130_fd_pr__nfet_01v8 w=720 l=8 nf=50 as=108.58 ad=104.4 ps=763.88 pd=734.5 ; 50 fingers, 5 uA at VGS near 0.47 V
Xm7n outn vbsink vss vss sky130_fd_pr__nfet_01v8 w=720 l=8 nf=50 as=108.58 ad=104.4 ps=763.88 pd=734.5 ; 50 fingers, 5 uA at VGS near 0.47 V

* MILLER COMPENSATION
* 1.1 pF for a unity gain near 370 kHz at tt; 80 kOhm, far above 1/gm6 (about 10 kOhm), puts the
* zero in the left half plane near 2 MHz, where it gives back phase at the second pole
XRzp o1p nzp vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
XCcp nzp outp sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4
XRzn o1n nzn vss sky130_fd_pr__res_xhigh_po_0p35 l=10.8
XCcn nzn outn sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4

* EQUALISER
Xmeq outp eq outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; DVDD gate, discharges 10 pF in a few us
.ends
