.subckt lg_core avdd vss o1p o1n outp bias
Xinput avdd vss o1p o1n bias lg_input
Xstage2 avdd vss o1p outp lg_stage2
.ends

.subckt lg_input avdd vss o1p o1n bias
Xmdp o1p o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=2
Xmxn o1n o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1
Xmb1 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
Xmb2 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2
.ends

.subckt lg_stage2 avdd vss o1p outp
Xm6 outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt w=3 l=8 nf=3
XR outp mid vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
.ends
