# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic, in the bench and corner named.

## Bias

**vbn charged too slowly.** The 6 pF of OTA mirror gates on vbn took 200 to 400 ns to charge from one unit current. The vbn leg now carries 2 Iu, and the start-up kick senses vbn itself, so it keeps the core pulled on until vbn is near its final value (bias_start, t_start 156 ns from en at tt).

**ready delay spread over corners.** With a plain inverter the ready delay ran from 300 to 647 ns, because the unit current moves by a factor of 2.1 over the corners. The trip inverter now has a strong pull-up and trips near vdd - |Vtp|, which rises where the current is high. The spread fell to 306 to 528 ns (bias_start, all four corners), with little margin at ff_hot.

**Floating start-up node.** The node inside the start-up pull-up floated in power-down. The pull-up devices were reordered so that the enable device sits next to the sensing node.

**PMOS headroom in the core.** pfet_01v8 needs about 1.19 V of Vsg at 10 uA in 8/1. With the reference design's PMOS width the core NMOS sat near triode at ss_cold, so the PMOS unit width was doubled.

**vbnc rose with the unit current.** The diode in the bias cell put the NMOS cascodes 46 mV into triode at ss_hot_lowrc (1.62 V, 85 C, low resistors), and it could not see the OTA's input level, so at ff_hot the tail kept 4 mV whatever vbnc was. vbnc is now made inside the ota. A source follower on the OTA's own inputs pins a replica of the tail node, and vbnc stacks a res_high_po level shift and a diode at cascode density on it. The first cut with a 22 um shift (about 25 kOhm) left the pair 3 mV into triode at ss_hot_lowrc. The shift was lengthened to 35 um (about 40 kOhm) and vcmi moved from a fixed 0.97 V to vdd/2 + 0.13 V, which holds the hold-phase input level at 1.03 V at every supply. Every first-stage device then keeps at least 69 mV in hold at the five corners (ota_op).

**vbnc did not fit the OTA's stack (first circuit).** A narrow diode at Iu/2 gave vbnc near 1.0 V, which left the input pair in triode. A sweep of a fixed vbnc in the ota_ac bench found the window that keeps every first-stage device 60 mV or more out of triode: 1.31 to 1.45 V at ss_cold, 1.37 to 1.49 V at ss_hot, 1.25 to 1.6 V at tt and above 1.2 V at ff_hot. The long diode (0.42/6) now gives 1.27, 1.43, 1.49 and 1.62 V at those corners. Its rise with temperature is steeper than the window's, so ss_cold keeps only 71 mV and ss_hot 57 mV of stack margin.

## OTA

**Output stage moved to pfet_01v8_lvt.** pfet_01v8 has a threshold near 1 V, and at 300 uA and ss_cold its Vsg of 1.27 V left the first-stage output near 0.35 V, below what the telescopic stack needs. The second stage uses pfet_01v8_lvt, and the first stage keeps nfet_01v8 and pfet_01v8.

**ota_ac found an all-off operating point.** The 1 GOhm DC feedback loop also has a solution with every device off. Nodesets on the inputs, outputs, first-stage outputs and CMFB node steer the operating point away from it.

**First-stage PMOS sources in triode.** With vbpc at vdd - 1.25 V the CMFB-driven sources had 0.11 V across them. vbpc was lowered to vdd - 1.45 V and the PMOS cascodes widened.

**.pz gave spurious poles.** ngspice's .pz hit its iteration limit on the OTA, and a fit to the AC response was ill-conditioned. ota_ac now computes p2 and the zero from gm2, the first-stage node capacitance and Rz at the operating point, with Cc taken from the Rz Cc product measured in the AC sweep.

**Settling too slow with Cc = 8 pF, then 6 pF.** ota_step gave 163 ns at ss_hot with 8 pF, and Cc was cut to 6 pF. In the whole circuit, 6 pF still gave 178 ns at ss_cold (track_hold), and 211 ns on one of five mismatch seeds there (settle_mismatch). The hold-loop margins were above 86 deg, so Cc was cut to 4 pF and Rz raised from 1.10 to 1.35 kOhm to keep the zero on p2. Settling at ss_cold fell to 111 ns, and to 101 to 136 ns over the five seeds, with the worst margin at 58 deg (common mode, ff_hot).

