Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
specification and the plan. Each worked concrete cases by hand from the PDK
model files, and nothing was simulated. A later change to the plan (input
movement during hold, body switching of every sampling gate, and the arm
latch in the phase logic) was reviewed again in the same way before the
sample-and-hold was designed. The table keeps each fault that was shown, the
fix taken into the plan, and the run that covers it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A CMFB with one pair on each output is fully steered by a 1 V hold
       (outp - vcm = +0.5 V), so its common-mode gain vanishes and mirror
       imbalance walks the output common mode down until the tail has no
       headroom.
     - serious
     - The outputs are averaged by two res_high_po resistors bridged by MIM
       capacitors, and the midpoint is compared with vcm in one pair.
     - pm_cm at 0 and +/-1 V (hold_loop), cm_drift over a 5 us hold
       (long_hold)
   * - 2
     - The reference design's CMFB output is a high-impedance node whose pole
       (about 1.1 MHz) lies below the common-mode crossover, giving about
       3 deg of margin. Moved to the final outputs, it closes a positive loop.
     - serious
     - The CMFB output is the diode-connected load on the sense side,
       mirrored into the first-stage PMOS sources. Gain is near 1 and the
       pole is near 90 MHz. The loop sign is stated in the datasheet.
     - pm_cm at every corner
   * - 3
     - Bodies tied to a terminal forward-bias when an open switch blocks more
       than about 0.5 V. The equaliser then clamps a 1 V hold near 0.8 V, and
       a 4 um hold gate leaks 6.6 uA at 85 C in track.
     - serious
     - Hold gates switch their bodies to the rails while open. The equaliser
       keeps its bodies at the rails.
     - function at ss_hot and ff_hot with +/-1 V samples (track_hold)
   * - 4
     - With the differential path open in track, the first stage amplifies a
       2 to 3 mV offset into 0.4 to 0.6 V across its outputs, and Cc enters
       hold charged. About one part in ten misses 200 ns at ss_cold.
     - serious
     - The first-stage outputs are shorted to each other in track (port trk),
       together with the output equaliser.
     - settle_mismatch at ss_cold on five seeds (track_hold)
   * - 5
     - Power-down that leaves the second-stage PMOS gates near their
       operating point lets each PMOS drive about 460 uA at ff_hot into its
       output, which ends on the hold-gate junctions.
     - serious
     - In power-down the first-stage outputs and the CMFB output are pulled to
       vdd and the outputs are clamped to vcm. Recovery of Cc is budgeted at
       150 ns.
     - i_powerdown, 10 us into sleep with a full-scale input (power)
   * - 6
     - A hold edge before the bias and OTA have recovered loses the sampled
       charge: with clk falling 20 ns after en at 1.98 V and 85 C the top
       plate runs to 1.76 V and its junction drains about 0.3 pC.
     - serious
     - A ready flag timed by the bias current charging a capacitor. Falling
       clk edges before ready are ignored, and the first valid hold edge is
       stated in the datasheet.
     - wake with en during clk high, during clk low, and a clk fall 20 ns
       after en
   * - 7
     - 25 ns of slewing with tau = 15 ns needs gm/Id near 6, which leaves no
       tail headroom at ss_cold. With a constant-gm bias gm/Id is near 15
       there, and settling takes 164 to 199 ns.
     - serious
     - Slewing is budgeted at 50 ns at ss_cold and Cc is sized for tau of at
       most 12.5 ns there.
     - settle at ss_cold, settle_slow
   * - 8
     - Headroom was checked at vcmi, but in hold the OTA input common mode is
       vcmi + vcm - vdd/2 (0.09 V higher at 1.62 V). At 85 C, 1.62 V and low
       resistors the overdrives grow by 1.32.
     - minor
     - The stack is sized over the hold-phase range, ota_ac is biased at the
       hold-phase common mode, and the crossings are run before the corners
       close.
     - ota_ac, crossing runs (make crossings)
   * - 9
     - Wiring each top plate to the same-named OTA input closes positive
       feedback in hold.
     - minor
     - xp drives the OTA's inverting input and xn its non-inverting input.
     - function rows (track_hold), hold_loop phase check

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The input may move in hold. After a +1 V hold at 1.62 V, inp falls
       from 1.31 to 0.31 V, and an input-gate PMOS well tied to inp is
       forward-biased by 1.09 V against the bottom plate at 1.4 V.
     - serious
     - The input gates switch their bodies to the rails while open, the
       0.3 V restriction is removed, and track_hold reverses the full-scale
       input during every hold.
     - function and function_tt (track_hold), droop over 5 us (long_hold)
   * - 11
     - At a full-scale hold edge the top plates follow the bottom-plate jump
       by the capacitive divider, about 0.5 V, for several ns. A top-plate
       NMOS well tied to vcmi conducts (about 0.25 uA, 1 fC, 1 mV).
     - minor
     - The top-plate gates' bodies go to the rails with the early phase, as
       these gates open.
     - function at ss_hot and ff_hot (track_hold)
   * - 12
     - ready rising while clk is low: the phase table (track while clk high
       or ready low) opens the sampling switches on the ready edge and holds
       a sample that nobody requested.
     - serious
     - Track lasts until clk falls after being high while ready was high.
       An SR latch (arm) holds that condition and is cleared by ready low.
     - wake_spurious (wake, clk low while ready rises, and a clk fall before
       ready)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A body tied to the input as the input gate closes forward-biases
       against a bottom plate still at the held output. After a -1 V sample
       and a reversal at 1.98 V and 85 C, 1.09 V is available for about
       1 ns, and the junction clamps near 0.7 V.
     - serious
     - Bodies go to their terminals only from a delayed copy of the phase,
       at least 10 ns after the gate closes, and return to the rails as it
       opens.
     - function at ff_hot and ss_hot with reversals (track_hold), phases
       bench
   * - 14
     - At the track edge the bottom plate jumps by up to 1.09 V. If the
       top-plate gates close with the input gates, xn sits 0.85 V below a
       well already at vcmi.
     - minor
     - The top-plate gates close before the input gates, with their bodies
       still at the rails, at the track edge as well as the sample edge.
     - phases bench
   * - 15
     - A body-to-rail device drawn inside the switched well forward-biases
       its own source (1.49 V for an NMOS to vss in a p-well at the input).
     - minor
     - Body-to-rail devices sit in rail-tied wells of their own, and
       body-to-terminal devices in the switched well.
     - sample_hold netlist, phases bench

