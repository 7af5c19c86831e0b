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
| lg_feedback | Rin 2 MOhm and Rf 8 MOhm of res_xhigh_po a side, Cf 0.76 pF, feedback and tie switches |
| lg_comparator, lg_lsup | StrongARM comparator on AVDD and its level shifter to DVDD |
| lg_trim_fsm | successive-approximation search, synthesised on sky130_fd_sc_hd |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| inp, inn | in | AVDD | signal, common mode 0.2 to 0.6 V |
| outp, outn | out | AVDD | 0.8 Vpp differential full scale, common mode AVDD/2, 10 pF each |
| iref | in | AVDD | 100 nA sunk by the macro |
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
| reference current | | 100 | | nA |
| source resistance of each input (benches) | | 1 | | kOhm |
| clk32k | | 32.768 | | kHz |

The four characterisation corners are tt (0.80 V, 27 C, DVDD 1.80 V), ss_cold (ss, 0.72 V, 0 C,
DVDD 1.60 V, passives high), ff_hot (ff, 0.88 V, 70 C, DVDD 1.95 V, passives low) and ss_hot (ss,
0.72 V, 70 C, DVDD 1.60 V, passives high).

## Electrical characteristics

The table gives the minimum, typical and maximum of every row of the specification and of our own
rows, over the four corners, or over the fixed-seed mismatch samples at tt where the row has them.
Typical is tt without mismatch, or the median of the samples. It was typed out by
`scripts/results_table.py --datasheet` from `signoff run signoff/launchgain.toml` of commit
4636599. The column "from" says what each figure simulates: "extracted lg_core" is the drawn core
from Magic's extraction with the other blocks as schematics, "schematic" the comparator and level
shifter alone, and "model" rows run the real-number model with parameters from the extracted core.
Rows of the logic and the flow run once, in Icarus and in OpenROAD. THD at ss_hot misses the
stretch limit of -70 dBc and the CMFB loop's gain margin misses our own 10 dB (see Open items).