**Slow-corner settling missed 120 ns on the extracted ota.** With the wider second stage and Cc = 4 pF, track_hold settled in 123 ns at ss_cold on the schematic, and the extracted ota adds about 10%. The differential margin was 77 to 94 deg, so Cc was cut to 3 pF and Rz lengthened to 14.6 um (1.85 kOhm at tt) to keep the zero on p2. Settling at ss_cold fell to 99 ns on the schematic and 112 ns extracted.

**Common-mode margin thin with Cc = 3 pF.** On the extracted ota pm_cm fell to 48.8 deg at ss_hot_lowrc (57 deg on the schematic), near its 45 deg limit. The 0.2 pF bridges put the averager's zero at about 8 MHz, near the common-mode crossover, with its pole below it. Bridges of 0.4 pF move both well below the crossover and raised pm_cm to 59.3 deg extracted (hold_loop), with no change in settling.

**Wake with floating inputs latched the outputs low.** With the OTA inputs floating during wake, the outputs fell, the feedback capacitors pulled the inputs down and the pair turned off. The inputs must sit at vcmi through power-down and until ready, as the track phase gives. The OTA then recovers within about 280 ns of en at ss_cold.

**Cancellation drifts apart away from tt.** With the real bias cell and Cc = 4 pF, p2 and the zero are 40.3 and 44.7 MHz at tt, but 41.0 and 34.3 MHz at ss_cold and 42.1 and 60.0 MHz at ff_hot (ota_ac). gm2 is the gm of a pfet_01v8_lvt, which does not follow the constant-gm NMOS core as closely as an NMOS would. The open-loop margin stays above 71 deg at every corner.

**Tail at the edge of saturation at ff_hot.** At 1.98 V the hold-phase input common mode was 0.88 V with a fixed vcmi, and the tail kept only 4 mV above its Vdsat (ota_ac, ff_hot). The vcmi that tracks vdd/2 mended it (see vbnc above).

**Gain lost at full swing.** At +/-1 V in hold the output at 1.4 V leaves the second-stage PMOS 0.22 V on 1.62 V. With 6 x 20/1 at 300 uA its Vdsat was 0.36 to 0.44 V, and the open-loop gain fell to 72 dB at ss_hot and 58 dB at ss_hot_lowrc (ota_ac). The stage is now 10 x 20/1 at 240 uA, which gives 74 dB at ss_hot_lowrc and 82 dB at ss_hot. A shorter PMOS (L = 0.5) gave more gain but lowered its Vsg so far that the first-stage PMOS cascode went 210 mV into triode at ff_hot, because o1 sits at vdd - Vsg2.

**First-stage PMOS cascode squeezed at ff_hot.** Widening the second stage raised o1 and left the PMOS cascode 28 mV into triode at ff_hot, while the CMFB-driven sources kept 306 mV. The vbpc diode in the bias cell was widened from 1/2 to 2/2. Its Vsg now leans less on the overdrive, which is largest at ff_hot, so vbpc rises there and the split moves to the cascode (70 mV at ff_hot, sources 70 mV at ss_cold, ota_op).

**Operating point latched with the outputs at ground.** The first ota_op deck closed the DC point through 1 GOhm from each output to the opposite input, as ota_ac did. At ss_cold the operating point also solved with both outputs near 0 V and the inputs at 0.16 V, a state that the common-mode path through that feedback keeps. ota_op and ota_ac now feed back only the differential output around a fixed input common mode.

**Input pair offset from length-of-diffusion stress.** The pair's dummies were islands of their own 0.7 um away, so the outer fingers ended 0.29 um from the edge of their diffusion. The kit's nfet_01v8 models carry the stress effect (sa, sb), and with each finger's drawn sa and sb the two sides differed by 7.6 mV at tt (stress bench on a GDS of that drawing), while the extracted netlist has no sa or sb and the offset row could not see it. With one dummy at each end on the pair's own diffusion and A B B A A B B A the offset was 1.0 mV, and with two dummies at each end it is 0.42 mV, for the CMFB pair as well (stress, tt). LVS drops a dummy only when all its terminals are on one net, and both ends of such a row were A drains, so the dummies sat on dp and cmfb_out, and dp carried 20.9 um2 of drain junction against 9.3 um2 on dn. The two-finger units below moved them to the common source.

