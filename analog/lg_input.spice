.subckt lg_input avdd vss vbn vbp vinp vinn eq o1p o1n

* INPUT PAIR
* bulk-driven, each in its own isolated p-well that is the input; W/L 100 keeps vg 0.2 V below AVDD,
* L=4 because the Early voltage of shorter lvt devices took most of A1
Xmip o1p vg vs vinp sky130_fd_pr__nfet_01v8_lvt w=400 l=4 nf=16 as=116 ad=116 ps=800.6 pd=800.6 ; 0.4 uA at VGS near 0.26 V
Xmin o1n vg vs vinn sky130_fd_pr__nfet_01v8_lvt w=400 l=4 nf=16 as=116 ad=116 ps=800.6 pd=800.6 ; matches Xmip

* GATE REPLICAS
* four fingers of the input's sixteen, at equal density, in the input wells, so vg tracks the common mode and I1 stays 4x the feed
Xmrp vg vg vs vinp sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=4 as=29 ad=29 ps=200.6 pd=200.6 ; 0.1 uA at the input density
Xmrn vg vg vs vinn sky130_fd_pr__nfet_01v8_lvt w=100 l=4 nf=4 as=29 ad=29 ps=200.6 pd=200.6 ; matches Xmrp
Xmpr vg vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=256 l=16 nf=128 as=74.2 ad=74.2 ps=512.6 pd=512.6 ; 0.2 uA feed, 128 bias fingers

* LOADS
* o1p n-well: diode and the crossed device of the other side, bulks on o1p; fingers of w=1 l=8, r = 4/5
Xmdp o1p o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 33 nA at VSG near 0.29 V, which puts vs low enough for vg
Xmxn o1n o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; r = 0.8
* o1n n-well
Xmdn o1n o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=5 l=8 nf=5 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 33 nA at VSG near 0.29 V, which puts vs low enough for vg
Xmxp o1p o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; r = 0.8

* BLEEDS
* 0.25 uA, which with the 66 nA mean DAC share leaves 60 nA (15 % of I1) for the load; L=16 with the bias diode
Xmbp o1p vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=320 l=16 nf=160 as=92.8 ad=92.8 ps=640.6 pd=640.6 ; 160 bias fingers
Xmbn o1n vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=320 l=16 nf=160 as=92.8 ad=92.8 ps=640.6 pd=640.6 ; 160 bias fingers

* EQUALISER
Xmeq o1p eq o1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; DVDD gate, minimum

* SOURCE BIAS LOOP
* The fixed sink must exceed the bleeds, the DAC, the replica feed and the shift current (0.88 uA) so that
* the state with o1 at AVDD cannot hold, and stay below their sum with the loads (1.0 uA) so that the
* sense pair keeps control.
Xmsf vs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=38 l=4 nf=9 as=11 ad=11 ps=76.6 pd=76.6 ; 0.93 uA at its VDS
Xmst vt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 nf=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 0.2 uA sense tail
* sense pair: o1 common mode against vs + 0.17 V
Xma1 avdd o1p vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; W/L 4, 0.1 uA each half
Xma2 avdd o1n vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matches Xma1
Xmb1 vs vsh vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matches Xma1
Xmb2 vs vsh vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; matches Xma1
* 0.17 V shift: 50 nA through 3.4 MOhm (7.38 kOhm/um body, 112 Ohm heads). 0.12 V left the inputs
* at 0.09 V of VDS once the sense pair settled, where their gds (0.42 uS) took most of A1.
Xmpsh vsh vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=32 as=18.6 ad=18.6 ps=128.6 pd=128.6 ; 32 bias fingers, 50 nA
XRsh1 vsh nsh vss sky130_fd_pr__res_xhigh_po_0p35 l=230.5
XRsh2 nsh vs vss sky130_fd_pr__res_xhigh_po_0p35 l=230.5
* sets the loop's dominant pole on vs
XCvs vs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
