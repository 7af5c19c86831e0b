Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case worked through the plan, the fix we carry, and the test or run
that covers it. The second part holds the cases of a later review of the same plan, each checked
here with the shortest simulation that shows it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The crossed pair's bulks sit at AVDD minus VSG while a bulk-to-AVDD diode has no body bias, so
       r swings from about 1.7 (latch) at ss_cold to 0.32 at ff_hot.
     - blocking
     - Diode, crossed partner and second-stage device of a side share that side's o1 n-well, all
       as fingers of one size, so r (4/5) and the mirror ratio (60) are finger counts.
     - load.gm_ratio at every corner; startup.settle_us at ss_cold
   * - DR2
     - A1 was overstated: with a 70 % bleed and a bulk-tied diode A1 is 5 to 9 and DC gain ends
       near 58 dB.
     - blocking
     - Bleed plus mean DAC share at 85 % of I1, r near 0.8, aim above 60 dB at tt.
     - ol.gain_db at every corner
   * - DR3
     - At ff_hot the load VSG falls to 0.05 to 0.1 V, which is all the VSD the bleed and DAC get.
     - blocking
     - AVDD minus o1 held between 0.15 V and the ss_cold input-headroom bound; tabulated in the
       design notes.
     - load.vsd_bleed_mv and load.vds_input_mv at every corner
   * - DR4
     - The load current is a 15 % difference, so a 20 % change of I1 over common mode swings it
       three times, and the second pole falls towards 250 kHz.
     - serious
     - I1 set by replicas in the input wells, bleed from the same reference, second pole from the
       full pole-splitting expression.
     - stab.pm_dm_deg, worst of 0.2, 0.4 and 0.6 V; cmsweep.gain_dev_db
   * - DR5
     - The MOS model has no p-well to deep n-well junction, so the input capacitance is about 30 %
       low and Cf is mistuned.
     - serious
     - pw2dn on every isolated p-well; Cf sized from the full input capacitance.
     - stab.pm_dm_deg at ff_hot; cmsweep.iin_na
   * - DR6
     - A gate-driven CMFB pair conducts picoamps at ss_cold and is linear over only 70 mV.
     - blocking
     - Bulk-driven differential-difference pairs with gates on AVDD.
     - stab.pm_cm_deg at ss_cold; thd.thd_dbc and thd.cm_excursion_mv at every corner
   * - DR7
     - A fixed source voltage leaks about 6.6 nA at 70 C through the forward-biased input junction.
     - serious
     - The shared source follows the o1 common mode, so the forward bias stays small when hot.
     - cmsweep.iin_na at ff_hot; trim.offset_70c_mv; noise.dr_db at ff_hot
   * - DR8
     - A low test_mode resets the FSM, so a trim_code wired to the fuses is erased at release.
     - blocking
     - The whole-circuit bench models the fuse bank as a register loaded when trim_done rises.
     - top.offset_after_trim_mv at tt over 5 samples
   * - DR9
     - A half-LSB unit that is always on shifts every level, so the search still truncates.
     - blocking
     - The half-LSB unit is steered to o1n only while tie_en is high and dumped to ground
       otherwise.
     - trim.residual_lsb and trim.offset_27c_mv over 40 samples
   * - DR10
     - After a decision the open-loop output sits at a rail, and a close trial crosses zero too late.
     - serious
     - eq shorts o1p to o1n and outp to outn in the first clock of each bit.
     - top_dr10 (tests/cases): a trial 0.1 LSB from its boundary must end at code 64

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - result
     - fix
     - covered by
   * - R2.1
     - With o1 at AVDD the source loop aims the source at AVDD minus the shift, the replica gate
       saturates and the inputs cannot sink the bleeds, so the stage stays off.
     - held: an operating point of the first cut landed in exactly this state
     - Nine tenths of the source current is a fixed sink, larger than the bleeds, the DAC, the
       replica feed and the shift current together, so the state cannot carry its own current.
     - startup.settle_o1high_us, startup.settle_slow_us and startup.recover_us
   * - R2.2
     - Mismatch of the 15 % load current moves the second-stage bias; trim cannot remove it and
       no row runs gain, stability or r with mismatch.
     - held: the closed-loop gain of the whole circuit varies from 3.954 to 3.991 over five samples
     - Rows of our own run ol, stab and load over five fixed-seed samples at tt.
     - dc_gain_mismatch, pm_closed_loop_mismatch, gm_ratio_mismatch
   * - R2.3
     - With test_mode strapped high through power-up nothing resets the FSM, which may wake with
       trim_done high and a random code.
     - held for the logic, which has no power-on reset on the microcontroller's supply
     - test_mode must be low through power-up and the tester must see trim_done low before it
       raises test_mode; the pin table and the trim procedure say so, and the benches follow it.
     - top bench sequence (test_mode rises 100 us after the supplies)

