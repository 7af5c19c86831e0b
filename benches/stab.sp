phase margins of the differential, CMFB and source-bias loops by double injection

* SUPPLIES AND REFERENCE
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
* the reference current; the rows read it at 100 nA, and --at iref= reads a reference off its value
.param iref=100n
Iref avdd iref dc {iref}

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

* BENCH PARAMETERS
* Defaults for rows without at = {...}. signoff writes a row's values after the deck, where they
* replace these.
.param cload=10p rsource=1k

* INPUTS
* input_cm is stepped by the control block, and the solve starts from it at each step
.param input_cm=0.4
Vinp source_p 0 dc {input_cm}
Vinn source_n 0 dc {input_cm}
Rsource_p source_p inp {rsource}
Rsource_n source_n inn {rsource}

* OTA FROM ITS BLOCKS
* Wired as lg_ota, except for the two nets that lg_ota joins and this bench breaks: the CMFB sense
* diode against the bleed gates, and the sense pair's return against vs. The core sits at the top
* of the deck, because signoff renames the inner nets of an extracted cell only below an instance
* at the top.
xcore avdd 0 vbn vbp vinp vinn eq vcm o1p o1n outp outn vcmfb_cmfb vcmfb_bleed vs vs_return lg_core
xpwells avdd vinp vinn outp outn vcm lg_pwells
xbias avdd 0 iref vbn vbp lg_bias
xvcm avdd 0 vcm lg_vcm
xdac avdd 0 dvdd vbp code0 code1 code2 code3 code4 code5 code6 tie_en o1p o1n lg_trimdac

* FEEDBACK AND LOADS
xfeedback inp inn feedback_p feedback_n vinp vinn vcm fb_en tie_en 0 lg_feedback
Cload_p outp 0 {cload}
Cload_n outn 0 {cload}
xcomparator avdd 0 cmp_clk outp outn q qb lg_comparator

* LOOP BREAKS
* Each break has a 0 V source, the load side on its plus node, and a current source into its
* driving side. Only one of them is turned on in each AC run.
Vinject_p feedback_p outp dc 0 ac 0
Vinject_n feedback_n outn dc 0 ac 0
Iinject_p 0 outp dc 0 ac 0
Iinject_n 0 outn dc 0 ac 0
Vinject_cm vcmfb_bleed vcmfb_cmfb dc 0 ac 0
Iinject_cm 0 vcmfb_cmfb dc 0 ac 0
Vinject_source vs vs_return dc 0 ac 0
Iinject_source 0 vs_return dc 0 ac 0

* The CMFB integrator node sits between two high-impedance drains, and a solve can leave it at the
* wrong end, so it starts at AVDD/2 as it does at power-up. signoff gives the node its extracted
* name, xcore.xcmfb_vint, when the bench runs on the extracted core.
* The pins and OTA inputs start at the input common mode and the outputs at AVDD/2: without the pins
* a solve at ss, 0.88 V, 70 C with the input at 0.6 V found a state with inn at -2.9 V and the
* outputs at 2.7 V, held by the poly bodies of the feedback network.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(feedback_p)={vdd/2} v(feedback_n)={vdd/2} v(vcm)={vdd/2}
+ v(inp)={input_cm} v(inn)={input_cm} v(vinp)={input_cm} v(vinn)={input_cm} v(o1p)={vdd-0.3} v(o1n)={vdd-0.3}
+ v(vcmfb_cmfb)={vdd-0.25} v(vcmfb_bleed)={vdd-0.25}
+ v(xcore.xcmfb.vint)={vdd/2}

.include $ROOT/analog/lg_core.spice
.include $ROOT/analog/lg_ota.spice

.control
set num_threads=1
option noinit
save avdd outp outn vcm o1p o1n feedback_p feedback_n vcmfb_bleed vcmfb_cmfb vs vs_return vinject_p#branch vinject_n#branch vinject_cm#branch vinject_source#branch