| parameter | row | min | typ | max | limit | from |
|---|---|---|---|---|---|---|
| open-loop DC gain, loaded by the feedback network and 10 pF | dc_gain | 61.12 | 64.84 | 65.8 | at least 60 dB | extracted lg_core, 4 corners |
| phase margin of the differential loop, gain of 4, 10 pF loads | pm_closed_loop | 61.46 | 65.02 | 70.23 | at least 55 deg | extracted lg_core, 4 corners |
| phase margin of the CMFB loop | pm_cmfb | 66.08 | 75.31 | 75.31 | at least 45 deg | extracted lg_core, 4 corners |
| cross-coupled to diode load transconductance ratio | gm_ratio | 0.6292 | 0.7967 | 0.8043 | at least 0.6 and at most 0.85 | extracted lg_core, 4 corners |
| OTA unity-gain frequency (stretch, gates nothing) | ugf | 330.4 | 373.6 | 406.7 | at least 300 kHz | extracted lg_core, 4 corners |
| 0.8 Vpp differential output at 1 kHz | thd | -80.3 | -79.79 | -63.17 | at most -60 dBc | extracted lg_core, 4 corners |
| 0.8 Vpp differential output at 1 kHz (stretch, gates nothing) | thd_stretch | -80.3 | -79.79 | -63.17 | at most -70 dBc | extracted lg_core, 4 corners |
| full-scale rms over output noise from .noise, 10 Hz to 20 kHz | dynamic_range | 61.08 | 62.23 | 62.91 | at least 56 dB | extracted lg_core, 4 corners |
| closed-loop gain at 1 kHz against its mid-range value, input common mode 0.2 to 0.6 V | gain_vs_cm | 0.003401 | 0.003422 | 0.0519 | at most 0.5 dB | extracted lg_core, 4 corners |
| power | power | 11.31 | 11.31 | 11.31 | at most 12 uW | extracted lg_core, 1 corner |
| trim span on each side, referred to the OTA input | trim_range | 47.09 | 56.12 | 71.2 | at least 40 mV | extracted lg_core, 4 corners |
| input offset after trim at 27 C, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_27c | 0.0265 | 0.335 | 0.6331 | at most 1 mV | extracted lg_core, 40 samples |
| input offset after trim at 0 C, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_0c | 0.1164 | 0.4228 | 0.7275 | at most 5 mV | extracted lg_core, 40 samples |
| input offset after trim at 70 C, worst of 0.72, 0.80 and 0.88 V | offset_trimmed_70c | 0.062 | 0.5247 | 1.105 | at most 5 mV | extracted lg_core, 40 samples |
| whole circuit with its FSM: input offset after the trim search, fuse and release | function_trim_typical | 0.02313 | 0.1018 | 0.3291 | at most 1 mV | extracted lg_core, 5 samples |
| whole circuit after its trim search: 1 kHz gain against 4 | function_gain | 0.3512 | 0.3512 | 0.5471 | at most 1 % | extracted lg_core, 4 corners |
| supplies ramped from zero: output common mode and differential output settled | startup | 251.1 | 338.7 | 338.7 | at most 500 us | extracted lg_core, 4 corners |
| closed-loop -3 dB frequency of the real-number model against the transistors | model_agreement | 0.3195 | 0.3968 | 2.357 | at most 15 % | model, parameters from extracted lg_core, 4 corners |
| logic bench | logic_bench | 0 | 0 | 0 | at most 0 | RTL and gates in Icarus, one run |
| logic reset | logic_reset | 0 | 0 | 0 | at most 0 | RTL and gates in Icarus, one run |
| flow violations | flow_violations | 0 | 0 | 0 | at most 0 | routed FSM in OpenROAD, one run |
| flow setup slack | flow_setup_slack | 1.221e+04 | 1.221e+04 | 1.221e+04 | at least 0 ns | routed FSM in OpenROAD, one run |
| flow hold slack | flow_hold_slack | 0.1914 | 0.1914 | 0.1914 | at least 0 ns | routed FSM in OpenROAD, one run |
| search ends on the right code when its decision is 0.1 LSB from the boundary | dr10_close_decision | 64 | 64 | 64 | at least 64 and at most 64 | extracted lg_core, 1 corner |
| wrong decisions at +-2 mV and +-20 mV | comparator_decisions | 0 | 0 | 0 | at most 0 | schematic, 4 corners |
| decision within one clock high phase | comparator_time | 0.3745 | 0.6131 | 4.291 | at most 30 us | schematic, 4 corners |
| AVDD ramped over 1 ms, from the start of the ramp | startup_slow_ramp | 1051 | 1060 | 1067 | at most 1500 us | extracted lg_core, 4 corners |
| o1p and o1n held at AVDD with the supplies up, from release | startup_o1_high | 180 | 231 | 275.1 | at most 500 us | extracted lg_core, 4 corners |
| 0.3 V differential input for 50 us, from release | overload_recovery | 77.87 | 97.22 | 120.8 | at most 500 us | extracted lg_core, 4 corners |
| dc gain mismatch | dc_gain_mismatch | 64.71 | 64.89 | 65.16 | at least 60 dB | extracted lg_core, 5 samples |
| differential loop by double injection between the outputs and the feedback network | pm_closed_loop_mismatch | 64.96 | 65.19 | 65.26 | at least 55 deg | extracted lg_core, 5 samples |
| gm ratio mismatch | gm_ratio_mismatch | 0.7903 | 0.8066 | 0.8095 | at least 0.6 and at most 0.85 | extracted lg_core, 5 samples |
| source-bias loop of lg_input by double injection between vs and the sense pair's return; no figure without one falling unity crossing | pm_source_loop | 70.33 | 70.33 | 107 | at least 45 deg | extracted lg_core, 4 corners |
| AVDD minus o1 (bleed and DAC VSD), input common mode 0.55 V | headroom_bleed | 198 | 317.6 | 413.1 | at least 150 mV | extracted lg_core, 4 corners |
| input device VDS, four UT at 0 C, input common mode 0.55 V | headroom_input | 178.8 | 199.6 | 211 | at least 94 mV | extracted lg_core, 4 corners |
| output common mode off vcm, worst over input common modes 0.2 to 0.6 V | output_cm_error | 0.861 | 0.861 | 2.506 | at most 20 mV | extracted lg_core, 4 corners |
| function gain mismatch | function_gain_mismatch | 0.1591 | 0.4233 | 0.4742 | at most 1 % | extracted lg_core, 5 samples |
| closed-loop -3 dB frequency of the model covers the 20 kHz band of the dynamic range | model_bandwidth | 23.13 | 30.58 | 41.57 | at least 20 kHz | model, parameters from extracted lg_core, 4 corners |
| closed-loop -3 dB frequency of the transistors covers the 20 kHz band of the dynamic range | closed_loop_bandwidth | 22.24 | 30.69 | 41.57 | at least 20 kHz | extracted lg_core, 4 corners |
| differential loop by double injection, 20 pF loads and a 10 kOhm source on each input | pm_closed_loop_heavy | 52.23 |  | 62.17 | at least 45 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, 20 pF loads and a 10 kOhm source on each input | pm_cmfb_heavy | 60.35 |  | 69.08 | at least 45 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, with the margin beyond the specification's 45 deg | pm_cmfb_margin | 66.08 | 75.31 | 75.31 | at least 55 deg | extracted lg_core, 4 corners |
| CMFB loop by double injection, -|T| where its phase reaches -180 deg (worst of 0.2, 0.4, 0.6 V) | gm_cmfb_margin | 6.677 | 7.904 | 9.158 | at least 10 dB | extracted lg_core, 4 corners |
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
| OTA input current at 70 C with the corner's process and AVDD, largest over input common modes 0.2 to 0.6 V | 3.735 | 34.85 | 0.04284 | 34.85 | nA |

