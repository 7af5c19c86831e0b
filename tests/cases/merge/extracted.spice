* lg_core, extracted by Magic
.subckt lg_core avdd vss o1p o1n outp bias
X0 avdd o1p o1p o1p sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.5 ps=3 w=1 l=8
X1 o1p o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=1 l=8
X2 o1n o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=1.6 as=0.25 ps=1.5 w=1 l=8
X3 outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=1 l=8
X4 avdd o1p outp o1p sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=1 l=8
X5 outp o1p avdd o1p sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=1 l=8
X6 avdd avdd avdd avdd sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=40
+ ps=30 w=1 l=8
X7 xinput_tail bias vss vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=8.5 as=2 ps=8.5 w=8 l=2
X8 vss bias xinput_tail vss sky130_fd_pr__nfet_01v8_lvt ad=2 pd=8.5 as=2 ps=8.5 w=8 l=2
X9 outp xstage2_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=2.7
C0 o1p vss 1.5e-13
C1 o1p outp 2e-14
.ends lg_core
