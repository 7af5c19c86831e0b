.subckt lg_ota avdd vss dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn
Xcore avdd vss vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb vcmfb vs vs lg_core
Xpwells avdd vinp vinn outp outn vcm lg_pwells
Xbias avdd vss iref vbn vbp lg_bias
Xvcm avdd vss vcm lg_vcm
Xdac avdd vss dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac
.ends

.subckt lg_pwells avdd vinp vinn outp outn vcm

* P-WELL JUNCTIONS OF THE CORE
* Magic gives each isolated p-well 0.12 fF/um^2 to the deep n-well and no junction. The kit's pw2dn
* carries the drawn perimeter (its area term is singular in reverse bias under ngspice 45), and a
* capacitor carries the rest of the zero-bias area junction, 0.26 fF/um^2 over the drawn area. Areas
* and perimeters are those that layout/lg_core.py prints.
Xdwp vinp avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=284
Xdwn vinn avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=284
Xdw1 outp avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=88
Xdw3 outn avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=88
Xdw2 vcm avdd sky130_fd_pr__model__parasitic__diode_pw2dn area=0 perim=175
Cjwp vinp avdd 444f ; 1708 um^2
Cjwn vinn avdd 444f ; 1708 um^2
Cjw1 outp avdd 43f ; 165 um^2
Cjw3 outn avdd 43f ; 165 um^2
Cjw2 vcm avdd 86f ; 331 um^2
.ends