**PMOS source row owned its outer fingers.** The CMFB-driven sources were drawn as two-finger units p n n p p n n p between single dummies, so the fingers ran A A B B B B A A A A B B B B A A and side A (sp) owned both outermost ones. pfet_01v8 carries 3.4 times the nfet's stress coefficient, and the sources are the first stage's loads, so the whole driver held -4.25 mV of offset at tt without mismatch once each extracted finger carried its drawn sa and sb (offset bench, tt, a scratch copy of the drawing with that row). A B B A A B B A with single fingers can't be mirrored either, because one side always owns the fingers nearest an end. Every matched group is now drawn in two-finger units, drain in the middle and source outside, in the order A B B A B A A B with two dummies at each end, so the sides see mirror-image distances to the diffusion ends. The same run on the redrawn cell gives -0.008 mV, and the stress bench reads zero for each group to its numerical precision.

**Output common mode moved by the finger width.** Redrawn in mirrored two-finger units, the CMFB loads became 8 fingers of 6.25/0.5 a side against sources of 9.375/0.5, and the output common mode in hold moved from 13.7 to 23.3 mV above vcm at ss_cold (cm_kick, also without sa and sb), over the cm_kick_cm row's 20 mV. The kit's pfet_01v8 models are binned in width, with a bin edge at 7 um, and the loads had left the sources' bin. Loads and sources both at 7.5 um still left 21.2 mV, which is the diode's Vsd of about 1.06 V against the sources' 0.24 V. The loads are now 8 fingers of 7.5/0.5 a side (2 x 30/0.5) and the sources 12 fingers of 8/0.5 (3 x 32/0.5), a ratio of 1.6 instead of 1.5, which leaves 15.1 mV at ss_cold. A ratio of 1.75 left 7.3 mV but took pm_cm at ff_hot from 64.5 to 56.6 deg, because the wider sources load the CMFB output (cm_kick and hold_loop, five corners, extracted).

