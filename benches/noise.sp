closed-loop output noise, 10 Hz to 20 kHz

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

* KLU breaks .noise
.option sparse

* SUPPLIES
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

* CONTROL PINS
* normal mode, mid code 64
Vfb_source fb_source 0 {dvdd}
Rfb fb_source fb_en 1k
Rtie 0 tie_en 1k
Req 0 eq 1k
Vcode_high code_high 0 {dvdd}
Rcode6 code_high code6 1k
Rcode5 0 code5 1k
Rcode4 0 code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

* INPUTS
* pin common mode; the rows read it at 0.4 V, and --at incm= reads it elsewhere in the range
.param incm=0.4
Vsignal_p source_p 0 dc {incm} ac 0.5
Vsignal_n source_n 0 dc {incm} ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
Xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
Xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p

* RESISTOR NOISE
* The kit's res_xhigh_po body is silent in .noise, so each Rin and Rf string gets its 4kT/R
* current noise from a shorted plain resistor, copied across the string by a noiseless F
* source. The values follow the kit's sheet resistance, so they track the res corner.
.subckt res_thermal_noise a b r=2e6
rnoise node 0 {r}
vshort node 0 0
fcopy a b vshort 1
.ends
.param rin_noise = {2e6 * sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
.param rf_noise = {8e6 * sw_sky130_fd_pr__res_xhigh_po_rs / 2000}
Xnoise_rin_p inp xfeedback.sump res_thermal_noise r={rin_noise}
Xnoise_rin_n inn xfeedback.sumn res_thermal_noise r={rin_noise}
Xnoise_rf_p outn xfeedback.sump res_thermal_noise r={rf_noise}
Xnoise_rf_n outp xfeedback.sumn res_thermal_noise r={rf_noise}

* The kit's poly bodies allow a false operating point, so the solve starts near the real one, with
* the source-bias node vs and vbp where the corners put them. The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts near AVDD/2 as it does at power-up. Inside lg_ota the node keeps its
* schematic name, xota.xcore.xcmfb.vint, on the schematic and is xota.xcore.xcmfb_vint on the
* extracted core, so both are set; ngspice warns about the absent one and ignores it. The value is
* a number, because this ngspice reads an expression after an absent node as a syntax error.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcm)={vdd/2} v(vinp)=0.4 v(vinn)=0.4 v(inp)=0.4 v(inn)=0.4
+ v(xota.o1p)={vdd-0.3} v(xota.o1n)={vdd-0.3} v(xota.vcmfb)={vdd-0.25} v(xota.vs)={vdd-0.5} v(xota.vbp)={vdd-0.35}
+ v(xota.xcore.xcmfb.vint)=0.4 v(xota.xcore.xcmfb_vint)=0.4

.control
set num_threads=1

* OPERATING POINT
* Both outputs must be 0.1 V or more from the rails and o1 0.05 to 0.6 V below AVDD, as in the other
* benches; a false state of the poly bodies (at ss_cold, the pin inp at 2.2 V and outn at -0.37 V)
* is stable and passed the transient check below alone. A short transient from the operating point
* must then stay there, or the operating point was not the real one.
* Where the first solve lands outside the window, the solve is repeated once with gmin at 1e-15 S
* (true gmin stepping instead of the dynamic one, which ends in the false state at ss_cold), and
* the noise and transient runs below keep that setting.
op
let o1_headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n))/2
let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
if op_good = 0
  echo "first solve outside its window: outputs at $&v(outp) and $&v(outn) V, AVDD - o1 = $&o1_headroom V; solved again with gmin 1e-15 S"
  option gmin=1e-15
  op
  let o1_headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n))/2
  let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
end
if op_good = 0
  echo "error: operating point outside its window: outputs at $&v(outp) and $&v(outn) V, AVDD - o1 = $&o1_headroom V"
  quit 1
end
let op_common = (v(outp) + v(outn)) / 2
let op_diff = v(outp) - v(outn)
set op_common = "$&op_common"
set op_diff = "$&op_diff"
tran 1u 200u
let last = length(v(outp)) - 1
let tran_common = (v(outp)[last] + v(outn)[last]) / 2
let tran_diff = v(outp)[last] - v(outn)[last]
if abs(tran_common - $op_common) > 1m or abs(tran_diff - $op_diff) > 1m
  echo "error: the operating point moved to $&tran_common V common, $&tran_diff V differential"
  quit 1
end

* NOISE
* The analysis leaves its integrated plot current and the density plot just before it; their
* numbers depend on what ran before (the repeated solve adds plots), so they are not named.
noise v(outp,outn) Vsignal_p dec 20 10 20k
set integrated = $curplot
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.dat onoise_spectrum
setplot $integrated
print onoise_total
let vn_rms_total = onoise_total
let dr_db = 20 * log10(0.2828 / vn_rms_total)
echo "dr_db = $&dr_db"
.endc
.end
