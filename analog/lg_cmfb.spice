.subckt lg_cmfb avdd vss vbn outp outn vcm vcmfb

* DIFFERENTIAL-DIFFERENCE PAIRS
* bulk-driven, gates on AVDD; the outp and outn devices feed the sense node, their vcm partners go to AVDD
Xmc1 nx avdd ta outp sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.6 pd=80.6 ; W/L 20 for bulk gm at 0.2 uA
Xmc2 avdd avdd ta vcm sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.6 pd=80.6 ; matches Xmc1
Xmc3 nx avdd tb outn sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.6 pd=80.6 ; matches Xmc1
Xmc4 avdd avdd tb vcm sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=4 as=11.6 ad=11.6 ps=80.6 pd=80.6 ; matches Xmc1
* 0.4 uA a pair: at 0.1 uA the bulk-driven gm let the outputs settle 0.12 V low at ff_hot
Xmta ta vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; four reference fingers, 0.4 uA
Xmtb tb vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 ; four reference fingers, 0.4 uA

* SENSE MIRROR
* wide and bulk on gate: VSG near 0.2 V leaves the sense devices 0.14 V of VDS under gates on AVDD
Xmx nx nx avdd nx sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=48 as=55.7 ad=55.7 ps=384.6 pd=384.6 ; VSG near 0.2 V at 0.4 uA
Xmxo vcmfb nx avdd nx sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=48 as=55.7 ad=55.7 ps=384.6 pd=384.6 ; 1:1 into the vcmfb diode

* VCMFB DIODE
* stage-2 sinks are 5x this device, so vcmfb is a low-impedance node and the loop has one slow pole at the outputs
Xmcd vcmfb vcmfb vss vss sky130_fd_pr__nfet_01v8 w=57.6 l=8 nf=4 as=16.7 ad=16.7 ps=116.4 pd=116.4 ; four fingers of the stage-2 sink, 0.4 uA
.ends
