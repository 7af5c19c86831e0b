# launchgain datasheet

launchgain is a hard analog macro for the 0.8 V analog domain of a microcontroller's sensor front
end, on SKY130. It is a DC-coupled, fully differential amplifier with a closed-loop gain of 4, for
sensor signals whose common mode runs from 0.2 V to 0.6 V. The OTA has a bulk-driven
pseudo-differential input stage whose load is a diode-connected pfet pair in parallel with a
cross-coupled pair (gates and bulks crossed), so partial positive feedback raises the first-stage
gain without latching. A Miller-compensated class-A second stage drives 10 pF on each output, a
bulk-driven differential-difference CMFB holds the outputs at AVDD/2, and res_xhigh_po resistors
set the gain. A 7-bit current DAC in the first-stage loads removes the input offset. The code is
found in production by a successive-approximation FSM that reads the open-loop output sign through
a StrongARM comparator, and it is then fused.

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
| lg_core | the drawn OTA: bulk-driven input with diode and cross-coupled loads, second stage with Miller compensation, CMFB |
| lg_bias | bias mirrors from the 100 nA reference |
| lg_vcm | AVDD/2 reference for the CMFB and the test-mode tie |
| lg_trimdac | 7-bit trim current DAC into o1p and o1n, with a half-LSB unit used during the search |
| lg_feedback | Rin 2 MOhm and Rf 8 MOhm of res_xhigh_po a side, Cf 0.8 pF, feedback and tie switches |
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
`scripts/results_table.py --datasheet` from `signoff run signoff/launchgain.toml` of RUNCOMMIT. The
column "from" says what each figure simulates: "extracted lg_core" is the drawn core from Magic's
extraction with the other blocks as schematics, "schematic" the comparator and level shifter alone,
and "model" rows run the real-number model with parameters from the extracted core. Rows of the
logic and the flow run once, in Icarus and in OpenROAD. The closed-loop bandwidth at the slow
corners is the one open row (see Open items).

ETABLE

## Typical curves

Every curve comes from the same run, except the THD sweep over amplitude, which is `make
datasheet-sweep` of THDCOMMIT. All are from the extracted lg_core with the other blocks as
schematics, at the four corners. `scripts/datasheet_plots.py` types them out.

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

Input offset of the 40 fixed-seed mismatch samples before trim, and after the search at 27 C as
the worst over supplies (0.72, 0.80 and 0.88 V) and input common modes at 27 C, and at 0 and 70 C.

![start-up](plots/startup.png)

Output common mode and differential output while AVDD ramps in 10 us and DVDD follows 20 us later.
The output common mode first follows AVDD and settles once the bias and the CMFB have started.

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
is released through two flops on clk32k. From the edge that ends the reset, trim_done rises on the
117th rising edge of clk32k: two release flops, one clock each for fb_en and tie_en, seven bits of
16 clocks and the decision edge. During the three clocks before the first bit the DAC holds code 0,
which the eq pulse of the first bit clears from the OTA.

The logic bench runs lg_trim_fsm with the real-number model of the amplifier in Icarus and checks
48 cases: offsets across the trim range, at both ends and beyond them, 0.1 LSB either side of
rounding boundaries (the MSB carry among them), test_mode dropped in the middle of a search, and
the fuse path in normal mode. Each final code is compared with the ideal rounding, and fb_en,
tie_en, eq and cmp_clk are checked clock by clock. The reset test starts with every flop unknown
and test_mode low, as the pin table asks, and counts unknown outputs on the RTL and on the Yosys
gate netlist. The OpenROAD flow places and routes the FSM on sky130hd at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate.

LOGICTABLE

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
The parameters below are from the model bench of MODELRUN.

MODELTABLE

The model is linear within its swing and slew limits, so its spectrum says nothing about distortion,
which the THD rows and the THD curve measure on transistors. At tt its closed-loop gain at 1 kHz is
flat to 0.001 % from 0.02 to 1.0 Vpp differential and falls by 2.4 % at 1.1 Vpp and 6.9 % at 1.2
Vpp (`make model-gain-amplitude`). Note that VSWING at ss_hot, 0.19 V a side, lies under the full
scale of 0.2 V a side, so the model clips there at full scale while the transistors compress
gradually (THD -65 dBc at 0.8 Vpp at ss_hot). MODELTRIM

## Layout

The drawn block is lg_core, the OTA with its CMFB, written by one klayout.db script
(`layout/lg_core.py`). It measures 485.6 x 324.1 um. The input pair is a common centroid of four
isolated p-wells in deep n-well (ABBA), each holding its share of the input device and its replica.
Each o1 n-well holds its diode, the crossed partner of the other side and the second-stage device,
with dummies, so that the cross-to-diode ratio and the second-stage mirror ratio are ratios of
matched devices. The Miller capacitors are MIM over the second stage. The core is DRC clean in
KLayout and Magic, matches its schematic in LVS, and every row marked "extracted lg_core" simulates
Magic's capacitance extraction. The feedback network, DAC, bias, comparator and level shifter are
not drawn and are simulated as schematics with estimated wire loads.

![lg_core layout](lg_core_layout.png)

OPEN
