start-up from zero supplies, o1 held high, and input overload

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

* CASE PARAMETERS
* Ramps start at their delay. supplies_up starts both supplies at full value instead.
.param avdd_delay=0 avdd_ramp=10u dvdd_delay=20u dvdd_ramp=10u supplies_up=0
.param pull=0 pull_release=10u
.param overload=0 overload_start=20u overload_end=70u

* SUPPLIES
Vavdd avdd 0 pwl(0 {supplies_up*vdd} {avdd_delay+1p} {supplies_up*vdd} {avdd_delay+avdd_ramp} {vdd})
Vdvdd dvdd 0 pwl(0 {supplies_up*dvdd} {dvdd_delay+1p} {supplies_up*dvdd} {dvdd_delay+dvdd_ramp} {dvdd})
Iref avdd iref pwl(0 {supplies_up*100n} {avdd_delay+1p} {supplies_up*100n} {avdd_delay+avdd_ramp} 100n)

* CONTROL PINS
* normal mode, mid code 64, high pins from DVDD
Rfb dvdd fb_en 1k
Rtie 0 tie_en 1k
Req 0 eq 1k
Rcode6 dvdd code6 1k
Rcode5 0 code5 1k
Rcode4 0 code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

* INPUTS
* 0.4 V common mode from the start, with an optional differential overload
Vsignal_p source_p 0 pwl(0 0.4 {overload_start} 0.4 {overload_start+1u} {0.4+overload/2}
+ {overload_end} {0.4+overload/2} {overload_end+1u} 0.4)
Vsignal_n source_n 0 pwl(0 0.4 {overload_start} 0.4 {overload_start+1u} {0.4-overload/2}
+ {overload_end} {0.4-overload/2} {overload_end+1u} 0.4)
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* AMPLIFIER
Xota avdd 0 dvdd iref vinp vinn eq code0 code1 code2 code3 code4 code5 code6 tie_en vcm outp outn lg_ota
Xfeedback inp inn outp outn vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p

* O1 PULL-UP
* Bench-only switches hold o1p and o1n at AVDD through the operating point and release them.
Vpull pull_control 0 pwl(0 {pull} {pull_release} {pull} {pull_release+1u} 0)
Spull_p avdd xota.o1p pull_control 0 pull_switch
Spull_n avdd xota.o1n pull_control 0 pull_switch
.model pull_switch sw vt=0.5 vh=0 ron=100 roff=1e12

* The kit's poly bodies allow a false operating point, so the solve starts near the real one.
* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts near AVDD/2 as it does at power-up. Inside lg_ota the node keeps its
* schematic name, xota.xcore.xcmfb.vint, on the schematic and is xota.xcore.xcmfb_vint on the
* extracted core, so both are set; ngspice warns about the absent one and ignores it. The value is
* a number, because this ngspice reads an expression after an absent node as a syntax error.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vcm)={vdd/2} v(vinp)=0.4 v(vinn)=0.4
+ v(xota.o1p)={vdd-0.3} v(xota.o1n)={vdd-0.3} v(xota.vcmfb)={vdd-0.25}
+ v(xota.xcore.xcmfb.vint)=0.4 v(xota.xcore.xcmfb_vint)=0.4

.control
set num_threads=1
save avdd outp outn vcm xota.o1p xota.o1n
set failed = 0

* REFERENCE STATE
* The operating point with both supplies up is the state that every case must end in.
alterparam supplies_up=1
reset
op
let reference_cm = (v(outp) + v(outn)) / 2
let reference_diff = v(outp) - v(outn)
let reference_error = reference_cm - v(vcm)
let reference_o1 = v(avdd) - (v(xota.o1p) + v(xota.o1n)) / 2
echo "reference: output common mode $&reference_error V from vcm, differential $&reference_diff V, AVDD - o1 $&reference_o1 V"
if abs(reference_error) > 0.2 or abs(reference_diff) > 50m or reference_o1 < 0.1
  echo "error: the operating point is not normal operation"
  quit 1
end
set reference_cm = "$&reference_cm"
set reference_diff = "$&reference_diff"

* CASES
* Each case sets its parameters, its stop time and the time that its settling runs from.
* Cases are numbered because a control-block condition compares numbers only.
set names = ( avdd_first dvdd_first slow o1high overload )
foreach index 1 2 3 4 5
  set name = $names[$index]
  alterparam avdd_delay=0
  alterparam avdd_ramp=10u
  alterparam dvdd_delay=0
  alterparam supplies_up=0
  alterparam pull=0
  alterparam overload=0
  set stop = 1m
  set reference = 0
  if $index = 1
    alterparam dvdd_delay=20u
  end
  if $index = 2
    alterparam avdd_delay=20u
  end
  if $index = 3
    alterparam avdd_ramp=1m
    set stop = 2.5m
  end
  if $index = 4
    alterparam supplies_up=1
    alterparam pull=1
    set reference = 10u
  end
  if $index = 5
    alterparam supplies_up=1
    alterparam overload=0.3
    set reference = 70u
  end
  reset
  tran 0.5u $stop 0 1u
  set wr_singlescale
  wrdata startup_{$name}.dat v(avdd) v(outp) v(outn)

  * SETTLING
  * The settling time is the last time that the output common mode or the differential
  * output is 10 mV from its final value. The final state must be the reference state and
  * must have held for the last 100 us, or the case did not settle.
  let cm = (v(outp) + v(outn)) / 2
  let diff = v(outp) - v(outn)
  let last = length(cm) - 1
  let cm_dev = abs(cm - cm[last])
  let diff_dev = abs(diff - diff[last])
  let cm_time = 0
  let diff_time = 0
  if vecmax(cm_dev) > 10m
    meas tran cm_crossing when cm_dev=10m cross=last > /dev/null
    let cm_time = cm_crossing
  end
  if vecmax(diff_dev) > 10m
    meas tran diff_crossing when diff_dev=10m cross=last > /dev/null
    let diff_time = diff_crossing
  end
  let settled = cm_time
  if diff_time > cm_time
    let settled = diff_time
  end
  let cm_error = cm[last] - v(vcm)[last]
  let diff_end = diff[last]
  let o1_mv = 1e3 * (v(avdd)[last] - (v(xota.o1p)[last] + v(xota.o1n)[last]) / 2)
  let settle_us = 1e6 * (settled - $reference)
  echo "case $name: settled $&settle_us us, output common mode $&cm_error V from vcm, differential $&diff_end V, AVDD - o1 $&o1_mv mV"
  if abs(cm[last] - $reference_cm) > 5m or abs(diff_end - $reference_diff) > 5m
    echo "error: case $name did not end at the operating point"
    set failed = 1
  else
    if settled > $stop - 100u
      echo "error: case $name did not settle before the last 100 us"
      set failed = 1
    else
      set settle_$name = "$&settle_us"
    end
  end
end

* FIGURES
* settle_us is the worse of the two supply orders, and settle_slow_us also runs from the start
* of its ramp. The pull-up and overload cases run from their release. A case that failed
* prints nothing.
if $?settle_avdd_first & $?settle_dvdd_first
  let settle_us = $settle_avdd_first
  if $settle_dvdd_first > $settle_avdd_first
    let settle_us = $settle_dvdd_first
  end
  echo "settle_us = $&settle_us"
end
if $?settle_slow
  echo "settle_slow_us = $settle_slow"
end
if $?settle_o1high
  echo "settle_o1high_us = $settle_o1high"
end
if $?settle_overload
  echo "recover_us = $settle_overload"
end
if $failed = 1
  quit 1
end
.endc
.end