Review of the first cut
-----------------------

The first cut was read as netlists and logs and run again on a clean clone, with the short benches at
six crossings of the ranges. The figures of the second and fourth columns below are from that
review. The results are from ``signoff run signoff/launchgain.toml`` at commit 4db36ed, which
simulates the extracted core, and the crossings from ``make crossings`` at commit 0d9b84b, unless a
row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 24 26 16

   * - id
     - failing case
     - fix
     - result
     - covered by
   * - RV1
     - Open-loop gain without margin: 60.4 dB at tt, 57.3 dB at ff_hot, 55.0 dB at ss, 0.72 V,
       70 C and 59.1 dB in a tt mismatch sample; 1.13 % whole-circuit gain error in one sample.
     - The common-mode loop moved from the stage-2 sinks to the bleeds, loads at L=20, drains on the
       outer strips (design notes, "Open-loop gain, r and THD when hot"). Feedback resistors in units
       of 4.6 times the area.
     - 64.5, 64.3, 60.7 and 62.0 dB at tt, ss_cold, ff_hot and ss_hot; 63.6 to 64.8 dB over five
       samples; 60.2 dB or more at every crossing. Gain error 0.34 to 0.56 % at the corners and
       0.12 to 0.47 % over five samples.
     - dc_gain, dc_gain_mismatch, function_gain, function_gain_mismatch
   * - RV2
     - The stage-2 source junction in the o1 well (87 um² a side) loads o1 when hot: r 0.57, A1
       13.8 dB, THD -57 dBc at ss, 0.72 V, 70 C.
     - Drains on the outer strips, so the forward-biased source junction is 45 um² a side; the o1
       well bias window tabulated at every corner and crossing in the design notes.
     - r 0.634 at ss_hot and 0.636 at the slow and hot crossings, with 2.9 to 3.0 nA of junction
       current. THD -65.1 dBc at ss_hot. The margin on r is 0.034.
     - gm_ratio, dc_gain and thd at ss_hot; the design notes' headroom table
   * - RV3
     - Outputs 20 to 70 mV off vcm at tt and 138 mV at ff_hot.
     - The CMFB now acts on the bleeds, its pairs feed matched diodes, and a row of our own bounds the
       error at every input common mode.
     - 9.6, 19.0, 15.4 and 13.2 mV at the four corners. 21.0 to 27.8 mV at four crossings, which
       stand in the pending list: the error is set by the CMFB loop gain.
     - output_cm_error; ``make crossings``
   * - RV4
     - OTA input current 31 nA at ss, 0.72 V, 70 C, input common mode 0.6 V; the bench printed the
       pin current.
     - cmsweep.iin_na is the OTA's own input current at 70 C; the trim bench takes the 0 and 70 C
       offsets at input common modes 0.2 and 0.6 V too.
     - 19.1 nA at ss_hot, 1.6 nA at tt.
     - cmsweep.iin_na; trim.offset_0c_mv and trim.offset_70c_mv
   * - RV5
     - The search rounded 0.3 LSB off centre.
     - Bits 0 and 1 were 1.54 and 2.47 units because the kit bins a device by its width; they and
       the search unit are strings of the bias finger now, and the top three bits are
       thermometer-coded (design notes).
     - At most 0.63 mV at 27 C over the 40 samples. A point that lands on a false solution of the
       kit's res_xhigh_po is taken again from a power-up transient (design notes).
     - trim.residual_lsb and trim.offset_27c_mv over 40 samples; ``make trim300``
   * - RV6
     - Start-up 565 us at ss_cold.
     - The stage-2 sinks have a fixed bias, so the outputs no longer swing to AVDD and then to
       ground while the CMFB comes up. The vbp diode carries 200 nA, because it alone charges the
       gates of the larger trim DAC.
     - 339, 375, 273 and 300 us. The crossings, run before the vbp diode went to 200 nA, read 479 us
       or less.
     - startup, startup_slow_ramp, startup_o1_high, overload_recovery
   * - RV7
     - DVDD never at the other end of its range from AVDD.
     - Comparator rows at DVDD 1.95 V with AVDD 0.72 V and at DVDD 1.60 V with AVDD 0.88 V; the
       crossings put DVDD opposite AVDD.
     - No wrong decision, 4.45 us or less.
     - comparator_decisions_dvdd_high, comparator_decisions_dvdd_low and their time rows
   * - RV8
     - DC steps settling 124 mV off, printed as offsets; three samples in 300 above 1 mV at 27 C.
     - The trim bench prints an offset only from an operating point inside its window, takes a
       point outside it again from a power-up transient, and exits naming the point if that fails
       too; ``make trim300`` runs 300 samples outside CI, its yield in the design notes.
     - 300 of 300 samples within every trimmed-offset limit on the extracted core, worst 0.78 mV at
       27 C (design notes, "Trim yield over 300 samples").
     - trim over 40 samples; ``make trim300``
   * - RV9
     - THD taken at an input common mode of 0.4 V only.
     - thd.thd_dbc is the worst of 0.2, 0.4 and 0.6 V.
     - -79.9, -74.7, -81.2 and -65.1 dBc; -66.1 dBc or better at every crossing.
     - thd, thd_stretch

