# launchgain

launchgain is a hard analog macro on SKY130 for the 0.8 V analog domain of a microcontroller's
sensor front end. It is a DC-coupled, fully differential amplifier with a closed-loop gain of 4,
built around a bulk-driven pseudo-differential OTA whose load is a diode pair in parallel with a
cross-coupled pair, gates and bulks crossed, so that partial positive feedback raises the
first-stage gain. A Miller-compensated class-A second stage drives 10 pF on each side, a
bulk-driven differential-difference CMFB holds the outputs at AVDD/2, and res_xhigh_po resistors
set the gain. A 7-bit current DAC in the first-stage loads removes offset. In test mode a StrongARM
comparator reads the open-loop output sign for a successive-approximation FSM, and the code it finds
is fused.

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

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff run` of commit e2c4ad0 on 2026-12-24 (`make check`), at the corners tt (0.80 V, 27 C), ss_cold (ss, 0.72 V, 0 C) and ff_hot (ff, 0.88 V, 70 C). Rows with samples ran fixed-seed mismatch at tt. Rows that are not measured yet or missed are listed with their reasons in `signoff/pending`. The rows after flow_hold_slack are the project's own cases, and pm_source_loop is an estimate from the overshoot of a step. The table was typed out by `scripts/results_table.py` from that run.

| row | figure | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| dc_gain | ol.gain_db | at least 60 dB | 60.44 | 60.77 | 57.3 | missed |
| pm_closed_loop | stab.pm_dm_deg | at least 55 deg | 68.61 | 71.47 | 65.75 | met |
| pm_cmfb | stab.pm_cm_deg | at least 45 deg | 80.13 | 87.12 | 85.81 | met |
| gm_ratio | load.gm_ratio | at least 0.6 and at most 0.85 | 0.7874 | 0.784 | 0.7735 | met |
| ugf | ol.ugf_khz | at least 300 kHz | 159.3 | 159.3 | 137.9 | missed (stretch) |
| thd | thd.thd_dbc | at most -60 dBc | -73.22 | -65.43 | -73.7 | met |
| thd_stretch | thd.thd_dbc | at most -70 dBc | -73.22 | -65.43 | -73.7 | missed (stretch) |
| dynamic_range | noise.dr_db | at least 56 dB | 60.73 | 61.57 | 59.36 | met |
| gain_vs_cm | cmsweep.gain_dev_db | at most 0.5 dB | 0.004765 | 0.007021 | 0.006373 | met |
| power | power.power_uw | at most 12 uW | 5.8 |  |  | met |
| trim_range | trimrange.range_mv | at least 40 mV | 52.32 | 45.02 | 68.26 | met |
| offset_trimmed_27c | trim.offset_27c_mv | at most 1 mV | 0.0179 to 0.9122 (40 samples) |  |  | met |
| offset_trimmed_0c | trim.offset_0c_mv | at most 5 mV | 0.0207 to 0.924 (40 samples) |  |  | met |
| offset_trimmed_70c | trim.offset_70c_mv | at most 5 mV | 0.0077 to 0.9947 (40 samples) |  |  | met |
| function_trim_typical | top.offset_after_trim_mv | at most 1 mV | 0.04144 to 0.1386 (5 samples) |  |  | met |
| function_gain | top.gain_err_pct | at most 1 % | 0.5602 | 0.6282 | 0.7172 | met |
| startup | startup.settle_us | at most 500 us | 442.4 | 564.9 | 346.7 | missed |
| model_agreement | model.f3db_err_pct | at most 15 % |  |  |  | not measured |
| logic_bench | logic.failures | at most 0 |  |  |  | not measured |
| logic_reset | logic.unknown_outputs | at most 0 |  |  |  | not measured |
| flow_violations | flow.violations | at most 0 |  |  |  | not measured |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns |  |  |  | not measured |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns |  |  |  | not measured |
| dr10_close_decision | top_dr10.trim_code | at least 64 and at most 64 | 64 |  |  | met |
| comparator_decisions | cmp.errors | at most 0 | 0 | 0 | 0 | met |
| comparator_time | cmp.decide_us | at most 30 us | 0.6131 | 4.291 | 0.3745 | met |
| startup_slow_ramp | startup.settle_slow_us | at most 1500 us | 1086 | 1137 | 1046 | met |
| startup_o1_high | startup.settle_o1high_us | at most 500 us | 148 | 160.4 | 95.56 | met |
| overload_recovery | startup.recover_us | at most 500 us | 115.3 | 137.1 | 40.44 | met |
| dc_gain_mismatch | ol.gain_db | at least 60 dB | 59.12 to 60.87 (5 samples) |  |  | missed |
| pm_closed_loop_mismatch | stab.pm_dm_deg | at least 55 deg | 68.01 to 69.49 (5 samples) |  |  | met |
| gm_ratio_mismatch | load.gm_ratio | at least 0.6 and at most 0.85 | 0.7675 to 0.8235 (5 samples) |  |  | met |
| pm_source_loop | stab.pm_source_loop_deg | at least 45 deg | 64.23 | 72.93 | 66.8 | met |
| headroom_bleed | load.vsd_bleed_mv | at least 150 mV | 326 | 418.7 | 197.9 | met |
| headroom_input | load.vds_input_mv | at least 94 mV | 165 | 123.5 | 149.8 | met |


## Commands

| command | what it does |
|---|---|
| `make` | builds everything from source: the FSM's co-simulation image (Icarus), a Yosys synthesis check of the RTL, checks that the generated DAC and core netlists match their generators, the layout of lg_core (`build/layout/lg_core.gds`) and its merged extraction (`build/layout/lg_core_extracted.spice`) |
| `make picture` | renders the layout to `doc/lg_core_layout.png` |
| `make sim` | runs the whole circuit at typical (power-up, trim search through comparator, level shifter and FSM, fuse, release, 1 kHz amplification) and prints its results table |
| `make check` | the test command: unit tests of the measurement scripts, the FSM smoke test, then `signoff run` on `signoff/launchgain.toml` and on `signoff/launchgain_core.toml` (the drawn core), then the open items |
| `make crossings` | outside CI: the short benches at the twelve crossings of process, AVDD and temperature, with the passives against the transistors and DVDD opposite AVDD |
| `make trim300` | outside CI: the trim bench over 300 fixed-seed samples at tt, and its yield |
| `make trim-powerup RUN=... CODE=... TEMP=... AVDD=... INCM=...` | one trim point of a sample run from zero supplies as a transient |

The sign-off tool `signoff` must be installed (it is on the project's machines, with ngspice 45,
Icarus Verilog, Yosys, Magic, netgen and KLayout). Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which
`make check` prints. `PYTHON_EXE` must name a Python with the klayout module.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| inp, inn | in | AVDD | signal, common mode 0.2 to 0.6 V |
| outp, outn | out | AVDD | 0.8 Vpp differential full scale, common mode AVDD/2, 10 pF each |
| iref | in | AVDD | 100 nA sunk by the macro |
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
4. Wait for trim_done to rise, about 116 clocks (3.5 ms) after test_mode.
5. Read trim_code and fuse it while test_mode is still high.
6. Lower test_mode. The FSM resets at once, closes the feedback network, and the DAC takes the
   fused code.

## Layout of the project

| folder | contents |
|---|---|
| analog/ | one leaf block a file; lg_core (generated from its leaves), lg_ota and lg_top are the levels above, included by the benches |
| layout/ | the klayout.db script that draws lg_core, and the configuration that has Magic extract it |
| rtl/ | lg_trim_fsm.sv and its make fragment |
| benches/ | one ngspice deck a figure family, the co-simulation top of the FSM and fuse register |
| scripts/ | measurement code (THD, the trim search as DC steps, the trim yield), the DAC and core netlist generators, the finger merge of the extraction, the results table, the layout picture |
| signoff/ | the configurations of the whole circuit and of the drawn core, the copies of the locked limits, and the open items |
| crossings/ | the configuration of the crossings of the ranges, which adds corners to the whole circuit's |
| tests/ | tests of the measurement code; tests/cases holds the cases we wrote, tests/faults the planted faults |
| doc/ | design review and design notes |
