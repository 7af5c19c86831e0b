phase margins of the differential, CMFB and source-bias loops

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
Vinp source_p 0 dc 0.4
Vinn source_n 0 dc 0.4
Rsource_p source_p inp 1k
Rsource_n source_n inn 1k

* OTA FROM ITS BLOCKS
* Wired as lg_ota, except that the CMFB sense diode and the bleed gates, which lg_ota joins, stay
* apart so that the CMFB loop can be broken. The core sits at the top of the deck, because signoff
* renames the inner nets of an extracted cell only below an instance at the top.
xcore avdd 0 vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb_cmfb vcmfb_bleed lg_core
xpwells avdd vinp vinn outp outn vcm lg_pwells
xbias avdd 0 iref vbn vbp lg_bias
xvcm avdd 0 vcm lg_vcm
xdac avdd 0 dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac

* FEEDBACK AND LOADS
xfeedback inp inn feedback_p feedback_n vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* LOOP BREAKS
* The differential injection sits between the loaded OTA outputs and the feedback network, whose
* impedance is far above that of the outputs near crossover. The CMFB injection drives the bleed
* gates from the low-impedance vcmfb diode. Each source is turned on for its own AC run.
Vinject_p feedback_p outp dc 0 ac 0
Vinject_n feedback_n outn dc 0 ac 0
Vinject_cm vcmfb_bleed vcmfb_cmfb dc 0 ac 0

* SOURCE-BIAS LOOP STEP
* 10 nA into vs, about 1 % of the fixed sink
Istep 0 xcore.xinput.vs dc 0 pwl(0 0 10u 0 10.01u 10n)

.nodeset v(outp)=0.4 v(outn)=0.4 v(vcm)=0.4 v(vinp)=0.4 v(vinn)=0.4 v(o1p)={vdd-0.3} v(o1n)={vdd-0.3}
+ v(vcmfb_cmfb)={vdd-0.25} v(vcmfb_bleed)={vdd-0.25}

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

.control
set num_threads=1
option noinit
save avdd outp outn vcm o1p o1n feedback_p feedback_n vcmfb_bleed vcmfb_cmfb xcore.xinput.vs

let pm_dm_worst = 360
let pm_cm_worst = 360
let pm_source_worst = 360
let op_failures = 0
let index = 0

foreach common_mode 0.2 0.4 0.6
  let index = index + 1
  alter vinp dc = $common_mode
  alter vinn dc = $common_mode

  * OPERATING POINT CHECK
  * Figures are printed only when both outputs are 0.1 V or more from the rails and o1 sits 0.05
  * to 0.6 V below AVDD, which rules out a false state of res_xhigh_po and a parked output.
  op
  let out_cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
  let o1_headroom = v(avdd) - (v(o1p) + v(o1n))/2
  let op_good = (min(v(outp), v(outn)) gt 0.1) & (max(v(outp), v(outn)) lt v(avdd) - 0.1) & (o1_headroom gt 0.05) & (o1_headroom lt 0.6)
  echo "input common mode $common_mode V: output common mode off vcm by $&out_cm_error V, AVDD - o1 = $&o1_headroom V"
  set op_good = $&op_good
  if $op_good = 0
    let op_failures = op_failures + 1
  end

  * DIFFERENTIAL LOOP
  alter @vinject_p[acmag] = 0.5
  alter @vinject_n[acmag] = -0.5
  alter @vinject_cm[acmag] = 0
  ac dec 40 10 100meg
  let loop = -v(outp,outn) / v(feedback_p,feedback_n)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac dm_crossing_$&index when loop_db=0 fall=1 > /dev/null
  meas ac dm_phase_$&index find loop_phase when loop_db=0 fall=1 > /dev/null
  let crossing = dm_crossing_$&index
  let pm = 180 + dm_phase_$&index
  echo "  differential loop crosses at $&crossing Hz, phase margin $&pm deg"
  let pm_dm_worst = min(pm_dm_worst, pm)

  * CMFB LOOP
  alter @vinject_p[acmag] = 0
  alter @vinject_n[acmag] = 0
  alter @vinject_cm[acmag] = 1
  ac dec 40 10 100meg
  let loop = -v(vcmfb_cmfb) / v(vcmfb_bleed)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac cm_low_db_$&index find loop_db at=10 > /dev/null
  meas ac cm_crossing_$&index when loop_db=0 fall=1 > /dev/null
  meas ac cm_phase_$&index find loop_phase when loop_db=0 fall=1 > /dev/null
  let low_db = cm_low_db_$&index
  let crossing = cm_crossing_$&index
  let pm = 180 + cm_phase_$&index
  echo "  CMFB loop gain $&low_db dB at 10 Hz, crosses at $&crossing Hz, phase margin $&pm deg"
  let pm_cm_worst = min(pm_cm_worst, pm)

  * SOURCE-BIAS LOOP
  * Estimate from the step at vs: overshoot Mp gives the damping zeta = -ln(Mp)/sqrt(pi^2 + ln(Mp)^2)
  * of a second-order loop, and the phase margin follows as
  * atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)). A step with no overshoot (under 1e-4) is
  * taken at zeta = 1 (76.3 deg), a floor rather than a measurement. The loop is not second order,
  * because the o1 and output common modes add a slow tail, so the figure is an estimate.
  tran 0.1u 160u
  meas tran vs_start_$&index find v(xcore.xinput.vs) at=9.9u > /dev/null
  meas tran vs_end_$&index find v(xcore.xinput.vs) at=160u > /dev/null
  meas tran vs_max_$&index max v(xcore.xinput.vs) from=10u to=160u > /dev/null
  meas tran vs_min_$&index min v(xcore.xinput.vs) from=10u to=160u > /dev/null
  let rise = vs_end_$&index - vs_start_$&index
  if rise gt 0
    let overshoot = (vs_max_$&index - vs_end_$&index) / rise
  else
    let overshoot = (vs_end_$&index - vs_min_$&index) / abs(rise)
  end
  if overshoot gt 1e-4
    let zeta = -ln(overshoot) / sqrt(pi^2 + ln(overshoot)^2)
  else
    let zeta = 1
  end
  let pm = 180/pi*atan(2*zeta / sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
  echo "  source-bias loop: vs step $&rise V, overshoot $&overshoot, phase margin estimate $&pm deg"
  let pm_source_worst = min(pm_source_worst, pm)
end

if op_failures = 0
  echo "pm_dm_deg = $&pm_dm_worst"
  echo "pm_cm_deg = $&pm_cm_worst"
  echo "pm_source_loop_deg = $&pm_source_worst"
else
  echo "error: operating point outside its window at $&op_failures common modes, no figures printed"
end
.endc
.end