* worst margins and failures: 1 differential, 2 CMFB, 3 source bias
let pm_worst_1 = 360
let pm_worst_2 = 360
let pm_worst_3 = 360
* worst gain margins, over the common modes where the phase reaches -180 deg in the sweep, and how
* many of them did
let gm_worst_1 = 1000
let gm_worst_2 = 1000
let gm_worst_3 = 1000
let gm_found_1 = 0
let gm_found_2 = 0
let gm_found_3 = 0
let loop_failures_1 = 0
let loop_failures_2 = 0
let loop_failures_3 = 0
let op_failures = 0
let index = 0

foreach common_mode 0.2 0.4 0.6
  alterparam input_cm = $common_mode
  reset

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

  foreach loop 1 2 3
    let index = index + 1

    * VOLTAGE INJECTION
    * Tv is the return over the load side, -v(driver)/v(load).
    if $loop = 1
      alter @vinject_p[acmag] = 0.5
      alter @vinject_n[acmag] = -0.5
      set name = "differential loop"
    end
    if $loop = 2
      alter @vinject_cm[acmag] = 1
      set name = "common-mode loop"
    end
    if $loop = 3
      alter @vinject_source[acmag] = 1
      set name = "source-bias loop"
    end
    ac dec 40 1 100meg
    if $loop = 1
      let tv = -v(outp,outn) / v(feedback_p,feedback_n)
    end
    if $loop = 2
      let tv = -v(vcmfb_cmfb) / v(vcmfb_bleed)
    end
    if $loop = 3
      let tv = -v(vs_return) / v(vs)
    end
    set first = $curplot

    * CURRENT INJECTION
    * A unit current goes into the driving side with the voltage source at zero. Of it, -i(V) flows
    * on into the load side, and Ti is the rest over that part.
    alter @vinject_p[acmag] = 0
    alter @vinject_n[acmag] = 0
    alter @vinject_cm[acmag] = 0
    alter @vinject_source[acmag] = 0
    if $loop = 1
      alter @iinject_p[acmag] = 0.5
      alter @iinject_n[acmag] = -0.5
    end
    if $loop = 2
      alter @iinject_cm[acmag] = 1
    end
    if $loop = 3
      alter @iinject_source[acmag] = 1
    end
    ac dec 40 1 100meg
    if $loop = 1
      let load_current = i(vinject_n) - i(vinject_p)
    end
    if $loop = 2
      let load_current = -i(vinject_cm)
    end
    if $loop = 3
      let load_current = -i(vinject_source)
    end
    alter @iinject_p[acmag] = 0
    alter @iinject_n[acmag] = 0
    alter @iinject_cm[acmag] = 0
    alter @iinject_source[acmag] = 0
    let ti = (1 - load_current) / load_current

    * COMBINATION
    let tv = {$first}.tv
    let loop = (tv*ti - 1) / (tv + ti + 2)
    destroy $first
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    let tv_db = db(tv)
    let tv_phase = 180/pi*cph(tv)

    * UNITY CROSSINGS
    * This ngspice has no sum(), so the crossings are counted from the mean of the changes. The margin is
    * read only where |T| falls through 0 dB exactly once, so that every meas below finds its point.
    * The voltage break alone is read at its first fall, for comparison only.
    let points = length(loop_db)
    let above = loop_db gt 0
    let crossings = floor(mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1) + 0.5)
    let low_db = loop_db[0]
    let peak_db = vecmax(loop_db)
    if (crossings = 1) & (above[0] = 1)
      meas ac crossing_$&index when loop_db=0 fall=1 > /dev/null
      meas ac phase_$&index find loop_phase when loop_db=0 fall=1 > /dev/null
      let crossing = crossing_$&index
      * cph can leave the phase a whole turn high (396 deg read for 36 deg), so the margin is
      * brought back into -180 to 180 deg before it is compared.
      let pm = 180 + phase_$&index
      let pm = pm - 360*floor((pm + 180)/360)
      let tv_above = tv_db gt 0
      let tv_crossings = floor(mean(abs(tv_above[1,points-1] - tv_above[0,points-2])) * (points - 1) + 0.5)
      if (tv_crossings ge 1) & (tv_above[0] = 1)
        meas ac tv_phase_$&index find tv_phase when tv_db=0 fall=1 > /dev/null
        let pm_voltage = 180 + tv_phase_$&index
        let pm_voltage = pm_voltage - 360*floor((pm_voltage + 180)/360)
        set voltage_break = "$&pm_voltage deg"
      else
        set voltage_break = "no crossing"
      end
      echo "  $name: $&low_db dB at 1 Hz, |T| at most $&peak_db dB, crosses at $&crossing Hz, phase margin $&pm deg (voltage break alone $voltage_break)"
      let pm_worst_$loop = min(pm_worst_$loop, pm)

      * GAIN MARGIN
      * The unwrapped phase is shifted by the whole turns taken off the margin above, so that it reads
      * 180 deg at low frequency and 0 where the loop turns positive; the gain margin is -|T| in dB at
      * its first fall through 0. A fall below the unity crossing would make the loop conditionally
      * stable, and is reported as such.
      let turns = pm - (180 + phase_$&index)
      let margin_phase = 180 + loop_phase + turns
      if vecmin(margin_phase) lt 0
        meas ac turn_$&index when margin_phase=0 fall=1 > /dev/null
        meas ac gm_$&index find loop_db when margin_phase=0 fall=1 > /dev/null
        let gm = -gm_$&index
        let turn = turn_$&index
        if turn gt crossing
          echo "  $name: phase through -180 deg at $&turn Hz, gain margin $&gm dB"
        else
          echo "  $name: phase through -180 deg at $&turn Hz, below the unity crossing, gain margin $&gm dB"
        end
        let gm_worst_$loop = min(gm_worst_$loop, gm)
        let gm_found_$loop = gm_found_$loop + 1
      else
        echo "  $name: phase stays above -180 deg to 100 MHz, gain margin unbounded in the sweep"
      end
    else
      echo "  $name: $&low_db dB at 1 Hz, |T| at most $&peak_db dB, crosses 0 dB $&crossings times, no phase margin"
      let loop_failures_$loop = loop_failures_$loop + 1
    end
  end
