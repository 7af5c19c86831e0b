phase margin of the differential loop around the drawn core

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

* AMPLIFIER, FEEDBACK AND LOADS
* The OTA is wired from its blocks as in lg_ota, with the core at the top of the deck, because signoff
* renames the inner nets of an extracted cell only below an instance at the top, and the CMFB
* integrator node is set by name below.
xcore avdd 0 vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb vcmfb vs vs lg_core
xpwells avdd vinp vinn outp outn vcm lg_pwells
xbias avdd 0 iref vbn vbp lg_bias
xvcm avdd 0 vcm lg_vcm
xdac avdd 0 dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac
xfeedback inp inn feedback_p feedback_n vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 10p
Cload_n outn 0 10p
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* LOOP BREAK
* As in the stability bench: a 0 V source between the loaded outputs and the feedback network, and
* a current source into the outputs, each turned on for its own AC run.
Vinject_p feedback_p outp dc 0 ac 0
Vinject_n feedback_n outn dc 0 ac 0
Iinject_p 0 outp dc 0 ac 0
Iinject_n 0 outn dc 0 ac 0

* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts at AVDD/2 as it does at power-up. signoff gives the node its extracted
* name, xcore.xcmfb_vint, when the bench runs on the extracted core.
.nodeset v(outp)=0.4 v(outn)=0.4 v(vcm)=0.4 v(vinp)=0.4 v(vinn)=0.4 v(o1p)={vdd-0.3} v(o1n)={vdd-0.3}
+ v(vcmfb)={vdd-0.25} v(xcore.xcmfb.vint)={vdd/2}

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice
.include $ROOT/analog/lg_bias.spice
.include $ROOT/analog/lg_vcm.spice
.include $ROOT/analog/lg_trimdac.spice
.include $ROOT/analog/lg_feedback.spice
.include $ROOT/analog/lg_comparator.spice

.control
set num_threads=1
option noinit
save avdd outp outn vcm o1p o1n feedback_p feedback_n vinject_p#branch vinject_n#branch

let pm_dm_worst = 360
let op_failures = 0
let loop_failures = 0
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

  * VOLTAGE INJECTION
  alter @vinject_p[acmag] = 0.5
  alter @vinject_n[acmag] = -0.5
  ac dec 40 1 100meg
  let tv = -v(outp,outn) / v(feedback_p,feedback_n)
  set first = $curplot
  alter @vinject_p[acmag] = 0
  alter @vinject_n[acmag] = 0

  * CURRENT INJECTION
  * Of the unit current into the outputs, -i(V) flows on into the feedback network, and Ti is the
  * rest over that part.
  alter @iinject_p[acmag] = 0.5
  alter @iinject_n[acmag] = -0.5
  ac dec 40 1 100meg
  let load_current = i(vinject_n) - i(vinject_p)
  let ti = (1 - load_current) / load_current
  alter @iinject_p[acmag] = 0
  alter @iinject_n[acmag] = 0

  * COMBINATION
  let tv = {$first}.tv
  let loop = (tv*ti - 1) / (tv + ti + 2)
  destroy $first
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)

  * UNITY CROSSING
  * This ngspice has no sum(), so the crossings are counted from the mean of the changes. The margin is
  * read only where |T| falls through 0 dB exactly once, so that every meas below finds its point.
  let points = length(loop_db)
  let above = loop_db gt 0
  let crossings = floor(mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1) + 0.5)
  if (crossings = 1) & (above[0] = 1)
    meas ac dm_crossing_$&index when loop_db=0 fall=1 > /dev/null
    meas ac dm_phase_$&index find loop_phase when loop_db=0 fall=1 > /dev/null
    let crossing = dm_crossing_$&index
    let pm = 180 + dm_phase_$&index
    echo "  differential loop crosses at $&crossing Hz, phase margin $&pm deg"
    let pm_dm_worst = min(pm_dm_worst, pm)
  else
    echo "  differential loop: |T| crosses 0 dB $&crossings times, no phase margin"
    let loop_failures = loop_failures + 1
  end
end

if op_failures = 0
  if loop_failures = 0
    echo "pm_dm_deg = $&pm_dm_worst"
  else
    echo "error: differential loop without a single falling unity crossing at $&loop_failures common modes"
  end
else
  echo "error: operating point outside its window at $&op_failures common modes, no figure printed"
end
.endc
.end
