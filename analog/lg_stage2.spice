.subckt lg_stage2 avdd vss o1p o1n vcmfb eq outp outn

* COMMON SOURCE
* in the o1 n-wells with bulk on the gate, 60x the five-finger load diode for 2 uA a side
Xm6p outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=300 l=8 nf=300 as=87 ad=87 ps=600.6 pd=600.6 ; 300 fingers, 60x the load diode
Xm6n outn o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=300 l=8 nf=300 as=87 ad=87 ps=600.6 pd=600.6 ; 300 fingers, 60x the load diode

* SINKS
* 5x the CMFB diode; standard VT at L=8 has twice the Early voltage of lvt
Xm7p outp vcmfb vss vss sky130_fd_pr__nfet_01v8 w=288 l=8 nf=20 as=83.5 ad=83.5 ps=576.6 pd=576.6 ; 20 fingers, 2 uA at VGS near 0.5 V
Xm7n outn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=288 l=8 nf=20 as=83.5 ad=83.5 ps=576.6 pd=576.6 ; 20 fingers, 2 uA at VGS near 0.5 V

* MILLER COMPENSATION
* 2 pF for a 310 kHz OTA unity gain; 20 kOhm near 1/gm6 moves the zero off the right half plane
XRzp o1p nzp vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
XCcp nzp outp sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XRzn o1n nzn vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
XCcn nzn outn sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* EQUALISER
Xmeq outp eq outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; DVDD gate, discharges 10 pF in a few us
.ends
