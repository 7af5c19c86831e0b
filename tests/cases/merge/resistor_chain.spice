* resistor segments as the layout draws them, extracted by Magic
.subckt lg_core avdd vss o1p tap
X1 o1p mid_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X2 mid_2 mid_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X3 mid_2 mid_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=30
X4 mid_3 tap vss sky130_fd_pr__res_xhigh_po_0p35 l=40
X5 tap gate_end vss sky130_fd_pr__res_xhigh_po_0p35 l=5
X6 gate_end far vss sky130_fd_pr__res_xhigh_po_0p35 l=6
X7 o1p gate_end avdd avdd sky130_fd_pr__pfet_01v8_lvt ad=0.25 pd=1.5 as=0.25 ps=1.5 w=1 l=8
X8 far wide vss sky130_fd_pr__res_xhigh_po_0p69 l=7
C0 mid_1 vss 1e-15
C1 mid_3 vss 3e-15
C2 mid_1 mid_2 2e-15
C3 mid_2 avdd 4e-15
.ends lg_core
