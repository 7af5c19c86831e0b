# launchgain datasheet

launchgain is a hard analog macro for the 0.8 V analog domain of a microcontroller's sensor front
end, on SKY130. It is a DC-coupled, fully differential amplifier with a closed-loop gain of 4, for
sensor signals whose common mode runs from 0.2 V to 0.6 V. The OTA has a bulk-driven
pseudo-differential input stage whose load is a diode-connected pfet pair in parallel with a
cross-coupled pair (gates and bulks crossed), so partial positive feedback raises the first-stage
gain without latching. A Miller-compensated class-A second stage drives 10 pF on each output. A CMFB
amplifier with bulk-driven differential-difference pairs, a proportional path and an integrator
holds the outputs at AVDD/2, and res_xhigh_po resistors set the gain. A 7-bit current DAC in the
first-stage loads removes the input offset. The code is found in production by a
successive-approximation FSM that reads the open-loop output sign through a StrongARM comparator,
and it is then fused.

## Block diagram

```
 inp --Rin--+--[fb_en]-- vinp --+------------------------------------------+
            |                   |  lg_core                                 |
 inn --Rin--|--[fb_en]-- vinn --+->[lg_input]--o1p/o1n-->[lg_stage2]--+--> outp, outn (10 pF each)
            |       vcm--[tie_en]-->^   ^  [eq]           ^  [eq]     |
            +---Rf || Cf (outn to vinp, outp to vinn)-----------------+
            [lg_trimdac]--o1p/o1n   [lg_cmfb]<--outp, outn, vcm
 iref -->[lg_bias]--vbn, vbp        [lg_vcm]--vcm
 outp, outn -->[lg_comparator]--q, qb-->[lg_lsup]--cmp--> lg_trim_fsm (DVDD)
 test_mode, clk32k, fuse[6:0] --> lg_trim_fsm --> code[6:0], fb_en, tie_en, eq, cmp_clk, trim_code[6:0], trim_done
```

| block | function |
|---|---|
| lg_core | the drawn OTA: bulk-driven input with diode and cross-coupled loads, second stage with Miller compensation, CMFB amplifier with integrator |
| lg_bias | bias mirrors from the 100 nA reference |
| lg_vcm | AVDD/2 reference for the CMFB and the test-mode tie |
| lg_trimdac | 7-bit trim current DAC into o1p and o1n, with a half-LSB unit used during the search |
| lg_feedback | Rin 2 MOhm and Rf 8 MOhm of res_xhigh_po a side, Cf 0.55 pF, feedback and tie switches |
| lg_comparator, lg_lsup | StrongARM comparator on AVDD and its level shifter to DVDD |
| lg_trim_fsm | successive-approximation search, synthesised on sky130_fd_sc_hd |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| inp, inn | in | AVDD | signal, common mode 0.2 to 0.6 V |
| outp, outn | out | AVDD | 0.8 Vpp differential full scale, common mode AVDD/2, 10 pF each |
| iref | in | AVDD | 100 nA sunk by the macro; see the operating conditions |
| test_mode | in | DVDD | high runs the trim search, low is normal operation and resets the FSM; must be low while DVDD comes up |
| clk32k | in | DVDD | 32.768 kHz |
| fuse[6:0] | in | DVDD | fused trim code, drives the DAC in normal mode |
| trim_code[6:0], trim_done | out | DVDD | code found by the search, for fusing while test_mode is still high |
| avdd, dvdd, vss | supply | | one ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 0.72 | 0.80 | 0.88 | V |
| DVDD | 1.60 | 1.80 | 1.95 | V |
| temperature | 0 | 27 | 70 | C |
| input common mode | 0.2 | | 0.6 | V |
| load on each output | | 10 | | pF |
| reference current: characterised at 100 nA only; a higher reference lowers the CMFB loop's phase margin, and 120 nA fails the specification's 45 deg at ss_hot (see below) | | 100 | | nA |
| source resistance of each input (benches) | | 1 | | kOhm |
| clk32k | | 32.768 | | kHz |