end

* FIGURES
* A gain margin is the worst of those read; where the phase reached -180 deg at no common mode it
* is not printed, so that a row on it fails as not measured rather than pass on a placeholder.
* A loop without its margin gives no figure, so that its row fails as not measured. The line does not
* start with "error:", because signoff voids a whole run on that and the other loops' figures stand.
if op_failures = 0
  if loop_failures_1 = 0
    echo "pm_dm_deg = $&pm_worst_1"
    if gm_found_1 gt 0
      echo "gm_dm_db = $&gm_worst_1"
    else
      echo "no figure: differential loop phase stays above -180 deg to 100 MHz at every common mode, gain margin not read"
    end
  else
    echo "no figure: differential loop without a single falling unity crossing at $&loop_failures_1 common modes"
  end
  if loop_failures_2 = 0
    echo "pm_cm_deg = $&pm_worst_2"
    if gm_found_2 gt 0
      echo "gm_cm_db = $&gm_worst_2"
    else
      echo "no figure: CMFB loop phase stays above -180 deg to 100 MHz at every common mode, gain margin not read"
    end
  else
    echo "no figure: CMFB loop without a single falling unity crossing at $&loop_failures_2 common modes"
  end
  if loop_failures_3 = 0
    echo "pm_source_loop_deg = $&pm_worst_3"
    if gm_found_3 gt 0
      echo "gm_source_loop_db = $&gm_worst_3"
    else
      echo "no figure: source-bias loop phase stays above -180 deg to 100 MHz at every common mode, gain margin not read"
    end
  else
    echo "no figure: source-bias loop without a single falling unity crossing at $&loop_failures_3 common modes"
  end
else
  echo "error: operating point outside its window at $&op_failures common modes, no figures printed"
end
.endc
.end
