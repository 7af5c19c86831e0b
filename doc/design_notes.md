# Design notes

These notes keep each design failure met while building the first cut, with its cause and fix, and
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

### Mirror ratios were off by a third

The second-stage device came out at 41 times the load diode instead of 60, because the kit bins its
models by finger width and a w=1 diode and a w=120 device fall in different bins. Every ratioed
pair is now drawn as fingers of one width with `nf` (load diode 5, cross 4, second stage 300; bias
fingers of w=2 l=16 for all vbp mirrors; w=4 l=4 for all vbn mirrors), which matched 60 repeated
instances to the last digit.

### The input stage rested with o1 at AVDD

An early operating point found o1 at AVDD minus 50 mV, vg pinned 30 mV under AVDD and the second
stage off: the second stable state of the source-bias loop. The replica feed could not lift vg
further, so the inputs carried less than the bleeds and the DAC. The fix is a fixed sink on the
shared source that is larger than everything that can reach the source with the inputs off
(bleeds, DAC, replica feed and shift current, 0.88 uA), and smaller than that plus the load current
(1.0 uA), so that the sense pair still closes the loop. The window is only the load current wide,
so the start-up cases run at every corner.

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
0.2 V).

### Trim step and span

The first DAC unit (one bias finger, 1.56 nA) gave 1.8 mV steps at the amplifier input and eleven of
forty samples above 1 mV after trim. Half a finger gave 0.85 mV steps but a span of 37 mV at ss_cold
against 40. The unit is now one finger in series with two in parallel (2/3 of a finger), and the
half-LSB unit three fingers in series.

### The DR10 case did not reach the search

The first version of the case put its offset on the amplifier's input pins, which the search never
sees because the feedback switches are open and the OTA inputs tied to vcm. The case now injects a
current into o1n, calibrated from DC operating points of the same circuit so that the first trial
sits 0.1 LSB on the keep side of its boundary.

### Bench traps

- `eq` is an operator in ngspice expressions, so `v(eq)` cannot be written out; benches probe other
  nets.
- A vector made with `let` belongs to the plot of the last analysis and is gone after the next `op`;
  the trim search keeps what must outlive an analysis in `set` variables.
- `meas` cannot read a vector made with `let`; the whole-circuit bench forms its quadrature products
  in bench-side B sources.
- Control lines take no `.param` values, so times in the whole-circuit bench's measurements are
  typed beside the parameters they follow.

### Open-loop gain short at ff_hot

Three attempts are recorded for the 60 dB row. The first cut gave 46 dB at tt (A1 3.4). Moving the
shift to 0.17 V, the inputs to L=2 and the sinks to standard VT at L=8 gave 58.3, 59.1 and 54.9 dB
at tt, ss_cold and ff_hot. Inputs at L=4 give 60.4, 60.8 and 57.3 dB. At ff_hot the load current and
the input gds both rise, so A1 drops. The row stays open. The next step is to raise r towards 0.83
or to lower the load share of I1, both of which narrow the start-up window below.

### Start-up at ss_cold

With AVDD first, the second stage comes up before the CMFB sinks, the outputs go to AVDD within
40 us, the CMFB then pulls them to ground, and the inputs follow through Rf. The input stage starves
(o1 rises to 60 mV under AVDD) for about 150 us before the fixed sink pulls it back, so the outputs
settle after 565 us at ss_cold against 500 us. The four times larger CMFB current and the longer
inputs each added about 50 us. The row stays open.

### The search rounds about 0.3 LSB off centre

Over 40 samples the residual after the DC-step search runs from -0.28 to +0.89 LSB instead of
+-0.5 LSB, and the worst trimmed offset at 27 C is 0.91 mV of the 1 mV allowed. The open-loop
operating point that the search reads crosses zero about 0.3 LSB away from the closed-loop offset
zero of the same circuit (DC operating points of both at tt, no mismatch). We have not yet found
the asymmetry; the half-LSB unit and the DAC split at code 64 are the first suspects.

## Layout

lg_core is drawn in one cell by `layout/lg_core.py`, a klayout.db script that `make` runs. It reads
every W, L, nf, resistor length and MIM size from `lg_input`, `lg_stage2` and `lg_cmfb` when it
runs, and places devices by instance name in the band table at its top, so a size change needs no
edit and a new device needs one entry. The schematic that LVS and the benches read,
`analog/lg_core.spice`, is typed out from the same leaves by `scripts/gen_core.py`. The CMFB output
(`vcmfb_cmfb`) and the stage-2 sink gates (`vcmfb_stage`) are separate ports, which `lg_ota` joins,
so that the stability bench can break the CMFB loop between them.

The cell is 523 x 317 um. `make picture` renders it, without met2, to `doc/lg_core_layout.png`:

![lg_core layout](lg_core_layout.png)

From the bottom up it holds these bands:

| band | contents |
|---|---|
| capacitors | Ccp, Cvs and Ccn (cap_mim_m3_1), plates brought up in met3 and met4 |
| resistors | Rsh1 and Rsh2 as sixteen segments of 28.8 um in series, Rzp and Rzn as two segments each, in one p-tap ring |
| sinks | m7p, mcd and m7n interdigitated |
| small nfets | msf, the vbn mirrors (mst, mta, mtb), the sense pair, the two equalisers |
| input | one deep n-well on AVDD, four isolated p-wells in ABBA order (mip and mrp, min and mrn, min and mrn, mip and mrp), joined in metal |
| CMFB pairs | one deep n-well, eight isolated p-wells in the order mc1 mc2 mc3 mc4 mc4 mc3 mc2 mc1 |
| sense mirror | mx and mxo in their own n-well on nx |
| o1p and o1n wells | each with its diode, the crossed device of the other side and its stage-2 device, interdigitated, six rows in one n-tap ring |
| bias | the bleeds interdigitated in two stacks, mpr and mpsh in a third, one n-well on AVDD |

