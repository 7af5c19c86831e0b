closed-loop gain and input current against the input common mode

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Iref avdd iref dc 100n

* CONTROL PINS
* normal mode, trim code 64
Vhigh high_source 0 {dvdd}
Vlow low_source 0 0
Rfb_en high_source fb_en 1k
Rtie_en low_source tie_en 1k
Req low_source eq 1k
Rcmp_clk low_source cmp_clk 1k
Rcode6 high_source code6 1k
Rcode5 low_source code5 1k
Rcode4 low_source code4 1k
Rcode3 low_source code3 1k
Rcode2 low_source code2 1k
Rcode1 low_source code1 1k
Rcode0 low_source code0 1k

* INPUTS
Vinp source_p 0 dc 0.4 ac 0.5
Vinn source_n 0 dc 0.4 ac -0.5
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
* The probes between the feedback switches and the OTA read the OTA's own input current, which is
* junction leakage, apart from the current of the resistors that the pins carry.
xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
xfeedback inp inn outp outn switch_p switch_n vcm fb_en tie_en 0 lg_feedback
Vprobe_p switch_p vinp 0
Vprobe_n switch_n vinn 0

* LOADS
Cload_p outp 0 10p
Cload_n outn 0 10p
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts near AVDD/2 as it does at power-up. Inside lg_ota the node keeps its
* schematic name, xota.xcore.xcmfb.vint, on the schematic and is xota.xcore.xcmfb_vint on the
* extracted core, so both are set; ngspice warns about the absent one and ignores it. The value is
* a number, because this ngspice reads an expression after an absent node as a syntax error.
.nodeset v(outp)=0.4 v(outn)=0.4 v(vcm)=0.4 v(vinp)=0.4 v(vinn)=0.4 v(xota.o1p)={vdd-0.3} v(xota.o1n)={vdd-0.3}
+ v(xota.vcmfb)={vdd-0.25}
+ v(xota.xcore.xcmfb.vint)=0.4 v(xota.xcore.xcmfb_vint)=0.4

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

.control
set num_threads=1
save avdd inp inn outp outn vcm xota.o1p xota.o1n vinp#branch vinn#branch vprobe_p#branch vprobe_n#branch

* Vectors made before the first analysis stay visible from every later plot.
let gain_db = vector(9)
let pin_current = 0
let ota_current = 0
let out_cm_error = 0
let pin_current_worst = 0
let ota_current_worst = 0
let cm_error_worst = 0
let hot_current_worst = 0
let op_failures = 0
let index = 0

foreach common_mode 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6
  alter vinp dc = $common_mode
  alter vinn dc = $common_mode

  * OPERATING POINT AND INPUT CURRENT
  * Figures are printed only when both outputs are 0.1 V or more from the rails and o1 sits 0.05
  * to 0.6 V below AVDD, which rules out a false state of res_xhigh_po and a parked output.
  op
  let out_cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
  let o1_headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n))/2
  let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
  set op_good = $&op_good
  if $op_good = 0
    let op_failures = op_failures + 1
  end
  let pin_current = max(abs(i(vinp)), abs(i(vinn)))
  let ota_current = max(abs(i(vprobe_p)), abs(i(vprobe_n)))
  let pin_current_worst = max(pin_current_worst, pin_current)
  let ota_current_worst = max(ota_current_worst, ota_current)
  let cm_error_worst = max(cm_error_worst, out_cm_error)

  * GAIN AT 1 KHZ
  ac lin 1 1k 1k
  let gain_db[index] = db(v(outp,outn) / v(inp,inn))
  let gain = gain_db[index]
  let index = index + 1
  echo "input common mode $common_mode V: gain $&gain dB, pin current $&pin_current A, OTA input current $&ota_current A, output common mode off vcm by $&out_cm_error V"
end

* OTA INPUT CURRENT AT 70 C
* The input source-bulk junctions leak most when hot, so the figure is the OTA's own input current
* (the probes between the switches and the OTA) at 70 C, worst over the common-mode range.
option temp=70
foreach common_mode 0.2 0.3 0.4 0.5 0.6
  alter vinp dc = $common_mode
  alter vinn dc = $common_mode
  op
  let o1_headroom = v(avdd) - (v(xota.o1p) + v(xota.o1n))/2
  let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
  set op_good = $&op_good
  if $op_good = 0
    let op_failures = op_failures + 1
  end
  let ota_current = max(abs(i(vprobe_p)), abs(i(vprobe_n)))
  let hot_current_worst = max(hot_current_worst, ota_current)
  echo "70 C, input common mode $common_mode V: OTA input current $&ota_current A"
end

* DEVIATION FROM 0.4 V
* sweep point 4 is 0.4 V
let deviation = abs(gain_db - gain_db[4])
let deviation_worst = vecmax(deviation)

if op_failures = 0
  let pin_na = pin_current_worst * 1e9
  let ota_iin_na = ota_current_worst * 1e9
  echo "largest pin current $&pin_na nA, largest OTA input current $&ota_iin_na nA at the corner's temperature"
  let iin_na = hot_current_worst * 1e9
  let out_cm_error_mv = cm_error_worst * 1e3
  echo "gain_dev_db = $&deviation_worst"
  echo "iin_na = $&iin_na"
  echo "out_cm_error_mv = $&out_cm_error_mv"
else
  echo "error: operating point outside its window at $&op_failures common modes, no figures printed"
end
.endc
.end