Review of the changed common-mode loop
--------------------------------------

Moving the CMFB from the stage-2 sinks to the bleeds changes the architecture, so the changed plan was
reviewed like the first one. The reviewer had only the specification and the changed plan, worked the
cases with the kit's models on single devices and by hand (no netlist of the OTA), and had to assume
what the plan leaves open (device flavour, stage-2 length, junction areas). Each finding was then
checked on the circuit. Results are from the run named in the previous section, and from the
crossings in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - case
     - failing case
     - severity
     - result on the circuit
     - covered by
   * - R3.1
     - With pfet_01v8 in the o1 wells the stage-2 device needs 0.72 V of VSG for 2 uA, and with the
       sinks fixed the loop would end with the outputs at ground.
     - blocking
     - Not held: every device in the o1 and bleed wells is pfet_01v8_lvt. The stage-2 device carries
       the sink current at AVDD - o1 of 195 to 417 mV over the corners and crossings.
     - load.vsd_bleed_mv; the design notes' headroom table
   * - R3.2
     - o1 follows AVDD minus the stage-2 VSG, so at ff_hot with a 0.24 V input the input gate would
       need 0.88 V, above AVDD.
     - blocking
     - Not held at the specification's corners: at ff_hot and at the fast and hot crossings the
       gain over input common modes 0.2 to 0.6 V moves by 0.003 to 0.005 dB and every operating
       point is inside its window. The fs corner, where the reviewer found no working common mode,
       is not a corner of the specification and was not run.
     - cmsweep.gain_dev_db; the stability bench's operating points at 0.2 V
   * - R3.3
     - At ss_hot a 0.56 V input forward-biases its p-well by 0.375 V, about 50 nA a side, tripling
       the noise gain.
     - blocking
     - Held in part: the OTA input current at 70 C is 19.1 nA at ss_hot. The dynamic range there is
       59.8 dB against 56, and the 70 C offset over 40 samples is taken at 0.6 V.
     - cmsweep.iin_na; noise.dr_db; trim.offset_70c_mv
   * - R3.4
     - The CMFB loop crosses over above the differential loop, and a pole at vcmfb puts its margin
       between 45 and 54 deg.
     - to check
     - 59.2, 63.5, 58.1 and 59.8 deg on the extracted core; 57.1 deg or more at every crossing.
     - pm_cmfb
   * - R3.5
     - The CMFB and the source-bias loop both act on the o1 common mode.
     - to check
     - Both loops are closed in every bench. The source-bias step shows no overshoot at any corner,
       so the stab bench prints its floor of 76.3 deg, an estimate and not a measured margin. The
       start-up and overload cases settle at every corner and crossing.
     - pm_source_loop; startup rows
   * - R3.6
     - With o1 at AVDD and the source pulled up, I1 falls below the DAC mean and the state could hold.
     - to check
     - Not held: the start-up bench pulls both o1 nodes to AVDD and releases them, and the circuit
       recovers in 53 to 115 us at the corners and 70 to 103 us at the crossings. The bleeds, which
       the CMFB turns off while the outputs are low, no longer hold o1 up in that state.
     - startup_o1_high
   * - R3.7
     - The 92:64 bleed ratio leaves the outputs 33 to 48 mV below vcm; 84:64 would centre tt.
     - to check
     - Held in part: 9.6 to 19.0 mV at the corners, up to 27.8 mV at the crossings (pending). 84
       fingers moved every crossing about 40 mV the wrong way, and the spread is a loop-gain effect
       (design notes, "Crossings of the ranges").
     - output_cm_error; ``make crossings``
   * - R3.8
     - A1 is set by the stage-2 ratio and falls to 9.9 at ss_hot.
     - to check
     - The open-loop gain is 60.6 dB or more at every corner and 60.2 dB or more at every crossing.
     - dc_gain
   * - R3.9
     - Junction currents in the o1 wells bring r to 0.655 at ss_hot.
     - to check
     - Held: r is 0.634 at ss_hot, 0.034 above the limit (design notes, the o1 well bias window).
     - gm_ratio
   * - R3.10
     - Bleed headroom and well; bleed mismatch adds about 1.2 mV sigma at the input; the plan text
       still names a 60:1 mirror and a 3.9 uS gmb1.
     - note
     - Bleed VSD 195 mV or more. The trim range is 48.1 mV or more. The UGF stretch row is missed
       (120 to 137 kHz against 300), which the reviewer's 2.97 uS gmb1 predicts.
     - headroom_bleed; trim_range; ugf