| figure | samples | mean | sigma | largest magnitude | unit |
|---|---|---|---|---|---|
| input offset before trim at 27 C | 40 | -0.436 | 1.13 | 2.59 | mV |

## Typical curves

Every curve comes from the same run, except the THD sweep over amplitude, which is `make
datasheet-sweep` of commit c983b47, on the same circuit. All are from the extracted lg_core with the
other blocks as schematics, at the four corners. `scripts/datasheet_plots.py` types them out.

![open-loop and closed-loop response](plots/response.png)

The OTA's open-loop gain is taken with the loop closed for DC, loaded by the feedback network and the
10 pF loads. The thin curves are the closed-loop gain from the pins (12 dB).

![THD against output amplitude](plots/thd_amplitude.png)

THD at 1 kHz, worst of the input common modes 0.2, 0.4 and 0.6 V, against the differential output
amplitude. Full scale is 0.8 Vpp.

![output noise density](plots/noise.png)

Differential output noise density from .noise, with the thermal noise of the feedback resistors
added in the bench because the kit's res_xhigh_po body is silent in .noise.

![closed-loop gain against input common mode](plots/gain_cm.png)

![offset before and after trim](plots/offset_trim.png)

Input offset of the 40 fixed-seed mismatch samples at tt, before and after trim. Each point after
trim is the worst over the supplies 0.72, 0.80 and 0.88 V and the input common modes, at 27 C and,
separately, the worse of 0 and 70 C.

![start-up](plots/startup.png)

Output common mode and differential output while AVDD ramps in 10 us and DVDD follows 20 us later.
The output common mode first follows AVDD while vbp comes down, then falls through to ground once
as o1 comes off AVDD and the CMFB's integrator unwinds; the worse of the two supply orders settles
251 to 339 us from the start (startup.settle_us).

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
| open-loop DC gain | A0 | V/V | 1747 | 1963 | 1134 | 1417 |
| dominant pole | FP1 | Hz | 329.1 | 305.1 | 456.6 | 362.5 |
| second pole | FP2 | kHz | 244.7 | 276.9 | 215.5 | 240.6 |
| OTA input capacitance, each side | CIN | pF | 5.226 | 5.824 | 4.676 | 5.618 |
| output slew rate, each side | SLEW | V/us | 0.4502 | 0.413 | 0.4904 | 0.443 |
| output swing from the common mode, each side | VSWING | V | 0.243 | 0.2138 | 0.2688 | 0.1902 |
| gain change against OTA input common mode | GAIN_CM1 | 1/V | 0.647 | 0.7961 | 0.3902 | 0.4797 |
| gain change, second order | GAIN_CM2 | 1/V^2 | 0.5739 | 0.7466 | 0.3657 | -0.6278 |
| output common mode off AVDD/2 | VOCM0 | mV | -0.3464 | -1.175 | -1.596 | 1.801 |
| output common mode against input common mode | VOCM1 | V/V | 0.003515 | 0.007287 | 0.005472 | 0.00645 |
| input resistor | RIN | MOhm | 2 | 2.3 | 1.7 | 2.299 |
| feedback resistor | RF | MOhm | 7.998 | 9.198 | 6.798 | 9.198 |
| feedback capacitor with the resistors' own | CF | pF | 0.7299 | 0.8189 | 0.6455 | 0.8185 |
| input offset at code 64 | VOS | mV | -0.4842 | -0.4213 | -0.5889 | -0.6008 |
| trim step, bit 0 | LSB | mV | 0.8557 | 0.715 | 1.093 | 0.9852 |
| trim span, code 0 to 127 | SPAN | mV | 113.5 | 95.25 | 144.2 | 132.8 |
| closed-loop -3 dB, model | | kHz | 30.58 | 23.13 | 41.57 | 23.13 |
| closed-loop -3 dB, transistors | | kHz | 30.70 | 23.05 | 41.88 | 22.60 |

