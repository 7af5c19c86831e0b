.subckt lg_input avdd vss vbn vbp vinp vinn eq o1p o1n vcmfb vs vs_return

* INPUT PAIR
* bulk-driven, each in its own isolated p-well that is the input; L=4 because the Early voltage of
* shorter lvt devices took most of A1. Drains are the outer strips, so the source junction that a high
* input common mode forward-biases is the eight shared inner strips. W=200 halves that junction against
* W=400, whose conductance at 0.6 V and 70 C (about 1 uS a side) took 0.7 % of the closed-loop gain.
Xmip o1p vg vs vinp sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=16 as=29 ad=32.62 ps=204.64 pd=230.22 ; 0.8 uA at VGS near 0.29 V
Xmin o1n vg vs vinn sky130_fd_pr__nfet_01v8_lvt w=200 l=4 nf=16 as=29 ad=32.62 ps=204.64 pd=230.22 ; matches Xmip

* GATE REPLICAS
* four fingers of the input's sixteen, at equal density, in the input wells, so vg tracks the common mode and I1 stays 4x each replica
Xmrp vg vg vs vinp sky130_fd_pr__nfet_01v8_lvt w=50 l=4 nf=4 as=7.25 ad=10.88 ps=51.16 pd=76.74 ; 0.2 uA at the input density
Xmrn vg vg vs vinn sky130_fd_pr__nfet_01v8_lvt w=50 l=4 nf=4 as=7.25 ad=10.88 ps=51.16 pd=76.74 ; matches Xmrp
Xmpr vg vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=512 l=16 nf=256 as=74.82 ad=74.24 ps=590.82 pd=586.24 ; 0.4 uA feed, 256 bias fingers

* LOADS
* o1p n-well: diode and the crossed device of the other side, bulks on o1p; fingers of w=1, l=20 and 19.5, r near 0.8.
* L=20 instead of 8 cuts the load current at the same VSG, and with it the diode conductance that sets A1.
Xmdp o1p o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5 as=0.87 ad=0.87 ps=7.74 pd=7.74 ; 13 nA at VSG near 0.32 V, which puts vs low enough for vg
Xmxn o1n o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=4 l=19.5 nf=4 as=0.58 ad=0.87 ps=5.16 pd=7.74 ; r = 0.8
* o1n n-well
Xmdn o1n o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=5 as=0.87 ad=0.87 ps=7.74 pd=7.74 ; 13 nA at VSG near 0.32 V, which puts vs low enough for vg
Xmxp o1p o1n avdd o1n sky130_fd_pr__pfet_01v8_lvt w=4 l=19.5 nf=4 as=0.58 ad=0.87 ps=5.16 pd=7.74 ; r = 0.8

* BLEEDS
* mirrors of the CMFB sense diode, 64 fingers against its 96, so the common-mode loop sets how much
* of I1 is left for the loads (about 24 nA a node with the crossed device); two thirds of the
* diode's current lowers the CMFB loop gain and crossover, which with XRg 0.8 MOhm lifts its phase
* margin above 55 deg at ss_hot; bulk on gate as in the diode, in its well, not an o1 well
Xmbp o1p vcmfb avdd vcmfb sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=64 as=37.12 ad=38.28 ps=274.56 pd=283.14 ; 0.2 uA
Xmbn o1n vcmfb avdd vcmfb sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=64 as=37.12 ad=38.28 ps=274.56 pd=283.14 ; 0.2 uA

* FIXED BLEEDS
* Bias mirrors take the share of I1 that doubled with the feed and the share that the 64-finger CMFB
* bleeds gave up, so the CMFB bleeds keep the current and gate area that the common-mode loop was
* compensated for.
Xmfp o1p vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=524 l=16 nf=262 as=76.56 ad=75.98 ps=604.56 pd=599.98 ; 262 bias fingers, 0.41 uA
Xmfn o1n vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=524 l=16 nf=262 as=76.56 ad=75.98 ps=604.56 pd=599.98 ; matches Xmfp

* EQUALISER
Xmeq o1p eq o1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 ; DVDD gate, minimum

* SOURCE BIAS LOOP
* The loop holds vg 0.07 V above the o1 common mode, so vs = vg - VGS. A rising input common mode
* lowers VGS through the body, which lifts vs with it and keeps the input junctions' forward bias
* lower at the top of the range than a fixed o1 - vs would. With vg tied to o1, vg also keeps its
* headroom under AVDD at ff_hot, where the narrower inputs need more VGS.
* The fixed sink takes most of the input and replica currents (1.95 uA at tt); the vs half of the
* sense pair takes the rest, 0.19 of its 0.76 uA tail at tt. At ss_cold o1 sits low, the tail keeps
* only 0.25 uA and the pair runs near balance (0.14 against 0.11 uA), where the loop's DC gain is
* lowest (3 to 6 dB); at 30 fingers it fell under 0 dB there. The loop gain is the impedance at vs
* times the pair's gm. The tail scales with the input current, and the sink runs at L=8 to lower its
* drain conductance.
Xmsf vs vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=125.72 l=8 nf=29 as=19.45 ad=18.23 ps=143.1 pd=134.2 ; 1.77 uA at tt
Xmst vt vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 as=5.8 ad=4.64 ps=42.9 pd=34.32 ; 0.8 uA sense tail, doubled with the input current
* sense pair: o1 common mode against vg - 0.07 V
* The vs-side drains come out as vs_return, joined to vs in lg_ota, so that the loop can be broken
* there. Every path of the loop ends in this one current, and the drains' impedance is far above that
* of vs, so the break leaves both sides' loading as it is.
Xma1 avdd o1p vt vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 as=20.88 ad=18.56 ps=149.22 pd=132.64 ; W/L 64 at 0.4 uA a half, for the lowest VGS with o1 at 0.30 V (ss, 0.72 V, 0 C)
Xma2 avdd o1n vt vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 as=20.88 ad=18.56 ps=149.22 pd=132.64 ; matches Xma1
Xmb1 vs_return vsh vt vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 as=20.88 ad=18.56 ps=149.22 pd=132.64 ; matches Xma1
Xmb2 vs_return vsh vt vss sky130_fd_pr__nfet_01v8_lvt w=128 l=2 nf=16 as=20.88 ad=18.56 ps=149.22 pd=132.64 ; matches Xma1
* 0.07 V shift: 50 nA from vg through 1.4 MOhm (7.38 kOhm/um body, 112 Ohm heads) into a matched
* sink. The extra source fingers feed vg, so the replicas keep their 0.4 uA. A larger shift lowers the
* input VDS at ss_hot, where the inputs' gds then takes A1.
Xmpsh vg vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=64 l=16 nf=32 as=9.86 ad=9.28 ps=77.86 pd=73.28 ; 32 bias fingers, 50 nA
XRsh1 vg nsh vss sky130_fd_pr__res_xhigh_po_0p35 l=94.8
XRsh2 nsh vsh vss sky130_fd_pr__res_xhigh_po_0p35 l=94.8
Xmssh vsh vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 50 nA, the density of Xmsf
XCvsh vsh vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; with Rsh a lag near 35 kHz on the sense reference, 3.5 times the loop's 10 kHz crossing at tt
* small beside the inputs' source capacitance (tens of pF), which sets the pole on vs
XCvs vs vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