Review of the drawn core, the model and the logic
-------------------------------------------------

The design review's table "Review of the drawn core, the model and the logic" holds the findings
RV10 to RV16, measured on commit b3e8aff. The results below are from ``signoff run
signoff/launchgain.toml`` of commit 1ec978d on the extracted core and from ``make crossings`` of
the same commit, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 26 24 16

   * - id
     - failing case
     - fix
     - result
     - covered by
   * - RV10
     - The CMFB loop was broken at the sense diode with an ideal source that took the bleed gates
       off the diode; by double injection the margin was 46.9 to 54.3 deg at the corners, 45.6 deg
       at a crossing and 40.7 deg with 20 pF loads.
     - The stability bench breaks each loop with a 0 V source and injects a voltage and then a
       current there, combined as T = (Tv Ti - 1)/(Tv + Ti + 2). The CMFB is an amplifier with
       a proportional path (sense diode behind the lead resistor XRg, 0.8 MOhm) and an integrator;
       64 CMFB bleed fingers and 262 fixed-bleed fingers set its loop gain (design notes, "The
       CMFB margin at ss_hot with the 5 uA second stage").
     - Held before the fix. On the circuit the CMFB loop reads 76.9, 74.9, 66.4 and 80.1 deg at tt,
       ss_cold, ff_hot and ss_hot, 62.7 deg or more at every crossing, and 59.1 to 73.6 deg at the
       corners with 20 pF and 10 kOhm (55.5 deg or more at the crossings). Its gain margin is short
       of our 10 dB (RV18).
     - pm_cmfb, pm_cmfb_margin, pm_cmfb_heavy, gm_cmfb_margin (pending)
   * - RV11
     - The source-bias figure was the floor of a step-response estimate, 76.35 deg everywhere.
     - Double injection at a break between vs and the vs-side drains of the sense pair
       (vs_return); no figure where ``|T|`` does not fall through 0 dB exactly once.
     - Held before the fix. The loop reads 86.8, 121.5, 88.2 and 99.8 deg at the corners and 83.3 to
       119.7 deg at the crossings, each from one falling crossing (near 10 kHz at tt).
     - pm_source_loop
   * - RV12
     - The output common mode was 26.2 mV off vcm at ss, 0.72 V, 0 C and 22.2 mV at ff, 0.72 V,
       70 C, against our 20 mV.
     - The CMFB amplifier's integrator removes the remaining error at DC.
     - Held before the fix. 1.0 to 2.9 mV at the corners and 0.61 to 2.6 mV at all twelve
       crossings.
     - output_cm_error; ``make crossings``
   * - RV13
     - The closed loop's -3 dB frequency was 19.0 and 18.1 kHz at ss_cold and ss_hot, under the
       20 kHz band.
     - The OTA was resized for a 300 kHz unity gain (twice the input and stage-2 current, Cc 1.1
       pF), which left room for a smaller Cf (design notes, "OTA sizing for a 300 kHz unity gain
       and the 20 kHz band"); with the half-width inputs (C1) Cf is 0.55 pF. The ol bench prints
       the transistors' closed-loop -3 dB frequency, so the crossings carry it.
     - Held before the fix. The transistors' closed loop reaches 39.6, 30.3, 52.3 and 29.2 kHz at
       the corners, 28.4 kHz or more at every crossing and 23.9 kHz or more with the pins at 0.2
       and 0.6 V; the model's is within 1.5 % of it. The dynamic range is 61.4 dB or more at the
       corners, 61.1 dB or more at the crossings and 59.7 dB at ss_hot with the pins at 0.6 V.
     - closed_loop_bandwidth, model_bandwidth (one row at all four corners), dynamic_range
   * - RV14
     - Both stretch rows missed: unity gain 120 to 137 kHz, THD -65.1 dBc at ss_hot; the model's
       swing at ss_hot was 0.19 V a side.
     - The resized OTA (RV13), 11.3 uW at tt.
     - Held in part. The unity gain is 363.8, 389.8, 327.0 and 328.5 kHz (310.5 kHz or more at the
       crossings) with 11.27 uW at tt. THD is -65.99 dBc at ss_hot and the model's swing there is
       0.192 V a side, so the THD stretch row and the full swing at ss_hot stand in the pending
       list.
     - ugf, thd_stretch (pending)
   * - RV15
     - Thin margins: dc_gain 60.13 dB at a crossing, gm_ratio 0.634 at ss_hot, pm_closed_loop 57.6
       deg at a crossing.
     - Read at every corner and crossing against the review's targets (62 dB, 60 deg, 0.62 to
       0.83) and tabled in the design notes ("Margins at the corners and crossings").
     - Held in part. gm_ratio is 0.629 to 0.805 and the differential margin 60.5 deg or more
       everywhere. The open-loop gain misses 62 dB at ff_hot (61.6 dB) and the two ff, 70 C
       crossings (61.0 dB least); it stands in the pending list with the reason.
     - the rows at every corner and crossing
   * - RV16
     - Comments contradicted the circuit, and the OTA input current at 70 C and the offset before
       trim were in no table.
     - The stage-2 comment gives W/L 75, 300 times the load diode's 0.25; the load diode's comment
       gives 13 nA; Cf's comment gives its pole and no input capacitance. Both reported figures
       are printed by ``scripts/datasheet_plots.py --reported`` from the whole run.
     - Held before the fix. The OTA input current at 70 C is 1.6 nA at tt, 16.8 nA at ss, 0.72 V and
       0.06 nA at ff, 0.88 V; the offset before trim over the 40 samples has a sigma of 1.39 mV and
       a largest magnitude of 2.62 mV.
     - the README and datasheet tables

Review of the CMFB amplifier and the faster OTA
-----------------------------------------------

The CMFB amplifier and the resized OTA change the architecture, so the changed plan went to one
reviewer who had only the specification and the changed plan, and who worked concrete cases by
hand and with the kit's models on single devices. Each finding was then run on the circuit; the
results are from the runs named in the previous section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 36 18

   * - case
     - failing case
     - severity
     - fix and result on the circuit
     - covered by
   * - RV17
     - At ss, 0.72 V, 0 C o1 sits lowest, and the source-bias sense pair, with its gates on o1,
       may have too little headroom to carry its tail.
     - serious
     - Not held. The sense pair is W/L 64 at 0.4 uA a half, sized for its lowest VGS with o1 at 0.30
       V at ss, 0.72 V, 0 C. There the source-bias loop reads 119.7 deg from one falling crossing
       and the input devices keep 194.7 mV of VDS against 94 mV.
     - pm_source_loop and headroom_input at the crossings
   * - RV18
     - The lead resistor XRg makes the sense path resonant, and the CMFB loop's gain margin is
       about 5 dB.
     - serious
     - Held. The CMFB gain margin was 5.3 to 6.4 dB; with 64 CMFB bleed fingers and XRg 0.8 MOhm it
       is 7.9, 7.3, 8.8 and 7.1 dB at the corners and 7.5 to 8.9 dB at ten crossings. At ss, 0.72
       and 0.88 V, 0 C the phase passes -180 deg at 2.6 to 3.8 kHz, below the crossing, where the
       gain is still 41 to 59 dB (the bench prints -50.6 and -59.4 dB). Six attempts (design notes)
       did not reach 10 dB with 55 deg of phase margin held.
     - gm_cmfb_margin (pending)
   * - RV19
     - At 70 C with the input at 0.6 V the input source-bulk junctions leak about 30 nA, a cause
       of the THD at ss_hot.
     - moderate
     - Held. With the half-width inputs and the source bias referenced to vg (C1) the OTA input
       current at 70 C is 16.8 nA at ss, 0.72 V, against 1.6 nA at tt, and THD is -65.99 dBc at
       ss_hot. The output stage compresses at ss_hot (RV14), so the leakage is one cause of two.
     - cmsweep.iin_na; thd_stretch (pending)
   * - RV20
     - With the passives high the Rf Cf pole sits near 21 kHz, so the band at the slow corners has
       little in hand.
     - moderate
     - Held. With the passives high the closed loop reaches 30.3 kHz at ss_cold and 29.2 kHz at
       ss_hot, 28.4 kHz or more at the crossings, and 23.9 kHz at ss_hot with the pins at 0.6 V,
       where the input junctions conduct.
     - closed_loop_bandwidth, model_bandwidth
   * - RV21
     - Cf sized for gain 4 does not suit the gain settings: gain 2 needs Rf 4 MOhm with 1.52 pF
       and gain 16 Rf 8 MOhm with 0.38 pF, or the margin or the band is lost.
     - note
     - Held in the plan. Cf switches with the gain setting and Cc stays 1.1 pF. Scratch runs on the
       earlier input pair (Cf 1.52, 0.76 and 0.38 pF at gains 2, 4 and 16) held 55.3 deg at gain 2
       at ff_hot and 22.9 kHz or more at gain 16. With the half-width inputs (C1) Cf at gain 4 is
       0.55 pF, so the other settings' Cf is sized again with the modes, as are the gain-2 margins
       with 20 pF and of the CMFB loop.
     - design notes, "Gain settings"

Cases found on the built circuit
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 36 18

   * - case
     - failing case
     - severity
     - fix and result on the circuit
     - covered by
   * - C1
     - ss_hot, pins at 0.6 V: the input junctions' conductance raised the noise gain to about 13;
       gain 1.25 % under 4.
     - serious
     - Half-width inputs, vg-referenced source bias, Cf 0.55 pF: 0.91 % (design notes, "The input
       range at 70 C").
     - function_gain_cm_low, function_gain_cm_high
