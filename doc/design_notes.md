# Design notes

These notes keep each design failure met while building the circuit, with its cause and fix, and
the margins that the design review asked for. Figures come from schematic simulations of the runs
named beside them.

## Failures and fixes

### The kit's p-well junction made the operating point singular

The first operating point put vcm at -50 mV and the amplifier inputs at -41 mV. With a resistor
feeding it, a lone `sky130_fd_pr__model__parasitic__diode_pw2dn` in reverse bias gave "singular
matrix" in ngspice 45 whenever its `area` was non-zero, while the perimeter term alone behaved. Each
isolated p-well therefore carries the diode with its drawn perimeter and `area=0`, and the area's
junction capacitance (0.38 fF/um^2, the kit's zero-bias value) stands as a fixed capacitor. Since
the core is drawn, these stand-ins sit in `lg_pwells` beside the core in `lg_ota.spice`, with the
drawn areas and perimeters, and the capacitor carries only the 0.26 fF/um^2 that Magic's 0.12
fF/um^2 between p-well and deep n-well leaves out. Magic's SKY130 rules know no device for a p-well
in a deep n-well, so the schematic that LVS reads holds no pw2dn. The area's reverse leakage is left
out, which is a small current at these voltages. This is an open item (`pw2dn_area` in the pending
list) until the kit model is usable.

We tried the area term twice more on the circuit of commit b10f44d, with `signoff sim` of the ol and
cmsweep benches at tt and ss_hot, the two input wells only. With `area=3100` (the drawn um^2) the
operating point now converges, but the OTA input current at 70 C becomes 367 nA at tt and 315 nA at
ss_hot (1.6 and 19 nA without the area term), and the open-loop gain falls to 59.0 and 54.0 dB. The
model's js of 1.47e-17 A/um^2 gives 46 fA for this area, and even a hundredfold rise at 70 C leaves
it far below a nanoampere, so the current is not the junction's. With `area=3.1e-9` (the same area
in m^2) every figure equals that without the area term, which shows that the model expects um^2.
The stand-in stays.

### Mirror ratios were off by a third

The second-stage device came out at 41 times the load diode instead of 60, because the kit bins its
models by finger width and a w=1 diode and a w=120 device fall in different bins. Every ratioed
pair is now drawn as fingers of one width with `nf` (load diode 5, cross 4, second stage 300; bias
fingers of w=2 l=16 for all vbp mirrors; w=4 l=4 for all vbn mirrors), which matched 60 repeated
instances to the last digit. The load diode and cross device are now fingers of w=1 l=20 and
l=19.5 against the second stage's w=1 l=8, so that ratio no longer sets a current. The
common-mode loop sets the load current instead (see "The common-mode loop moved to the bleeds").

### The input stage rested with o1 at AVDD

An early operating point found o1 at AVDD minus 50 mV, vg pinned 30 mV under AVDD and the second
stage off: the second stable state of the source-bias loop. The replica feed could not lift vg
further, so the inputs carried less than the bleeds and the DAC. The fix is a fixed sink on the
shared source that is larger than everything that can reach the source with the inputs off
(bleeds, DAC, replica feed and shift current, 0.88 uA), and smaller than that plus the load current
(1.0 uA), so that the sense pair still closes the loop. The window is only the load current wide,
so the start-up cases run at every corner. Since the bleeds became the common-mode control they
have no fixed current, and the sink is sized instead to leave the sense pair near balance.

### vg ran out of headroom

With the loads at L=2 the o1 nodes sat 0.22 V below AVDD, the source 0.12 V lower, and the input
gate needed 0.3 V above that, which left the replica feed 80 mV of VSD. Loads and second stage went
to L=8 (VSG near 0.3 V) and the input to W/L 100, which gives vg about 0.23 V of headroom at tt.

### A1 was 3.4 instead of 12

The sense pair settled with the inputs at 90 mV of VDS, where their gds (0.42 uS) took most of
A1, and L=1 gave an Early voltage of only 2 V. The shift is now 0.17 V (3.4 MOhm), the fixed sink was
retuned so the sense pair sits near balance, and the inputs are L=2. The sinks of the second stage
moved to standard-VT nfets at L=8, whose Early voltage is twice that of lvt.

### CMFB sense devices in triode

The CMFB sense node sat 0.32 V under AVDD with its pairs' gates on AVDD, leaving 20 mV of VDS, and the
loop settled with the outputs 35 mV low. The sense diode is now a wide bulk-on-gate pfet (VSG near
0.2 V). The same squeeze came back when the diode started to drive the bleeds, because its VSG runs
from 0.12 V at ff_hot to 0.34 V at ss_cold, which left the pairs 40 mV of VDS at ss_cold. The pairs
are now W/L 1, so their tails sit 50 mV lower, and their vcm halves feed a matched diode (Xmy)
instead of AVDD, so both halves of each pair see the same VDS. The unequal VDS had split a pair 95 to
107 nA at balance.

### Trim step and span

The first DAC unit (one bias finger, 1.56 nA) gave 1.8 mV steps at the amplifier input and eleven of
forty samples above 1 mV after trim. Half a finger gave 0.85 mV steps but a span of 37 mV at ss_cold
against 40. The unit is 2/3 of a finger. It was first one finger in series with two in parallel, and
is now three devices of two fingers in series (see "The MSB carry step set the trimmed offset"). Bits
0 and 1 and the search unit are strings of w=8 and w=10 devices (see "The search rounded off centre
because bits 0 and 1 were too large").

### The DR10 case did not reach the search

The first version of the case put its offset on the amplifier's input pins, which the search never
sees because the feedback switches are open and the OTA inputs tied to vcm. The case now injects a
current into o1n, calibrated from DC operating points of the same circuit so that the first trial
sits 0.1 LSB on the keep side of its boundary. With the segmented DAC of commit 17aacba the same
sweeps on the schematic gave a crossing at 0.029 nA and a step of 2.502 nA. On the extracted core
with that DAC they give 0.146 nA and 2.317 nA, so the case now injects 0.378 nA, and it ends at
code 64 (`signoff sim signoff/launchgain.toml top_dr10 --corner tt --samples 0`).

### Bench traps

- `eq` is an operator in ngspice expressions, so `v(eq)` cannot be written out; benches probe other
  nets.
- A vector made with `let` belongs to the plot of the last analysis and is gone after the next `op`;
  the trim search keeps what must outlive an analysis in `set` variables.
- `meas` cannot read a vector made with `let`; the whole-circuit bench forms its quadrature products
  in bench-side B sources.
- Control lines take no `.param` values, so times in the whole-circuit bench's measurements are
  typed beside the parameters they follow.
- This ngspice has no `sum()` and no one-argument `max()`. The stability bench counts unity
  crossings from `mean()`, and the open-loop bench uses `vecmax()`.
- signoff takes an echoed line that starts with `error:` as a failed run and keeps none of that
  run's figures, so a loop of the stability bench without a margin voids the other two loops'
  figures at that corner as well.
- A run deck copied out of a signoff folder must have signoff's `.spiceinit` (`ngbehavior=hsa`)
  beside it. Without it, the source-bias loop read 8.5 dB at 1 Hz at tt instead of 6.6 dB.
- `cph` unwraps the phase over the sweep and can end a whole turn high. The stability bench read a
  CMFB margin of 36 deg as 396 deg and printed 360 as the lowest margin. The margin is now taken
  back into -180 to 180 deg before the lowest is kept.

### Open-loop gain, r and THD when hot: the common-mode loop moved to the bleeds

The first cut missed the 60 dB gain row at ff_hot (57.3 dB) and at ss, 0.72 V, 70 C (55.0 dB), r
fell to 0.57 and THD to -57 dBc at the latter, and the outputs sat up to 138 mV off vcm. Three
attempts on the gain had been recorded before (46 dB with A1 of 3.4, then 58.3, 59.1 and 54.9 dB
with the shift at 0.17 V, inputs at L=2 and standard-VT sinks, then 60.4, 60.8 and 57.3 dB with
inputs at L=4). The causes were these:

- The load current was a fixed 15 % of I1, the difference of the input current and the bleeds. Its
  diode conductance set A1, and it grew when hot.
- The stage-2 pfet's source junction, 87 um^2 in each o1 well, is forward-biased by the load VSG.
  At 70 C its current loaded o1 and read as a smaller r (RV2).
- The CMFB drove the stage-2 sinks through bulk-driven pairs, whose loop gain of 21 to 44 dB left
  the outputs off vcm (RV3).

The fourth attempt changed the common-mode loop, which the review of the changed plan covers in the
design review. The CMFB sense diode (mx, bulk on gate) now drives the bleeds of lg_input (92 of its
64 fingers), so the loop sets the bleed current and the load gets what is left. The stage-2 sinks
take a fixed bias (msb into mcd, 20 times 0.1 uA), so the stage-2 current no longer moves with the
output common mode. With it:

- The loads went to L=20 (cross devices L=19.5 for r near 0.8), which cuts the load current at the
  same VSG and with it the diode conductance that sets A1.
- The input devices, the loads, m6 and the bleeds have their drains on the outer diffusion strips,
  so the source junction that a forward bias threatens is the shared inner strips only: 45 um^2 of
  AVDD in each o1 well instead of 87 um^2.
- The CMFB pairs went to W/L 1 and feed a matched diode (my) from their vcm halves, for the reason
  given under "CMFB sense devices in triode".

On the extracted core (`signoff run` at commit 4db36ed) the gain is 64.5, 64.3, 60.7 and 62.0 dB
at tt, ss_cold, ff_hot and ss_hot, r is 0.804, 0.806, 0.781 and 0.634, THD over the three input
common modes is -79.9, -74.7, -81.2 and -65.1 dBc, and the output common mode is within 19.0 mV of
vcm. The gain at ff_hot has 0.7 dB of margin and r at ss_hot 0.034, both set by the junction
current of the o1 wells (see the headroom section), so neither has room for a larger stage-2
device.

### Start-up at ss_cold

With AVDD first, the second stage came up before the CMFB sinks, the outputs went to AVDD within
40 us, the CMFB then pulled them to ground, and the inputs followed through Rf. The input stage
starved for about 150 us, and the outputs settled after 565 us at ss_cold against 500 us. With the
sinks on a fixed bias and the common-mode loop on the bleeds, the outputs settle after 339, 375, 273
and 300 us at tt, ss_cold, ff_hot and ss_hot on the extracted core (same run), with the vbp diode of
the next section.

### The larger DAC slowed start-up

With the segmented DAC of twice the unit area (see "The MSB carry step set the trimmed offset"), the
outputs settled after 507 us at tt and 605 us at ss_cold against 500 (`signoff run` at commit
71e4513, extracted core). The start-up bench read 392 and 447 us with the previous DAC and the new
feedback resistors (commit c0be42c), and 507 and 605 us with the new DAC and the previous resistors.
The DAC's gates, 27,650 um^2, sit on vbp, and at power-up only the current of the vbp diode charges
them. That diode now carries 200 nA in 128 fingers instead of 100 nA in 64, which keeps its finger
density and every vbp mirror ratio. Start-up then takes 339, 375, 273 and 300 us at tt, ss_cold,
ff_hot and ss_hot (`signoff sim signoff/launchgain.toml startup power trimrange --corner
tt,ss_cold,ff_hot,ss_hot`), and the power at tt rises from 4.78 to 4.86 uW.

### Gain error over mismatch came from the feedback resistors

On the drawn core, the whole-circuit bench read 0.39 to 1.08 % gain error over its five tt samples
(`signoff run` at commit 0a9a531), against 0.35 % without mismatch. The open-loop gain of the same
samples was 63.3 to 64.9 dB, which accounts for 0.3 to 0.35 %. The rest was the mismatch of the
res_xhigh_po units: Rin and Rf alone, around an ideal amplifier, moved the gain by -0.58 to +0.15 %
over five seeds. The 500 kOhm unit is now w=0.69 l=158.5 (4.6 times the area of w=0.35 l=67.82),
which halves that spread. The same bench then reads 0.36 to 0.69 % (`signoff sim
signoff/launchgain.toml top stab noise --corner tt --samples 5`), the differential phase margin
drops from 65.3 to 64.4 deg and the dynamic range from 60.8 to 60.5 dB, through the larger
resistor-to-substrate capacitance.

### The search rounded off centre because bits 0 and 1 were too large

Over 40 samples the residual after the DC-step search ran from -0.28 to +0.89 LSB, and the worst
trimmed offset at 27 C was 0.91 mV of the 1 mV allowed. We measured each suspect at tt without
mismatch.

- The DAC alone, with o1p and o1n held at 0.469 V, gave 1.84, 2.95, 4.78, 9.56, 19.1, 38.2 and
  76.5 nA for bits 0 to 6. Bits 2 to 6 are binary to four digits (1.195 nA a unit), but bit 0 was
  1.54 units and bit 1 2.47. The kit bins the pfet model by the instance's total width (bins start
  at 3, 5 and 7 um), and the devices of bits 0 and 1 narrower than 7 um (w=2 and 4) did not share
  the bin of the 64-finger bias diode. Bits 0 and 1 together made 4.01 units, so every carry
  into bit 2 or above was a step of almost nothing. Codes 63 and 64 gave the same output to 10 uV,
  and the steps inside each group of four codes were 1.54, 0.93 and 1.54 units.
- The half-LSB unit (three single fingers in series) gave 0.94 nA. A code step moves one unit off
  one side and onto the other, so half a step is a whole unit into o1n, and the unit was 0.39 of
  the mean step and 0.26 of the bit-0 step.
- The open-loop output that the search reads crosses zero at the same code as the closed-loop
  offset (63.5001 and 63.5001, by interpolation between DC operating points with the search unit
  off), so the decision threshold adds no skew.
- The split at code 64 was not a fault of the MSB. The missing step there came from the oversized
  low bits.