Review of the plan for the corners and the drawn core
-----------------------------------------------------

The plan for the cascode bias, the fifth corner, the common-mode loop
measurement, the layout and the model was reviewed by one reviewer who saw
only the specification and the plan, reading the netlists for numbers.
Nothing was simulated. The numbering continues from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Breaking the common-mode loop at the top plates measures the wrong
       loop. The CMFB loop never passes through that break, which sees only
       the sampling capacitors and the tail's output conductance (T near
       0.005, no crossover), and vcmfb is no port of the extracted cell.
     - serious
     - The common-mode loop gain was first taken at the CMFB pair's error,
       from the averager midpoint with an AC source on vcm. That reading
       hid a second loop through the sampling capacitors and was replaced
       by a break between two ota ports (entries 23 and 24).
     - pm_cm at every corner on the extracted ota (hold_loop)
   * - 17
     - A replica in the bias cell can't see the OTA input level. At ff_hot
       in hold the input common mode is 0.88 V, and the tail keeps 4 mV
       whatever vbnc is.
     - serious
     - vbnc is made inside the ota from a replica that senses its inputs,
       and the tail is mended by the choice of vcmi (vdd/2 + 0.13 V, which
       holds the hold-phase level at 1.03 V at every supply).
     - stack_margin at every corner (ota_op)
   * - 18
     - A replica leg with a mirrored tail below and a PMOS source above has
       two current sources in series, and a 1% mismatch moves vbnc by about
       0.1 V.
     - serious
     - The replica inputs form a source follower that pins the replica tail
       node. vbnc is stacked on it through a res_high_po level shift and a
       diode at cascode density, fed by one PMOS whose current the follower
       absorbs.
     - stack_margin (ota_op), bias_start, make crossings
   * - 19
     - One unity-gain frequency and margin per corner can't predict 0.1%
       settling within 15%, because the loop changes with the held value and
       the hold delay alone is 13% of the settling time at ff_hot.
     - serious
     - The model takes T(s) at the hold point of the final value, the hold
       delay from the phase generator's bench and the gate resistance from
       the hold_loop operating point.
       The whole measured T(s) is inverted, which also follows the slow
       tail of the Rz-Cc doublet.
     - model_agreement (model bench, every corner, extracted ota), at
       most 4.5% (ss_hot) in the make test run of commit b8a2b68
   * - 20
     - The CMFB bridge capacitors had their top plate on the outputs, while
       the layout puts it on mid and LVS compares MIM plates.
     - minor
     - The bridges are turned round in cells/cmfb.spice.
     - lvs of signoff/ota.toml
   * - 21
     - An extracted netlist has no device probes, so the stack margin and
       the pole and zero figures of ota_ac would fail once the ota is drawn.
     - minor
     - These figures come from ota_op, which builds the OTA from its
       sub-blocks on the schematic. ota_ac reads node voltages only.
     - stack_margin (ota_op), dc_gain and gain_swing on the extracted ota
       (ota_ac)