The four characterisation corners are tt (0.80 V, 27 C, DVDD 1.80 V), ss_cold (ss, 0.72 V, 0 C,
DVDD 1.60 V, passives high), ff_hot (ff, 0.88 V, 70 C, DVDD 1.95 V, passives low) and ss_hot (ss,
0.72 V, 70 C, DVDD 1.60 V, passives high).

The CMFB loop's gain rises with the reference current. With 120 nA its phase margin is 42.3 deg at
ss_hot and 45.5 deg at ss_cold, against the specification's 45 deg; with 80 nA it is 58.5 deg or
more at the four corners (`signoff sim signoff/launchgain.toml stab --corner
tt,ss_cold,ff_hot,ss_hot --samples 0 --at iref=80n,120n` of commit 1ec978d, extracted lg_core).

## Electrical characteristics

The table gives the minimum, typical and maximum of every row of the specification and of our own
rows, over the four corners, or over the fixed-seed mismatch samples at tt where the row has them.
Typical is tt without mismatch (with the row's own bench setting where it has one), or the median of
the samples. It was typed out by `scripts/results_table.py --datasheet` from `signoff run
signoff/launchgain.toml` of commit 1ec978d. The column "from" says what each figure simulates:
"extracted lg_core" is the drawn core from Magic's extraction with the other blocks as schematics,
"schematic" the comparator and level shifter alone, and "model" rows run the real-number model with
parameters from the extracted core. Rows of the logic and the flow run once, in Icarus and in
OpenROAD. THD at ss_hot misses the stretch limit of -70 dBc and the CMFB loop's gain margin misses
our own 10 dB (see Open items). The closed-loop gain is read after the trim search with the input
common mode at AVDD/2 (function_gain), 0.2 V (function_gain_cm_low) and 0.6 V
(function_gain_cm_high); its error is largest at ss_hot with 0.6 V, 0.91 %, where the input
junctions conduct.

| parameter | row | min | typ | max | limit | from |
|---|---|---|---|---|---|---|
| open-loop DC gain, loaded by the feedback network and 10 pF | dc_gain | 61.65 | 65.12 | 65.89 | at least 60 dB | extracted lg_core, 4 corners |
| phase margin of the differential loop, gain of 4, 10 pF loads | pm_closed_loop | 63.81 | 66.55 | 72.18 | at least 55 deg | extracted lg_core, 4 corners |
| phase margin of the CMFB loop | pm_cmfb | 66.38 | 76.87 | 80.12 | at least 45 deg | extracted lg_core, 4 corners |
| cross-coupled to diode load transconductance ratio | gm_ratio | 0.6295 | 0.7967 | 0.8043 | at least 0.6 and at most 0.85 | extracted lg_core, 4 corners |
| OTA unity-gain frequency (stretch, gates nothing) | ugf | 327 | 363.8 | 389.8 | at least 300 kHz | extracted lg_core, 4 corners |
| 0.8 Vpp differential output at 1 kHz | thd | -80.89 | -80.53 | -65.99 | at most -60 dBc | extracted lg_core, 4 corners |
| 0.8 Vpp differential output at 1 kHz (stretch, gates nothing) | thd_stretch | -80.89 | -80.53 | -65.99 | at most -70 dBc | extracted lg_core, 4 corners |
| full-scale rms over output noise from .noise, 10 Hz to 20 kHz, input common mode 0.4 V | dynamic_range | 61.42 | 62.47 | 63.07 | at least 56 dB | extracted lg_core, 4 corners |
| closed-loop gain at 1 kHz against its mid-range value, input common mode 0.2 to 0.6 V | gain_vs_cm | 0.002539 | 0.002539 | 0.03018 | at most 0.5 dB | extracted lg_core, 4 corners |
| power | power | 11.27 | 11.27 | 11.27 | at most 12 uW | extracted lg_core, 1 corner |
| trim span on each side, referred to the OTA input | trim_range | 49.83 | 58.2 | 72.37 | at least 40 mV | extracted lg_core, 4 corners |
| input offset after trim at 27 C, input common mode AVDD/2, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_27c | 0.0546 | 0.281 | 0.6142 | at most 1 mV | extracted lg_core, 40 samples |
| input offset after trim at 0 C, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_0c | 0.0539 | 0.3919 | 0.8778 | at most 5 mV | extracted lg_core, 40 samples |
| input offset after trim at 70 C, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_70c | 0.1367 | 0.5538 | 1.033 | at most 5 mV | extracted lg_core, 40 samples |
| whole circuit with its FSM: input offset after the trim search, fuse and release | function_trim_typical | 0.1168 | 0.2328 | 0.393 | at most 1 mV | extracted lg_core, 5 samples |
| whole circuit after its trim search: 1 kHz gain against 4, input common mode AVDD/2 (0.2 V and 0.6 V in function_gain_cm_low and function_gain_cm_high) | function_gain | 0.3234 | 0.3234 | 0.5167 | at most 1 % | extracted lg_core, 4 corners |
| supplies ramped from zero: output common mode and differential output settled | startup | 271.9 | 378.1 | 401.3 | at most 500 us | extracted lg_core, 4 corners |
| closed-loop -3 dB frequency of the real-number model against the transistors | model_agreement | 0.1587 | 0.939 | 1.452 | at most 15 % | model, parameters from extracted lg_core, 4 corners |
| logic bench | logic_bench | 0 | 0 | 0 | at most 0 | RTL and gates in Icarus, one run |
| logic reset | logic_reset | 0 | 0 | 0 | at most 0 | RTL and gates in Icarus, one run |
| flow violations | flow_violations | 0 | 0 | 0 | at most 0 | routed FSM in OpenROAD, one run |
| flow setup slack | flow_setup_slack | 1.221e+04 | 1.221e+04 | 1.221e+04 | at least 0 ns | routed FSM in OpenROAD, one run |
| flow hold slack | flow_hold_slack | 0.1914 | 0.1914 | 0.1914 | at least 0 ns | routed FSM in OpenROAD, one run |
| search ends on the right code when its decision is 0.1 LSB from the boundary | dr10_close_decision | 64 | 64 | 64 | at least 64 and at most 64 | extracted lg_core, 1 corner |
| wrong decisions at +-2 mV and +-20 mV | comparator_decisions | 0 | 0 | 0 | at most 0 | schematic, 4 corners |
| decision within one clock high phase | comparator_time | 0.3745 | 0.6131 | 4.291 | at most 30 us | schematic, 4 corners |
| AVDD ramped over 1 ms, from the start of the ramp | startup_slow_ramp | 971.8 | 1061 | 1081 | at most 1500 us | extracted lg_core, 4 corners |
| o1p and o1n held at AVDD with the supplies up, from release | startup_o1_high | 177.6 | 218.7 | 275.7 | at most 500 us | extracted lg_core, 4 corners |
| 0.3 V differential input for 50 us, from release | overload_recovery | 73.58 | 111.8 | 111.8 | at most 500 us | extracted lg_core, 4 corners |
| dc gain mismatch | dc_gain_mismatch | 64.96 | 65.03 | 65.38 | at least 60 dB | extracted lg_core, 5 samples |
| differential loop by double injection between the outputs and the feedback network | pm_closed_loop_mismatch | 66.49 | 66.69 | 66.74 | at least 55 deg | extracted lg_core, 5 samples |
| gm ratio mismatch | gm_ratio_mismatch | 0.7835 | 0.7918 | 0.8068 | at least 0.6 and at most 0.85 | extracted lg_core, 5 samples |
| source-bias loop of lg_input by double injection between vs and the sense pair's return; no figure without one falling unity crossing | pm_source_loop | 86.77 | 86.77 | 121.5 | at least 45 deg | extracted lg_core, 4 corners |
| AVDD minus o1 (bleed and DAC VSD), input common mode 0.55 V | headroom_bleed | 198 | 317.6 | 413.1 | at least 150 mV | extracted lg_core, 4 corners |
| input device VDS, four UT at 0 C, input common mode 0.55 V | headroom_input | 179.7 | 213.5 | 213.5 | at least 94 mV | extracted lg_core, 4 corners |
| output common mode off vcm, worst over input common modes 0.2 to 0.6 V | output_cm_error | 1.029 | 1.029 | 2.922 | at most 20 mV | extracted lg_core, 4 corners |
| function gain mismatch | function_gain_mismatch | 0.1366 | 0.3986 | 0.4475 | at most 1 % | extracted lg_core, 5 samples |
| 1 kHz gain from the pins against 4 after trim, input common mode 0.2 V | function_gain_cm_low | 0.3537 | 0.3537 | 0.5323 | at most 1 % | extracted lg_core, 4 corners |
| 1 kHz gain from the pins against 4 after trim, input common mode 0.6 V, where the input junctions conduct when hot | function_gain_cm_high | 0.2998 | 0.2998 | 0.9109 | at most 1 % | extracted lg_core, 4 corners |
| closed-loop -3 dB frequency of the model at input common mode AVDD/2 covers the 20 kHz band of the dynamic range | model_bandwidth | 29.64 | 39.27 | 52 | at least 20 kHz | model, parameters from extracted lg_core, 4 corners |
| closed-loop -3 dB frequency of the transistors at input common mode 0.4 V covers the 20 kHz band of the dynamic range | closed_loop_bandwidth | 29.23 | 39.64 | 52.34 | at least 20 kHz | extracted lg_core, 4 corners |
| differential loop by double injection, 20 pF loads and a 10 kOhm source on each input | pm_closed_loop_heavy | 53.7 | 56.54 | 63.18 | at least 45 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, 20 pF loads and a 10 kOhm source on each input | pm_cmfb_heavy | 59.08 | 69.67 | 73.57 | at least 45 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, with the margin beyond the specification's 45 deg | pm_cmfb_margin | 66.38 | 76.87 | 80.12 | at least 55 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, -|T| where its phase reaches -180 deg (worst of 0.2, 0.4, 0.6 V) | gm_cmfb_margin | 7.146 | 7.877 | 8.775 | at least 10 dB | extracted lg_core, 4 corners |
| wrong decisions at +-2 mV and +-20 mV | comparator_decisions_dvdd_high | 0 |  | 0 | at most 0 | schematic, 2 corners |
| decision within one clock high phase | comparator_time_dvdd_high | 0.6492 |  | 4.445 | at most 30 us | schematic, 2 corners |
| wrong decisions at +-2 mV and +-20 mV | comparator_decisions_dvdd_low | 0 |  | 0 | at most 0 | schematic, 1 corner |
| decision within one clock high phase | comparator_time_dvdd_low | 0.4504 |  | 0.4504 | at most 30 us | schematic, 1 corner |

### Reported figures

The specification reports these without a limit. `scripts/datasheet_plots.py --reported` types them
out from the same run: the OTA's own input current at 70 C with each corner's process and AVDD
(cmsweep), and the input offset of the 40 fixed-seed samples at tt before trim (trim).

| figure | tt | ss_cold | ff_hot | ss_hot | unit |
|---|---|---|---|---|---|
| OTA input current at 70 C with the corner's process and AVDD, largest over input common modes 0.2 to 0.6 V | 1.598 | 16.8 | 0.05674 | 16.8 | nA |

| figure | samples | mean | sigma | largest magnitude | unit |
|---|---|---|---|---|---|
| input offset before trim at 27 C | 40 | -0.218 | 1.39 | 2.62 | mV |

## Typical curves

Every curve comes from the same run, except the THD sweep over amplitude, which is `make
datasheet-sweep` of commit 1ec978d, the same circuit. All are from the extracted lg_core with the
other blocks as schematics, at the four corners. `scripts/datasheet_plots.py` types them out.

![open-loop and closed-loop response](plots/response.png)

The OTA's open-loop gain is taken with the loop closed for DC, loaded by the feedback network and the
10 pF loads. The thin curves are the closed-loop gain from the pins (12 dB), with the pins at 0.4 V.
The closed loop covers the 20 kHz band over the whole input range: with the pins at 0.2 V and 0.6
V its -3 dB frequency is 23.9 kHz or more at the four corners, the least at ss_hot with 0.6 V,
where the input junctions conduct (`signoff sim signoff/launchgain.toml ol noise --corner
tt,ss_cold,ff_hot,ss_hot --samples 0 --at incm=0.2,0.6` of commit 1ec978d, extracted lg_core).

![THD against output amplitude](plots/thd_amplitude.png)

THD at 1 kHz, worst of the input common modes 0.2, 0.4 and 0.6 V, against the differential output
amplitude. Full scale is 0.8 Vpp.

![output noise density](plots/noise.png)

Differential output noise density from .noise with the pins at 0.4 V, with the thermal noise of
the feedback resistors added in the bench because the kit's res_xhigh_po body is silent in .noise.
At ss_hot the dynamic range is lower with the input common mode at 0.6 V, where the input
junctions raise the output noise: 59.7 dB, against 61.3 dB at 0.2 V (the same run as the band
above); at the other corners it is 61.1 dB or more at 0.2 V and 0.6 V.

![closed-loop gain against input common mode](plots/gain_cm.png)

![offset before and after trim](plots/offset_trim.png)

Input offset of the 40 fixed-seed mismatch samples at tt, before and after trim. Each point after
trim is the worst over the supplies 0.72, 0.80 and 0.88 V, at 27 C with the input common mode at
AVDD/2 and, separately, the worse of 0 and 70 C over the input common modes 0.2 V, AVDD/2 and 0.6
V.

![start-up](plots/startup.png)

Output common mode and differential output while AVDD ramps in 10 us and DVDD follows 20 us later.
The output common mode first follows AVDD while vbp comes down, then falls through to ground once
as o1 comes off AVDD and the CMFB's integrator unwinds; the worse of the two supply orders settles
272 to 401 us from the start (startup.settle_us).

## Trim procedure

In normal mode fb_en is high, tie_en and eq are low, the DAC takes fuse[6:0], and cmp_clk is held
low. The search opens the feedback network, ties the OTA inputs to vcm and tests one bit every 16
clocks from the MSB. In the first clock of each bit eq shorts o1p to o1n and outp to outn, so the
open-loop OTA starts from balance. For the next 14 clocks it integrates its residual offset on the
Miller capacitors, cmp_clk is pulsed in the last clock, and the decision is taken at the next edge.
A half-LSB unit is steered into the DAC while tie_en is high, so the search rounds to the nearest
code rather than truncating.

1. Apply AVDD, DVDD and the 100 nA reference with test_mode low, and hold the inputs at a common
   mode of AVDD/2 with no differential signal. The FSM has no power-on reset, so test_mode must be
   low while DVDD comes up.
2. Check that trim_done is low. A high trim_done before the search means that the FSM was not
   reset, and test_mode must be taken low again.
3. Raise test_mode with clk32k running.
4. Wait for trim_done to rise, 117 clocks (3.57 ms) after test_mode.
5. Read trim_code and fuse it while test_mode is still high.
6. Lower test_mode. The FSM resets at once, the feedback network closes, and the DAC takes the fused
   code.

| signal | normal mode | during the search | after trim_done |
|---|---|---|---|
| fb_en | high | low from the first clock after the two-flop release | low |
| tie_en | low | high one clock after fb_en falls | high |
| eq | low | high in the first clock of each bit | low |
| cmp_clk | low | one clock high at the end of each bit | low |
| code | fuse[6:0] | trial code | trim_code |

## Trim FSM

lg_trim_fsm is synthesised on sky130_fd_sc_hd and sits on DVDD. test_mode low resets it at once and
is released through two flops on clk32k. After test_mode rises, trim_done rises on the 117th rising
edge of clk32k: two release flops, one clock each for fb_en and tie_en, seven bits of 16 clocks and
the decision edge. During the three clocks before the first bit the DAC holds code 0,
which the eq pulse of the first bit clears from the OTA.

The logic bench runs lg_trim_fsm with the real-number model of the amplifier in Icarus and checks
48 cases: offsets across the trim range, at both ends and beyond them, 0.1 LSB either side of
rounding boundaries (the MSB carry among them), test_mode dropped in the middle of a search, and
the fuse path in normal mode. Each final code is compared with the ideal rounding, and fb_en,
tie_en, eq and cmp_clk are checked clock by clock. The reset test starts with every flop unknown
and test_mode low, as the pin table asks, and counts unknown outputs on the RTL and on the Yosys
gate netlist. The OpenROAD flow places and routes the FSM on sky130hd at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate.

| figure | result | source |
|---|---|---|
| logic bench failures, 48 cases | 0 | RTL in Icarus |
| unknown output bits after reset | 0 in RTL, 0 in gates | RTL and Yosys gates in Icarus |
| routing DRC, antenna, max slew, max capacitance and max fanout violations | 0 | routed FSM in OpenROAD |
| worst setup slack, slow and fast | 12205.62 and 12206.59 ns | routed FSM with its parasitics |
| worst hold slack, slow and fast | 0.458 and 0.191 ns | routed FSM with its parasitics |

The setup slack is large because clk32k has a period of 30.5 us and the FSM is a few levels of
logic. The port budgets are 30 % of the period each, counted from the clock's mean arrival at the
registers. The removal check of test_mode against the reset synchroniser is not timed, because its
release may fall anywhere in the cycle; recovery is.

## Real-number model

`rtl/lg_amp_model.sv` is a real-number SystemVerilog model of the OTA, the feedback network, the trim
DAC and the comparator, which runs in Icarus. The OTA is a gain A0 with two poles, FP1 and FP2, whose
output rate is limited to the slew rate and whose output is clipped at VSWING from the common mode.
Its gain and output common mode depend on the OTA input common mode through two polynomials. The
summing nodes obey

(CIN + CF) dvs/dt = (ui - vs)/RIN - (vo + vs)/RF - CF dvo/dt

for the differential input ui, OTA input vs and output vo. The DAC weighs bits 0 and 1 by LSB and the
upper bits by the measured span, and the half-LSB search unit is steered with tie_en. The comparator
samples the output sign on the rising edge of cmp_clk.

The model bench takes every parameter from block simulations of the transistor circuit at each
corner (open-loop AC response, OTA input current, the feedback network alone, operating points at
three input common modes and four trim codes, and a DC sweep of the open loop). It then runs the model
in closed loop and compares its -3 dB frequency with that of the transistors at the same corner.
The parameters below are from the model bench in the run of the electrical table.

| parameter | name | unit | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|---|
| open-loop DC gain | A0 | V/V | 1804 | 1977 | 1207 | 1305 |
| dominant pole | FP1 | Hz | 305.7 | 283.2 | 420.8 | 358.5 |
| second pole | FP2 | kHz | 269 | 306.8 | 235.8 | 265.3 |
| OTA input capacitance, each side | CIN | pF | 2.741 | 3.025 | 2.462 | 2.863 |
| output slew rate, each side | SLEW | V/us | 0.4502 | 0.4129 | 0.4904 | 0.4428 |
| output swing from the common mode, each side | VSWING | V | 0.2431 | 0.2142 | 0.2689 | 0.1919 |
| gain change against OTA input common mode | GAIN_CM1 | 1/V | 0.3834 | 0.4269 | 0.2709 | 0.1136 |
| gain change, second order | GAIN_CM2 | 1/V^2 | -0.003729 | -0.1948 | -0.1166 | -1.119 |
| output common mode off AVDD/2 | VOCM0 | mV | -0.9766 | -2.747 | -1.467 | -1.348 |
| output common mode against input common mode | VOCM1 | V/V | 0.0002734 | 0.0008062 | 0.0005573 | -0.0004914 |
| input resistor | RIN | MOhm | 2 | 2.3 | 1.7 | 2.299 |
| feedback resistor | RF | MOhm | 7.998 | 9.198 | 6.798 | 9.198 |
| feedback capacitor with the resistors' own | CF | pF | 0.5244 | 0.5889 | 0.4635 | 0.5885 |
| input offset at code 64 | VOS | mV | -0.5019 | -0.4455 | -0.5983 | -0.5924 |
| trim step, bit 0 | LSB | mV | 0.887 | 0.7562 | 1.11 | 0.9715 |
| trim span, code 0 to 127 | SPAN | mV | 117.7 | 100.8 | 146.5 | 131 |
| closed-loop -3 dB, model | | kHz | 39.27 | 30.12 | 52.00 | 29.64 |
| closed-loop -3 dB, transistors | | kHz | 39.64 | 30.17 | 52.77 | 29.36 |

The model is linear within its swing and slew limits, so its spectrum says nothing about distortion,
which the THD rows and the THD curve measure on transistors. With the parameters of an earlier
circuit (commit f550e82, not run again on this one) its closed-loop gain at 1 kHz at tt is flat to
0.001 % from 0.02 to 1.0 Vpp differential and falls by 2.4 % at 1.1 Vpp and 6.9 % at 1.2 Vpp (`make
model-gain-amplitude`). VSWING at ss_hot, 0.192 V a side, lies under the full scale of 0.2 V a
side, so the model clips there at full scale while the transistors compress gradually (THD -66.0
dBc at 0.8 Vpp at ss_hot). The model has no OTA input conductance, so it leaves out the gain that
the input junctions take at 70 C with the input at 0.6 V.

Over 300 offsets drawn from the transistors' spread at tt, the FSM and the model with its default
DAC find codes from 59 to 68 and leave every residual within 1 mV, the worst at 0.568 mV (`make
model-trim300`, commit 507310e).

## Layout

The drawn block is lg_core, the OTA with its CMFB, written by one klayout.db script
(`layout/lg_core.py`). It measures 569.5 x 488.8 um. The input pair is a common centroid of four
isolated p-wells in deep n-well (ABBA), each holding its share of the input device and its replica.
Each o1 n-well holds its diode, the crossed partner of the other side and the second-stage device,
with dummies, so that the cross-to-diode ratio and the second-stage mirror ratio are ratios of
matched devices. The Miller capacitors are MIM over the second stage. The core is DRC clean in
the kit's KLayout deck, in Magic's rules and in the kit's rule licon.15, which that deck leaves out
(`make layout-rules`), matches its schematic in LVS, and every row marked "extracted lg_core" simulates
Magic's capacitance extraction. The feedback network, DAC, bias, comparator and level shifter are
not drawn and are simulated as schematics with estimated wire loads.

![lg_core layout](lg_core_layout.png)

## Open items

The list `signoff/pending`, which `make check` prints, holds every figure not yet met, with its
figures and attempts:

- THD at ss_hot is -66.0 dBc against the stretch limit of -70 dBc (and -66.2 to -69.8 dBc at three
  crossings at 0.72 V and 70 C); the specification's -60 dBc holds. The input junction current at
  70 C (16.8 nA at ss, 0.72 V) and the output stage's swing at ss_hot (0.192 V a side, under the
  full scale of 0.2 V) are the causes named so far.
- The CMFB loop's gain margin is 7.1 to 8.8 dB at the corners against our own 10 dB; its phase
  margin holds 66 deg or more. At ss, 0.72 and 0.88 V, 0 C with the passives low its phase passes
  -180 deg at 2.6 to 3.8 kHz, below its crossing, where its gain is still 41 to 59 dB, with 62.7 deg
  or more of phase margin.
- The design review's margin of 62 dB of open-loop gain is missed at ff_hot (61.6 dB) and at the two
  ff, 70 C crossings (61.0 dB least); the specification's 60 dB holds everywhere.
- `make trim300` found no DC operating point for one step of one sample of 300; from power-up that
  sample's points are within every limit.
- The isolated p-wells carry the kit's pw2dn junction with its perimeter only, because the model's
  area term misbehaves in ngspice 45. The area's capacitance is a fixed estimate and its reverse
  leakage is left out.