The model is linear within its swing and slew limits, so its spectrum says nothing about distortion,
which the THD rows and the THD curve measure on transistors. With the parameters of an earlier
circuit (commit f550e82, not run again on this one) its closed-loop gain at 1 kHz at tt is flat to
0.001 % from 0.02 to 1.0 Vpp differential and falls by 2.4 % at 1.1 Vpp and 6.9 % at 1.2 Vpp (`make
model-gain-amplitude`). VSWING at ss_hot, 0.190 V a side, lies under the full scale of 0.2 V a
side, so the model clips there at full scale while the transistors compress gradually (THD -63.2
dBc at 0.8 Vpp at ss_hot).

Over 300 offsets drawn from the transistors' spread at tt, the FSM and the model with its default
DAC find codes from 59 to 68 and leave every residual within 1 mV, the worst at 0.568 mV (`make
model-trim300`, commit 507310e).

## Layout

The drawn block is lg_core, the OTA with its CMFB, written by one klayout.db script
(`layout/lg_core.py`). It measures 546.5 x 503.0 um. The input pair is a common centroid of four
isolated p-wells in deep n-well (ABBA), each holding its share of the input device and its replica.
Each o1 n-well holds its diode, the crossed partner of the other side and the second-stage device,
with dummies, so that the cross-to-diode ratio and the second-stage mirror ratio are ratios of
matched devices. The Miller capacitors are MIM over the second stage. The core is DRC clean in
KLayout and Magic, matches its schematic in LVS, and every row marked "extracted lg_core" simulates
Magic's capacitance extraction. The feedback network, DAC, bias, comparator and level shifter are
not drawn and are simulated as schematics with estimated wire loads.

![lg_core layout](lg_core_layout.png)

## Open items

The list `signoff/pending`, which `make check` prints, holds every figure not yet met, with its
figures and attempts:

- THD at ss_hot is -63.2 dBc against the stretch limit of -70 dBc (and -65.2 to -68.6 dBc at three
  crossings at 0.72 V and 70 C); the specification's -60 dBc holds. The input junction leakage at
  70 C (34.9 nA at ss, 0.72 V) and the output stage's swing at ss_hot (0.190 V a side, under the
  full scale of 0.2 V) are the causes named so far.
- The CMFB loop's gain margin is 6.7 to 9.2 dB at the corners against our own 10 dB; its phase
  margin holds 66 deg or more. At ss, 0.72 V, 70 C with the input at 0.6 V its phase touches -180
  deg at 5 kHz, below its crossing, with 71 deg of phase margin.
- The design review's margins of 62 dB of open-loop gain (61.1 dB at ff_hot) and 60 deg of
  differential phase margin (59.4 deg at ss, 0.72 V, 0 C with the passives low) are missed at a
  few corners and crossings; the specification's 60 dB and 55 deg hold everywhere.
- The isolated p-wells carry the kit's pw2dn junction with its perimeter only, because the model's
  area term misbehaves in ngspice 45. The area's capacitance is a fixed estimate and its reverse
  leakage is left out.