Review of the signed-off driver
-------------------------------

The signed-off driver was read by three reviewers who had no part in it, one
for the circuit, one for the layout and one for the model, tests and
documents. They read the netlists, the drawn cell and the CI records, and ran
single benches at single corners in scratch copies. The findings below are
those on the built driver. The findings on the plan for the programmable gain
and the chopper are taken up when those modes are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The first-stage short (1/0.15 and 2/0.15, regular threshold) barely
       conducts at ss_cold, where o1 sits near 0.80 V on 1.62 V. After a
       +1 V hold, 100 ns of track left 476 mV between the outputs, and the
       -1 V hold that followed settled in 121 ns.
     - serious
     - The short is LVT, 10/0.15 and 20/0.35, with a wider trk inverter,
       and the output equaliser is doubled to 4/0.15 and 8/0.35.
     - track_reset row (track_hold, every corner), settle and settle_slow
   * - 23
     - In hold the output common mode reaches the OTA inputs through the
       sampling capacitors, and a falling common mode squeezes the tail.
       This positive loop makes the common-mode return ratio real and
       negative at low frequency (-34 to -55), so the loop is stable only
       conditionally, with 30 to 35 dB of gain margin that nothing
       reported. Dividing the error reading by K forced T to infinity
       below 100 kHz and hid it.
     - serious
     - The CMFB output and the source gates are two ota ports (cmfb_out,
       cmfb_in), joined in the top cell. hold_loop breaks the loop there
       with voltage and current injection and reads the phase margin with
       the low-frequency sign taken into account, and the low-frequency
       gain margin.
     - pm_cm and the cm_gain_margin row (hold_loop, extracted ota, every
       corner); tests of measure.return_ratio_margins
   * - 24
     - No reading at the CMFB pair's inputs can show the sign of the loop,
       because the pair's output follows the common mode of its inputs by
       about 3.4%, as much as the differential error when the net loop gain
       is near 40.
     - serious
     - As entry 23. A hold-phase case pulls equal charge out of both
       outputs 150 ns into a +1 V hold, which lowers the output common mode
       by about 0.3 V and steers the CMFB pair fully.
     - cm_kick_diff and cm_kick_cm rows (cm_kick, every corner)
   * - 25
     - The input pair's dummies were islands of their own, so the outer
       fingers ended 0.29 um from the edge of their diffusion. With each
       finger's sa and sb on the kit's nfet_01v8 the sides differ by 7.6 mV
       at tt, which the extracted netlist (no sa or sb) can't show. The
       CMFB pair had the same fault.
     - serious
     - Both pairs are drawn A B B A A B B A on one diffusion with two
       dummies at each end. A bench gives each drawn finger its sa and sb
       on the kit's device and prints the systematic offset.
     - stress_offset row (stress, tt), tests/test_layout.py (centroids of
       every matched group, with a case drawn in blocks that must fail).
       The pair_dummies_dropped fault that covered it was replaced, see
       entry 33.
   * - 26
     - Five measurement functions behind signed-off rows had no test
       (post.wake, post.power, post.offset, post.long_hold, post.noise), nor
       had the model bench's transistor step and capacitor reader or the
       error paths of the settling model. One test expected a raw KeyError.
     - serious
     - Known-answer tests in both orders where a worst is picked, and
       missing or garbled records that must fail with the module's own
       error. Entry 41 lists the picks and guards that these tests still
       could not fail for.
     - tests/test_post_records.py, tests/test_model.py,
       tests/test_post.py, tests/test_measure.py
   * - 27
     - Of 0.465 uA in power-down at ff_hot, 371 nA is the second stage's
       LVT leakage into vcm through the output clamps, and 89 nA two
       0.15 um pfets. The sleep current alternated between +12 and -11 uA
       from step to step, and only its mean was 0.465 uA.
     - minor
     - Every pfet outside the second stage and the phase logic is at least
       0.25 um long. The sleep window is simulated with gear, and an
       operating point with en low is printed beside it.
     - i_powerdown (power, ff_hot), i_pd_op_ua and i_pd_spread_ua
   * - 28
     - ready is a timer. At the ff crossings at 1.62 V a hold 20 ns after
       ready settled in 81 to 91 ns against 49 ns for a later one, so the
       datasheet's claim that it settles as fast as any later one was
       false there.
     - minor
     - The claim is replaced by the figures. wake prints the settling of
       the hold 20 ns after ready and of a later hold at every corner.
     - wake (first_hold_settle_ns, later_hold_settle_ns), make crossings
   * - 29
     - The model typed the feedback capacitor (22.2 um) and the hold-gate
       resistance (1 kOhm) into its step bench, and its offset_v was never
       set.
     - minor
     - ota_step takes the capacitor from the sample_hold netlist and the
       gate resistance from hold_loop, and offset_v comes from the offset
       run at the corner.
     - model_agreement (model bench), tests/test_model.py
   * - 30
     - Stale and wrong lines in the documents: the design note that called
       the second common-mode loop a bench artefact, the datasheet's
       hold-loop section, K of 1.4 to 2.7 in entry 16, the gate resistance
       in entry 19, the range ends, and a plan outside the project cited in
       the datasheet.
     - minor
     - Corrected in the datasheet, the design notes and this table.
     - doc/datasheet.md, doc/design_notes.md, this table