Every row has a dummy at each end, and every row or stack has its own tap ring. A row carries its
nets either on met2 buses above it or, in a stack, on met2 lines over its own diffusion, which keeps
the o1 wells small. Each net that leaves its band runs on a met3 trunk along the left edge, where
every port is labelled.

The figures below are from `signoff run signoff/launchgain_core.toml --only drc,lvs,pex` and
`signoff sim signoff/launchgain_core.toml core`, on the layout of commit a818673.

| check | result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no violation |
| LVS, Magic and netgen | 40 devices and 14 ports match |
| extraction, capacitance only | 15.3 pF of wiring, 5.0 pF of it between AVDD and ground |

The extraction puts 0.84 pF between each o1 node and ground (mostly its n-well), 0.25 pF between o1p
and o1n and 0.25 pF between each o1 node and its output, where the schematic had assumed 40 fF to
ground. The phase margin of the differential loop (`core.pm_dm_deg`, at least 55 deg) drops by
about 3 deg:

| corner | schematic (deg) | extracted (deg) |
|---|---|---|
| tt | 68.9 | 65.8 |
| ss_cold | 71.8 | 68.5 |
| ff_hot | 66.1 | 63.5 |
| ss_hot | 74.6 | 71.6 |

The extracted core has 1,417 transistors, one for each finger and dummy, against 40 in the
schematic, so a bench runs about twelve times longer on it (the core bench: 6 min for four corners
against 36 s).

### Layout failures and fixes

- o1p and o1n were shorted. The first floor plan put the two o1 wells side by side, and the n-well
  of one side, drawn as the box around its rows, reached rows of the other. The wells are now
  stacked one above the other.
- A MIM top plate was open: its via2 lay past the end of its met2 bus. The via now sits on the bus.
- LVS found 116 poly contacts open, the dummies' gates, because the NPC strip stopped short of the
  row ends. It now spans every gate head.
- The o1 wells held 3.1 pF each to the substrate when every row had its own ring and buses
  (26,000 um^2 a well). Rows are now stacked in one ring and carry their nets on met2 lines over the
  diffusion (6,600 um^2, 0.84 pF).
- o1p and o1n coupled by 0.70 pF through adjacent met2 lines in the bias rows. The source line now
  lies between the drains of a matched pair, and the lines spread over the row (0.25 pF).
- DRC in the stacks: via2 on 0.26 um lines lacked enclosure (lines are now 0.28 um), the lvtn of
  adjacent rows was too close (one lvtn now covers a stack), and in a stack of twelve rows the middle
  rows were more than 15 um from an n-tap (LU.3; a stack now holds at most 24 um of rows).
- The extracted core showed 24 mV of input offset at ss_hot and 0.14 V of output common-mode error at
  ss_cold, which the schematic did not. Magic gives a device whose source and drain share a node the
  whole junction area of that node. The dummies sat on the rows' end regions, so one dummy in a vinn
  well carried 417 um^2 of vs junction, and an equaliser dummy put 433 um^2 of each o1 junction on the
  substrate. Each dummy now stands on its own diffusion with every terminal on its bulk, where such
  an area does nothing.
- signoff renames the inner nets of an extracted cell (`xcore.xinput.vs` to `xcore.xinput_vs`) only
  below an instance at the top of a deck, not below `xota.xcore`. The load and stability benches now
  place the core at the top, and the trim search picks the name that its netlist holds. The
  extraction renumbers devices, so the load bench prints `gm_ratio`, which needs the devices' gds
  through `@m`, in schematic runs only, and says so in extracted runs.

## Headroom (DR3)

AVDD minus o1 is the VSD of the bleed and DAC sources, and o1 minus the shared source is the VDS of
the inputs. It must stay above 0.15 V and 4 UT respectively.

Both are taken at an input common mode of 0.55 V, the worst case for the inputs, from the load
bench of the signoff run named in the README (schematic).

| corner | AVDD - o1 (mV) | o1 - source (mV) | lower bound (mV) |
|---|---|---|---|
| tt, 0.80 V, 27 C | 326 | 165 | 150 and 103 |
| ss_cold, 0.72 V, 0 C | 419 | 123 | 150 and 94 |
| ff_hot, 0.88 V, 70 C | 198 | 150 | 150 and 118 |

The crossings of the corners (slow and cold, fast and hot at low supply, passives against
transistors) have not been run yet, and stand in the pending list.

## Run times

On this 8-core machine the whole `signoff run` (13 benches, three corners, 40 trim samples and
5-sample rows) took 2 min 52 s with `-j 8`. The longest single bench run is the whole-circuit bench,
about 30 s a corner or sample: 6.5 ms of transient with the FSM co-simulated in Icarus. The trim
command bench takes about 15 s a sample.

With the drawn core every bench of `signoff/launchgain.toml` simulates its extraction, 1,417
transistors where the schematic has 40. At tt one sample of the trim search took 6 min 10 s, and the
stability bench 6 min 23 s. The whole run has not been timed on the extraction yet.