**Differential margin under 60 deg at ff_hot.** With the redrawn groups, the model's step at ff_hot took 41.1 ns against the transistors' 35.1 ns (17%, over the model_agreement row's 15%). Both loop records were nearly the same. The ringing of the 58.7 deg loop left a second hump at 0.52% of the step that is left after slewing, just over the 1 mV band, where the transistors' hump stayed at 0.79 mV. Rz raised to 15.6 um lowered the margin (56.5 deg), because it also sets the third pole 1/(Rz C1). Rz of 13.6 um instead of 14.6 (1.69 kOhm at tt) gives 60.5 deg at ff_hot and puts the zero 15% above p2 at tt, and the model then agrees within 4.5% at every corner (hold_loop and model, five corners, extracted).

**Marks typed beside the nets.** The matching marks on the gates were a list typed next to each row's net list, and devices in parallel look the same to LVS. With only the source row's drains changed to p p p p n n n n, the layout test, DRC and LVS all passed. row() now derives each gate's mark from the diffusion nets beside it, and the layout test runs that slip on a patched copy of the script, which must fail the centroid check.

**First-stage short with unequal junction on o1.** The LVT short was first drawn as four nmos and eight pmos fingers on one diffusion each, which puts one more diffusion on o1p than on o1n in both devices, and the extracted o1 wiring differed by 2.4 fF between the sides. Five fingers of each (2/0.15 and 4/0.35) give o1p and o1n three diffusions each, and the wiring now differs by 0.6 fF (73.0 against 72.4 fF, extraction of `make test` on commit ebc4a88).

**Differential margin lost to the redrawn core.** After the LVT short and the redrawn pairs, pm_diff at ff_hot fell from 61.9 to 58.8 deg on the extracted ota, under the 60 deg design target. On the schematic it fell only from 60.1 to 59.8 deg, and halving the short's pmos to 10/0.35 gave 59.9 deg (hold_loop, ff_hot, schematic), so the short's own junctions are not the cause. The extracted o1 wiring rose from 64 to 74 fF. The 20/0.35 pmos was kept, because it is the size that the track_reset trial was made with, and the row stays 3.8 deg above its 55 deg limit.

**Offset spread larger after the repairs.** The offset over 40 mismatch seeds at tt went from -4.7 to +4.2 mV to -5.1 to +5.9 mV at 3 sigma about the mean (offset, CI runs before and after). Neither the short nor the clamps conduct in hold. Redrawing only the first-stage short from four fingers into five then moved the figure to -6.5 to +7.2 mV, and single seeds moved by up to 5.3 mV (seed 17 from +0.8 to -4.5 mV), although that change can't move the offset. The fixed seeds are therefore drawn afresh whenever the extracted device list changes, and 40 of them leave the 3-sigma figure uncertain by about a fifth. The true spread was not separated from that noise.

## Sample-and-hold

**Deep n-well junction as a stand-in.** The PDK's pw2dn diode can't be simulated. ngspice divides its series resistance of 9e-10 Ohm by the area in um2, which leaves about 1e-11 Ohm for a pocket. The junction current is then quantised to microamps and the transient stops with "timestep too small", whether the well is one diode or is split into units. Every switched_body_gate therefore has a stand-in diode from its p-well to vdd, written from the pw2dn figures at the corner (saturation current and capacitance per area and per perimeter, with their grading and temperature terms) and with no series resistance. Its capacitance matches the PDK's diode from -40 to 85 C. The pocket is sized for the nmos, its p-well tie and a p-tap, 2.76 um by wn + 0.8 um. The junction stays reverse-biased by at least 0.29 V (input gate at the sampling edge, ss_hot_lowrc, phases). The input-gate pockets raise the full-scale held error by 0.1 to 0.27 mV (track_hold), because late_track releases their bodies together with phi_early while the input gates still conduct.

**Power-down leakage of the phase logic.** The first cut drew 1.34 uA at ff_hot, because a 0.15 um pfet_01v8 leaks about 53 nA/um there and the LVT n-well tie at L = 0.35 leaked 0.29 uA. Logic pfets moved to L = 0.25 and the tie to L = 1, which brought the block to 4 nA (phases, ff_hot).

**n-wells kicked above vdd.** At the gate edges the PMOS gate-to-body coupling pushed the switched n-wells up to 0.27 V above vdd. Stronger rail devices and slower track drivers keep the kick near 0.1 V.

## Whole circuit

**No supply in the frozen-hold benches.** The first hold_loop deck had no vdd source, and the operating point came out with vdd at 0.74 V. The shared frozen-hold netlist now drives vdd.

**Hold state lost in the operating point.** With clk low, the arm latch is bistable, and at ss_cold the operating point settled with the latch reset, in track. Nodesets are released during gmin stepping, so a 100 kOhm pull-up from a bench source now sets the latch. It carries no current once the latch agrees.

**Common-mode loop gain read negative at low frequency.** The error-signal reading T = v(mid)/(v(vcm) - v(mid)) gave -342 at tt and -3.4 at ff_hot below 1 MHz. The reading was then divided by K, the low-frequency gain from vcm to mid, as T = v(mid)/(K v(vcm) - v(mid)). That forces T to infinity wherever the response is flat, so it hid the sign and size of the low-frequency loop gain, and a second loop (below) went unreported. The reading is gone (see the common-mode loop through the sampling capacitors).

**Hold state lost at ss_cold.** After the second-stage and vcmi changes, the hold_loop operating point came out in track at +/-1 V at ss_cold, with arm at 0.66 V against its 100 kOhm pull-up. A 10 kOhm pull-up was enough on the schematic but not with the extracted ota. The latch is now pulled on both sides through 10 kOhm (arm up, arm_b down), which carries no current once the latch agrees.

**Common-mode loop through the sampling capacitors.** In hold the output common mode reaches the OTA inputs through the sampling capacitors. A falling output common mode lowers the tail node and squeezes the tail, which cuts the first-stage current, raises o1 and lowers the outputs further. This positive loop, of gain near 1,800, is the latched state (outputs low, pair off) met in the open-loop benches. An earlier note put the loop down to a bench artefact. The artefact was the 1 TOhm hold level (next note), which starved the pair and inflated K, but the loop itself is real. No reading at the CMFB pair's inputs can show its sign, because the pair's output follows the common mode of its two inputs by about 3.4%, as much as the differential error when the net loop gain is near 40. The ota now brings the CMFB output (cmfb_out) and the gate node of the first-stage PMOS sources (cmfb_in) out as two ports, joined in the top cell, and hold_loop breaks the loop there with voltage and current injection. The return ratio at low frequency is real and negative, -33 at ss_hot_lowrc to -57 at ss_cold (hold_loop, schematic), because the inner loop's own gain exceeds one. |T(0)| is how much stronger the CMFB path is than the positive path into o1, and the loop is stable only while |T| stays above one there. That low-frequency gain margin was 30 to 35 dB at the nominal hold level, and the cm_gain_margin row holds it at 20 dB or more. An earlier version of this note put the 14 to 17 mV by which the output common mode sits above vcm in hold down to the net loop gain. Track, where the positive loop is open, already shows most of it, and the cause is the CMFB pair standing off balance at rest (see the note on the output common mode moved by the finger width).

**Top plates pulled off their hold level in the frozen-hold benches.** hold_loop and noise hold the floating top plates at their hold level through 1 TOhm from the shifted outputs. The plates' switch junctions leak about 1 pA at 85 C, and 1 TOhm turned that into a 0.4 V drop: at ss_hot the top plates sat at 0.64 V instead of 1.04 V, and the output common mode at 0.82 V. The differential loop gain read 12 dB low (crossover 13 to 16 MHz instead of 38 to 58 MHz) and the common-mode reference gain 2.4. The path is now 1 GOhm (1 mV drop, open above about 200 Hz), and both benches write the top plates' distance from the DC path's level, which the post rejects beyond 10 mV. Found while the model's transistor step at ss_hot settled like a 45 MHz loop, not a 13 MHz one.

**p-side injection read a negative loop gain at full swing.** At -1 V and ss_hot, outn sits at 1.4 V with its PMOS near triode, and the voltage ratio of the p side alone came out negative. hold_loop now takes the differential voltage and current ratios of both sides.

**First hold edge before ready.** With the first clk fall 600 ns after en, ready came at 585 ns at ss_cold, and on one mismatch seed it came after the fall, so the hold was skipped as designed and the bench judged the wrong sample. The ready capacitor was cut from 1.7 to 1.35 pF, which moved ready to 268 to 468 ns over the corners (wake). The wake bench adds a hub that drops clk about 20 ns after it sees ready, and the held output is within 0.1% 323 to 593 ns after en. track_hold, offset and long_hold start their first hold 800 ns after en.

**First hold after ready slower than later ones.** ready is a timer (Iu/4 into 1.35 pF), not a sense of the OTA, and it comes 58 ns after the bias reaches 1% at ss_hot_lowrc. A hold 20 ns after ready settled in 81 to 91 ns at the ff crossings at 1.62 V, against 49 ns for a later hold, so the datasheet's claim that the first hold settles as fast as any later one was false there. The claim is replaced by the figures, which wake prints at every corner (first_hold_settle_ns against later_hold_settle_ns). After the track-reset mend the first hold settles in 50.9 ns against 42.4 ns at ff_hot_lowvdd and in 57.0 ns against 50.8 ns at tt (wake, schematic).

**Outputs left apart after a short track at ss_cold.** After a +1 V hold, 50 to 100 ns of track left 0.45 to 0.48 V between the outputs at ss_cold, 0.24 V at ss_hot and 28 mV at tt (track_time, `make characterise`), and the -1 V step that followed started from there. track_hold's 112 ns at ss_cold was such a 1.4 V step. The cause was the first-stage short, a regular-threshold transmission gate of 1/0.15 and 2/0.15. With o1 near 0.80 V on 1.62 V its pfet is below threshold and its nfet barely above at ss_cold, so Cc kept much of its hold-phase charge while the output equaliser pulled against the second stage. The short is now LVT, 10/0.15 and 20/0.35, driven by a trk inverter widened to 1/0.15 and 3/0.25, and the equaliser is doubled to 4/0.15 and 8/0.35. 100 ns into track 5.7 mV is left at ss_cold, and the next hold settles in 76 ns there (track_hold, schematic). The track_reset row holds the remainder to 20 mV at every corner.

**Power-down current from short pfets.** Of 0.465 uA at ff_hot, 371 nA was the second stage's pfet_01v8_lvt leaking with Vgs = 0 into vcm through the output clamps, 52 nA the ready output pfet of 1/0.15 in bias and 37 nA the trk inverter pfet of 0.84/0.15 in the ota. Every pfet outside the second stage is now at least 0.25 um long, and i_pd is 0.376 uA at ff_hot (power, schematic). vcm must sink the second stage's leakage in sleep.

**Sleep current read through numerical ringing.** In power's sleep window the supply current alternated between +12 and -11 uA from one time step to the next, and only its mean agreed with the operating point. The trapezoidal rule rings on the idle circuit. The transient now uses gear, and an operating point with en low is printed beside it (i_pd_op_ua). At ff_hot the two agree within 1 nA and the spread in the window is below 0.1 nA (power, schematic).

**Slow settling tail from the Rz-Cc doublet.** A crossover of 38 to 60 MHz alone would give the linear settling a time constant of 3 to 4 ns. The transistor step and a small-signal step of the frozen hold loop both showed a tail of about 10 ns at ss_hot and ss_cold, holding 11 to 13% of the error after 10 ns. The zero of Rz and Cc sits 10 to 20% below p2 at the resistor-high corners, and the closed loop keeps a pole near the zero. The model therefore takes the whole measured T(s) at the hold point of the final value and inverts T/(1 + T), which follows the tail to within 5% of the settling time at every corner (model bench).

**A cross-check that voided the loop rows.** hold_loop also printed pm_cm_closed_deg, a common-mode margin estimated from the output common mode's response, which reads low because it takes the averager as flat. When that estimate could not be formed (a trial with Cc drawn at 2 pF a side while the planted faults were chosen), the post failed as a whole and pm_diff went unmeasured. The estimate is gone, and the bench writes only the averager midpoint's response.


**Common-mode gain margin judged at its best point.** cm_gain_margin was judged at the nominal hold level only, but the tail's headroom sets the positive path and so |T(0)|, and the hold-phase input level sets the tail's headroom. frozen_hold.inc had no range ends. It now takes range_end from benches/levels.inc, as driver.inc does, with the held inputs at vin_cm and the top plates at vcmi_level + 0.9 - vin_cm, because copying the parameter block alone moves the hold level by 30 mV instead of 80. At range_end = +1 the margin falls from 29.5 to 22.3 dB at ss_hot_lowrc and from 31.8 to 26.2 dB at ff_hot, and range_end = -1 raises it (hold_loop, `make test` run of commit b8a2b68, extracted ota). The row is judged at all three settings.

**Kick rows that read the static offset, and a kick of one sign.** cm_kick_cm reads |vocm - vcm| 200 ns after the kick, and at ss_cold 15.05 of its 15.10 mV were there before the kick, so a regression that left the common mode several mV further off would have passed. Only a downward kick was benched, while an upward one is harsher: the outputs can be pulled down only through the fixed second-stage sinks, and outp lifted above vdd runs its second-stage PMOS in reverse. cm_kick_cm stays as it was, a row on the change from just before the kick to 200 ns after it (at most 1 mV) sits beside it, the static offset is printed, and kick_sign sets the sign, with every kick row judged at both. The upward kick gives up to 95 mV of differential excursion at ss_cold against 18 mV downward, and 61 ns against 28 ns to come back within 1 mV. 200 ns after it every row is met (cm_kick, `make test` run of commit b8a2b68, extracted ota). The bench's pulse is 2.5 pC, not the 2 pC that its comment and the datasheet gave.

**Track memory read with the track-phase offset.** track_reset read the output difference 100 ns into track against zero, so with mismatch it also held the OTA's own track-phase offset, and one of the five ss_cold seeds of settle_mismatch read 21.6 mV against the row's 20. The row now takes the difference at the end of the 500 ns track phase away, and is judged on those five seeds as well as nominal: 9.6 to 13.8 mV on the seeds and 11.3 mV nominal at ss_cold (track_hold, `make test` run of commit b8a2b68, extracted ota).

**A record cut short still gave a figure.** hold_windows took the record's end as the end of a hold with no clock rise after it, so a track_hold record cut short by up to about 35 ns still gave every figure. Every bench now ends each hold with a clock rise inside the record, and a hold without one fails the run.

**Frozen hold latched at ss_cold_lowrc, not mended.** In `make crossings` on commit 5726069 the hold_loop operating point at the 0 V hold level came out with both outputs near 0 V, the top plates at 0.13 V and the tail node at 0 V, and the post refused the run. The frozen-hold bench ties the top plates to the shifted outputs through 1 GOhm, which closes the positive common-mode loop at DC, and gmin stepping reached its latched solution. Nodesets on the tail and the CMFB midpoint and a larger DC iteration limit left it there (scratch runs). The +/-1 V points of that run, and every transient bench at that crossing, are in the normal state. The crossing is listed in doc/crossings.md and the datasheet's limitations. Once hold_loop took the range ends, the 0 V point at ff_cold_lowvdd with range_end = +1 solved in the same latched state (hold_loop alone at the crossings, benches of commit b8a2b68), and is listed in the same places.

## Programmable gain

**Split input gates doubled the held error at gain 1.** With the 1 pF capacitor split into units and each part given its own input gate, track_hold at tt read 1.13 mV of held error at gain 1 against 0.53 mV before, a gain 0.11% high. Joining the bottom plates again and keeping the split gates gave the same 1.13 mV, and one 3/8 um input gate a side gave 0.56 mV (scratch copies, track_hold at tt). The input gates' bodies left the input with track_enable, ahead of the top-plate gates, so the charge of each body swing through the gate's junctions landed on bottom plates whose charge still counted, in proportion to the input. The split gates carry more well and tie capacitance per pF. The input gates' body ties now follow the lagged track phase, so they swing only once the top plates are open. The held error at gain 1 fell to 0.021 mV at tt (`make test` run of commit 5c573fb), and the gain 0.05% high of the first release, which its model did not explain, went with it.

**Cross gates moved the top plates.** With their bodies tied to the cross node in hold, the cross gates charged their wells from a node that floats, and at gain 4 the top plates' common mode in hold sat at 0.983 V against 1.038 V at gain 1 (track_hold at ss_hot). With the bodies at the rails, where they still block the full 1 V in track, it sat at 1.005 V. The rest was the cross gates' own channel charge, which forms from the floating node when they close, and their pmos (15 and 30 um at L = 0.35) had seven times the nmos's gate area. With the pmos cut to 2 and 4 um the top plates sit at 1.038 V at gain 4, within 4.4 mV of what the capacitors alone would give, at every range setting at ss_hot and ss_hot_lowrc (track_hold at code 2, scratch runs). Before, the lower level had taken the common-mode gain margin at gain 4 to 16.4 dB at ss_hot_lowrc with range_end = +1.

**Gain-4 settling slower than its budget.** The plan put a 1 V output step at gain 4 at 120 to 140 ns at ss_cold, from a crossover near a quarter of gain 1's. The hold loop's crossover at gain 4 is 6.9 MHz at ss_hot, a seventh of gain 1's 47.9 MHz, because the zero of Rz and Cc sits below p2 at the resistor-high corners and flattens |T| between them. The step takes 176.9 ns at ss_cold and 180.4 ns at ss_hot (track_hold at code 2, `make test` run of commit 5c573fb), within the 200 ns limit. The compensation stays as it is, as entry 46 of the design review requires.

**Cross nodes pulled by leakage in the frozen hold.** At +/-1 V the frozen hold first read 23.0 to 24.6 dB of low-frequency common-mode margin at gains 2 and 4 at ss_hot_lowrc, 5 dB under its 0 V point, while |T| from 10 kHz up was 31 to 39 dB. The open hold gate of a reference part conducts about 1e-10 S across the 0.5 V between its output and the cross node, against the 1 GOhm path that set the cross node's level, and part c's cross node sat 115 mV above its level at +1 V (hold_loop at code 1, probed copy). Since that path starts from the top plates' common mode, as the capacitors hold the cross node, it can be strong, and it is now 1 MOhm. The +/-1 V points then read within 0.1 dB of the 0 V point (hold_loop at codes 1 and 2, ss_hot_lowrc).
