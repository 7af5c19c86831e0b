# launchgain

launchgain is a hard analog macro on SKY130 for the 0.8 V analog domain of a microcontroller's
sensor front end. It is a DC-coupled, fully differential amplifier with a closed-loop gain of 4,
built around a bulk-driven pseudo-differential OTA whose load is a diode pair in parallel with a
cross-coupled pair, gates and bulks crossed, so that partial positive feedback raises the
first-stage gain. A Miller-compensated class-A second stage drives 10 pF on each side. A CMFB
amplifier holds the outputs at AVDD/2: bulk-driven differential-difference pairs sense the outputs,
a proportional path with a phase-lead resistor sets the bleed current into the first-stage loads,
and an integrator beside it removes the remaining error. res_xhigh_po resistors set the gain. A
7-bit current DAC in the first-stage loads removes offset. In test mode a StrongARM comparator reads
the open-loop output sign for a successive-approximation FSM, and the code it finds is fused.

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

## Results

The datasheet, `doc/datasheet.md`, gives the electrical characteristics as minimum, typical and
maximum with the main curves, the trim procedure, the model and the layout.

The figures below are from `signoff run signoff/launchgain.toml` of commit 1ec978d on 2026-12-26, at
the corners tt (0.80 V, 27 C), ss_cold (ss, 0.72 V, 0 C), ff_hot (ff, 0.88 V, 70 C) and ss_hot (ss,
0.72 V, 70 C, passives high). Rows marked "extracted lg_core" simulate the drawn core from its
extraction (Magic's capacitance, one device a schematic instance) with the other blocks as
schematics; rows marked "schematic" simulate the comparator and level shifter, which are not drawn.
The model rows run the real-number model with parameters that its bench takes from the extracted
core at each corner. Rows with samples ran fixed-seed mismatch at tt. The logic and flow rows run
once. Every row of the specification is met, and the stretch row ugf too. The stretch row
thd_stretch is missed at ss_hot, and our own row gm_cmfb_margin (the CMFB loop's gain margin) at
every corner; both stand in `signoff/pending` with their figures and the attempts made, so the run
ends SIGNOFF OPEN. The rows after flow_hold_slack are the project's own cases; function_gain_cm_low
and function_gain_cm_high read the whole circuit's gain with the input common mode moved to 0.2 V
and 0.6 V after the trim search, where function_gain reads it at AVDD/2. Every phase margin is read
by double injection at a break in its loop (Middlebrook). The table was typed out by
`scripts/results_table.py` from the run.

| row | figure | limit | tt | ss_cold | ff_hot | ss_hot | from | status |
|---|---|---|---|---|---|---|---|---|
| dc_gain | ol.gain_db | at least 60 dB | 65.12 | 65.89 | 61.65 | 62.3 | extracted lg_core | met |
| pm_closed_loop | stab.pm_dm_deg | at least 55 deg | 66.55 | 70.39 | 63.81 | 72.18 | extracted lg_core | met |
| pm_cmfb | stab.pm_cm_deg | at least 45 deg | 76.87 | 74.92 | 66.38 | 80.12 | extracted lg_core | met |
| gm_ratio | load.gm_ratio | at least 0.6 and at most 0.85 | 0.7967 | 0.8043 | 0.7594 | 0.6295 | extracted lg_core | met |
| ugf | ol.ugf_khz | at least 300 kHz | 363.8 | 389.8 | 327 | 328.5 | extracted lg_core | met (stretch) |
| thd | thd.thd_dbc | at most -60 dBc | -80.53 | -76.92 | -80.89 | -65.99 | extracted lg_core | met |
| thd_stretch | thd.thd_dbc | at most -70 dBc | -80.53 | -76.92 | -80.89 | -65.99 | extracted lg_core | missed (stretch) |
| dynamic_range | noise.dr_db | at least 56 dB | 62.47 | 63.07 | 61.47 | 61.42 | extracted lg_core | met |
| gain_vs_cm | cmsweep.gain_dev_db | at most 0.5 dB | 0.002539 | 0.002791 | 0.002647 | 0.03018 | extracted lg_core | met |
| power | power.power_uw | at most 12 uW | 11.27 |  |  |  | extracted lg_core | met |
| trim_range | trimrange.range_mv | at least 40 mV | 58.2 | 49.83 | 72.37 | 64.67 | extracted lg_core | met |
| offset_trimmed_27c | trim.offset_27c_mv | at most 1 mV | 0.0546 to 0.6142 (40 samples) |  |  |  | extracted lg_core | met |
| offset_trimmed_0c | trim.offset_0c_mv | at most 5 mV | 0.0539 to 0.8778 (40 samples) |  |  |  | extracted lg_core | met |
| offset_trimmed_70c | trim.offset_70c_mv | at most 5 mV | 0.1367 to 1.033 (40 samples) |  |  |  | extracted lg_core | met |
| function_trim_typical | top.offset_after_trim_mv | at most 1 mV | 0.1168 to 0.393 (5 samples) |  |  |  | extracted lg_core | met |
| function_gain | top.gain_err_pct | at most 1 % | 0.3234 | 0.3349 | 0.4418 | 0.5167 | extracted lg_core | met |
| startup | startup.settle_us | at most 500 us | 378.1 | 347.4 | 271.9 | 401.3 | extracted lg_core | met |
| model_agreement | model.f3db_err_pct | at most 15 % | 0.939 | 0.1587 | 1.452 | 0.9223 | model, parameters from extracted lg_core | met |
| logic_bench | logic.failures | at most 0 | 0 |  |  |  | RTL and gates in Icarus | met |
| logic_reset | logic.unknown_outputs | at most 0 | 0 |  |  |  | RTL and gates in Icarus | met |
| flow_violations | flow.violations | at most 0 | 0 |  |  |  | routed FSM in OpenROAD | met |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 1.221e+04 |  |  |  | routed FSM in OpenROAD | met |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1914 |  |  |  | routed FSM in OpenROAD | met |
| dr10_close_decision | top_dr10.trim_code | at least 64 and at most 64 | 64 |  |  |  | extracted lg_core | met |
| comparator_decisions | cmp.errors | at most 0 | 0 | 0 | 0 | 0 | schematic | met |
| comparator_time | cmp.decide_us | at most 30 us | 0.6131 | 4.291 | 0.3745 | 0.7075 | schematic | met |
| startup_slow_ramp | startup.settle_slow_us | at most 1500 us | 1061 | 971.8 | 1044 | 1081 | extracted lg_core | met |
| startup_o1_high | startup.settle_o1high_us | at most 500 us | 218.7 | 275.7 | 177.6 | 266.2 | extracted lg_core | met |
| overload_recovery | startup.recover_us | at most 500 us | 111.8 | 73.58 | 80.9 | 108.7 | extracted lg_core | met |
| dc_gain_mismatch | ol.gain_db | at least 60 dB | 64.96 to 65.38 (5 samples) |  |  |  | extracted lg_core | met |
| pm_closed_loop_mismatch | stab.pm_dm_deg | at least 55 deg | 66.49 to 66.74 (5 samples) |  |  |  | extracted lg_core | met |
| gm_ratio_mismatch | load.gm_ratio | at least 0.6 and at most 0.85 | 0.7835 to 0.8068 (5 samples) |  |  |  | extracted lg_core | met |
| pm_source_loop | stab.pm_source_loop_deg | at least 45 deg | 86.77 | 121.5 | 88.16 | 99.77 | extracted lg_core | met |
| headroom_bleed | load.vsd_bleed_mv | at least 150 mV | 317.6 | 413.1 | 198 | 319.4 | extracted lg_core | met |
| headroom_input | load.vds_input_mv | at least 94 mV | 213.5 | 181.9 | 207.7 | 179.7 | extracted lg_core | met |
| output_cm_error | cmsweep.out_cm_error_mv | at most 20 mV | 1.029 | 2.922 | 1.577 | 1.48 | extracted lg_core | met |
| function_gain_mismatch | top.gain_err_pct | at most 1 % | 0.1366 to 0.4475 (5 samples) |  |  |  | extracted lg_core | met |
| function_gain_cm_low | top.gain_err_pct | at most 1 % | 0.3537 | 0.3626 | 0.479 | 0.5323 | extracted lg_core | met |
| function_gain_cm_high | top.gain_err_pct | at most 1 % | 0.2998 | 0.3273 | 0.4214 | 0.9109 | extracted lg_core | met |
| model_bandwidth | model.f3db_khz | at least 20 kHz | 39.27 | 30.12 | 52 | 29.64 | model, parameters from extracted lg_core | met |
| closed_loop_bandwidth | ol.f3db_khz | at least 20 kHz | 39.64 | 30.32 | 52.34 | 29.23 | extracted lg_core | met |
| pm_closed_loop_heavy | stab.pm_dm_deg | at least 45 deg | 56.54 | 61.05 | 53.7 | 63.18 | extracted lg_core | met |
| pm_cmfb_heavy | stab.pm_cm_deg | at least 45 deg | 69.67 | 70.5 | 59.08 | 73.57 | extracted lg_core | met |
| pm_cmfb_margin | stab.pm_cm_deg | at least 55 deg | 76.87 | 74.92 | 66.38 | 80.12 | extracted lg_core | met |
| gm_cmfb_margin | stab.gm_cm_db | at least 10 dB | 7.877 | 7.287 | 8.775 | 7.146 | extracted lg_core | missed |
| comparator_decisions_dvdd_high | cmp.errors | at most 0 |  | 0 |  | 0 | schematic | met |
| comparator_time_dvdd_high | cmp.decide_us | at most 30 us |  | 4.445 |  | 0.6492 | schematic | met |
| comparator_decisions_dvdd_low | cmp.errors | at most 0 |  |  | 0 |  | schematic | met |
| comparator_time_dvdd_low | cmp.decide_us | at most 30 us |  |  | 0.4504 |  | schematic | met |

The specification reports two figures without a limit. `scripts/datasheet_plots.py --reported`
types them out from the same run: the OTA's own input current (the probes between the feedback
switches and the OTA) at 70 C with each corner's process and AVDD, and the input offset of the 40
fixed-seed samples at tt before trim.

| figure | tt | ss_cold | ff_hot | ss_hot | unit |
|---|---|---|---|---|---|
| OTA input current at 70 C with the corner's process and AVDD, largest over input common modes 0.2 to 0.6 V | 1.598 | 16.8 | 0.05674 | 16.8 | nA |

| figure | samples | mean | sigma | largest magnitude | unit |
|---|---|---|---|---|---|
| input offset before trim at 27 C | 40 | -0.218 | 1.39 | 2.62 | mV |

The drawn core's own configuration, `signoff run signoff/launchgain_core.toml` of the same commit,
ends SIGNOFF PASS: DRC (KLayout and Magic) and LVS clean, extraction, the planted layout fault caught
by LVS, and core.pm_dm_deg of 66.6, 70.4, 63.8 and 72.2 deg at tt, ss_cold, ff_hot and ss_hot on the
extraction (at least 55). The kit's rule licon.15 (npc around each poly contact), which the
sign-off's KLayout deck leaves out, is held by `make layout-rules` in `make check`. The layout now
differs from that of 1ec978d in npc alone, and its extraction equals 1ec978d's line for line, so the
figures above stand for it. The layout is 569.5 x 488.8 um:

![lg_core layout](doc/lg_core_layout.png)

Outside CI, `make crossings` ran the short benches at the twelve crossings of the ranges on the
extracted core of the same commit: every locked row holds at every crossing, and our output
common-mode row holds (2.6 mV at most); the CMFB gain margin and the THD stretch limit are missed
there as at the corners. `make trim300` of commit 323e1ca, whose circuit differs only in Cf, which
the trim bench's DC points do not see, ran the trim bench over 300 samples on the extracted core: 299 of 300 within every trimmed-offset limit, worst 0.769 mV at 27 C; the
bench found no DC operating point for one step of sample 267, whose points from power-up are
within every limit (`make trim-powerup`, listed in `signoff/pending`). The ol and noise benches with
the pins at 0.2 V and 0.6 V (`--at incm=`) give a closed-loop band of 23.9 kHz or more and a dynamic
range of 59.7 dB or more at the four corners. The records on the model (`make model-trim300`, `make
model-gain-amplitude`, `make model-spectrum`) are of earlier commits and were not run again. All are recorded in `doc/design_notes.md`.

## Commands

| command | what it does |
|---|---|
| `make` | builds everything from source: the FSM's co-simulation image (Icarus), a Yosys synthesis check of the RTL, checks that the generated DAC and core netlists match their generators, the layout of lg_core (`build/layout/lg_core.gds`) and its merged extraction (`build/layout/lg_core_extracted.spice`) |
| `make picture` | renders the layout to `doc/lg_core_layout.png` |
| `make layout-rules` | holds the drawn core to the kit's rule licon.15 (npc encloses each poly contact by 0.1 um), which the sign-off's DRC deck leaves out (also part of `make check`) |
| `make sim` | runs the whole circuit at typical (power-up, trim search through comparator, level shifter and FSM, fuse, release, 1 kHz amplification) and prints its results table |
| `make check` | the test command: the layout rule licon.15, unit tests of the measurement scripts, the FSM smoke test, then `signoff run` on `signoff/launchgain.toml` and on `signoff/launchgain_core.toml` (the drawn core), then the open items |
| `make crossings` | outside CI: the short benches at the twelve crossings of process, AVDD and temperature, with the passives against the transistors and DVDD opposite AVDD |
| `make trim300` | outside CI: the trim bench over 300 fixed-seed samples at tt, and its yield |
| `make logic` | the logic bench: the trim search on the model (48 cases) and the reset test on the RTL and the gate netlist (also the `logic` bench) |
| `make model-trim300`, `make model-gain-amplitude`, `make model-spectrum` | outside CI, on the model: the trim over 300 fixed-seed offsets, the closed-loop gain against amplitude, and a 2^16-point spectrum |
| `make trim-powerup RUN=... CODE=... TEMP=... AVDD=... INCM=...` | one trim point of a sample run from zero supplies as a transient |
| `make flow` | lg_trim_fsm through the kit's OpenROAD-flow-scripts on sky130hd to a routed block (also the `flow` bench) |
| `make datasheet-sweep` | outside CI: THD against output amplitude at the four corners, for the datasheet |
| `make datasheet` | types out the datasheet's curves into `doc/plots/` from the last whole run and the THD sweep, and prints its electrical table (needs matplotlib) |

The sign-off tool `signoff` must be installed (it is on the project's machines, with ngspice 45,
Icarus Verilog, Yosys, Magic, netgen and KLayout). Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
`make check` prints. `PYTHON_EXE` must name a Python with the klayout module.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| inp, inn | in | AVDD | signal, common mode 0.2 to 0.6 V |
| outp, outn | out | AVDD | 0.8 Vpp differential full scale, common mode AVDD/2, 10 pF each |
| iref | in | AVDD | 100 nA sunk by the macro; characterised at 100 nA only, see the datasheet's operating conditions |
| test_mode | in | DVDD | high runs the trim search; low is normal operation and resets the FSM; must be low while DVDD comes up |
| clk32k | in | DVDD | 32.768 kHz |
| fuse[6:0] | in | DVDD | fused trim code, drives the DAC in normal mode |
| trim_code[6:0], trim_done | out | DVDD | code found by the search, for fusing while test_mode is still high |
| avdd, dvdd, vss | supply | | AVDD 0.72 to 0.88 V, DVDD 1.60 to 1.95 V |

## Trim procedure

1. Apply AVDD, DVDD and the 100 nA reference with test_mode low, and hold the inputs at a common
   mode of AVDD/2 with no differential signal. The FSM has no power-on reset, so test_mode must be
   low while DVDD comes up.
2. Check that trim_done is low. A high trim_done before the search means the FSM was not reset, and
   test_mode must be taken low again.
3. Raise test_mode with clk32k running. The FSM opens the feedback network, ties the OTA inputs to
   vcm one clock later, and tests one bit every 16 clocks from the MSB.
4. Wait for trim_done to rise, 117 clocks (3.57 ms) after test_mode.
5. Read trim_code and fuse it while test_mode is still high.
6. Lower test_mode. The FSM resets at once, closes the feedback network, and the DAC takes the
   fused code.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one leaf block a file; lg_core (generated from its leaves), lg_ota and lg_top are the levels above, included by the benches |
| layout/ | the klayout.db script that draws lg_core, and the configuration that has Magic extract it |
| rtl/ | lg_trim_fsm.sv, the real-number model lg_amp_model.sv, and the make fragment of the FSM |
| benches/ | one ngspice deck a figure family, the co-simulation top of the FSM and fuse register, the logic testbenches (logic/) and the model's closed-loop testbench (model/) |
| scripts/ | measurement code (THD, the trim search as DC steps, the trim yield, the model bench and its records, the flow's figures), the logic bench, the flow script, the DAC and core netlist generators, the finger merge of the extraction, the results and datasheet tables, the datasheet curves, the layout picture |
| flow/ | the OpenROAD-flow-scripts configuration, SDC and hooks of lg_trim_fsm |
| signoff/ | the configurations of the whole circuit and of the drawn core, the copies of the locked limits, and the open items |
| crossings/ | the configuration of the crossings of the ranges, which adds corners to the whole circuit's |
| tests/ | tests of the measurement code; tests/cases holds the cases we wrote, tests/faults the planted faults |
| doc/ | datasheet and its curves (plots/), design review, design notes |
