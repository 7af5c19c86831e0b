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
Xmx vcmfb vcmfb avdd vcmfb sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=64 as=37.12 ad=38.28 ps=274.56 pd=283.14 ; 0.2 uA, the bleed finger

Xmy ny ny avdd ny sky130_fd_pr__pfet_01v8_lvt w=256 l=8 nf=64 as=37.12 ad=38.28 ps=274.56 pd=283.14 ; matches Xmx

* SINK BIAS
* fixed, so the stage-2 current is 20x the 0.2 uA of msb at every corner
Xmsb vbsink vbp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=256 l=16 nf=128 as=37.7 ad=37.12 ps=297.7 pd=293.12 ; 128 bias fingers, 0.2 uA
Xmcd vbsink vbsink vss vss sky130_fd_pr__nfet_01v8 w=28.8 l=8 nf=2 as=8.352 ad=4.176 ps=58.76 pd=29.38 ; two fingers of the stage-2 sink
.ends
