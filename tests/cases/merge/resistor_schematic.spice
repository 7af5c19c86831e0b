.subckt lg_core avdd vss o1p tap
.ends