Bits 0 and 1 and the search unit are now strings of seven four-finger devices (w=8 each, inside the
bias diode's bin), one string a unit and two strings for bit 1. A string carries 0.98 of a unit at
27 C, 0.99 at 0 C and 0.97 at 70 C, across 0.72 to 0.88 V. The search unit is one string, steered
into o1n while tie_en is high and to ground otherwise. At tt the steps near mid-scale are now 0.98
to 1.06 of their mean, and the search unit moves the decision by 0.47 of a step.

The symmetric circuit sits exactly between codes 63 and 64, so the nominal residual is half a step
(0.59 mV at 27 C, code 63). With mismatch the residual is set by the step at the MSB carry, which
ranges from 0.60 to 1.86 mV over 40 samples while the steps next to other codes stay between 0.93
and 1.26 mV.
The residual is therefore within half of the local step but can exceed half of the mean step when
the code lands on either side of 63/64. The bench prints both (`residual_lsb` against the mean
step over the whole span, `residual_local_lsb` against the steps to the neighbouring codes).

The figures after the change are from `signoff sim signoff/launchgain.toml trim --corner tt
--samples 40 -j 2` at commit 7e4c3b8.

| figure over 40 samples at tt | before | after |
|---|---|---|
| residual, mean-step LSB | -0.28 to +0.89 | -0.48 to +0.66 |
| residual, local-step LSB | | -0.51 to +0.59 |
| worst trimmed offset at 27 C | 0.91 mV | 0.70 mV |
| worst trimmed offset at 0 C | 0.92 mV | 1.17 mV |
| worst trimmed offset at 70 C | 0.99 mV | 1.71 mV |

The 0 and 70 C figures after the change also cover the input common modes 0.2 and 0.6 V (next
section), which is why they rose. One sample of the 40 (27) gave no figures, for the reason given
under "The trim bench stopped on a false operating point". The remaining width was the MSB carry's
mismatch, which the next section takes up.

### The DAC figures and the model bins

The DAC-alone figures in this section and the next (1.54 and 2.47 units for the old bits 0 and 1,
0.997 of a unit for the new strings, 1.257 nA a unit) were taken in ngspice sessions of our own.
Under signoff's compatibility mode (`ngbehavior=hsa`), which every signed-off row uses, the model
bin follows W/NF, so the old w=2 and w=4 devices shared the bias diode's bin, and those 1.54 and 2.47
units cannot come from that mode. In it, the present DAC gives 1.196 nA a unit, and bits 0 and 1
carry 1.16 and 2.32 nA, 0.97 of their weight (DC operating points at tt, o1p and o1n held at
0.47 V). The trim rows and the 300-sample yield are judged in that mode.

### The MSB carry step set the trimmed offset

After the CMFB was moved to the bleeds and the loads were made longer, two of the 40 samples at tt
missed the 1 mV row at 27 C (1.137 mV at sample 4 and 1.077 mV at sample 18), and the whole-circuit
bench gave 1.089 mV at sample 4. Both samples ended at code 63, and their step from code 63 to 64
was 1.77 and 1.65 mV, where every step next to a chosen code away from the MSB carry lay between
0.94 and 1.05 mV. We measured the search threshold, the search unit and the carry.

- A trial is kept when the offset at the trial code is above minus the search unit's shift. Over
  the 40 samples the chosen code and the next one bracket that threshold between -0.58 and
  -0.46 mV, so the search rounds half an ordinary step below the trial code. The code under a step
  s is then kept with up to s minus 0.5 mV left, and a carry step above about 1.5 mV can leave more
  than 1 mV.
- The search unit is 0.98 of the mean unit with a standard deviation of 0.007 (DAC-only runs, below),
  so its size and its mismatch are not the cause.
- The step from 63 to 64 is 1.05 LSB with a standard deviation of 0.27 LSB in the same runs (0.36 to
  1.57 LSB over 90 seeds), against 0.19 LSB for the carry into bit 5 and 0.12 LSB into bit 4. The
  kit's pfet_01v8_lvt draws one threshold shift for each instance, 10.9 mV um over the square root
  of its area, and a unit carries only 1.2 nA. From that spread a unit of one finger over two varies
  by about 2.4 %, and the MSB carry sets 64 such units against 63.

The DAC-only runs hold o1p and o1n at 0.484 V (their closed-loop level at 0.80 V), feed the DAC from
lg_bias with 100 nA, and read the current into o1p at each code, at tt and 27 C with seeds 1 to 90.
The deck is a scratch file and not part of the project. Its seeds draw other values than the trim
bench's, because the circuits differ. The arrangements below were compared with it before the trim
bench was run.

| unit and top bits | unit gate area | step 63 to 64, standard deviation | step 63 to 64 over 90 seeds |
|---|---|---|---|
| one finger over two, binary (before) | 3 fingers | 0.27 LSB | 0.36 to 1.57 LSB |
| three devices of two fingers, binary | 6 fingers | 0.16 LSB | 0.64 to 1.43 LSB |
| the same, top two bits as three segments of 32 units | 6 fingers | 0.12 LSB | 0.75 to 1.33 LSB |
| the same, top three bits as seven segments of 16 units | 6 fingers | 0.075 LSB | 0.85 to 1.24 LSB |

Every unit is now three devices of two fingers in series, which carries the same 2/3 of a finger in
twice the area and gives each device an equal share of the unit's mismatch. The top three bits drive
seven equal segments of 16 units through a decoder on DVDD (seven static gates and their inverters,
minimum size), so every carry above bit 3 sets one segment against at most 15 units. The pins and
the code are unchanged, and the FSM and the benches were not touched. The gate area of the current
sources went from 15,490 to 27,650 um^2.

One attempt failed, and one arrangement was set aside.

- The three-device stack carries 5 % more than one finger over two (1.257 nA a unit against 1.194 at
  tt), so the old strings of seven four-finger devices made 0.937 of a new unit and gave every
  carry a step 0.20 LSB too long. Six such devices made 1.076 and steps 0.23 LSB too short. Five of four
  fingers and two of five make 0.997, and the step at every carry from bit 2 up is now 1.02 LSB at
  tt without mismatch.
- More area alone (the second row) still gave one seed in 90 a carry step of 1.43 LSB, about 1.5 mV
  with the new step, which is all that a carry step may have. It was therefore not taken without
  the segments, and was not run in the trim bench.

At tt without mismatch the full circuit (the trim bench's circuit, closed loop, 27 C, 0.80 V) steps
by 0.973 mV inside a group of four codes and by 0.996 mV from 63 to 64, against 0.912 and 0.980 mV
with the old DAC. Over mismatch samples the step from 63 to 64 reads longer for the samples that end
at 63, because a long step widens the range of offsets that end there.

The first column is from the schematic `signoff run` of the netlists of commit 88c634a. This branch
starts from f15e49e, whose core netlists differ, so the old DAC was also run on that base (the
second column). The third is the new DAC at commit 17aacba. The trim rows come from `signoff sim
signoff/launchgain.toml trim --corner tt --samples 40 -j 3 --schematic` (`-j 2` for the second
column), the whole circuit from the same with `top --corner tt --samples 5`. The new DAC has more
devices, so the kit's random draws fall differently and a sample number does not name the same
mismatch before and after.

| figure at tt | 88c634a | old DAC on f15e49e | 17aacba |
|---|---|---|---|
| worst trimmed offset at 27 C, 40 samples | 1.137 mV | 1.348 mV | 0.679 mV |
| worst trimmed offset at 0 C, 40 samples | 1.705 mV | 1.528 mV | 1.128 mV |
| worst trimmed offset at 70 C, 40 samples | 1.824 mV | 1.768 mV | 1.215 mV |
| samples over 1 mV at 27 C | 2 | 1 | 0 |
| residual, local-step LSB | -0.51 to +0.81 | -0.50 to +0.95 | -0.50 to +0.59 |
| step from 63 to 64, samples ending at 63 or 64 | 0.73 to 1.77 mV | 0.74 to 1.79 mV | 1.03 to 1.36 mV |
| mean step over the span | 1.01 to 1.09 mV | 1.02 to 1.10 mV | 1.06 to 1.15 mV |
| whole circuit after its search, 5 samples | 0.246 to 1.089 mV | not run | 0.049 to 0.290 mV |

The span, from `trimrange --corner tt,ss_cold,ff_hot,ss_hot --samples 0`, rose with the unit
current.

| trim span, no mismatch | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| 88c634a | 52.7 mV | 45.5 mV | 67.4 mV | 57.6 mV |
| 17aacba | 55.1 mV | 47.9 mV | 69.8 mV | 59.8 mV |

The other benches that hold the DAC moved little at the four corners (`load`, `ol`, `stab` and
`power`, at commit e5c7036). The worst dc_gain is 60.62 dB and pm_closed_loop 65.96 deg at ff_hot,
gm_ratio 0.635 at ss_hot, headroom_bleed 196.5 mV at ff_hot and power 4.779 uW at tt. In the
5-sample whole-circuit run function_gain_mismatch reads 0.94 % at sample 2 against 1 %, where the
88c634a run read 0.63 %. The DAC does not set the gain, and the draws of the other devices moved.

### Trim yield over 300 samples

The 300 fixed-seed samples of `make trim300` were run at commit e5c7036. The layout of lg_core does
not build at that commit (layout/lg_core.py stops on the device xcmfb.xmxo), so the target stops
before its run, and its command was run by hand on the schematic with `signoff sim
signoff/launchgain.toml trim --corner tt --samples 300 -j 3 --schematic --out build/trim300`. It
took 67 min on the shared machine.

Four samples gave no figures, and signoff then writes no value for the rows, so
scripts/trim_yield.py read none. We copied each sample's printed figures from its command.log into a
values.csv of the same form and ran scripts/trim_yield.py on it. The four samples count as failures.

| row | limit | samples within | yield | worst |
|---|---|---|---|---|
| offset_trimmed_0c | 5 mV | 296 of 300 | 98.7 % | 1.675 mV, sample 115 |
| offset_trimmed_27c | 1 mV | 296 of 300 | 98.7 % | 0.769 mV, sample 115 |
| offset_trimmed_70c | 5 mV | 296 of 300 | 98.7 % | 1.857 mV, sample 115 |

Every sample that gave figures is within all three limits. The other four were stopped by the
bench's own checks, and none of them by a large residual. That run came before the bench took such
points again from a power-up transient (see "The trim bench stopped on a false operating point").

- Sample 171 stopped at code 64, the code above its result (63), with o1 at 1.27 V, above AVDD. Its
  trimmed points at code 63 are all in their windows and read at most 0.37 mV at 27 C.
- Sample 194 stopped at 0 C and 0.80 V with outn at -0.46 V. Its other trimmed points read at most
  0.36 mV.
- Sample 248 stopped at its result (code 64) at 27 C and 0.80 V with o1p at 1.06 V. Its other
  trimmed points read at most 0.61 mV.
- Sample 271 stopped on "-inf out of range for abs" in the body expression of a res_xhigh_po during
  gmin stepping, which then completed. The bench accepts that overflow only in its "out of range
  for ^" form.

Sample 171 from power-up (`make trim-powerup` with CODE=63, TEMP=27, AVDD=0.8, INCM=0.4, after the
target was given signoff's compatibility mode, see "The trim bench stopped on a false operating
point") settles with o1 0.317 V below AVDD and an offset of 0.356 mV, so the point with o1 above
AVDD is a false solution of the DC step, not a state of the circuit.

On the extracted core with the power-up retry, `make trim300` at commit 91d6c0e (28 min with
`-j 8`) gives every sample figures:

| row | limit | samples within | yield | worst |
|---|---|---|---|---|
| offset_trimmed_0c | 5 mV | 300 of 300 | 100 % | 0.962 mV, sample 50 |
| offset_trimmed_27c | 1 mV | 300 of 300 | 100 % | 0.783 mV, sample 59 |
| offset_trimmed_70c | 5 mV | 300 of 300 | 100 % | 1.202 mV, sample 59 |

Eight samples needed the retry at one point each (a search step, two closed-loop code steps and five
trimmed points), and each retried point came back inside its window.

On the extracted core of commit 4636599 (64-finger CMFB bleeds, vbp diode at 400 nA), `make
trim300` (38 min with `-j 6`) gives every sample figures again:

| row | limit | samples within | yield | worst |
|---|---|---|---|---|
| offset_trimmed_0c | 5 mV | 300 of 300 | 100 % | 1.031 mV, sample 161 |
| offset_trimmed_27c | 1 mV | 300 of 300 | 100 % | 0.872 mV, sample 161 |
| offset_trimmed_70c | 5 mV | 300 of 300 | 100 % | 1.537 mV, sample 215 |

Eight samples needed the retry at one point each (two search steps, two closed-loop code steps and
four trimmed points), and each retried point came back inside its window.

On the extracted core with the half-width inputs, `make trim300` of commit 323e1ca (Cf 0.46 pF,
which the bench's DC points do not see) gives 299 samples figures. The bench writes no value for a
row when one sample fails, so each sample's printed figures were copied from its command.log into
a values.csv of the same form for scripts/trim_yield.py; sample 267 counts as a failure:

| row | limit | samples within | yield | worst |
|---|---|---|---|---|
| offset_trimmed_0c | 5 mV | 299 of 300 | 99.7 % | 0.919 mV, sample 146 |
| offset_trimmed_27c | 1 mV | 299 of 300 | 99.7 % | 0.769 mV, sample 187 |
| offset_trimmed_70c | 5 mV | 299 of 300 | 99.7 % | 1.279 mV, sample 173 |

Three samples needed the retry at one trimmed point each (0 C, 0.72 V), and each came back inside its
window. Sample 267's search ends at code 63, but its next DC step, the closed loop at code 64 for
the offset before trim, finds no operating point: gmin stepping, source stepping and ngspice's
transient operating point all fail, so its retry cannot start either. From power-up (`make
trim-powerup` on the same run's netlist) that point settles with o1 316 mV under AVDD and -1.20 mV
of offset, and at code 63 its trimmed points read at most 0.12, 0.29 and 0.19 mV at 27, 0 and 70 C
over the supplies and, at 0 and 70 C, the input common modes 0.2 V, AVDD/2 and 0.6 V. The DC
failure is a convergence failure of the step, not a state of the circuit; convergence from
ngspice's own guess is the next step's work, and the sample stands in the pending list.

### Trimmed offset at the ends of the input common-mode range

The source-bulk junctions of the bulk-driven inputs leak when hot, and Rin in parallel with Rf
turns a mismatch of that leakage into offset. The trim bench therefore also takes the trimmed
offset at input common modes of 0.2 and 0.6 V at 0 and 70 C, on every supply, and the 0 and 70 C
figures are the worst of the nine points. At tt without mismatch the 70 C offset is 0.69 to
0.80 mV at 0.2 and 0.6 V against 0.69 to 0.71 mV at AVDD/2, except 1.03 mV at 0.6 V on 0.72 V.

### The trim bench stopped on a false operating point

Every trimmed offset is now printed only from an operating point in normal operation: both
outputs 0.1 V or more from the rails, o1 0.05 to 0.6 V below AVDD and the output common mode
within 0.2 V of vcm, the same bound that the start-up and trim-range benches use. The open-loop
search steps may rail their outputs, so only o1 is checked there. A point outside its window stops
the bench with its name, and the sample gives no figures.

In the 40-sample run of commit 7e4c3b8, sample 27 stopped at 70 C, 0.80 V, with the outputs at
-0.001 and 0.732 V, while its neighbours at 0.72 and 0.88 V and at 0.2 and 0.6 V read -0.17 to
-0.60 mV. That operating point had vcm at -0.68 V and o1p at 0.763 V. A resistor divider from AVDD
cannot put vcm below ground, so the point is a false solution of the kit's res_xhigh_po model and
not a state of the circuit. The same false solutions, with o1 above AVDD, stopped four of the 300
samples below.

`make trim-powerup` runs the same circuit from zero supplies at one point, as a transient, to show
the state that the circuit reaches. Its first version ran ngspice without signoff's compatibility
mode (`ngbehavior=hsa`), under which ngspice picks a model bin from the total width instead of W/NF,
so every multi-finger device with narrow fingers was simulated in another bin. It then reported an
output common mode 0.07 to 0.20 V below vcm and offsets that disagreed with the bench, which we had
taken for a second stable state of the CMFB. With the mode set (the target now writes it), the
extracted core at tt without mismatch settles at code 64 with the output common mode 3.9 mV above
vcm and an offset of -0.59 mV, and sample 171 of the 300 (schematic, commit e5c7036) settles at
code 63 with 0.356 mV of offset and the output common mode 12.7 mV below vcm, where the bench's DC
point reads 0.36 mV. No second state has been seen since.

Two of the 40 samples of a later run (commit 4db36ed) stopped on such a solution, at one trimmed
point each. Sample 3 at 70 C, 0.80 V and an input of 0.2 V ended with the shift resistor chain of the
source-bias loop near 2 kV and o1 at 1.56 V, and sample 23 at 0 C, 0.72 V and 0.6 V with an input
resistor near 1.9 kV and vcm at -0.8 V. The body of res_xhigh_po grows with the voltage across it,
so its current saturates, and a chain of them can carry its current at any large voltage. Retrying
sample 3's point alone with more Newton iterations (itl1 of 1000), with gmin at 1e-10 or with gmin
stepping off (source stepping, then a transient operating point) did not reach the true point, and
neither did a 2 ms transient from zero node voltages with the supplies already up, which stopped at
its first time point.

The bench now takes such a point again as the end of a 2 ms transient in which the supplies, the
reference current and the input common mode ramp up from zero in 10 us, the state that the circuit
reaches at power-up (`solve_lines` in scripts/trim_search.py). The sources are a set value times a
ramp that is 1 in an operating point, so every DC point is unchanged. A retry is logged as
`trim_retry`, and the window check applies to its result. In the 40 samples (`signoff sim
signoff/launchgain.toml trim --corner tt --samples 40`) only sample 3's point needed it, and it
reads 0.643 mV, between its neighbours at 0.72 and 0.88 V (0.634 and 0.651 mV). Every sample then
gives figures, at most 0.63, 0.71 and 0.86 mV at 27, 0 and 70 C.

### The closed loop misses 20 kHz at the slow corners

The model bench measures the transistors' closed-loop -3 dB frequency at each corner next to the
model's. On the circuit of commit f550e82 it is 23.46 kHz at tt and 27.21 kHz at ff_hot, but 19.04
kHz at ss_cold and 18.08 kHz at ss_hot, so the band of 20 kHz that the dynamic range integrates
over is not covered at the slow corners. There the passives are high (Rf 9.20 MOhm, Cf 0.863 pF as
the model bench reads them), and the Rf Cf pole alone lies at 20.0 kHz. The OTA adds little on top,
because its input capacitance is large. The input p-wells give 5.1 pF a side, so the high-frequency
feedback factor Cf/(Cf + Cin) is only about 0.14 and the loop crosses near 20 kHz as well.

We tried four changes, each with `signoff sim` of the ol and stab benches at the four corners and at
the slow crossings with the passives low, where the differential phase margin is lowest. The
closed-loop figures of the attempts are read from the ol bench's response, those of the circuit as
built from the model bench's transistor run.

| attempt | ss_cold | ss_hot | lowest pm_dm_deg at the corners | pm_dm_deg at ss, 0.72 V, 0 C, passives low |
|---|---|---|---|---|
| Cf 0.8 pF (as built, model bench) | 19.0 kHz | 18.1 kHz | 63.1 | 57.5 (commit 0d9b84b) |
| Cf 0.75 pF | 20.3 kHz | 18.9 kHz | not run | 56.0 |
| Cf 0.69 pF | 21.5 kHz | not run | 60.2 | 54.4 |
| bias currents 1.25x (reference diode w=3.2), Cf 0.8 pF | 20.8 kHz | 18.2 kHz | 62.3 | not run |
| bias currents 1.25x and Cf 0.65 pF | 25.4 kHz | 21.9 kHz | 57.4 | 53.0 (53.7 at 0.88 V) |

Cf alone cannot do it. The same capacitor that must shrink by a fifth for the slow corners with the
passives high leaves too little phase lead at slow silicon with the passives low, and more bias
current raises the loop's crossover but not the Rf Cf pole. Only the last attempt covers 20 kHz at
every corner, and it misses the locked 55 deg at two crossings, so the circuit stays at 0.8 pF. The
remaining fix is less input capacitance, which means a redrawn input pair. The row is split in the
configuration: model_bandwidth holds tt and ff_hot and is met, model_bandwidth_slow holds ss_cold
and ss_hot and stands in the pending list with the model's 19.19 and 18.59 kHz.

The OTA resized for a 300 kHz unity gain (next section) is about three times faster, which leaves
room for Cf to shrink to 0.76 pF with 60 deg held at the slow crossings. The closed loop then covers
20 kHz at every corner and crossing on the schematic without a redrawn input pair.

## OTA sizing for a 300 kHz unity gain and the 20 kHz band

The OTA now runs its input pair at twice the current and its second stage at twice the current with
a shorter gate, and Cc is about half. The input pair, its p-wells and the feedback resistors are
unchanged, so the OTA input capacitance (4.6 to 5.6 pF a side) and the input impedance stay as they
were. The closed-loop band is bought with a faster OTA and a smaller Cf instead.

| device | before | now | reason |
|---|---|---|---|
| Xmpr (replica feed) | 128 bias fingers, 0.2 uA | 256 fingers, 0.4 uA | I1 0.79 uA a side, gmb1 5.4 uS at tt |
| Xmsf (fixed sink) | w=38 nf=9, 0.95 uA | w=78.4 nf=19, 1.95 uA | takes the doubled input and replica current |
| Xmfp, Xmfn (new, fixed bleeds) | | 204 bias fingers of w=2 l=16 each, 0.32 uA | carry the added input current, so the CMFB bleeds keep their size |
| Xmbp, Xmbn (CMFB bleeds) | 92 fingers, 0.29 uA | unchanged | |
| Xm6p, Xm6n | w=300 l=8 nf=300, 2 uA | w=300 l=5 nf=300, 4 uA | cgs 1.95 pF against 2.75 pF, gm + gmb 85 uS against 44 uS |
| Xm7p, Xm7n (sinks) | 20 fingers of w=14.4 l=8 | 40 fingers | 4 uA at the same density and VDS margin |
| Xmsb, Xmcd (sink bias) | 64 bias fingers into one sink finger | 128 fingers into two | 20:1 into the sinks, vbsink charged by 0.2 uA at power-up |
| Cc, Rz | 2 pF, 20 kOhm | 1.1 pF, 40 kOhm | |
| Cf | 0.8 pF | 0.76 pF | Rf Cf pole at 21 kHz with the passives high |
| trim DAC units | L=16 | L=8 (script UNIT_L) | twice the unit current (2.40 nA), so the span in input terms holds |

Xmfp and Xmfn are new devices. They are bias mirrors on vbp with their bulk on AVDD, so they belong
in the bias stack of the layout, and layout/lg_core.py needs a band entry for them before the core
is drawn again. Their gate area (2 x 6,528 um^2) roughly replaces what the DAC gave up by going to
L=8 (27,650 down to about 13,800 um^2 on vbp). With the present band table the script draws the
core 726 x 333 um (486 x 324 before), mostly through the sinks of twice the width, and leaves the
fixed bleeds out.

### Budget

The unity gain is set by gmb1/Cc and by the second pole gm6 Cc / (C1 CL + Cc (C1 + CL)), with C1 the
o1 node and CL the 10 pF load with the feedback network. At tt on the schematic:

| quantity | before | now |
|---|---|---|
| gmb1 (input, bulk) | 2.76 uS | 5.44 uS |
| gm6 + gmb6 | 44.4 uS | 84.9 uS |
| C1 (o1, schematic), of it Xm6p cgs | about 4 pF, 2.75 pF | about 3.3 pF, 1.95 pF |
| gmb1 / (2 pi Cc) | 220 kHz | 787 kHz |
| second pole, two-pole estimate | 200 kHz | 300 kHz |
| unity gain, two-pole estimate | | 441 kHz |
| ol.ugf_khz | 158 kHz | 413 kHz |
| Cf / (Cf + Cin) | 0.14 | 0.13 |
| loop crossover, beta gmb1 / (2 pi Cc) | | 102 kHz |
| Rf Cf pole, passives nominal and high | 24.9, 20.0 kHz | 26.2, 21.1 kHz |
| dynamic range (noise bench) | 60.5 dB (extracted) | 62.3 dB |
| power at tt | 4.86 uW | 8.92 uW |

The gain stays near 62 dB at the hot corners because A1 is set by the input pair's own gmb/gds
(about 28 at tt) and the other conductances at o1 scale with it, while A2 = (gm6/I)/(gds6/I +
gds7/I) depends on L and not on the current. The sink's gds is 0.10 uS a uA at L=8 and 0.092 at
L=16, so a longer sink gains nothing, and Xm6p at L=5 (0.07 uS a uA) is the shortest gate that keeps
about 62 dB at ff_hot (61.7 dB).

Noise and offset: the input pair is not resized, so its flicker noise, which bulk drive raises by
(gm/gmb)^2 (about 7), and its share of the offset are those of before. The doubled current halves
its white noise power. The fixed bleeds add current noise and mismatch at o1. With 6,528 um^2 of
gate each and 10.9 mV um for the kit's pfet_01v8_lvt, one fixed bleed's sigma is 0.14 mV of VT,
about 1.1 nA, or 0.2 mV at the input through gmb1. The dynamic range is 62.3, 63.0, 61.3 and
61.3 dB at the four corners on the schematic, against 60.5, 61.4, 59.3 and 59.8 dB extracted before.
The trim bench over five samples at tt (`signoff sim signoff/launchgain.toml trim --corner tt
--samples 5 --schematic -j 1`, commit 8e51ac1) reads an offset before trim of -2.33 to 1.08 mV, a
step of 1.13 to 1.16 mV, and trimmed offsets of at most 0.45, 0.47 and 0.82 mV at 27, 0 and 70 C.
The whole-circuit bench at tt (`signoff sim signoff/launchgain.toml top --corner tt --samples 0
--schematic -j 1`, commit 8e51ac1) ends its search at code 63 with 0.62 mV of offset and reads a gain
of 3.9862 (0.34 % error).

### Figures at the corners and crossings

The table comes from the schematic at commit 03f676f, with `signoff sim crossings/crossings.toml ol
stab load thd cmsweep noise trimrange startup --samples 0 --schematic -j 2`, which runs the four
locked corners and the twelve crossings. The closed-loop -3 dB frequency is read from the ol bench's
response (closed_loop_db against its value at 100 Hz). Power at tt is 8.92 uW (`signoff sim
signoff/launchgain.toml power --corner tt --samples 0 --schematic`, commit 826642e).

| corner | ugf (kHz) | gain (dB) | closed loop -3 dB (kHz) | pm_dm (deg) | pm_cm_true (deg) | r | THD (dBc) | DR (dB) | gain_vs_cm (dB) | trim range (mV) | start-up (us) | out CM error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 413 | 65.1 | 29.8 | 65.4 | 46.4 | 0.798 | -82.4 | 62.3 | 0.003 | 57.4 | 338 | 18.7 |
| ss_cold | 436 | 65.7 | 22.6 | 68.7 | 47.9 | 0.804 | -75.7 | 63.0 | 0.003 | 48.9 | 356 | 34.6 |
| ff_hot | 368 | 61.7 | 41.2 | 62.0 | 46.0 | 0.764 | -81.9 | 61.3 | 0.002 | 72.4 | 244 | 50.1 |
| ss_hot | 372 | 63.1 | 22.2 | 69.9 | 43.0 | 0.626 | -64.9 | 61.3 | 0.040 | 62.8 | 322 | 7.5 |
| tt 0.72 V, 0 C | 444 | 65.3 | 30.1 | 65.2 | 46.0 | 0.806 | -76.3 | 63.1 | 0.003 | 51.2 | 353 | 28.5 |
| tt 0.72 V, 70 C | 374 | 63.1 | 30.1 | 66.1 | 45.5 | 0.751 | -69.0 | 61.5 | 0.011 | 62.7 | 291 | 9.7 |
| tt 0.88 V, 0 C | 438 | 65.6 | 29.6 | 66.1 | 48.0 | 0.805 | -89.3 | 62.8 | 0.003 | 55.7 | 363 | 28.3 |
| tt 0.88 V, 70 C | 366 | 63.6 | 29.5 | 65.8 | 46.6 | 0.751 | -84.2 | 61.2 | 0.002 | 67.5 | 300 | 17.1 |
| ss 0.72 V, 0 C | 455 | 64.8 | 43.6 | 60.1 | 48.3 | 0.804 | -74.9 | 63.4 | 0.002 | 49.5 | 347 | 38.4 |
| ss 0.72 V, 70 C | 384 | 61.9 | 43.5 | 60.9 | 43.1 | 0.627 | -67.3 | 61.7 | 0.031 | 61.5 | 326 | 15.0 |
| ss 0.88 V, 0 C | 453 | 65.8 | 42.5 | 60.5 | 48.7 | 0.799 | -89.9 | 63.2 | 0.003 | 53.1 | 401 | 31.7 |
| ss 0.88 V, 70 C | 377 | 62.2 | 42.7 | 60.8 | 45.8 | 0.627 | -84.0 | 61.5 | 0.003 | 65.0 | 343 | 20.2 |
| ff 0.72 V, 0 C | 434 | 65.2 | 22.2 | 69.2 | 46.7 | 0.804 | -76.8 | 62.9 | 0.003 | 52.8 | 316 | 19.4 |
| ff 0.72 V, 70 C | 362 | 62.1 | 22.1 | 70.4 | 49.1 | 0.763 | -69.1 | 61.3 | 0.003 | 64.9 | 247 | 15.9 |
| ff 0.88 V, 0 C | 423 | 65.3 | 21.9 | 70.3 | 49.2 | 0.805 | -88.6 | 62.7 | 0.003 | 58.0 | 322 | 25.4 |
| ff 0.88 V, 70 C | 354 | 62.7 | 21.8 | 70.2 | 49.5 | 0.764 | -83.0 | 61.1 | 0.003 | 70.2 | 252 | 25.8 |

The pm_cm_true column is the CMFB phase margin of the bench's own runs, taken modulo 360 deg. The
bench's pm_cm_deg keeps the lowest printed margin, and a phase that ngspice unwrapped past 360 deg
prints as 406 deg or so, so the bench reads 360 where the true margin is 46 to 49 deg (see "The CMFB
loop lost its margin").

We checked the extraction's cost on a scratch copy of lg_stage2 with 0.6 pF from each o1 node to
ground, 0.2 pF from each o1 node to its own output and 0.14 pF between o1p and o1n, the extracted
values of the drawn core scaled down to the smaller o1 wells (same command, commit 03f676f). The
unity gain then drops by about 11 %, and the differential phase margin moves by under 1 deg.

| with the wiring estimate | tt | ss_cold | ff_hot | ss_hot | ss, 0.72 V, 0 C | ss, 0.72 V, 70 C | ff, 0.72 V, 70 C |
|---|---|---|---|---|---|---|---|
| ol.ugf_khz | 366 | 386 | 327 | 332 | 401 | 342 | 322 |
| stab.pm_dm_deg | 65.9 | 68.9 | 62.9 | 70.4 | 60.4 | 61.6 | 71.0 |

### Gain settings

The choice: Cf switches with gain[1:0] so that Rf Cf stays near 26 kHz or above, and Cc stays a
fixed 1.1 pF. The modes keep the 500 kOhm unit: gain 2 is Rin 4 units and Rf 8 units (feedback
factor 1/3) with Cf 1.52 pF, gain 4 as built, and gain 16 is Rin 1 unit and Rf 16 units (1/17)
with Cf 0.38 pF. The Cf switches sit at the summing nodes, not at o1, so the core is not drawn
again for the modes.

The two-pole estimate: the differential loop crosses near fc = beta_hf f_u, with f_u the OTA's
unity gain (374 kHz at tt) and beta_hf the feedback factor at the crossover, between Cf/(Cf + Cin)
and Rin/(Rin + Rf), and its margin is about 90 deg - atan(fc/p2). The gain-4 loop of commit 1734799
crosses at 67 to 71 kHz at tt with 65 to 68 deg, which puts the effective second pole p2 near
155 kHz. At gain 2 the loop crosses near 116 kHz and the estimate gives 53 deg; at gain 16 it
crosses near 30 kHz and the closed loop is set by the Rf Cf pole at 52 kHz and the loop together.

The scratch runs are copies of commit 1734799 with lg_feedback changed as above (and, for the
second row, Cc 2.2 pF, w=l=33.1 um, drawn and extracted again), run with `signoff sim
signoff/launchgain.toml ol stab --corner tt,ss_cold,ff_hot,ss_hot --samples 0` on the extracted
core; each figure is the worst of input common modes 0.2, 0.4 and 0.6 V.

| mode | pm_dm_deg (tt, ss_cold, ff_hot, ss_hot) | pm_dm_deg, 20 pF and 10 kOhm | pm_cm_deg | ol.f3db_khz | ol.ugf_khz |
|---|---|---|---|---|---|
| gain 4 as built | 65.0, 69.4, 61.5, 70.2 | 56.0, 61.1, 52.3, 62.2 | 75.1, 73.8, 65.8, 75.0 | 30.7, 23.1, 41.6, 22.2 | 374, 406, 331, 348 |
| gain 2, Cf 1.52 pF | 57.3, 59.7, 55.3, 61.8 | 46.7, 49.5, 44.6, 51.8 | 60.1, 54.9, 46.9, 59.0 | 28.9, 21.8, 40.7, 21.6 | 376, 407, 334, 350 |
| gain 2, Cf 1.52 pF, Cc 2.2 pF | 72.0, 75.3, 68.8, 76.6 | 64.8, 68.5, 61.3, 70.2 | 48.5, 58.7, 38.2, 58.1 | 28.3, 21.7, 37.4, 21.0 | 308, 343, 268, 287 |
| gain 16, Cf 0.38 pF | 80.5, 84.3, 81.2, 87.6 | 74.5, 78.9, 75.2, 82.7 | 85.0, 89.6, 76.6, 87.4 | 29.0, 26.4, 29.8, 22.9 | 372, 406, 330, 348 |

Gain 16 covers the 20 kHz band at every corner with Cf 0.38 pF. Gain 2 holds the locked 55 deg with
Cc 1.1 pF (55.3 deg at ff_hot), and doubling Cc buys 13 deg there, but it takes the unity gain
under 300 kHz and the CMFB loop to 38.2 deg at ff_hot: the CMFB loop crosses at 18 kHz instead of
28 kHz, below the lead of XRg. So Cc stays fixed. Two items are left to the modes at gain 2: the
differential margin with 20 pF and 10 kOhm (44.6 deg at ff_hot against our 45) and the CMFB margin
(46.9 deg at ff_hot against our 55); the heavier output load of Cf 1.52 pF lowers the CMFB loop's
crossover from 36 to 28 kHz at ff_hot. The source-bias loop also falls, to 52.8 deg at tt at gain 2
against 72.5 deg at gain 4.

The section as first written (commit 03f676f, second stage of that time) chose to switch Cc as
well; the 5 uA second stage and the compensated CMFB loop changed that.

On commit 03f676f, with 20 pF loads and a 10 kOhm source on each input (scratch copy of the stability bench), the
differential phase margin is 55.8, 60.1, 52.0 and 61.2 deg at tt, ss_cold, ff_hot and ss_hot, and
50.5, 51.1 and 61.5 deg at ss, 0.72 V, 0 C, at ss, 0.72 V, 70 C and at ff, 0.72 V, 70 C. The CMFB
loop reads 38 to 43 deg with these loads.

### Attempts

Each attempt was run as a scratch copy of the leaves with `signoff sim signoff/launchgain.toml ol
stab --corner ... --samples 0 --schematic`, starting from commit b3e8aff. Figures marked est carry
the o1 wiring estimate above.

| attempt | gain (dB) tt / ff_hot | ugf (kHz) tt / ff_hot | other |
|---|---|---|---|
| b3e8aff as built | 64.5 / 60.7 | 158 / 143 | |
| Xm6p L=2 W=150, 4 uA, Cc 1 pF | 60.6 / | 366 / | gds6 0.80 uS |
| Xm6p L=3 W=225, Cc 0.8 pF, est | 62.3 / 58.6 | 310 / 275 | gain row missed at ff_hot |
| Xm6p L=4 W=300, Cc 0.6 pF, est | 63.2 / 59.5 | 309 / 273 | pm_cm 40 deg at ff_hot |
| Xm6p L=6 W=300, Cc 1 pF | 63.7 / 60.6 | 267 / 238 | THD -62.8 dBc and r 0.619 at ss_hot |
| I1 doubled, bleeds 222 fingers, Xm6p L=4, est | 65.0 / 61.1 | 406 / 364 | pm_cm 19 deg |
| I1 doubled, bleeds 222 fingers, Xm6p L=5, est | 65.6 / 62.2 | 380 / 340 | pm_cm 14 deg |
| the same with Cc 1.1 pF and Cf 0.76 pF, est | 65.8 / 62.3 | 378 / 331 | 60.4 deg at ss, 0.72 V, 0 C |
| fixed bleeds, commit 03f676f | 65.1 / 61.7 | 413 / 368 | as in the table above |

### Failures and fixes

- A shorter Xm6p cut the gain. At L=2 its gds is 0.20 uS a uA, and the gain fell to 60.6 dB at tt.
  The second stage's gain depends only on L at a given inversion level, so L=5 was kept.
- At L=6 with W/L 50 the stage-2 current density rose by half, which raised the o1 well's VSG. The
  forward-biased source junction of Xm6p in the o1 well then pulled r to 0.619 at ss_hot, and THD
  went to -62.8 dBc there. W/L 60 at L=5 keeps the VSG of before (AVDD - o1 is 322 mV at ss_hot
  against 317).
- Doubling the CMFB bleeds with I1 (222 fingers) broke the common-mode loop: 8 to 19 deg, because
  the bleeds' gate area and transconductance both grew 2.4 times. The added current now flows in the
  fixed bleeds, and the CMFB bleeds are as before.
- The fixed bleeds' gds read as diode conductance in the load bench, whose r fell to 0.587 at ss_hot
  while the devices' own ratio stayed 0.817. The bench now subtracts their gds with the others.
- The oversized source-bias sink left the sense pair at 45 nA against 155 nA, which lowered vs by 34
  mV, raised the input current at 70 C to 28 nA and cost 2 dB of THD at ss_hot. The sink is now 1.95
  uA and the input current at 70 C 21.8 nA.

### The CMFB loop lost its margin

The faster second stage carries the common-mode loop too. Its crossover moved from 41 to about 63
kHz, and its margin from 57 to 43 to 49 deg (43.0 deg at ss_hot and at ss, 0.72 V, 70 C), under the
locked 45 deg. This loop is being replaced by a compensated CMFB amplifier, whose lead must be set
for the new crossover. The output common-mode error (our own row, at most 20 mV) reads 18.7, 34.6,
50.1 and 7.5 mV at the corners, against 19 to 26 mV before, because the fixed bleeds track I1 less
closely over corners than the CMFB bleeds did. An integrating CMFB nulls it at DC.

### What is still missed

- THD at ss_hot: -71.0, -70.1 and -64.9 dBc at input common modes of 0.2, 0.4 and 0.6 V, with the
  outputs at the full 0.2 V a side (0.146 to 0.554 V). The loop gain at 1 kHz at 0.6 V is 5.5 dB
  lower than at 0.4 V, because the forward-biased input junctions load the summing nodes (input
  current 21.8 nA at ss_hot on the schematic, against 13.9 nA at ss, 0.72 V, 70 C on the drawn core
  before). Ideal feedback resistors in place of the kit's moved it by 0.5 dB, so the resistors are
  not the cause. On an earlier variant (Xm6p at L=4), Xm6p at L=8 and twice the W gave 5 dB better
  at 0.6 V, at the cost of the unity gain. The crossings at 0.72 V and 70 C miss too (-69.0, -67.3
  and -69.1 dBc for tt, ss and ff), where the drawn core read -67.5, -67.1 and -66.1 dBc before.
- ol.gain_db at ff_hot is 61.7 dB and at ss, 0.72 V, 70 C 61.9 dB, under the 62 dB margin. Xm6p at
  L=6 gave about 0.5 dB more and about 25 kHz less unity gain (attempts with the wiring estimate).
- The CMFB phase margin, above.

## The real-number model

### Its first defaults were half the trim figures

The model was first written with LSB 0.43 mV and SPAN 55 mV, taken from the trimrange bench, whose
figure covers one half of the range only (code 64 to one end). The model bench measures code 0 to
code 127 and gives 0.841 mV and 111.5 mV at tt, and the defaults are now those. Building the bench also
showed that the Cf current used the unclipped output rate when the output was clipped at its swing;
it now uses the clipped rate. Small-signal results did not change.

### Records on the model

These run outside CI as make targets, with the parameters of the model bench's run at tt.

- `make model-gain-amplitude` (commit f550e82): the closed-loop gain at 1 kHz is 3.9867 and moves by
  less than 0.001 % from 0.02 to 1.0 Vpp differential, which covers the 0.8 Vpp full scale. It falls
  by 2.4 % at 1.1 Vpp, 6.9 % at 1.2 Vpp and 38 % at 2.0 Vpp, where the output clips at VSWING (0.254 V
  a side at tt).
- `make model-spectrum` (commit f550e82): 2^16 samples at 1 MHz with a Kaiser window, 1 kHz at 0.797
  Vpp. THD is -191.9 dBc and the largest spur -170.4 dBc at 1297 Hz. This is the numerical and window
  floor, because the model has no distortion inside its swing and slew limits, so the record shows
  that the model adds no artefact, and it says nothing about the circuit's distortion.
- `make model-trim300` (commit 507310e): the FSM and the model with its default DAC, over 300 offsets
  drawn with seed 300 from a Gaussian of mean -0.78 mV and sigma 1.21 mV (the untrimmed offsets of the
  trim bench's 40 samples at tt). All 300 searches end with trim_done, the codes run from 59 to 68,
  and all 300 residuals lie within 1 mV, the worst at 0.568 mV. The residual can exceed half an LSB
  because the step at the MSB carry, 4 UNIT - 3 LSB, is 0.99 mV in the model's DAC.

## Layout

lg_core is drawn in one cell by `layout/lg_core.py`, a klayout.db script that `make` runs. It reads
every W, L, nf, as, ad, resistor length and MIM size from `lg_input`, `lg_stage2` and `lg_cmfb` when
it runs, and places devices by instance name in the band table at its top, so a size change needs no
edit and a new device needs one entry. The schematic that LVS and the benches read,
`analog/lg_core.spice`, is typed out from the same leaves by `scripts/gen_core.py`. The sense diode
with its well (`vcmfb_cmfb`) and the bleed gates with their well (`vcmfb_bleed`) are separate ports,
which `lg_ota` joins, so that the stability bench can break the CMFB loop between them. In the same
way `vs` and the drains of the sense pair's vs half (`vs_return`) are separate ports for the
source-bias loop. The stage-2 sink bias `vbsink` stays inside the core.

The cell is 487 x 334 um. `make picture` renders it, without met2, to `doc/lg_core_layout.png`:

![lg_core layout](lg_core_layout.png)

From the bottom up it holds these bands:

| band | contents |
|---|---|
| capacitors | Ccp, Cvs and Ccn (cap_mim_m3_1), plates brought up in met3 and met4 |
| resistors | Rsh1 and Rsh2 as sixteen segments of 28.8 um in series, Rzp and Rzn as two segments each, in one p-tap ring |
| sinks | m7p, mcd and m7n interdigitated |
| small nfets | msf, the vbn mirrors (mst, mta, mtb), the sense pair, the two equalisers |
| input | one deep n-well on AVDD, four isolated p-wells in ABBA order (mrp and mip, mrn and min, mrn and min, mrp and mip), joined in metal |
| CMFB pairs | one deep n-well, eight isolated p-wells in the order mc1 mc2 mc3 mc4 mc4 mc3 mc2 mc1, each holding half the width of one device |
| sense diode | mx, two rows in its own n-well on `vcmfb_cmfb` |
| matched diode | my, two rows in its own n-well on ny |
| o1p and o1n wells | each with its diode, the crossed device of the other side and its stage-2 device, interdigitated, seven rows in one n-tap ring |
| bleeds | mbp and mbn interdigitated, four rows in one n-well on `vcmfb_bleed` |
| bias | mpr, mpsh and msb interdigitated, nine rows in two rings, one n-well on AVDD |

Every row has a dummy at each end, and every row or stack has its own tap ring. A row carries its
nets either on met2 buses above it or, in a stack, on met2 lines over its own diffusion, which keeps
the o1 wells small. Each net that leaves its band runs on a met3 trunk along the left edge, where
every port is labelled.

The strips between gates are 0.29 um wide, as the leaves' as and ad assume. Where the first device of
a row has more drain than source area in its leaf (the inputs and replicas, the loads, m6, the bleeds,
mx and my), the row ends in drain strips and every source strip is shared by two fingers. In the
input pieces the replica's two fingers take the outer strips (vg), so each piece reads vg, then four
o1 drains between five vs strips, then vg. The extraction then gives exactly the leaves' source
junctions on the wells that a forward bias threatens: 72.5 um^2 of vs in each input well, 45.0 um^2
of AVDD in each o1 well and 106.7 um^2 of AVDD in the bleed well. The o1 stacks hold 300 and 9
fingers, so one row of each ends in a source strip. The CMFB pairs are single fingers of w=4 in the
leaf, and the script draws each as two fingers of w=2 in opposite wells of the common-centroid row,
which LVS merges back into one device.

The figures below come from the extracted layout of commit 16e5a0d, from
`signoff run signoff/launchgain_core.toml --only drc,lvs,pex -j 2` and
`signoff sim signoff/launchgain_core.toml core --corner tt,ss_cold,ff_hot,ss_hot -j 2`.

| check | result |
|---|---|
| DRC, the kit's KLayout deck on one thread and Magic's full rules | no violation |
| LVS, Magic and netgen | 41 devices and 14 ports match |
| extraction, capacitance only | 13.8 pF of wiring, 2.9 pF of it between AVDD and ground |
| planted fault (`--only faults`) | crossed loads swapped between the o1 wells, caught by LVS |

The extraction puts 0.89 pF between each o1 node and ground (mostly its n-well), 0.14 pF between o1p
and o1n, 0.29 pF between each o1 node and its own output, and 0.05 to 0.07 pF between each o1 node
and the other output. The phase margin of the differential loop (`core.pm_dm_deg`, at least 55 deg)
drops by about 2 deg from the schematic (`--schematic` in the same command):

| corner | schematic (deg) | extracted (deg) |
|---|---|---|
| tt | 67.7 | 65.3 |
| ss_cold | 70.3 | 68.0 |
| ff_hot | no value | 64.2 |
| ss_hot | 73.9 | 72.1 |

The schematic run at ff_hot gives no value, because ngspice reports an overflow in the body of a
res_xhigh_po in `lg_feedback` (`xfeedback.xrfn16`) during gmin stepping. The extracted run at the
same corner has no such error. At ss_hot and an input common mode of 0.6 V the loop crosses near
16 kHz with 90 deg of margin in the extraction (21 kHz in the schematic), so the worst figure there
comes from 0.4 V.

The extracted core has 1,362 transistors, one for each finger and dummy. The core bench took 2 min
14 s for the four corners with `-j 2`, against 12 s for the schematic.

### Merged extraction

Every row simulates `build/layout/lg_core_extracted.spice`, which `make` builds in two steps:
`signoff extract layout/extract.toml lg_core` writes Magic's netlist, and `scripts/merge_fingers.py`
joins the fingers of each schematic instance into one device with the summed width, finger count and
junction areas and perimeters, names it after that instance (`Xxinput_xmip`), drops the 98 dummies
whose source, drain and bulk share one net, and keeps every capacitor and resistor segment as Magic
wrote it. signoff takes it through the `extracted` key of the `lg_core` cell, checks it against the
schematic in LVS, and compares its capacitance with Magic's.

The two netlists are the same circuit to the kit's models, because signoff runs ngspice with
`ngbehavior=hsa`, which picks the model bin from W/NF. In a plain ngspice session without that
setting, w=8 nf=8 and eight w=1 devices differ by a factor of 2.6 in weak-inversion current. With it
they agree, and the fingers' mismatch draws are replaced by one draw scaled to the whole area, as in
the schematic. We compared both netlists at tt in the open-loop, stability and load benches on the
layout of commit 16e5a0d (`signoff sim signoff/launchgain.toml ol stab load --corner tt`, once with
each netlist copied to the `extracted` path):

| figure | Magic's netlist | merged |
|---|---|---|
| stab.pm_dm_deg | 65.31 | 65.27 |
| stab.pm_cm_deg | 58.93 | 58.89 |
| ol.gain_db | 63.00 | 64.49 |
| ol.gain_db with `gmin=1e-15` | 64.49 | 64.50 |
| operating point, AVDD - o1 (mV) | 318.4 | 318.4 |

The gain differs only through ngspice's gmin, the 1 pS that it puts across every junction of every
device. Magic's netlist has 300 devices for each stage-2 device, whose drain junctions then join the
output to o1 through 0.3 nS, a resistive Miller path that the stage-2 gain multiplies to about 40 nS
at o1. Replacing the merged stage-2 devices alone by Magic's 300 fingers, one side at a time, moved
the gain by 0.77 dB each, and no other group moved it by more than 0.003 dB. With gmin at 1e-15 S
both netlists give 64.5 dB. A bench on the merged netlist runs in about the time of the schematic.

### Layout failures and fixes

- o1p and o1n were shorted. The first floor plan put the two o1 wells side by side, and the n-well
  of one side, drawn as the box around its rows, reached rows of the other. The wells are now
  stacked one above the other. Because each bulk net's n-well is that box, msb (bulk on AVDD) is
  placed in the bias stack with mpr and mpsh.
- A MIM top plate was open: its via2 lay past the end of its met2 bus. The via now sits on the bus.
- LVS found 116 poly contacts open, the dummies' gates, because the NPC strip stopped short of the
  row ends. It now spans every gate head.
- The o1 wells held 3.1 pF each to the substrate when every row had its own ring and buses
  (26,000 um^2 a well). Rows are now stacked in one ring and carry their nets on met2 lines over the
  diffusion.
- o1p and o1n coupled by 0.70 pF through adjacent met2 lines in the bias rows. The source line now
  lies between the drains of a matched pair, and the lines spread over the row.
- DRC in the stacks: via2 on 0.26 um lines lacked enclosure (lines are now 0.28 um), the lvtn of
  adjacent rows was too close (one lvtn now covers a stack), and in a stack of twelve rows the middle
  rows were more than 15 um from an n-tap (LU.3; a stack now holds at most 24 um of rows). A stack
  that needs two rings now splits its rows evenly between them (the bias stack, four and five rows).
- The extracted core showed 24 mV of input offset at ss_hot and 0.14 V of output common-mode error at
  ss_cold, which the schematic did not. Magic gives a device whose source and drain share a node the
  whole junction area of that node. The dummies sat on the rows' end regions, so one dummy in a vinn
  well carried 417 um^2 of vs junction, and an equaliser dummy put 433 um^2 of each o1 junction on the
  substrate. Each dummy now stands on its own diffusion with every terminal on its bulk, where such
  an area does nothing.
- signoff renames the inner nets of an extracted cell (`xcore.xinput.vs` to `xcore.xinput_vs`) only
  below an instance at the top of a deck, not below `xota.xcore`. The load and stability benches now
  place the core at the top, and the trim search picks the name that its netlist holds. Magic's
  extraction numbers its devices, so `@m` could not reach them. The merged extraction below names
  each device after its schematic instance, and the load bench reads `gm_ratio` and the o1 well
  junctions from either netlist.
- After the CMFB change the script stopped, because its band table still named the old sense mirror
  (xmxo). mx and my now have a band each, since their wells are on different nets.
- The new CMFB pairs have one finger each, which the "half of its fingers" entries could not split
  across two wells. An entry on a single-finger device now takes that share of its width.
- Stack rows began and ended in source strips, which gave the forward-biased source junctions
  one extra strip per row, and the strips were 0.5 um wide, 1.7 times the area in the leaves. Rows of
  devices whose leaf puts the drains outermost now end in drain strips, and the strips are 0.29 um.
- The number of rows in a stack was taken from the longest L in it, which would have drawn each o1
  well in fifteen rows and two rings once the loads went to L=20. It now comes from the length of
  every finger (seven rows, one ring).
- In the rows of the two equalising switches, npc enclosed the outer gate contacts by 0.09 um (`make
  layout-rules` on the layout of 3dde396, four markers), where the kit's rule licon.15 asks 0.1 um.
  The strip ended 0.1 um past the first and last poly, and a 0.15 um gate carries a 0.17 um contact.
  It now ends 0.1 um past each gate's poly or contact, whichever reaches further. The sign-off's
  KLayout deck (sky130A_mr.drc) has no licon.15 and Magic's rules did not report it, so `make
  layout-rules`, part of `make check`, holds it; the planted fault npc_short_of_gate_contacts shows
  that it reports the 0.09 um.

## Headroom (DR3) and the o1 well bias window (RV2)

AVDD minus o1 is the VSD of the bleed and DAC sources and the forward bias of every source junction
in the o1 wells. o1 minus the shared source is the VDS of the inputs. The first must stay above
0.15 V (five UT at 70 C), the second above 4 UT. Both bounds are taken at an input common mode of
0.55 V, the worst case for the inputs. The junction currents are those of the source junctions in
the o1p well at an input common mode of 0.4 V (the stage-2 device, and the diode and cross device
together), which the load bench prints from the device models. They load o1 against a diode current
of about 13 nA, and they are what lowers r when hot.

The four corners come from the load bench of `signoff run` at commit 0a9a531, and the crossings from
`make crossings` at commit 0d9b84b, both on the extracted core.

| corner or crossing | AVDD - o1 (mV) | o1 - source (mV) | stage-2 junction (nA) | load junctions (nA) | r |
|---|---|---|---|---|---|
| tt | 318 | 167 | 0.079 | 0.003 | 0.806 |
| ss_cold | 414 | 128 | 0.096 | 0.004 | 0.806 |
| ff_hot | 197 | 149 | 0.147 | 0.005 | 0.784 |
| ss_hot | 316 | 168 | 2.88 | 0.086 | 0.635 |
| tt, 0.72 V, 0 C | 356 | 147 | 0.016 | 0.001 | 0.812 |
| tt, 0.72 V, 70 C | 256 | 156 | 0.64 | 0.019 | 0.761 |
| tt, 0.88 V, 0 C | 358 | 173 | 0.017 | 0.001 | 0.812 |
| tt, 0.88 V, 70 C | 258 | 169 | 0.67 | 0.020 | 0.762 |
| ss, 0.72 V, 0 C | 414 | 102 | 0.095 | 0.004 | 0.806 |
| ss, 0.72 V, 70 C | 316 | 139 | 2.87 | 0.086 | 0.636 |
| ss, 0.88 V, 0 C | 417 | 162 | 0.104 | 0.004 | 0.803 |
| ss, 0.88 V, 70 C | 318 | 158 | 3.04 | 0.090 | 0.636 |
| ff, 0.72 V, 0 C | 296 | 173 | 0.003 | 0.001 | 0.814 |
| ff, 0.72 V, 70 C | 195 | 167 | 0.139 | 0.005 | 0.783 |
| ff, 0.88 V, 0 C | 299 | 185 | 0.003 | 0.001 | 0.814 |
| ff, 0.88 V, 70 C | 197 | 180 | 0.147 | 0.005 | 0.784 |

The window is narrowest at the two ends of the same axis. Fast and hot, the bleed VSD comes down to
195 mV against 150. Slow and hot, AVDD - o1 is 316 to 318 mV, and the stage-2 junction passes 2.9 to
3.0 nA into o1, which brings r to 0.636 against 0.6. A smaller stage-2 source area or a smaller
load VSG would widen it.

## Loop stability

The stability bench (`benches/stab.sp`) measures the differential, CMFB and source-bias loops by
double injection. Each loop is broken at one wire. A 0 V source sits in the wire, with the load side
on its plus node, and a current source feeds the driving side. The core is placed in the bench
itself, so the two nets that `lg_ota` joins for each of the CMFB and source-bias loops are reached
as ports.

| loop | driving side | load side |
|---|---|---|
| differential | OTA outputs with their loads | feedback network |
| CMFB | sense diode `vcmfb_cmfb` | bleed gates `vcmfb_bleed` |
| source bias | drains of the sense pair's vs half `vs_return` | `vs` |

The source-bias loop is broken at the return of the sense pair, because every path of that loop
ends in this one drain current, and the drains' impedance is far above that of `vs`. The gates on
`vsh` were the other candidate, but there the driving side is the 3.4 MOhm shift resistor.

Two AC runs are made for each loop and common mode. The first drives the voltage source, which
gives Tv = -v(driving side)/v(load side). The second feeds a unit current into the driving side with
the voltage source at zero. The part that flows into the load side, i_load, is read from the source,
and Ti = (1 - i_load)/i_load. The loop gain is then T = (Tv Ti - 1)/(Tv + Ti + 2) at each frequency.
A margin is read only where |T| falls through 0 dB exactly once between 1 Hz and 100 MHz. A loop
without such a crossing prints a `no figure:` line in place of its figure, and the other loops'
figures stand. Every loop's line in the log gives |T| at 1 Hz and its largest |T| over frequency, so
a loop that never crosses shows how far under 0 dB it stays. The margin is taken back into -180 to
180 deg before the lowest is kept, because `cph` can leave the phase a whole turn high. Before that
fix a CMFB margin of 36 deg was read as 396 deg and the figure printed was 360. The figure is the
lowest margin over input common modes of 0.2, 0.4 and 0.6 V. The core bench (`benches/core.sp`) reads the
differential loop of `lg_ota` in the same way.

We checked the signs in three ways on the extracted core (commit b6b4e6d):

- The differential margin agrees with the voltage break alone within 0.91 deg at every corner and
  common mode, as it should where the outputs drive the high-impedance feedback network.
- The CMFB margins are 49.2, 54.3, 46.9 and 49.3 deg at tt, ss_cold, ff_hot and ss_hot, where the
  voltage break read 59.2, 63.5, 58.1 and 59.8 deg. The voltage break misses the pole of the sense
  diode (about 170 kOhm) driving the bleed gates.
- The source-bias loop was broken a second time, at the gates of mb1 and mb2, where the gate load
  makes the voltage break alone exact, in copies of the tt and ff_hot run decks. At ff_hot that break
  gives -3.71, -0.78 and 1.49 dB at 1 Hz against -3.83, -0.88 and 1.40 dB at `vs_return`, and at
  tt, 0.4 V, a margin of 120.6 deg against 119.9 deg.

The figures below are from `signoff sim signoff/launchgain.toml stab --corner
tt,ss_cold,ff_hot,ss_hot --samples 0` and the same command with `--at cload=20p --at rsource=10k`,
at commit b6b4e6d on the extracted core. The bench parameters `cload` (10 pF a side) and `rsource`
(1 kOhm an input) have their defaults in a `.param` line of the deck, and signoff writes the values
of `--at` or of a row's `at` after the deck, where they replace them.

| loads, source | figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|---|
| 10 pF, 1 kOhm | pm_dm_deg | 63.51 | 66.19 | 62.23 | 69.82 |
| 10 pF, 1 kOhm | pm_cm_deg | 49.21 | 54.27 | 46.90 | 49.27 |
| 10 pF, 1 kOhm | pm_source_loop_deg | 119.88 | 132.69 | none | none |
| 20 pF, 10 kOhm | pm_dm_deg | 56.85 | 60.25 | 55.31 | 64.08 |
| 20 pF, 10 kOhm | pm_cm_deg | 43.15 | 49.71 | 40.78 | 43.89 |
| 20 pF, 10 kOhm | pm_source_loop_deg | 119.77 | 132.71 | none | none |

At ff_hot and ss_hot the figures of the first two loops are from the run log, because signoff keeps
no figure of a run with an `error:` line. The core bench gives the same differential figures as the
stability bench, 63.51, 66.19, 62.23 and 69.82 deg (`signoff sim signoff/launchgain_core.toml core
--corner tt,ss_cold,ff_hot,ss_hot --samples 0`, commit b6b4e6d). The open-loop bench now also prints
the transistors' closed-loop -3 dB frequency (sources to outputs, against the 1 kHz value): 23.42,
19.26, 26.83 and 17.94 kHz (`signoff sim signoff/launchgain.toml ol --corner
tt,ss_cold,ff_hot,ss_hot --samples 0`, commit 1f374bd).

The source-bias loop is weak. Its gain at 1 Hz is between -3.8 and 7.2 dB over the four corners and
the twelve crossings, and it lies under 0 dB at ff_hot (0.2 and 0.4 V input common mode) and at
ss_hot (0.6 V), where the loop has no unity crossing and the row `pm_source_loop` fails. Where it
crosses, the margin is at least 118 deg. The step of the old bench never overshot, so that bench
printed its floor of 76.35 deg at every corner.
The loop was changed afterwards (see "The source-bias loop" below).

At the twelve crossings of the ranges (`signoff sim crossings/crossings.toml stab --corner ...
--samples 0`, commit b6b4e6d, extracted core) the figures are these:

| corner | pm_dm_deg | pm_cm_deg | pm_source_loop_deg |
|---|---|---|---|
| tt_072_0c | 62.21 | 50.18 | 120.84 |
| tt_072_70c | 65.55 | 47.96 | 124.71 |
| tt_088_0c | 64.27 | 50.41 | 118.37 |
| tt_088_70c | 65.28 | 48.64 | 122.92 |
| ss_072_0c | 56.72 (log) | 52.43 (log) | none |
| ss_072_70c | 60.49 | 45.58 | 124.53 |
| ss_088_0c | 58.06 | 48.65 | 120.63 |
| ss_088_70c | 60.28 | 46.61 | 121.66 |
| ff_072_0c | 67.49 | 51.39 | 121.20 |
| ff_072_70c | 70.64 | 50.67 | 135.75 |
| ff_088_0c | 69.66 | 52.52 | 119.36 |
| ff_088_70c | 70.37 | 51.12 | 132.42 |

At ss, 0.72 V, 0 C the source-bias loop gain is -2.8, -1.5 and -0.6 dB at 1 Hz, and at ss, 0.72 V,
70 C it is only 0.1 dB at 0.6 V. The lowest CMFB margin of the crossings, 45.6 deg, is 0.6 deg above
the specification's 45 deg.

### The source-bias loop

We took the loop apart in scratch copies of the stab run deck (ff_hot, input common mode 0.4 V,
schematic, circuit of commit f2f5bec). The `vs_return` side was held at its operating point by a
large capacitor, a unit AC current went into `vs`, and T was read as the current that mb1 and mb2
then draw. This reads -0.70 dB at 1 Hz against -0.82 dB from the bench.

- T is the impedance at `vs` (768 kOhm) times the sense pair's transconductance from `vs` to the mb
  drains (1.2 uS). Held at their gates one path at a time, the local path through Rsh, `vsh` and
  mb1/mb2 gives -0.65 dB, and the path through the inputs, o1 and ma1/ma2 gives -44.6 dB. The CMFB
  holds o1 (it moves by 0.6 % of `vs`), so at low frequency the loop is the local path alone.
- `vs` is not a low-impedance node below a few kHz. The replicas move vg by 1.21 times `vs`, which
  cancels the inputs' gm and gmb, so only their output conductance and the residue of the
  cancellation load `vs`. Of the 1.30 uS at `vs`, the two input sources give 0.95 uS, the replicas
  0.18 uS, the fixed sink 0.16 uS and the shift resistor 0.01 uS. At 0.2 V common mode (circuit of
  commit 61268ca) the inputs give 1.57 uS and `vs` sees 483 kOhm, which is why ff_hot at 0.2 V is
  the lowest case. Above about
  5 kHz the inputs' source capacitance (tens of pF) takes over, and XCvs (0.8 pF) adds little.
- The sense pair sits in weak inversion, so its gm follows its current. The loop gain rises only with
  the tail current or with a lower conductance at `vs`, and most of that conductance belongs to the
  input devices.
- At ss_cold (ss, 0.72 V, 0 C, input common mode 0.55 V) o1 sits at 0.305 V and the W/L 4 pair
  needs 0.36 V of VGS. The tail is left with 10 mV of VDS, ma1/ma2 carry 4 nA, and the loop compares
  `vsh` with ground instead of with o1.
- A stronger loop reaches the CMFB loop. With the tail tripled, holding `vsh` restored the CMFB
  margin at tt from 36.5 to 49.6 deg, and holding the ma gates only to 41.8 deg. A stiff `vs` that
  does not follow o1 at the CMFB crossing (47 kHz) puts a pole-zero pair near that crossing.

The attempts, each run with `signoff sim signoff/launchgain.toml stab --corner
tt,ss_cold,ff_hot,ss_hot --samples 0 --schematic` and `signoff sim crossings/crossings.toml stab
--corner ss_072_0c,ff_072_70c --samples 0 --schematic` at its commit, were these:

| commit | change | source loop at 1 Hz | pm_source_loop_deg | pm_cm_deg (tt, ss_cold, ff_hot, ss_hot) | result |
|---|---|---|---|---|---|
| d342db8 | tail 0.6 uA, sink 0.75 uA | 3.1 to 15.9 dB, -1.1 dB at ss_072_0c | 109.6 to 119.5 | 36.5, 49.2, 34.1, 37.1 | CMFB margin lost, no crossing at ss_072_0c |
| 9ce6e55 | as above, 70 x 70 um MIM at `vsh` | as above | 65.8 to 82.3 | 49.3, 63.4, 44.6, 51.8 | ff_hot CMFB under 45 deg, no crossing at ss_072_0c |
| 61268ca | tail 0.4 uA, sink 0.85 uA, 70 x 70 um at `vsh` | 0.6 to 12.3 dB | 75.7 to 95.0 | 51.7, 61.9, 47.4, 52.8 | headroom_input 93.85 mV at ss_cold |

The third attempt crossed once at all twelve crossings as well (margins 73.2 to 145.2 deg, CMFB at
least 46.9 deg), but it cost the inputs their VDS at ss_cold, where the tail still collapsed. The
load bench gave 93.85 mV against 125.18 mV before (limit 94), the DC gain there fell from 64.31 to
60.74 dB and THD from -75.8 to -71.5 dBc. Its 10 pF at `vsh`, charged by the 50 nA shift current,
also slowed the o1-high start-up from 79 to 104 us to 125 to 158 us.

The design now in the leaf (commit cc03559) keeps the 0.4 uA tail and the 0.85 uA fixed sink, and
makes two other changes:

- The sense pair is W/L 16 (W 32 um, L 2 um, four fingers) instead of 4. At ss_cold its mb side
  then carries the current that the smaller sink leaves at a lower `vsh` (73 nA at 0.348 V of VGS),
  and `vs` sits 2.5 mV lower than before. The tail there still has only 16 mV and ma1/ma2 carry
  13 nA, so at 0.72 V and 0 C the loop still holds `vs` against the shift more than against o1.
  An NMOS pair on o1 cannot do better there, because o1 (0.305 V) is below its VGS plus the tail's
  saturation voltage.
- A 40 x 40 um MIM capacitor (3.2 pF) from `vsh` to ground forms a lag near 15 kHz with the 3.4 MOhm
  shift resistor. It keeps the local path small at the CMFB crossing. With the same pair, 70 x 70 um
  gave 46.78 deg of CMFB margin at ff_hot against 46.72 deg and an o1-high start-up of 129 us at tt
  (uncommitted copy of cc03559).

The fixed sink is the input, replica and shift currents less the 0.19 uA of the vs half of the
sense pair, so a change of the input current must move the sink with it. The sense pair's side to
AVDD now draws 0.1 uA more. The power bench at tt gives 4.934 uW against
4.860 uW before (`signoff sim signoff/launchgain.toml power --corner tt --samples 0 --schematic`).

Figures on the schematic (`signoff sim signoff/launchgain.toml BENCH --corner
tt,ss_cold,ff_hot,ss_hot --samples 0 --schematic`). The "before" figures are the circuit of commit
f2f5bec, run in a copy of it with the stab bench of commit d342db8. The "now" figures are commit
cc03559.

| figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now | ss_hot before | ss_hot now |
|---|---|---|---|---|---|---|---|---|
| source loop at 1 Hz (dB, 0.2/0.4/0.6 V) | 6.1/6.6/6.6 | 12.3/12.9/12.9 | 2.5/3.4/3.7 | 11.7/12.0/11.7 | -3.8/-0.8/1.5 | 1.1/4.7/7.5 | 6.4/5.5/-0.6 | 12.3/11.4/6.0 |
| pm_source_loop_deg | 122.24 | 85.18 | 134.72 | 87.90 | none | 101.48 | none | 85.87 |
| pm_cm_deg | 48.57 | 51.26 | 54.91 | 58.81 | 45.65 | 46.72 | 48.43 | 51.16 |
| pm_dm_deg | 65.97 | 65.76 | 68.63 | 68.49 | 64.31 | 64.11 | 72.07 | 71.96 |
| vds_input_mv | 167.4 | 165.74 | 125.18 | 127.65 | 152.23 | 150.21 | 165.58 | 173.9 |
| vsd_bleed_mv | 318.05 | 318.05 | 414.65 | 414.66 | 196.16 | 196.15 | 316.66 | 316.68 |
| gm_ratio | 0.80443 | 0.80443 | 0.80564 | 0.80564 | 0.78104 | 0.78102 | 0.6344 | 0.63436 |
| gain_db | 64.493 | 64.38 | 64.312 | 64.317 | 60.679 | 60.489 | 62.051 | 62.105 |
| ugf_khz | 158.42 | 156.75 | 160.95 | 159.86 | 142.85 | 140.82 | 140.26 | 139.65 |
| f3db_khz | 24.155 | 24.17 | 19.488 | 19.523 | 28.661 | 28.606 | 18.274 | 18.286 |
| thd_dbc | -81.084 | -80.948 | -75.816 | -75.458 | -82.292 | -81.708 | -65.383 | -64.498 |
| settle_us | 323.55 | 285.56 | 364.83 | 335.71 | 254.17 | 224.24 | 288.34 | 259.05 |
| settle_slow_us | 1024.7 | 1015.5 | 1013.8 | 993.35 | 1014.1 | 1014.7 | 1022.9 | 1018 |
| settle_o1high_us | 81.158 | 63.759 | 78.866 | 67.115 | 48.096 | 50.974 | 104.27 | 81.299 |
| recover_us | 55.406 | 59.054 | 50.055 | 67.7 | 39.174 | 40.507 | 69.969 | 73.015 |

The loop now crosses 0 dB once at every corner and common mode, with at least 85.2 deg, and the
CMFB margin is higher at all four corners. The weakest case is ff_hot at 0.2 V, 1.1 dB at 1 Hz.
Several figures moved the wrong way, by small amounts that leave every limit met:

- The inputs' VDS is 1.7 mV lower at tt and 2.0 mV lower at ff_hot, with 0.11 and 0.19 dB less DC
  gain, because the stronger loop pulls `vs` closer to o1 - 0.17 V there.
- THD is 0.1 to 0.9 dB higher, most at ss_hot (-64.50 against -65.38 dBc). The UGF is 0.6 to
  2.0 kHz lower, and the closed-loop -3 dB frequency 0.06 kHz lower at ff_hot.
- Overload recovery is 1.3 to 17.6 us longer (ss_cold 67.7 against 50.1 us). At ff_hot the o1-high
  start-up is 2.9 us longer and the slow-ramp start-up 0.6 us longer. The other start-up figures are
  shorter.

A variant with the sense pair at W 16 um, L 1 um and the sink at W 35 um (an uncommitted copy of
cc03559, the same command) raised the VDS to 174.4, 158.7 and 181.3 mV at tt, ff_hot and ss_hot and
brought recovery to within 0.2 us of the old figures there or below them, but lowered the VDS to 119.4 mV at ss_cold,
with 63.73 dB of gain and -74.94 dBc, and gave -63.93 dBc at ss_hot. We kept cc03559.

At the twelve crossings (`signoff sim crossings/crossings.toml stab --corner ... --samples 0
--schematic`, commit cc03559 now, f2f5bec with the stab bench of d342db8 before):

| corner | pm_dm_deg before | now | pm_cm_deg before | now | pm_source_loop_deg before | now | source loop at 1 Hz, lowest, before | now |
|---|---|---|---|---|---|---|---|---|
| tt_072_0c | 64.79 | 64.51 | 49.92 | 52.88 | 123.11 | 86.83 | 5.7 dB | 12.6 dB |
| tt_072_70c | 67.85 | 67.64 | 47.02 | 49.03 | 126.56 | 89.74 | 2.0 dB | 8.2 dB |
| tt_088_0c | 66.83 | 66.67 | 50.02 | 53.04 | 120.90 | 82.86 | 6.4 dB | 13.0 dB |
| tt_088_70c | 67.56 | 67.36 | 47.46 | 49.80 | 124.91 | 87.64 | 4.3 dB | 10.2 dB |
| ss_072_0c | 58.95 | 58.82 | 53.84 | 55.37 | none | 100.92 | -2.9 dB | 8.2 dB |
| ss_072_70c | 62.38 | 62.17 | 44.23 | 45.45 | 125.94 | 91.76 | 0.2 dB | 6.4 dB |
| ss_088_0c | 60.37 | 60.31 | 48.03 | 49.62 | 122.36 | 87.23 | 5.3 dB | 12.7 dB |
| ss_088_70c | 62.15 | 61.90 | 45.06 | 46.54 | 123.28 | 89.42 | 5.2 dB | 11.3 dB |
| ff_072_0c | 70.07 | 69.79 | 51.56 | 55.05 | 124.00 | 83.68 | 6.1 dB | 12.3 dB |
| ff_072_70c | 73.07 | 72.80 | 50.29 | 52.35 | 137.28 | 92.22 | 1.9 dB | 8.2 dB |
| ff_088_0c | 72.20 | 71.96 | 52.40 | 56.29 | 122.43 | 80.83 | 6.2 dB | 12.4 dB |
| ff_088_70c | 72.76 | 72.49 | 50.62 | 53.14 | 134.15 | 89.48 | 1.2 dB | 7.3 dB |

The loop crosses once at every crossing, with at least 80.8 deg, where it had no crossing at ss,
0.72 V, 0 C before. On the schematic the old circuit had a CMFB margin of 44.23 deg at ss, 0.72 V,
70 C (45.58 deg on the extracted core), and the new one has 45.45 deg there. The differential
margin is 0.06 to 0.28 deg lower at every crossing.

The layout script takes the new sizes from the leaf and places XCvsh in the MIM band beside XCvs.
`make layout extracted` passes LVS, `signoff run signoff/launchgain_core.toml --only drc` passes
DRC, and the cell grows from 486.6 x 324.9 um to 486.6 x 334.1 um.
On the extracted core (`signoff sim signoff/launchgain.toml stab --corner tt,ss_cold,ff_hot,ss_hot
--samples 0`, layout of commit d4f9abc, against the layout of f2f5bec with the stab bench of
d342db8) the figures are these:

| figure | tt before | tt now | ss_cold before | ss_cold now | ff_hot before | ff_hot now | ss_hot before | ss_hot now |
|---|---|---|---|---|---|---|---|---|
| pm_source_loop_deg | 119.88 | 84.80 | 132.69 | 86.79 | none | 101.14 | none | 85.33 |
| pm_cm_deg | 49.21 | 49.33 | 54.28 | 56.24 | 46.90 | 46.26 | 49.27 | 49.81 |
| pm_dm_deg | 63.51 | 63.33 | 66.19 | 66.07 | 62.23 | 62.06 | 69.82 | 69.74 |

At the twelve crossings on the extracted core (`signoff sim crossings/crossings.toml stab --corner
... --samples 0`, the same two layouts):

| corner | pm_dm_deg before | now | pm_cm_deg before | now | pm_source_loop_deg before | now | source loop at 1 Hz, lowest, before | now |
|---|---|---|---|---|---|---|---|---|
| tt_072_0c | 62.21 | 61.95 | 50.02 | 50.65 | 120.84 | 85.88 | 5.7 dB | 12.6 dB |
| tt_072_70c | 65.55 | 65.36 | 47.96 | 47.92 | 124.71 | 89.16 | 1.9 dB | 8.2 dB |
| tt_088_0c | 64.27 | 64.14 | 50.41 | 50.58 | 118.37 | 82.50 | 6.4 dB | 13.0 dB |
| tt_088_70c | 65.28 | 65.09 | 48.64 | 48.79 | 122.92 | 87.25 | 4.3 dB | 10.2 dB |
| ss_072_0c | 56.72 | 56.65 | 52.43 | 53.16 | none | 99.94 | -2.8 dB | 8.2 dB |
| ss_072_70c | 60.49 | 60.32 | 45.58 | 45.21 | 124.53 | 91.21 | 0.1 dB | 6.4 dB |
| ss_088_0c | 58.06 | 58.04 | 48.45 | 48.04 | 120.63 | 86.66 | 5.3 dB | 12.7 dB |
| ss_088_70c | 60.28 | 60.06 | 46.61 | 46.32 | 121.66 | 88.84 | 5.2 dB | 11.3 dB |
| ff_072_0c | 67.49 | 67.23 | 51.39 | 51.96 | 121.20 | 83.28 | 6.1 dB | 12.3 dB |
| ff_072_70c | 70.64 | 70.39 | 50.67 | 50.66 | 135.75 | 91.90 | 1.9 dB | 8.1 dB |
| ff_088_0c | 69.66 | 69.44 | 52.52 | 53.20 | 119.36 | 80.54 | 6.2 dB | 12.4 dB |
| ff_088_70c | 70.37 | 70.11 | 51.12 | 51.50 | 132.42 | 89.09 | 1.2 dB | 7.3 dB |

On the extracted core the CMFB margin is lower than before at ff_hot (by 0.64 deg) and at five
crossings, most at ss, 0.88 V, 0 C (0.41 deg) and ss, 0.72 V, 70 C (45.21 against 45.58 deg), where
the schematic had it higher at every corner and crossing. The differential margin is 0.02 to 0.26
deg lower. A 50 x 50 um capacitor at `vsh` gave 46.43 deg at ff_hot on the extracted core and
lengthened overload recovery at tt and ss_cold to 62.5 and 71.9 us (uncommitted copy of cc03559), so
the 40 x 40 um stays. The load, open-loop, THD and start-up figures above are from the schematic
only.

## The CMFB amplifier

The output common-mode error of the first CMFB was a loop-gain figure of the sense path alone. The
bleed current must move with the input current, the load current and the corner, and only the
differential-difference pairs could move it, at about 0.5 uS into the 64-finger sense diode. The
error therefore reached 26.2 mV at the worst crossing, however much gain the rest of the loop had.
The CMFB is now an amplifier with three parts, all in lg_cmfb.

- Proportional path. The pairs feed the sense diode Xmx as before, and the bleeds of lg_input mirror
  it. Xmx has 96 fingers at the density of the old diode, so it carries 0.3 uA, and its conductance
  (8.0 uS at tt) takes the path's gain to two thirds of the old one.
- Integrator. Xmo adds current to Xmx and its copy Xmp the same current to Xmy, so the two diodes
  differ only by the pairs' imbalance. Xmq, a 16-finger copy of Xmx, and Xmm, the same copy of Xmy
  turned round by Xmk and Xml, compare them on vint, and XCi1 and XCi2 (8 pF) integrate the
  difference. At DC the pairs balance, so the output common mode sits on vcm whatever bleed current
  lg_input needs, within the range of Xmo. XRo and XRp drop 0.1 V under Xmo and Xmp, which cuts
  their transconductance to a quarter. XRk and XRl do the same under Xmk and Xml, so that nk sits
  at vint, and Xmq and Xmm, like Xmk and Xml, see equal VDS.
- Phase lead. The gate and bulk of Xmx sit behind XRg (0.63 MOhm), so the diode looks inductive near
  the loop crossover. Xmz holds that gate node within a threshold above vcmfb (see below).

The stability bench breaks the loop where it did, since the sense diode still drives the bleed
gates through vcmfb_cmfb and vcmfb_bleed, which lg_ota joins. The supply current grows by 0.3 uA
(Xmo, Xmp and the two 50 nA comparator branches), and the power at tt is 5.104 uW against 4.860 uW.

| instance | size | current at tt | role |
|---|---|---|---|
| Xmx | pfet lvt, 96 x 4/8 | 0.3 uA | sense diode, was 64 fingers, gate and bulk on ngx |
| Xmy | pfet lvt, 96 x 4/8 | 0.3 uA | vcm-side diode, was 64 fingers, matches Xmx |
| XRg | xhigh_po 0.35 x 85 | none | gate resistor of Xmx, 0.63 MOhm |
| Xmz | nfet lvt 1/1 | pA | clamp of ngx |
| Xmq, Xmm | pfet lvt, 16 x 4/8 | 50 nA | copies of Xmx and Xmy |
| Xmk, Xml | nfet lvt 2/4 | 50 nA | mirror that turns Xmm round |
| XRk, XRl | xhigh_po 0.35 x 271 | 50 nA | 2 MOhm degeneration of Xmk and Xml |
| XCi1, XCi2 | mim 44.5 x 44.5 | none | 4 pF each, vint to ground and to AVDD |
| Xmo, Xmp | nfet lvt 4/4 | 0.1 uA | integrator outputs into Xmx and Xmy |
| XRo, XRp | xhigh_po 0.35 x 135.5 | 0.1 uA | 1 MOhm degeneration of Xmo and Xmp |

### Loop estimate

Above a few kHz the stage-2 Miller capacitor integrates the bleed current, so the loop is

T(s) = (Gp / Gx) (gb / (s Cc)) (1 + wI / s) (1 + s / wz) / ((1 + s / w2) D(s))

with the operating point at tt giving Gp = 0.50 uS (the change of the two out-side drain currents
for a common-mode step, one pair device's gmbs), Gx = 8.0 uS (gm + gmbs of Xmx), gb = 7.7 uS (one
bleed) and Cc = 2 pF. The crossover is then (Gp / Gx) gb / (2 pi Cc) = 38 kHz, and double injection
gives 35 kHz. The other terms at the crossover:

- Integrator: wI / 2 pi = gmo / (3 2 pi Ci) = 5 kHz, with gmo = 0.75 uS (Xmo degenerated) and the
  comparator's transconductance Gp / 3 (a sixth of each diode's change, from both sides). It costs
  8 deg.
- Stage-2 output pole: w2 / 2 pi = gm6 Cc / (C1 CL + Cc (C1 + CL)) = 190 kHz with 10 pF loads, 11 deg
  (about 100 kHz and 17 deg with 20 pF).
- XRg: the zero 1 / (2 pi XRg Cg) = 126 kHz with 2 pF on the gate node gives 16 deg. The bleed gates
  and drains on vcmfb (about 3 pF) make D(s), a pole pair near 180 kHz, about 10 deg.

The sum, 90 - 8 - 11 + 16 - 10 = 77 deg, reads 12 deg high against the 65.3 deg measured. The
estimate leaves out the inner common-mode path through the feedback network and the input pair,
which turns the loop's phase at 1 Hz to 180 deg. The old loop in the same
terms crossed at 57 kHz (46 kHz measured), with no lead and no integrator: 48.6 deg.

### Figures

Schematic runs of `signoff sim signoff/launchgain.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot
--samples 0 --schematic -j 2`. Before is commit b3e8aff (the stability bench of commit f2f5bec). After is
commit 5a87e8e, and a31bd3c for stab and cmsweep, which changes only comments and takes the bench
that wraps the margins.

Each cell is before / after.

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| stab.pm_cm_deg (double injection) | 48.6 / 65.3 | 54.9 / 70.8 | 45.6 / 60.7 | 48.4 / 69.1 |
| stab.pm_dm_deg | 65.97 / 65.98 | 68.63 / 68.64 | 64.31 / 64.31 | 72.07 / 72.00 |
| stab.pm_source_loop_deg | 122.2 / 120.8 | 134.7 / 134.1 | - / - | - / - |
| cmsweep.out_cm_error_mv | 9.67 / 0.40 | 20.42 / 1.68 | 15.91 / 1.02 | 13.17 / 0.68 |
| power.power_uw | 4.860 / 5.104 | 3.996 / 4.193 | 5.917 / 6.188 | 4.336 / 4.558 |
| ol.gain_db | 64.49 / 64.49 | 64.31 / 64.31 | 60.68 / 60.68 | 62.05 / 62.09 |
| load.gm_ratio | 0.8044 / 0.8044 | 0.8056 / 0.8056 | 0.7810 / 0.7811 | 0.6344 / 0.6351 |
| load.vsd_bleed_mv | 318.1 / 318.0 | 414.6 / 414.7 | 196.2 / 196.1 | 316.7 / 316.6 |
| load.vds_input_mv | 167.4 / 167.5 | 125.2 / 125.0 | 152.2 / 152.3 | 165.6 / 166.2 |
| noise.dr_db | 60.72 / 60.72 | 61.57 / 61.58 | 59.44 / 59.44 | 59.95 / 59.96 |
| thd.thd_dbc | -81.08 / -81.00 | -75.82 / -76.74 | -82.29 / -81.92 | -65.38 / -67.52 |
| thd.cm_excursion_mv | 5.72 / 5.38 | 8.41 / 5.50 | 6.40 / 4.83 | 4.46 / 5.08 |
| startup.settle_us | 324 / 361 | 365 / 344 | 254 / 295 | 288 / 331 |
| startup.settle_slow_us | 1025 / 1008 | 1014 / 992 | 1014 / 1009 | 1023 / 1007 |
| startup.settle_o1high_us | 81 / 193 | 79 / 260 | 48 / 157 | 104 / 234 |
| startup.recover_us | 55 / 54 | 50 / 68 | 39 / 43 | 70 / 70 |

CMFB phase margin by double injection with 20 pF loads and 10 kOhm sources: 57.8, 65.0, 52.8 and
62.1 deg at tt, ss_cold, ff_hot and ss_hot (run.sp of the stab bench with Cload 20p and Rsource
10k, plain `ngspice -b`, same margin formula), with 12.4 dB or more of gain margin.

With five fixed-seed mismatch samples at tt (cmsweep with `--samples 5`), the error is 3.2 to 11.0
mV (sigma 3.1 mV) against 6.7 to 27.8 mV before. Xmk and Xml at four times the area gave 1.1 to 10.7
mV, which points at the pairs' own mismatch for what is left.

With the bleeds at 80 or 104 fingers instead of 92, a 13 % change of the bleed current for the same
diode, the error at tt stays within 3.0 mV and the margin at 64 to 66 deg (double injection in the
same stab deck), so the amplifier does not rest on today's bleed current.

The planted fault integrator_output_resistor_doubled (XRo at 2 MOhm) puts the error at 59.2, 48.8,
60.2 and 66.1 mV at tt, ss_cold, ff_hot and ss_hot (cmsweep on a copy of commit b1a457b with the
patch applied, schematic).

At the twelve crossings (`signoff sim crossings/crossings.toml cmsweep|stab --corner ... --samples 0
--schematic -j 2`, cmsweep at commit 5a87e8e, stab at a31bd3c):

| crossing | output_cm_error (mV) | CMFB margin (deg) |
|---|---|---|
| tt_072_0c | 0.81 | 65.1 |
| tt_072_70c | 0.36 | 65.2 |
| tt_088_0c | 0.61 | 65.6 |
| tt_088_70c | 0.33 | 65.4 |
| ss_072_0c | 1.52 | 66.5 |
| ss_072_70c | 0.20 | 60.6 |
| ss_088_0c | 0.81 | 62.0 |
| ss_088_70c | 0.23 | 61.0 |
| ff_072_0c | 0.57 | 68.5 |
| ff_072_70c | 0.42 | 69.5 |
| ff_088_0c | 0.43 | 68.9 |
| ff_088_70c | 0.54 | 69.8 |

A common-mode current step of 100 nA into each output, and one of 20 nA into each of o1p and o1n
(the integrator must move the bleeds), in the stab deck with the loop joined, give these output
common-mode responses at tt and ff_hot. None rings. The largest overshoot past the final value is
0.96 mV, 2.5 % of its peak.

| step | corner | peak (mV) | overshoot (mV) | back within 10 % of the peak |
|---|---|---|---|---|
| 100 nA at the outputs | tt | 6.2 | 0.05 | 16 us |
| 100 nA at the outputs | ff_hot | 7.3 | 0.03 | 14 us |
| 100 nA at the outputs | ff_hot, 20 pF, 10 kOhm | 6.5 | 0.13 | 15 us |
| 20 nA at o1 | tt | 38.8 | 0.96 | 87 us |
| 20 nA at o1 | ff_hot | 42.2 | 0.80 | 70 us |
| 20 nA at o1 | ff_hot, 20 pF, 10 kOhm | 44.5 | 0.79 | 69 us |

### Failures and fixes on the way

- The first reference of the integrator was four tail fingers in series against an 8-finger copy of
  Xmy. The stack passed 8.7 % more than a quarter finger, which left the outputs 34 mV low at tt.
  Single w=1 fingers as the unit of the tails moved with the corner instead (-5.6 % at ss_cold,
  +8.8 % at ff_hot, errors of 25 and -27 mV). The comparison now takes the pairs' own halves, with
  the integrator's current added to both diodes.
- With the integrator at 8 pF and no lead the margin was 52.2 deg at tt against 57.2 deg with a
  very large integrator capacitor. XRg recovered it. With the large capacitor, 0.5 MOhm gave 67.4 deg
  and 15.4 dB of gain margin, and 1 MOhm 77.3 deg and 9.8 dB. 0.63 MOhm is taken.
- The first integrator (12 nA comparator, undegenerated outputs, 8 pF to ground) wound up at
  start-up: settle_us of 572 to 724 us and settle_o1high_us of 459 to 641 us. The degenerated
  outputs let the comparator run at 50 nA for the same integrator frequency, and the capacitor
  split to ground and AVDD starts vint near AVDD/2. Start-up is now 295 to 361 us.
- Returning the integrator capacitor to vbn, to start vint at its bias, took the margin to 26 deg.
  vint then moves vbn, which biases the pair tails and the input-stage sinks.
- A 10 MOhm leak from vint to vbn, for a finite gain and no wind-up, left 8.2 and 13.2 mV at ss_cold
  and ff_hot and stopped cmsweep at tt with an ngspice error. It was removed.
- cmsweep found a false operating point at tt, 0.88 V, 0 C and 0.55 V of input common mode, with ngx
  at 2.9e8 V and vint at 203 V, since the poly body's voltage coefficient lets a node with gates only
  sit hundreds of volts off. An ideal resistor in place of XRg removed it. Bulks of Xmx and Xmq on
  vcmfb (52.5 deg) or on ny (15 to 52 deg) cost the lead, so Xmz clamps ngx instead. The twelve
  crossings then run clean.
- The stability bench printed 360 deg plus the margin at some common modes (425 deg at tt), because
  the continuous phase starts at +180 deg here. The bench now wraps every margin into -180 to 180 deg.

### Open

- The stability bench finds no unity crossing of the source-bias loop at ff_hot, ss_hot and ss, 0.72
  V, 0 C (-3.4 to -0.2 dB at 1 Hz), so it prints no pm_source_loop_deg there. The circuit before
  this change gives the same (-3.8 to -0.6 dB at commit f2f5bec), so the CMFB does not cause it.
- Start-up from o1 held high takes 157 to 260 us against 48 to 104 us before, probably because the
  operating point with o1 at AVDD leaves the integrator wound down. The row (500 us) holds.
- Every figure here is from the schematic. The new devices need bands in layout/lg_core.py before the
  extracted core can be rebuilt.

## Crossings of the ranges

`make crossings` runs the shortest bench of each block once at every combination of process (tt,
ss, ff), AVDD (0.72 and 0.88 V) and temperature (0 and 70 C). The passives run against the
transistors (ss with res and cap low, ff with them high), and DVDD sits at the other end of its
range from AVDD. The table below is from `make crossings` at commit 4636599 on the extracted core
(`-j 6`); the columns after output_cm_error are closed_loop_bandwidth and the rows of our own
(the heavy-load margins, pm_cmfb_margin, gm_cmfb_margin and the comparator at the DVDD ends), and a
figure outside its row is marked with an asterisk. Every locked row holds at every crossing. The
output common-mode error is 2.2 mV or less everywhere, so our row on it is met. Our row
gm_cmfb_margin (10 dB) is missed at every crossing, as at the corners, and at ss, 0.72 V, 70 C with
the input at 0.6 V the CMFB loop's phase passes -180 deg at 5 kHz, where |T| is 34 dB, below its
unity crossing at 41 kHz: |T| peaks by 1.3 dB near 3 kHz and the phase returns to -110 deg at the
crossing (a rerun of the crossing's deck with the loop written out). The loop is stable there
(70.9 deg of phase margin, no encirclement), but a loop that touches -180 deg with gain in hand is
conditionally stable, and the bench prints it as a gain margin of -34.1 dB. The differential phase
margin is lowest slow and cold with the passives low (59.4 deg at ss, 0.72 V, 0 C).

| corner | dc_gain | pm_closed_loop | pm_cmfb | gm_ratio | thd | dynamic_range | gain_vs_cm | trim_range | startup | comparator_decisions | comparator_time | startup_slow_ramp | startup_o1_high | overload_recovery | pm_source_loop | headroom_bleed | headroom_input | output_cm_error | closed_loop_bandwidth | pm_closed_loop_heavy | pm_cmfb_heavy | pm_cmfb_margin | gm_cmfb_margin | comparator_decisions_dvdd_high | comparator_time_dvdd_high | comparator_decisions_dvdd_low | comparator_time_dvdd_low |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_072_0c | 65.24 | 64.51 | 72.78 | 0.805 | -75.54 | 63 | 0.003676 | 49.45 | 335.6 | 0 | 2.862 | 1055 | 230.6 | 103.9 | 84.04 | 353.8 | 190.4 | 1.385 | 31.08 | 55.42 | 66.21 | 72.78 | 8.251* | 0 | 2.862 | 0 | 2.789 |
| tt_072_70c | 63.09 | 65.75 | 72.77 | 0.7504 | -68.36 | 61.38 | 0.01541 | 61.49 | 285.9 | 0 | 0.5383 | 1060 | 229.2 | 96.48 | 75.09 | 258 | 192.3 | 1.155 | 30.75 | 57.01 | 66.36 | 72.77 | 7.585* | 0 | 0.5383 | 0 | 0.5982 |
| tt_088_0c | 65.25 | 65.53 | 76.64 | 0.8032 | -86.39 | 62.74 | 0.003509 | 54.69 | 366.8 | 0 | 0.6048 | 1060 | 232.3 | 96.1 | 71.65 | 356.1 | 203.8 | 1.249 | 30.39 | 56.51 | 70.61 | 76.64 | 8.37* | 0 | 0.5347 | 0 | 0.6048 |
| tt_088_70c | 63.35 | 65.77 | 74.6 | 0.7509 | -81.85 | 61.15 | 0.00338 | 66.07 | 298.9 | 0 | 0.4458 | 1060 | 225.4 | 91.82 | 67.23 | 259.9 | 202.4 | 0.7776 | 30.22 | 56.95 | 68.67 | 74.6 | 7.743* | 0 | 0.3742 | 0 | 0.4458 |
| ss_072_0c | 64.36 | 59.39 | 68.67 | 0.8043 | -75.61 | 63.29 | 0.00352 | 48.95 | 299.1 | 0 | 4.445 | 988.1 | 208 | 79.79 | 113.1 | 413 | 148.5 | 2.183 | 44.47 | 50.2 | 62.74 | 68.67 | 9.781* | 0 | 4.445 | 0 | 4.291 |
| ss_072_70c | 61.85 | 60.5 | 67.07 | 0.6293 | -65.21 | 61.61 | 0.03441 | 61.37 | 298 | 0 | 0.6492 | 1056 | 202.1 | 92.52 | 82.02 | 319.4 | 173.3 | 0.6493 | 43.42 | 51.45 | 60.65 | 67.07 | -34.14* | 0 | 0.6492 | 0 | 0.7075 |
| ss_088_0c | 65.32 | 59.65 | 72.25 | 0.7979 | -87.1 | 63.08 | 0.003478 | 52.68 | 383.5 | 0 | 0.7053 | 1064 | 206.3 | 94.03 | 87.03 | 415.4 | 190.6 | 1.384 | 43.54 | 50.24 | 66.13 | 72.25 | 9.121* | 0 | 0.6419 | 0 | 0.7053 |
| ss_088_70c | 62.02 | 60.72 | 69.76 | 0.629 | -81.1 | 61.45 | 0.003867 | 64.14 | 322.3 | 0 | 0.4644 | 1057 | 200.9 | 88.46 | 72.42 | 321.4 | 186.4 | 0.8045 | 42.94 | 51.67 | 63.87 | 69.76 | 8.39* | 0 | 0.3933 | 0 | 0.4644 |
| ff_072_0c | 64.98 | 68.76 | 78.04 | 0.8025 | -74.77 | 62.81 | 0.003746 | 51.07 | 332.1 | 0 | 1.906 | 1063 | 261.7 | 107.6 | 71.71 | 293.6 | 210.6 | 1.338 | 22.74 | 59.91 | 71.52 | 78.04 | 7.682* | 0 | 1.906 | 0 | 1.887 |
| ff_072_70c | 61.8 | 70.32 | 74.27 | 0.7576 | -68.62 | 61.26 | 0.006022 | 62.66 | 246.7 | 0 | 0.4711 | 1066 | 254.1 | 102.1 | 84.44 | 196.1 | 208.6 | 2.058 | 22.57 | 62.01 | 67.64 | 74.27 | 7.638* | 0 | 0.4711 | 0 | 0.5352 |
| ff_088_0c | 64.97 | 70.01 | 80.33 | 0.8028 | -85.63 | 62.56 | 0.003572 | 56.47 | 340 | 0 | 0.5375 | 1061 | 258.1 | 99.02 | 65.17 | 295.8 | 220 | 1.089 | 22.38 | 61.29 | 74.43 | 80.33 | 7.964* | 0 | 0.4685 | 0 | 0.5375 |
| ff_088_70c | 62.19 | 70.23 | 77.45 | 0.7594 | -80.58 | 61.02 | 0.003651 | 67.93 | 281.7 | 0 | 0.4504 | 1068 | 247.4 | 96.16 | 72.02 | 198 | 218.6 | 0.9876 | 22.24 | 61.83 | 71.22 | 77.45 | 7.879* | 0 | 0.3745 | 0 | 0.4504 |

Before the CMFB amplifier, `make crossings` at commit 0d9b84b read the output common-mode error
at up to 27.8 mV, missed at four crossings.

The output common-mode error is a loop-gain figure, not an offset. In the schematic run of the same
crossings (commit 10f025c, `--schematic`) it moves by 15 mV over the input common-mode range at ff,
0.72 V, 70 C (13.6 mV at 0.2 V to 28.5 mV at 0.6 V), and it runs from -24 mV at ss, 0.72 V, 0 C to
+28.5 mV at ff, 0.72 V, 70 C. Moving the bleed to sense ratio shifts every crossing by about 5 mV a
finger (84 fingers put the fast and hot crossings 70 mV high in the same schematic run), so no ratio
brings all of them within 20 mV. A larger CMFB current does not help either. In weak inversion the
pair's gmb and the sense current grow together, and the bleed to sense ratio must shrink by the
same factor, so the loop gain stays that of a bulk-driven pair. More loop gain needs a gain stage
between the sense diode and the bleeds.

We ran the cmsweep bench again at the twelve crossings on the circuit of commit b10f44d (segmented
DAC, 200 nA vbp diode, extracted core), outside CI with `signoff sim crossings/crossings.toml cmsweep
--samples 0`. Two crossings still miss: 26.2 mV at ss, 0.72 V, 0 C and 22.2 mV at ff, 0.72 V, 70 C.
The other ten lie between 5.96 and 18.6 mV.

The third attempt gave the CMFB a gain stage of the simplest kind: the sense device Xmx became a
mirror of the matched diode Xmy (gate and bulk on ny), so that vcmfb is a high-impedance node
loaded by the pair instead of a diode. In the schematic at tt the operating point then sits 0.08 mV
off vcm (9.6 mV before) and the CMFB loop gain is 112 dB at 10 Hz. That operating point is not
stable. A transient from it, with a 20 nA common-mode current step at 100 us, grows from 33 uV to a
relaxation oscillation between -0.40 and +0.34 V of output common mode with a period of about 300
us, so the loop needs its own compensation, and the stability bench cannot break the loop at vcmfb
any more, since the node is no longer driven from a low impedance. A compensated CMFB amplifier
changes the drawn core and has not been designed. The row stays open at its best figures, 26.2 and
22.2 mV, with the three attempts above (bleed to sense ratio, CMFB current, uncompensated gain stage).
The compensated amplifier is described in "The CMFB amplifier". On the schematic it holds the row
within 1.6 mV at every crossing. The row stays open until the extracted core is rerun with it.

## The three changes together

The OTA resize, the CMFB amplifier and the new source-bias loop were made apart and meet in
the merge e939119, with the layout bands of the new devices in c37c80e. On that circuit every
bench below ran on the schematic at the four locked corners (`signoff sim signoff/launchgain.toml
BENCH --corner tt,ss_cold,ff_hot,ss_hot --samples 0 --schematic -j 2`, commit c37c80e).

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| stab.pm_dm_deg | 63.81 | 67.15 | 60.54 | 68.27 |
| stab.pm_cm_deg | 69.11 | 71.45 | 62.27 | 69.21 |
| stab.pm_source_loop_deg | 96.77 | 113.22 | none | 101.20 |
| source loop at 1 Hz (dB, 0.2/0.4/0.6 V) | 6.0/6.8/7.1 | 3.4/4.4/4.8 | -5.3/-2.0/0.8 | 6.4/6.1/3.0 |
| ol.gain_db | 64.93 | 65.11 | 61.47 | 63.16 |
| ol.ugf_khz | 405.5 | 427.4 | 361.6 | 367.8 |
| ol.f3db_khz | 30.05 | 22.70 | 41.48 | 22.34 |
| thd.thd_dbc | -81.33 | -76.94 | -82.01 | -65.44 |
| thd.cm_excursion_mv | 5.45 | 5.74 | 4.98 | 5.16 |
| load.gm_ratio | 0.7980 | 0.8045 | 0.7645 | 0.6266 |
| load.vsd_bleed_mv | 321.9 | 417.4 | 201.9 | 322.5 |
| load.vds_input_mv | 171.2 | 140.1 | 158.4 | 176.8 |
| cmsweep.gain_dev_db | 0.0031 | 0.0034 | 0.0022 | 0.0407 |
| cmsweep.out_cm_error_mv | 1.10 | 2.74 | 2.36 | 0.46 |
| noise.dr_db | 62.31 | 62.96 | 61.27 | 61.33 |
| power.power_uw | 9.236 | 7.578 | 11.03 | 8.262 |
| startup.settle_us | 351.1 | 385.4 | 254.8 | 342.2 |
| startup.settle_slow_us | 1005 | 986.7 | 1007 | 1003.5 |
| startup.settle_o1high_us | 203.2 | 269.4 | 174.8 | 244.1 |
| startup.recover_us | 81.9 | 63.5 | 27.3 | 103.0 |
| trimrange.range_mv | 57.60 | 49.29 | 72.87 | 62.89 |

The source-bias loop has no unity crossing at ff_hot for input common modes of 0.2 and 0.4 V, and
THD at ss_hot (0.6 V) misses the stretch limit of -70 dBc. The thd bench ran to its end at every
corner on this circuit.

### The source-bias loop after the merge

The loop gain is the impedance at `vs` times the sense pair's transconductance. The doubled input
current halved that impedance, so the loop lost about 6 dB and stopped crossing 0 dB at ff_hot
(-5.3 dB at 1 Hz at 0.2 V). The crossings showed a second case that the corners do not. At ss, 0.72
V, 0 C the merged circuit gives -1.07 dB at 0.2 V (`signoff sim crossings/crossings.toml stab
--corner ss_072_0c --samples 0 --schematic`, commit c37c80e). There o1 sits at 0.30 V, below what
the pair needs above a saturated tail.

We tried these in scratch copies of the leaves with `signoff sim signoff/launchgain.toml stab
--corner ff_hot --samples 0 --schematic` and, where the table gives a figure at ss_072_0c, `signoff
sim crossings/crossings.toml stab --corner ss_072_0c --samples 0 --schematic`. The fixed sink always
took the input, replica and shift currents less the vs half of the tail.

| variant | tail, sense pair | fixed sink | source loop at 1 Hz, ff_hot (dB, 0.2/0.4/0.6 V) | ss_072_0c at 0.2 V (dB) | pm_cm_deg, ff_hot |
|---|---|---|---|---|---|
| merge c37c80e | 0.4 uA, W/L 16 | 1.84 uA, L=4 | -5.3/-2.0/0.8 | -1.07 | 62.3 |
| A | 0.8 uA, W/L 16 | 1.65 uA, L=4 | -1.3/2.3/5.7 | | 56.3 |
| B | 1.2 uA, W/L 16 | 1.46 uA, L=4 | 1.9/5.9/9.6 | | 51.2 |
| C, B with 70 x 70 um at `vsh` | 1.2 uA, W/L 16 | 1.46 uA, L=4 | 1.9/5.9/9.6 | | 50.8 |
| E | 1.0 uA, W/L 16 | 1.55 uA, L=8 | 2.6/6.5/9.6 | | 55.8 |
| F | 0.4 uA, W/L 16 | 1.84 uA, L=8 | -4.9/-1.7/0.8 | | 65.5 |
| G | 0.8 uA, W/L 16 | 1.65 uA, L=16 | 2.4/5.6/8.0 | | 61.6 |
| D, commit 04d48d1 | 0.8 uA, W/L 16 | 1.65 uA, L=8 | 1.7/5.3/8.1 | -2.71 | 59.2 |
| D with the pair at L=1 | 0.8 uA, W/L 32 | 1.65 uA, L=8 | | -3.07 | 58.9 |
| D with the pair at W 64 um | 0.8 uA, W/L 32 | 1.65 uA, L=8 | 1.7/5.4/8.3 | 0.06 | 58.9 |
| D with the pair at W 128 um, commit 141bd95 | 0.8 uA, W/L 64 | 1.65 uA, L=8 | 1.6/5.4/8.3 | 2.10 | 58.5 |

- A larger tail raises the pair's gm, and the CMFB margin falls with it (A, E, B). A larger
  capacitor at `vsh` does not bring it back (C), so the coupling is probably the path from o1
  through ma1 and ma2, which the `vsh` lag does not reach.
- The sink's drain conductance is a large part of what loads `vs`. At L=8 the loop gained 3 dB at
  0.2 V over A. At L=16 (G) it gained more at ff_hot, but lost the loop at ss_cold (-14.1 dB at
  0.2 V). The vbn reference is an L=4 device, and a sink of another length drifts from its ratio
  over the corners. Even at L=8 the sink passes 1.83 uA instead of 1.65 uA at ss, 0.72 V, 0 C.
- At ss, 0.72 V, 0 C the tail works in triode with 3 mV across it and passes about 0.08 uA of its
  0.8 uA in variant D. A pair of W/L 64 needs less VGS, leaves the tail 8 mV and 0.19 to 0.21 uA
  there, and gives the loop 2.1 dB. Its gates add capacitance on o1, which costs 1.6 deg of
  differential margin at ss, 0.72 V, 0 C (57.08 against 58.72 deg) and 2.0 deg at ff_hot.

Commit 141bd95 takes D with the W/L 64 pair. The layout script draws it (`make all` passes, the
cell is 546.5 x 470.5 um), and `signoff run signoff/launchgain_core.toml --only drc,lvs` passes.

### The THD stop at ff_hot

A scratch merge stopped thd at ff_hot with the output common mode 0.44 V under vcm at 0.6 V of
input common mode, after ngspice's dynamic gmin stepping failed. On the merge c37c80e and on the
circuit of commit 141bd95 the bench runs to its end at every corner. Dynamic gmin stepping fails
there too, and true gmin stepping then finds the normal point.

To find out whether the circuit has a second state, we held o1p and o1n together at a swept
voltage from a source and read that source's current in copies of the thd deck at ff_hot
(commit 141bd95, plain `ngspice -b`, DC sweep of o1 from 0.3 to 0.88 V in 10 mV steps, every
other loop left closed). Every operating point of the circuit with o1p equal to o1n is a zero of
that current.

- At 0.6 V and at 0.2 V of input common mode the current has one zero, between 0.67 and 0.68 V,
  and it restores o1 on both sides (+0.89 uA at 0.67 V, -0.35 uA at 0.68 V). With o1 held near
  AVDD the circuit pulls it down by 0.38 to 1.47 uA, so there is no state with the second stage off.
  The merge c37c80e gives the same at 0.6 V.
- At 0.2 V one point of the sweep (o1 at 0.60 V) came out at -0.32 uA between neighbours at
  +1.16 and +1.10 uA. At that point the solver had left the CMFB integrator node `vint` at 0.22 V
  instead of 0.85 V, with the outputs and `vs` as in its neighbours. The integrator node sits
  between two high-impedance drains, so the solver can settle it at either end.

We therefore take the stop for an operating point that ngspice failed to find, not a second state
of the circuit. The thd bench now starts `vint` at AVDD/2 in its `.nodeset` (commit 176c428), as
the split integrator capacitor does at power-up. It gives the same figures at the four corners to
the last digit. The stop itself has not come back on this circuit, so the nodeset is a precaution
that we could not test against it.

### THD and open-loop gain

THD at ss_hot and the open-loop gain at ff_hot are still short of the stretch limit of -70 dBc and
of our 62 dB target. Each attempt below is a scratch copy of the leaves, run with `signoff sim
signoff/launchgain.toml ol|thd|stab --corner ff_hot,ss_hot --samples 0 --schematic -j 1`. The
first two start from commit 04d48d1 (source-bias loop with the W/L 16 pair), the third from 176c428.

| attempt | ol.gain_db ff_hot / ss_hot | ol.ugf_khz ff_hot / ss_hot | thd.thd_dbc ss_hot | stab.pm_dm_deg ff_hot / ss_hot | other |
|---|---|---|---|---|---|
| commit 176c428 as built | 61.94 / 63.81 | 350.4 / 358.3 | -64.22 | 58.62 / 67.03 | |
| 1: Xm6p, Xm6n at L=6, W 360 um (W/L 60) | 62.67 / 64.03 | 334.5 / 342.3 | -63.81 | 56.92 / 65.80 | pm_cm 57.0 deg at ff_hot |
| 2: as 1, shift 0.145 V (XRsh l=196.6) | 62.20 / 63.62 | 329.6 / 337.5 | -64.51 | | load.vds_input_mv 131.0 at ss_cold |
| 3: as 1 on 176c428, Rz 50 kOhm (l=6.75) | 62.64 / 64.04 | 322.2 / 331.6 | -63.69 | 55.66 / 64.78 | |

- The longer Xm6 gives the 62 dB at ff_hot, but its gate capacitance on o1 lowers the second pole,
  and on the circuit with the W/L 64 sense pair it leaves 55.7 deg of differential margin at ff_hot
  on the schematic. The extraction costs about 2 deg more, which puts the row under its 55 deg. A
  larger Rz did not buy the margin back (55.7 deg with 50 kOhm against 56.9 deg with 40 kOhm on
  the lighter o1 of attempt 1).
- THD at ss_hot does not follow the DC gain. Attempt 3 has 0.23 dB more gain at ss_hot than the
  circuit it starts from, 27 kHz less unity gain, which sets the loop gain at 1 kHz, and 0.5 dB
  worse THD.
- A shift of 0.145 V instead of 0.17 V lifts `vs` by about 25 mV and so lowers the forward bias of
  the input source junctions at 0.6 V. It gains only 0.7 dB of THD over attempt 1, and the gain at
  ff_hot falls by 0.5 dB. The junction current is therefore not the only cause at ss_hot.

We keep commit 176c428. Its gain at ff_hot is 61.94 dB, 0.06 dB under our target and 1.94 dB over
the specification's 60 dB. THD at ss_hot meets the specification's -60 dBc row and misses the
stretch limit by 5.8 dB.

### Figures at the corners

Schematic, `signoff sim signoff/launchgain.toml BENCH --corner tt,ss_cold,ff_hot,ss_hot --samples 0
--schematic -j 2` at commit 141bd95, and thd again at 176c428, which gave the same figures to the
last digit. Beside each figure is the merge c37c80e from the first table.

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| stab.pm_dm_deg | 61.93 (63.81) | 66.39 (67.15) | 58.62 (60.54) | 67.03 (68.27) |
| stab.pm_cm_deg | 65.80 (69.11) | 59.43 (71.45) | 58.49 (62.27) | 57.44 (69.21) |
| stab.pm_source_loop_deg | 75.35 (96.77) | 111.84 (113.22) | 79.38 (none) | 96.80 (101.20) |
| source loop at 1 Hz (dB, 0.2/0.4/0.6 V) | 10.5/11.3/11.6 | 4.8/6.0/6.5 | 1.6/5.4/8.3 | 8.2/8.2/7.5 |
| ol.gain_db | 65.64 (64.93) | 66.62 (65.11) | 61.94 (61.47) | 63.81 (63.16) |
| ol.ugf_khz | 392.5 (405.5) | 421.6 (427.4) | 350.4 (361.6) | 358.3 (367.8) |
| ol.f3db_khz | 30.38 (30.05) | 22.86 (22.70) | 42.27 (41.48) | 22.09 (22.34) |
| thd.thd_dbc | -81.65 (-81.33) | -77.83 (-76.94) | -82.07 (-82.01) | -64.22 (-65.44) |
| thd.cm_excursion_mv | 5.37 | 5.52 | 4.89 | 5.06 |
| load.gm_ratio | 0.7980 | 0.8045 | 0.7645 | 0.6266 |
| load.vsd_bleed_mv | 321.9 | 417.4 | 201.9 | 322.6 |
| load.vds_input_mv | 198.9 (171.2) | 178.9 (140.1) | 177.1 (158.4) | 210.8 (176.8) |
| cmsweep.gain_dev_db | 0.0032 | 0.0035 | 0.0032 | 0.0486 |
| cmsweep.out_cm_error_mv | 0.70 | 1.94 | 1.85 | 1.54 |
| noise.dr_db | 62.38 | 63.05 | 61.34 | 61.18 |
| power.power_uw | 9.550 (9.236) | 7.686 (7.578) | 11.37 (11.03) | 8.541 (8.262) |
| startup.settle_us | 395.4 (351.1) | 410.6 (385.4) | 296.0 (254.8) | 397.6 (342.2) |
| startup.settle_slow_us | 1050 | 983.1 | 1037 | 1065 |
| startup.settle_o1high_us | 205.5 | 257.4 | 159.3 | 244.1 |
| startup.recover_us | 81.4 | 64.5 | 59.3 | 109.7 |
| trimrange.range_mv | 55.98 | 47.04 | 71.11 | 66.08 |

With 20 pF loads and 10 kOhm sources (`signoff sim signoff/launchgain.toml stab --corner
tt,ss_cold,ff_hot,ss_hot --samples 0 --schematic -j 2 --at cload=20p --at rsource=10k`, commit
176c428) the margins are these:

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| stab.pm_dm_deg | 51.86 | 57.18 | 48.28 | 57.87 |
| stab.pm_cm_deg | 55.44 | 52.53 | 47.97 | 50.23 |
| stab.pm_source_loop_deg | 75.17 | 111.83 | 78.59 | 96.66 |

Against the merge, the inputs have 19 to 39 mV more VDS and the DC gain is 0.5 to 1.5 dB higher.
The stronger source-bias loop takes 3.3 to 12.0 deg from the CMFB margin, which stays at 57.4 deg or
more with 10 pF and 48.0 deg or more with 20 pF and 10 kOhm. The differential margin is 0.8 to 1.9
deg lower, from the larger sense gates on o1. Start-up from zero takes 25 to 55 us longer, THD at
ss_hot is 1.2 dB worse, and the power at tt rises by 0.31 uW.

### Figures at the crossings, trim and the whole circuit

Schematic, `signoff sim crossings/crossings.toml BENCH --corner <the twelve> --samples 0
--schematic`, stab with `-j 2` at commit 141bd95 and ol, thd, cmsweep and load with `-j 3` at commit
176c428, whose circuit is the same.

| crossing | pm_dm (deg) | pm_cm (deg) | pm_source_loop (deg) | source loop at 1 Hz, lowest (dB) | gain (dB) | ugf (kHz) | f3db (kHz) | THD (dBc) | r | vds_input (mV) | vsd_bleed (mV) | gain_vs_cm (dB) | out CM error (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_072_0c | 61.62 | 61.96 | 89.59 | 9.4 | 66.03 | 424.5 | 30.66 | -77.26 | 0.8064 | 188.7 | 358.5 | 0.0034 | 1.17 |
| tt_072_70c | 62.73 | 60.86 | 80.02 | 8.8 | 63.98 | 359.0 | 30.60 | -69.66 | 0.7510 | 191.6 | 261.4 | 0.0150 | 0.77 |
| tt_088_0c | 62.43 | 68.14 | 75.75 | 10.1 | 65.98 | 414.2 | 30.03 | -88.44 | 0.8046 | 203.0 | 360.9 | 0.0033 | 1.02 |
| tt_088_70c | 62.59 | 64.28 | 72.03 | 9.4 | 64.14 | 351.1 | 30.08 | -83.68 | 0.7514 | 201.7 | 263.5 | 0.0032 | 0.58 |
| ss_072_0c | 57.08 | 57.05 | 118.60 | 2.1 | 65.06 | 429.6 | 44.74 | -77.25 | 0.8045 | 146.5 | 417.4 | 0.0033 | 1.90 |
| ss_072_70c | 57.81 | 56.09 | 87.90 | 7.4 | 62.58 | 366.4 | 44.53 | -66.08 | 0.6267 | 173.3 | 322.5 | 0.0342 | 0.39 |
| ss_088_0c | 56.91 | 63.98 | 91.75 | 6.9 | 66.03 | 424.9 | 43.69 | -89.17 | 0.7988 | 190.9 | 419.9 | 0.0033 | 1.17 |
| ss_088_70c | 57.91 | 60.51 | 77.59 | 9.5 | 62.65 | 358.1 | 43.93 | -82.69 | 0.6265 | 186.7 | 324.6 | 0.0037 | 0.49 |
| ff_072_0c | 65.41 | 67.31 | 76.96 | 11.1 | 65.83 | 415.0 | 22.45 | -76.48 | 0.8045 | 209.2 | 298.6 | 0.0035 | 0.96 |
| ff_072_70c | 66.97 | 60.26 | 88.10 | 6.0 | 62.89 | 350.8 | 22.36 | -70.20 | 0.7629 | 207.3 | 199.9 | 0.0058 | 1.24 |
| ff_088_0c | 66.55 | 71.72 | 68.89 | 11.3 | 65.73 | 404.2 | 22.12 | -87.64 | 0.8048 | 218.6 | 301.0 | 0.0034 | 0.84 |
| ff_088_70c | 66.73 | 64.83 | 76.43 | 6.8 | 63.16 | 343.4 | 22.05 | -82.49 | 0.7645 | 217.4 | 202.0 | 0.0034 | 0.79 |

The source-bias loop crosses once at every crossing, with 68.9 deg or more, where the merge had no
crossing at ss, 0.72 V, 0 C. The open-loop gain is 62.58 dB or more at every crossing. THD misses
the stretch limit at tt, 0.72 V, 70 C (-69.66 dBc) and at ss, 0.72 V, 70 C (-66.08 dBc).

The trim bench over five samples at tt (`signoff sim signoff/launchgain.toml trim --corner tt
--samples 5 --schematic -j 1`, commit 176c428) reads codes 62 to 65, an offset before trim of -2.45
to 0.95 mV, a step of 1.0932 to 1.1165 mV and trimmed offsets of at most 0.42, 0.66 and 0.76 mV at
27, 0 and 70 C. The whole-circuit bench at tt (`signoff sim signoff/launchgain.toml top --corner tt
--samples 0 --schematic -j 1`, the same commit) ends its search at code 63 with 0.60 mV of offset
and reads a gain of 3.9869 (0.33 % error).

### The extracted core

`make all` draws and extracts the core of commit 141bd95, and the stability bench then runs on its
extraction (`signoff sim signoff/launchgain.toml stab --corner ... --samples 0 -j 2`, no
`--schematic`). The merge c37c80e was drawn and run the same way in a copy of its tree.

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| stab.pm_dm_deg, commit 141bd95 | 53.75 | 58.50 | 50.28 | 59.93 |
| stab.pm_dm_deg, merge c37c80e | 55.26 | | 51.87 | |
| stab.pm_cm_deg, commit 141bd95 | 66.71 | 64.73 | 59.64 | 61.81 |
| stab.pm_source_loop_deg, commit 141bd95 | 80.05 | 109.79 | 86.74 | 96.71 |

At the twelve crossings with 20 pF and 10 kOhm (`signoff sim crossings/crossings.toml stab --corner
<the twelve> --samples 0 --schematic -j 2 --at cload=20p --at rsource=10k`, circuit of commit 141bd95) the CMFB
margin is 47.24 deg or more (lowest at ss, 0.72 V, 70 C) and the source-bias margin 68.79 deg or
more. The differential margin there is 46.44 to 57.57 deg.

The merged extraction of commit 141bd95 puts 1.29 pF between o1p
and o1n, which a differential signal sees twice, 0.74 pF from o1p and 0.37 pF from o1n to vbsink,
about 0.5 pF to AVDD and 0.66 pF to ground on each side, and 0.2 pF from each o1 to its own output.
The merge c37c80e has 1.27 pF between o1p and o1n. The o1 nets of the larger cell, and their run
beside each other and beside vbsink, are the likely cause of the lost margin.

### Still open

- THD misses the stretch limit of -70 dBc at ss_hot (-64.22 dBc), at tt, 0.72 V, 70 C (-69.66
  dBc) and at ss, 0.72 V, 70 C (-66.08 dBc). Three attempts are recorded above.
- ol.gain_db at ff_hot is 61.94 dB, 0.06 dB under our 62 dB target. Xm6 at L=6 reaches it, but
  takes the differential margin at ff_hot to 55.7 deg on the schematic.
- The differential margin misses its 55 deg row on the extracted core, at tt and ff_hot, and
  already did so on the merge c37c80e (table above). The drawn core of the merge costs 7 to 9 deg
  against the schematic, not the 2 deg of the older core, so the o1 wiring of the larger cell needs
  a look before the compensation is retuned. At the ss crossings the schematic gives only 56.9 to
  57.9 deg.
- Apart from the one extracted stab table, every figure here is from the schematic.

### The o1 wiring and the second stage on the extracted core

The 1.29 pF between o1p and o1n came from the layout's band table, which had put the fixed bleeds
Xmfp and Xmfn in the bias stack with Xmpr, Xmpsh and Xmsb. A stack carries every drain net of its
devices as a met2 line over each row, so o1p, o1n and vbsink ran side by side 0.14 um apart over
every row of that stack. Each fixed bleed now has a stack of its own, whose rows carry only its o1
node, AVDD and vbp. The extraction of commit 0828b3d then gives 0.18 pF between o1p and o1n and
1 fF from each o1 to vbsink, and core.pm_dm_deg is 59.4, 63.9, 56.0 and 64.9 deg at tt, ss_cold,
ff_hot and ss_hot (`signoff sim signoff/launchgain_core.toml core --corner tt,ss_cold,ff_hot,ss_hot
-j 4`). The same extraction gives ol.ugf_khz of 319, 342, 286 and 295 kHz, so the o1 node's
capacitance to the wells and supplies (about 0.66 pF to ground and 0.55 pF to AVDD a side) still
cost the unity gain at the hot corners.

The core bench at ss_cold then printed its figure, but ngspice had reported an overflow in the
behavioural body of an extracted segment of XRp during dynamic gmin stepping, which voids the run.
The CMFB integrator node vint sits between two high-impedance drains, and starting it at AVDD/2
removes the overflow without moving the figure (63.95 deg either way). The core and THD benches now
wire the OTA from its blocks with the core at the top of the deck, as the stability bench does,
because signoff renames the inner nets of an extracted cell only below a top-level instance, and a
nodeset on xota.xcore.xcmfb.vint was a syntax error on the extraction.

We then tried five second stages on the extraction, each drawn and extracted again (`make all`, then
`signoff sim signoff/launchgain.toml ol` and `signoff sim signoff/launchgain_core.toml core` at the
four corners, scratch copies of commit 0828b3d):

| attempt | ol.ugf_khz (tt, ss_cold, ff_hot, ss_hot) | core.pm_dm_deg | ol.gain_db at ff_hot | power at tt |
|---|---|---|---|---|
| as merged: Xm6 L=5, 4 uA, Rz 40 kOhm | 319, 342, 286, 295 | 59.4, 63.9, 56.0, 64.9 | 61.94 | 9.55 uW |
| Rz 80 kOhm | 326, 352, 289, 303 | 60.2, 65.0, 56.5, 65.8 | 61.94 | |
| Xm6 L=4, 240 fingers (4 uA) | 348, 373, 313, 323 | 60.5, 64.9, 57.2, 66.0 | 60.87 | |
| 5 uA (Xm6 376 fingers at L=5, sinks 50 fingers) | 331, 353, 295, 305 | 62.0, 66.3, 58.6, 67.3 | 62.24 | |
| 5 uA at L=5 and Rz 80 kOhm | 338, 365, 299, 313 | 62.8, 67.3, 59.1, 68.1 | 62.24 | 11.15 uW |
| 5 uA with Xm6 at L=4 (300 fingers) and Rz 80 kOhm | 374, 406, 332, 348 | 65.1, 69.4, 61.5, 70.2 | 61.13 | 11.16 uW |

The last is kept. It is the one that holds both the 300 kHz stretch row and our 60 deg target at
every corner on the extraction, and it gives up 0.8 dB of open-loop gain at ff_hot against the
5 uA stage at L=5, which missed 300 kHz at ff_hot. The power at tt is 11.16 uW of the 12 allowed.

### The CMFB margin at ss_hot with the 5 uA second stage

The whole run of commit c3c5c20 read the CMFB loop by double injection at 66.8, 61.7, 61.0 and 48.5
deg at tt, ss_cold, ff_hot and ss_hot on the extraction, so our row pm_cmfb_margin (55 deg) missed
at ss_hot, where the loop crosses at 80 to 86 kHz against 61 kHz for the differential loop. The
faster second stage raised the common-mode loop's crossover with the differential one. The stability
bench now also prints each loop's gain margin (-|T| where the phase reaches -180 deg), and the
design review's reading of 5 to 6 dB for the CMFB loop (RV18) is the reason for the row
gm_cmfb_margin (10 dB).

The attempts were drawn and extracted again and run with `signoff sim signoff/launchgain.toml stab
--corner tt,ss_cold,ff_hot,ss_hot --samples 0` on scratch copies: attempt 1 of commit 0828b3d with
the second stage of commit 603ba1c, attempt 2 of an earlier copy without the integrator nodeset,
attempts 3 and 4 of commit 5056a11 and attempts 5 and 6 of commit 10cefa2, these four with the
integrator nodeset (next section) in the stability bench. "Bleeds" is CMFB bleed fingers / fixed
bleed fingers a side, whose currents add up to the same 0.61 uA.

| attempt | bleeds | XRg | pm_cm_deg (tt, ss_cold, ff_hot, ss_hot) | gm_cm_db (same) |
|---|---|---|---|---|
| circuit of c3c5c20 | 92 / 204 | 0.63 MOhm | 66.8, 61.7, 61.0, 48.5 | 5.3 to 6.4 (review) |
| 1 | 92 / 204 | 0.8 MOhm | 39.6, 35.0, 54.7, none | |
| 2 | 64 / 262 | 0.63 MOhm | 67.6, 66.6, none, 67.1 | |
| 3, kept | 64 / 262 | 0.8 MOhm | 75.1, 73.8, 65.8, 75.0 | 7.9, 8.1, 9.2, 6.7 |
| 4 | 64 / 262 | 0.25 MOhm | 52.6, 50.2, 46.5, 49.0 | |
| 5 | 48 / 294 | 0.8 MOhm | 62.3, 65.7, 52.0, 66.4 | 10.3, 10.6, 11.7, 9.1 |
| 6 | 48 / 294 | 1.0 MOhm | 70.0, 73.6, 58.5, 75.7 | 8.6, 9.1, 10.1, 7.4 |

Attempt 1 alone peaks the sense path, as the review of the changed plan warned: the lead resistor
needs the lower loop gain of fewer bleed fingers. Attempt 2's "none" at ff_hot came from a run
without the integrator nodeset on the extraction (next section); it was not run again, and attempt
3, with the same bleeds, holds at ff_hot with the integrator nodeset in the stability bench. Fewer
bleed fingers lower the loop's crossover and raise the gain margin, but the lead of XRg then sits
too far above the crossover and the phase margin falls (attempt 5); a larger XRg brings the lead
back at the cost of the gain margin (attempt 6). Attempt 3 is kept: it holds 55 deg with margin at
every corner, also with 20 pF loads and a 10 kOhm source (68.9, 67.5, 60.1 and 68.2 deg). Its gain
margin is 6.7 dB at ss_hot (5.9 dB with the heavy load), so gm_cmfb_margin stands in the pending
list with its figures. At tt the loop crosses at 42 kHz and its phase reaches -180 deg at 174 kHz,
where |T| is only 8 dB lower, because the lead of XRg flattens |T| above the crossover. The
remaining fix is to move the poles beyond the crossover (the sense diode's node with the bleed
gates, and o1) higher, rather than to trade the lead against the loop gain.

### The integrator nodeset inside lg_ota

The core and THD benches, which place lg_core at the top as xcore, started the CMFB integrator node
at AVDD/2 by its schematic name, xcore.xcmfb.vint, and signoff gives it the extracted name,
xcore.xcmfb_vint, when the bench runs on the extraction (read in the run decks). The benches that
place lg_ota (ol, cmsweep, noise, start-up, trim range and the model bench) did not start the node,
so a solve could leave the integrator at a rail; the "none" of attempt 2 above is most likely such a
state. Inside lg_ota the name is not mapped, and a first try that named both nodes with `{vdd/2}`
stopped every such run with ".nodeset syntax error": this ngspice warns about an absent node, and
then fails on an expression after it (a number after it is read). Those benches now name both nodes
with 0.4 V, and the model bench picks the name that its netlist holds. Stability, load and THD name
the schematic node.

### Start-up with the larger fixed bleeds

`make crossings` of commit 1734799 read startup.settle_us at 530.7 us at ss, 0.88 V, 0 C, over the
specification's 500 us, and 449 to 450 us at tt, ss_cold and ss_hot (395 to 411 us on commit
c3c5c20). A rerun of that crossing's deck with the internal nodes saved showed the cause: vbp
falls from AVDD to its 0.39 V over about 320 us, and o1 and the source-bias loop wait for it. The
vbp diode's 200 nA alone pulls down the gates on vbp, and the 262-finger fixed bleeds of attempt 3
added about 3,700 um^2 to them. The vbp diode now takes 400 nA in 256 fingers (lg_bias), so every
mirror keeps its 1.56 nA a finger and the charging current doubles for 13 % more gate. With
`signoff sim crossings/crossings.toml startup --corner ss_088_0c,tt,ss_072_0c --samples 0` the
start-up reads 383.5, 338.8 and 299.1 us, and the power at tt rises from 11.15 to 11.31 uW. In the
start-up curve of the datasheet the output common mode still falls through to ground once, for
10 to 20 us, when o1 comes off AVDD and the integrator (near AVDD until then, 0.84 V at ss, 0.88
V, 0 C in the rerun above) unwinds; the start-up rows hold, but a CMFB that does not wind up would settle sooner and
keep the outputs off the rail. Not attempted here.

### A false state of the stability bench at ss, 0.88 V, 70 C

The same crossings gave no stability figures at ss, 0.88 V, 70 C: with the input at 0.6 V the
solve found outputs at 2.7 V and inn at -2.9 V (a rerun of the deck with every node printed), a
state of the feedback network's poly bodies. The stability bench started only the OTA inputs at
0.4 V. It now steps the input common mode as a parameter, resets the circuit for each step, and
starts the pins, OTA inputs and outputs at the input common mode and AVDD/2; the figures at tt are
unchanged to the last digit printed, and the crossing reads 60.7 deg differential and 69.7 deg CMFB.

### A false state that the noise bench took for the real one

The whole run of commit 60bb1f6 read the dynamic range at ss_cold as 68.94 dB against 62.91 dB on
commit 1734799, with half the output noise. The noise bench's operating point there had the pin
inp at 2.2 V, outn at -0.37 V and o1 above AVDD, a state of the poly bodies; it is stable, so the
bench's only check, that a transient from the operating point stays there, passed it. The
nodesets did not help: ngspice's dynamic gmin stepping ends in that state whatever the start. The
noise bench now checks the operating point against the window of the other benches (outputs 0.1 V
from the rails, o1 0.05 to 0.6 V below AVDD) and fails outside it, and where the first solve lands
outside, it solves once more with gmin at 1e-15 S, where ngspice's true gmin stepping finds the
real state; the noise and transient runs keep that setting. ss_cold then reads 62.91 dB again and
the other corners are unchanged. The repeated solve adds plots, so the noise plots are now found
from the current one instead of by name.

### The output swing at ss_hot

The model bench's VSWING, the excursion of each side at which the open-loop gain has fallen to
half, is 0.243, 0.214, 0.269 and 0.190 V at tt, ss_cold, ff_hot and ss_hot (whole run of commit
4636599), so at ss_hot the amplifier does not swing the full 0.2 V a side that the design review
asks for (RV14). Its open-loop DC sweep at ss_hot (swing_1.txt of that run, read here) shows where
the gain goes: while vod runs to +-0.41 V, o1 moves by only +-8 mV, and the gain is 0.73 of its
peak at 0.145 V a side and 0.42 at 0.2 V, the same at both ends. So the second stage compresses,
not the first. With the output common mode at AVDD/2 = 0.36 V, a side at +0.2 V leaves Xm6 0.16 V
of VSD, and at -0.2 V the sink 0.16 V of VDS, about 5 UT at 70 C, where both leave weak-inversion
saturation. More swing needs the two devices deeper in weak inversion (wider Xm6 and sinks),
which adds gate capacitance at o1 and lowers the second pole that the 300 kHz unity gain and the
differential margin rest on.

Three attempts, each a scratch copy of commit d842760 drawn and extracted again, run with `signoff
sim signoff/launchgain.toml model thd ol stab --corner ss_hot,ff_hot,tt --samples 0`:

| attempt | VSWING ss_hot (V) | thd ss_hot (dBc) | ugf ff_hot (kHz) | pm_dm ff_hot (deg) | other |
|---|---|---|---|---|---|
| as built | 0.190 | -63.17 | 330.4 | 61.5 | |
| 1: sinks and their bias diode at 2x the width (100 and 4 fingers), same current | 0.192 | -63.29 | 323.3 | 60.8 | |
| 2: the same at 3x (150 and 6 fingers) | 0.193 | -63.34 | 316.5 | 60.2 | |
| 3: Xm6 at 1.5x the width (450 fingers, W/L 112.5) | 0.195 | -65.12 | 310.6 | 61.8 | source-bias loop without a unity crossing at ff_hot with the input at 0.2 V (no figure) |

The sinks are not what limits: three times their width moves the swing by 3 mV. A wider Xm6 gives
the most, 5 mV of swing and 1.9 dB of THD at ss_hot, but the lower o1 it needs takes the
source-bias loop's gain under 0 dB at ff_hot, and the unity gain falls toward 300 kHz. None is
kept; the swing at ss_hot stays in the pending list. The output common mode is fixed at AVDD/2, so the remaining
fix is an output stage whose devices compress later at 0.16 V across them without loading o1, for
example a push-pull stage or a pfet split so that o1 drives less gate.

### Margins at the corners and crossings

The design review (RV15) asks for margins beyond the rows: open-loop gain at least 62 dB,
differential phase margin at least 60 deg and gm_ratio between 0.62 and 0.83, at every corner and
crossing. The table reads them, with the other loop figures, from `.ci/run` (corners) and `make
crossings` (crossings), both of commit 1ec978d on the extracted core; each target is in brackets,
the heavy columns are 20 pF loads with a 10 kOhm source, and thd is the worst of input common
modes 0.2, 0.4 and 0.6 V.

| corner | gain dB (62) | pm_dm (60) | gm_ratio (0.62-0.83) | pm_cm (55) | gm_cm dB (10) | pm_dm heavy (45) | pm_cm heavy (45) | pm_source (45) | f3db kHz (20) | ugf kHz (300) | thd dBc (-70) | cm error mV (20) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 65.1 | 66.6 | 0.797 | 76.9 | 7.88 | 56.5 | 69.7 | 86.8 | 39.6 | 363.8 | -80.5 | 1 |
| ss_cold | 65.9 | 70.4 | 0.804 | 74.9 | 7.29 | 61.0 | 70.5 | 121.5 | 30.3 | 389.8 | -76.9 | 2.9 |
| ff_hot | 61.6 | 63.8 | 0.759 | 66.4 | 8.77 | 53.7 | 59.1 | 88.2 | 52.3 | 327.0 | -80.9 | 1.6 |
| ss_hot | 62.3 | 72.2 | 0.629 | 80.1 | 7.15 | 63.2 | 73.6 | 99.8 | 29.2 | 328.5 | -66.0 | 1.5 |
| ff 072 0c | 64.7 | 70.4 | 0.803 | 81.4 | 8.14 | 60.7 | 74.3 | 88.7 | 29.7 | 376.4 | -75.2 | 1.9 |
| ff 072 70c | 61.0 | 72.5 | 0.758 | 79.6 | 8.8 | 63.4 | 73.1 | 102.5 | 28.9 | 313.7 | -69.1 | 2.6 |
| ff 088 0c | 64.9 | 71.9 | 0.803 | 82.5 | 8.41 | 62.3 | 76.4 | 83.3 | 29.1 | 371.1 | -86.1 | 1.5 |
| ff 088 70c | 61.7 | 72.9 | 0.759 | 80.5 | 8.85 | 63.8 | 74.1 | 99.9 | 28.4 | 310.5 | -80.8 | 2.3 |
| ss 072 0c | 65.9 | 61.3 | 0.804 | 62.7 | -50.6 | 51.0 | 55.5 | 119.7 | 57.8 | 403.9 | -77.1 | 2 |
| ss 072 70c | 62.3 | 63.1 | 0.63 | 65.8 | 7.58 | 53.1 | 58.0 | 100.9 | 54.6 | 342.6 | -66.2 | 0.81 |
| ss 088 0c | 66.3 | 60.5 | 0.798 | 70.7 | -59.4 | 49.9 | 63.0 | 93.4 | 56.8 | 403.6 | -88.3 | 0.87 |
| ss 088 70c | 62.6 | 63.3 | 0.629 | 68.7 | 7.87 | 53.4 | 61.4 | 87.3 | 54.6 | 338.7 | -81.9 | 0.61 |
| tt 072 0c | 65.6 | 65.6 | 0.805 | 73.6 | 7.54 | 55.5 | 65.7 | 100.7 | 40.5 | 392.0 | -76.4 | 1.6 |
| tt 072 70c | 62.9 | 68.0 | 0.751 | 74.5 | 7.72 | 58.4 | 67.3 | 91.2 | 39.2 | 329.1 | -69.8 | 1.3 |
| tt 088 0c | 65.7 | 66.8 | 0.803 | 78.0 | 8.21 | 56.7 | 71.1 | 85.8 | 39.5 | 386.9 | -87.3 | 1.1 |
| tt 088 70c | 63.4 | 67.9 | 0.751 | 75.7 | 7.8 | 58.2 | 68.8 | 85.5 | 38.4 | 325.3 | -82.4 | 1.1 |

- gm_ratio holds 0.629 to 0.805 everywhere.
- The differential margin holds 60 deg everywhere, 60.5 deg least at ss, 0.88 V, 0 C with the
  passives low, where Cf is smallest and gives the least lead; with Cf at 0.46 pF it was 56.9 deg
  there ("The input range at 70 C").
- The open-loop gain misses 62 dB at ff_hot (61.6 dB), at ff, 0.72 V, 70 C (61.0 dB) and at ff,
  0.88 V, 70 C (61.7 dB). It is set by the second stage at L=4; L=5 and L=6 reach 62 dB at ff_hot
  but take the unity gain under 300 kHz or the differential margin at ff_hot to 55.7 deg
  ("THD and open-loop gain" and "The o1 wiring and the second stage on the extracted core"
  above), so the gain is the margin given up for the stretch unity gain. It stands in the pending
  list.
- At ss, 0.72 and 0.88 V, 0 C the CMFB loop's phase passes -180 deg at 2.6 to 3.8 kHz, below its
  crossing, where its gain is still 41 to 59 dB; the bench prints that gain as a negative margin.

## The input range at 70 C

### The 1 kHz gain at ss_hot with the input common mode at 0.6 V

The whole-circuit rows read the 1 kHz gain only with the inputs at AVDD/2. With the input common
mode moved to 0.6 V after the trim search, the circuit of commit 077f300 read 1.25 % under 4 at
ss_hot, against the 1 % of function_gain; at AVDD/2 it read 0.55 % and at 0.2 V 0.56 %, and tt,
ss_cold and ff_hot read 0.52 % or less at both ends.

Cause. At 70 C with the pins at 0.6 V the OTA inputs sit near 0.55 V, and the source-bulk
junctions of the bulk-driven inputs and their gate replicas conduct: 34.9 nA a side at ss, 0.72 V,
the reported input current of that commit. Their differential conductance at 1 kHz, about 0.92 uS
against 49 nS at 0.36 V, sits beside Rin || Rf (1.84 MOhm at ss_hot) and raises the noise gain from
about 5 to about 13, so the loop gain at 1 kHz falls by the same factor. The gain error is close to
the noise gain over the OTA's gain at 1 kHz, plus about 0.1 % from Cf. The junction current limits
itself through its own drop across Rin || Rf, so the conductance, not the current, sets the loss.

Bench. `benches/top_circuit.inc` takes incm_after: the search runs with the inputs at AVDD/2, as the
trim procedure says, and after the offset window the input common mode moves to incm_after in 20 us,
before the 1 kHz sine. Our rows function_gain_cm_low and function_gain_cm_high hold the gain
against 4 to 1 % at every corner with the input at 0.2 V and 0.6 V. The bench prints the pins'
common mode over the gain window (top.input_cm), 0.59998 V at tt with incm_after=0.6 (`signoff sim
signoff/launchgain.toml top --corner tt --samples 0 --at incm_after=0.6`), so each run shows where
its gain was read.

Attempts, each on a scratch copy of commit 077f300. The figure is the closed-loop gain at 1 kHz
against 4 from a small-signal run at ss_hot with the pins at 0.6 V, 1.10 % on that commit; the
whole-circuit bench reads about 1.13 times as much, because the full-scale sine compresses there.

| attempt | gain error, ss_hot, 0.6 V | what else moved |
|---|---|---|
| 1: inputs and replicas at half the width (W=200) | 1.00 % | vg 0.093 V under AVDD at ff_hot; closed loop 20.2 kHz at ss_hot with Cf 0.76 pF |
| 2: W=400, the sense pair compares o1 with vg less a fixed shift, three shifts | 1.00, 0.97 and 0.95 % | open-loop gain at ss_hot 62.97, 62.45 and 62.05 dB, as each shift lowers the input VDS |
| 3: inputs at L=6, three runs | moved little; figures not kept | |
| 4: W=100 with the vg-referenced source bias | 0.78 % | the source-bias loop's gain fell under 0 dB at ff_hot |
| 5: W=200 with the vg-referenced source bias, Cf 0.46 pF | 0.80 % (whole circuit 0.91 %) | the source-bias loop gave no figure at ss_cold: its sense pair ran 0.45 against 0.35 uA |
| 6: attempt 5 with the fixed sink at 29 fingers (kept) | whole circuit 0.88 % | |

Fix: attempt 6, with Cf sized again on the crossings:
- The inputs and their replicas are half as wide (W=200, 16 fingers), so the forward-biased source
  junction has half the area, and each input well shrinks from 3100 to 1708 um^2.
- The source-bias loop holds vg 0.07 V above the o1 common mode instead of vs 0.17 V under it. Since
  vs = vg - VGS and a rising input common mode lowers VGS through the body, vs now rises with the
  input and the junctions' forward bias at the top of the range is lower than with a fixed o1 - vs.
  With vg tied to o1, vg also keeps its headroom under AVDD at ff_hot, where the narrower inputs
  need more VGS. The 50 nA shift current flows from vg through 1.4 MOhm into its own sink.
- The fixed sink is 29 fingers, 1.77 uA at tt, where the vs half of the sense pair takes 0.19 of
  its 0.76 uA tail. At ss_cold o1 sits low and the tail keeps only 0.25 uA, as on commit 077f300
  (0.25 uA there too); the pair then runs near balance (0.14 against 0.11 uA) and the loop's DC gain
  is 3 to 6 dB over the three input common modes, with its crossing at 1.6 to 2.8 kHz and 121 to
  138 deg of margin. At 30 fingers the loop lost its unity crossing at ss_cold (attempt 5). These
  currents are operating points of the ol bench's decks of commit 1ec978d and 077f300, read here.
- Cf is 0.55 pF (16.5 um square). With the smaller input wells the closed loop follows the Rf Cf
  pole, and 0.76 pF left 20.2 kHz at ss_hot (attempt 1). Attempt 6 kept 0.46 pF (15 um), but `make
  crossings` of its commit, ad0d03b, read 57.6 and 56.9 deg of differential margin at ss, 0.72 and
  0.88 V, 0 C with the passives low, where the design review asks for 60. On scratch copies with
  the extracted core, 16.5 um gives 61.3 and 60.5 deg there and 23.9 kHz of closed-loop band at
  ss_hot with the pins at 0.6 V; 18 um gives 63.3 and 62.4 deg but 20.2 kHz. The Rf Cf pole is
  then at 36 kHz, 28 kHz with the passives high. The input capacitance fell too (CIN 2.74 against
  5.23 pF a side at tt, model bench), so the loop's high-frequency feedback factor Cf/(Cf + CIN)
  moves from 0.12 to 0.16 (model bench's CF).

Figures of the fixed circuit, from `.ci/run` of commit 1ec978d on a clean clone (extracted core,
the other blocks as schematics), against those of commit 4636599, the last whole run before:

| figure | before | after |
|---|---|---|
| gain error at 0.6 V, worst corner (ss_hot) | 1.25 % (077f300) | 0.911 % |
| gain error at 0.2 V, worst corner (ss_hot) | 0.56 % (077f300) | 0.532 % |
| OTA input current at 70 C, ss, 0.72 V | 34.85 nA | 16.8 nA |
| THD at ss_hot | -63.17 dBc | -65.99 dBc |
| gain against input common mode, ss_hot | 0.0519 dB | 0.0302 dB |
| closed-loop -3 dB frequency, least corner (ss_hot) | 22.24 kHz | 29.23 kHz |
| differential phase margin, least corner (ff_hot) | 61.46 deg | 63.81 deg |
| CMFB gain margin at tt, ss_cold, ff_hot, ss_hot | 7.90, 8.16, 9.16, 6.68 dB | 7.88, 7.29, 8.78, 7.15 dB |
| output swing at ss_hot, model bench's VSWING | 0.190 V | 0.192 V |
| start-up at ss_hot | 303.9 us | 401.3 us |
| input offset before trim, sigma over 40 samples | 1.13 mV | 1.39 mV |
| power at tt | 11.31 uW | 11.27 uW |

The worst CMFB gain margin rises by 0.5 dB, while ss_cold and ff_hot lose 0.9 and 0.4 dB; the loop
is the next step's work (architecture, "Beyond the specification"). Start-up at ss_hot is slower and
holds the 500 us; its cause was not separated by a run. The offset before trim spreads more
because the input devices have half the area; every trimmed-offset row holds.

### The DR10 case after the narrower inputs

The whole run of commit ad0d03b ended the DR10 case at code 63. The case injected 0.378 nA into o1n,
calibrated on the earlier circuit. The same DC sweeps of the injected current in the trim bench's
circuit on the new extracted core (the case's comment gives them) put the first trial's
crossing at 0.088 nA and the step to code 65 at 5.890 nA, so 0.378 nA was 0.049 LSB above the DC
boundary, and the transient search, which starts each bit from balance, cleared the MSB there. The
case now injects 0.677 nA, 0.1 LSB on the keep side as the design review's DR10 asks, and ends at
code 64 (`signoff sim signoff/launchgain.toml top_dr10 --corner tt --samples 0`). The search's own
boundary thus sits between 0.049 and 0.1 LSB above the DC one.

## Run times

On this 8-core machine the whole `signoff run` of `signoff/launchgain.toml` on the merged extraction
(13 benches, four corners, 40 trim samples and the 5-sample rows) took 16 min 46 s with `-j 3`
(commit 0a9a531), while two other runs shared the machine. The longest single runs are the
whole-circuit bench, 6.5 ms of transient with the FSM co-simulated in Icarus, and the trim command
bench, 38 DC points a sample. `make crossings` took 11 min with `-j 3`. On Magic's netlist, with one
device a finger, one sample of the trim search took 6 min 10 s and the stability bench 6 min 23 s
(layout of commit a818673), which is why the rows run on the merged one. `make trim300` took 67 min
with `-j 3` on the schematic (segmented DAC).

With the model, logic and flow benches, the whole `signoff run` of commit 25cc3ea took 714 s for the
rows and 214 s for the three faults with `-j 7`. The model bench takes 3 to 5 min a corner, because
every point of its open-loop DC sweep needs gmin stepping, the logic bench about 1 min and the flow
about 2 min.

The whole run of commit 4636599 with `-j 8` took 548 s for the rows, alone on the machine, and 370
s for the four faults, while `make crossings` of the same commit (`-j 6`) shared it;
`signoff run signoff/launchgain_core.toml` took about 2 min with `-j 2` beside `make trim300`.
`make trim300` of the same commit took 38 min with `-j 6`.

`.ci/run` of commit 1ec978d on a clean clone took 38 min from start to end: 1374 s for the rows
and 849 s for the four faults with `-j 8`, while `make trim300` (`-j 4`), `make crossings` (`-j 3`)
and two short sweeps shared the machine, so it does not show CI's time alone. `make trim300` of
commit 323e1ca took 87 min with `-j 4` on the shared machine.

`.ci/run` of commit ee26459, the same circuit, alone on the machine on a clean clone, took 20 min:
679 s for the rows and 458 s for the four faults with `-j 8`.