Review of the repaired driver
-----------------------------

After the repairs above, three reviewers who had no part in them read the
circuit and its waveforms, the drawn ota, and the measurement code, model and
documents. They ran single benches at single corners in scratch copies,
extracted the drawn cell with each finger's sa and sb added, and ran
mutations of the measurement code against its tests. The changed plan for the
layout was then read by one more reviewer, who ran the extraction, the LVS
match and the planted faults on an annotated netlist in a scratch copy. The
layout findings are in the first table, and the findings on the common-mode
rows, the track memory, the tests and the documents in the second.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The CMFB-driven PMOS sources were two-finger units p n n p p n n p
       between single dummies, so side A owned both outermost fingers. The
       pfet_01v8 stress coefficient is 3.4 times the nfet's, and these
       devices are the first stage's loads. With each finger's sa and sb
       added to the extracted netlist the offset bench read -4.7 mV at tt
       without mismatch, and the 40-seed offset row -11.2 mV at 3 sigma,
       where CI had read 7.2 mV.
     - serious
     - Every matched group (input pair, CMFB pair, PMOS sources, CMFB
       loads) is drawn in two-finger units in the order A B B A B A A B
       with two dummies at each end, so that both sides see mirror-image
       distances to the diffusion ends. The signed-off extraction carries
       each finger's sa and sb from the drawing.
     - offset and offset_systematic on the annotated extraction, the
       stress bench's figure for each group, tests/test_layout.py
   * - 32
     - The centroid test and the stress bench read marks typed beside the
       net lists. With only the source row's drain order changed to
       p p p p n n n n, the tests, DRC and LVS all passed.
     - serious
     - row() derives each gate's mark from the diffusion nets beside it,
       one rule for every group. The layout test checks one centroid and
       mirrored sa and sb on both sides of every group, and runs two
       patched copies of the script that must fail: the old source row and
       the blocked drain order.
     - tests/test_layout.py (source_row_old_order, source_drains_blocked)
   * - 33
     - With the project's own extraction named in the configuration,
       second_stage_half_width (a patch of the drawing alone, built by
       make layout) simulated the stale full-width netlist and passed, and
       rebuilt it was refused as not an extraction of the cell. The
       dropped-dummies fault no longer moves the offset once the sides are
       mirrored, because the stress term is symmetric in sa and sb.
     - serious
     - A slip in a drawn block patches its schematic and its drawing
       together and is built by make extracted, which rebuilds the
       annotated netlist. The dropped-dummies fault is replaced by the old
       source row, caught by offset_systematic. pair_finger_swapped stays an
       LVS catch built by make layout.
     - the planted faults of both configurations
   * - 34
     - signoff extract on a configuration that names its own extraction
       only copies that file, so the base netlist would be the annotator's
       own stale output, and on a clean tree the command fails.
     - serious
     - Magic's netlist comes from layout/magic.toml, which names no
       extraction and sits outside signoff/. make extracted builds the
       annotated netlist before every target that simulates (signoff,
       model, sample, figures, crossings, characterise).
     - make test on a clean clone
   * - 35
     - A B B A B A A B can't be drawn with single fingers that share every
       source and drain, because a lone finger between two of the other
       side would need the common source on both of its sides.
     - serious
     - Two-finger units, drain in the middle and source outside, for every
       matched group. The input pair is 8 fingers of 4/0.5 a side, the
       CMFB pair 8 of 5/0.5, the sources 8 of 9.375/0.5 and the loads 8 of
       6.25/0.5, with each side's total width unchanged. The dummies sit on
       the common source (tail, the CMFB tail and vdd), not on dp.
     - DRC and LVS of signoff/ota.toml, tests/test_layout.py

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The common-mode gain margin was judged at the nominal hold level
       only, but the tail's headroom sets ``|T(0)|``, and the hold-phase input
       level sets the headroom. With range_end = 1 the margin fell from
       30.0 to 23.3 dB at ss_hot_lowrc.
     - serious
     - frozen_hold.inc takes range_end as driver.inc does, and the row is
       judged at range_end -1, 0 and 1. The least figure is 22.3 dB
       (ss_hot_lowrc, range_end = 1).
     - cm_gain_margin (hold_loop, extracted ota, every corner, three range
       settings)
   * - 37
     - cm_kick_cm read ``|vocm - vcm|``, and at ss_cold nearly all of it was
       there before the kick, so a regression that moved the common mode
       several mV would pass. Only a downward kick was benched. Reversed,
       the pulse gave 85 mV of differential excursion at ss_cold and lifted
       outp above vdd. The pulse was 2.5 pC, not the 2 pC stated.
     - serious
     - A row on the common-mode change from just before the kick to 200 ns
       after it (at most 1 mV), the static offset printed, and the kick's
       sign a parameter with a depth check that follows it. Every kick row
       is judged at both signs.
     - cm_kick_diff, cm_kick_cm and cm_kick_change at kick_sign -1 and +1,
       every corner; tests/test_post.py (cm_kick)
   * - 38
     - The datasheet and design notes put the 11 to 15 mV static
       common-mode offset down to the loop gain, and said that T is
       negative because the positive loop is stronger than the CMFB loop,
       which inverts the physics. Track, with no positive loop, already
       shows most of the offset.
     - minor
     - Both documents corrected: T is negative because the inner loop's own
       gain exceeds one, and ``|T(0)|`` is how much stronger the CMFB path is.
       The offset is the CMFB pair off balance at rest. It is printed, and
       the pair was not balanced further, because a larger source ratio
       cost 8 deg of pm_cm at ff_hot.
     - cm_static_mv of cm_kick; cm_kick_cm
   * - 39
     - track_reset read the output difference against zero, so with
       mismatch it held the OTA's track-phase offset too, and the five
       ss_cold seeds read 10.3 to 21.6 mV, one over the row's 20 mV, while
       the row was judged nominal only.
     - minor
     - The row reads the difference 100 ns into track less the difference
       at the end of the track phase, nominal at every corner and on the
       five seeds of settle_mismatch at ss_cold (9.6 to 13.8 mV).
     - track_reset and track_reset_mismatch (track_hold)
   * - 40
     - The code behind model_agreement had no test. Scaled by 50 instead of
       100, without r_gate in the step settings, with a hold delay of zero,
       T(s) at 0 V, the two loop gains swapped, the offset 1000 times small
       or the ngspice error check removed, it passed every test.
     - serious
     - A test of model_bench.parameters, main and simulate on canned runs
       and records that checks every model parameter, the settings handed
       to ota_step and the capacitor run, settle_error_pct for a known
       pair, and the error check. Each of the seven slips was tried on a
       copy and fails it.
     - tests/test_model_bench.py
   * - 41
     - Worst-picks and guards whose tests could not fail: track_reset taking
       the best hold, wake_spurious taking the last sample, held_error
       ignoring the third hold, cm_kick judged 5 ns after the kick, the
       hold_loop state and level checks, the band of steady(), the hold
       length of sampled_hold, the one-hold check of the transistor step,
       crossing(rising=True) taking a fall, the channel checks and bias
       points of the stress bench. A track_hold record cut 35 ns short
       still gave a figure.
     - serious
     - Unequal values in both orders and a third hold that is the worst;
       for each guard a broken record, with its message matched. Every
       bench ends each hold with a clock rise, and a hold without one fails
       the run. Each slip was tried on a copy and fails a test.
     - tests/test_post.py, tests/test_post_records.py,
       tests/test_post_guards.py, tests/test_measure.py,
       tests/test_stress.py, tests/test_model.py,
       tests/test_characterise.py
   * - 42
     - This table claimed model_agreement at most 4.5% at every corner and
       known-answer tests in both orders for every worst-pick, and the
       datasheet gave figures from an older run than the one it named.
     - minor
     - Each figure names the run that made it. Entries 19 and 26 corrected.
     - this table, doc/datasheet.md
   * - 43
     - Replacing the absolute kick row by a change row would ease a bound,
       since a static offset and a change of 20 mV each would let the
       common mode reach 40 mV from vcm after a kick.
     - moderate
     - cm_kick_cm stays at 20 mV, and the change row is added at 1 mV.
     - cm_kick_cm and cm_kick_change
   * - 44
     - range_end copied into frozen_hold.inc without its hold level moves
       the top plates by 30 mV instead of 80, because the bench computed
       the hold level from vdd/2 and held the inputs at vdd/2.
     - minor
     - The top plates are held at vcmi_level + 0.9 - vin_cm, and the
       inputs at vin_cm.
     - cm_gain_margin at the range ends

Review of the programmable gain
-------------------------------

The plan for the gain of 1, 2 and 4 was reviewed with the rest of the modes
(its findings are entries 22 and 25 of the shared review). The plan for
building it, the unit capacitors with their gates, the gain latches and
decode, and the benches and rows, was then read by one reviewer who saw only
the specification and that plan, and who ran single inverters and gates in
ngspice on the PDK. Entries 45 and 46 are the shared findings, 47 to 50 the
reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The unit mismatch of cap_mim_m3_1 in the PDK's older ngspice model
       (2.8% / sqrt(W L), 0.25% for an 11.1 um unit) gives a gain error of
       about 0.47% at 3 sigma at gain 4 and 0.27% at gain 2, 4.7 and 2.7 mV
       at a 1 V output, against the 2 mV held-value limit. Meeting it would
       take about 240 times the area.
     - serious
     - The held value at gains 2 and 4 is judged without mismatch, the
       3-sigma gain error is printed from 20 seeds (``make gain_spread``),
       and the datasheet states that the hub calibrates gain with the
       bridge. The combined models that signoff runs give the unit 0.04%,
       and the printed figure is -0.10% to +0.08% at gain 4.
     - gain_error, gain_mismatch (printed by ``make gain_spread``)
   * - 46
     - Halving Cc at gains 2 and 4 with Rz kept moves the zero off p2 and
       takes the margin to about 42 deg at gain 2 at ff_hot.
     - serious
     - The compensation stays as it is at every gain.
     - gain_settle and gain_pm_diff at every corner
   * - 47
     - Gate drivers scaled from today's hold driver in proportion to the
       width each part drives come out at 0.125 to 0.375 um, below the
       smallest model bin (0.36 um nfet_01v8, 0.42 um pfet_01v8), and
       every bench would stop with no valid model.
     - serious
     - Every driver device is at least 0.42 um wide, and every part's
       drivers give at least part a's drive per um of gate, so no part's
       gates open after part a's, which the track side waits for.
     - phase_gap at codes 0 and 2, which between them move every drive
   * - 48
     - Codes 10 and 11 both give gain 4, and a bench at one of them can
       miss a decode slip that breaks only the other (part c's cross select
       taken from one bit leaves part c floating at code 10, a gain of 2).
     - minor
     - gain_settle and gain_error run codes 01, 10 and 11. The planted
       fault is that slip.
     - gain_error, fault cross_select_one_bit
   * - 49
     - A 1 GOhm DC path from a fixed level to the cross nodes in the frozen
       hold grounds them below about 150 Hz, where the real cross node
       follows the top plates, and changes the low-frequency common-mode
       loop that the gain-margin row reads.
     - minor
     - Each top plate's DC path starts from the charge-weighted mean of its
       units' bottom plates and each cross node's from the top plates'
       common mode, so that at every frequency the paths follow what the
       capacitors hold. At gain 1 the bench is as before.
     - gain_cm_margin, gain_pm_cm
   * - 50
     - The wake row runs at gain 1 only, while gain 4 settles 90 to 100 ns
       slower at the slow corners.
     - minor
     - A wake row at gain 4 at ss_cold and ss_hot.
     - gain_wake
