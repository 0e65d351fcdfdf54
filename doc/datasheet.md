# Rousehold datasheet

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A). It wakes from power-down, takes a differential sample from a bridge sensor at a gain of 1, 2 or 4, drives it onto 5 pF on each output with a full scale of 1 V and settles to 0.1% within 200 ns of the hold edge, then sleeps again. The hub that uses it is almost always asleep, so the driver's wake-up and settling set the hub's awake time.

## Block diagram

```
              en ──────────────┐
                               v
          ┌────────────────────────────┐     vbn, vbpc     ┌────────────────────────────┐
          │ bias                       │──────────────────>│ ota                        │
          │ constant-gm on res_high_po │                   │ telescopic first stage     │
          │ start-up, power-down,      │                   │ PMOS second stage, Cc + Rz │
          │ ready flag                 │                   │ CMFB on vcm, vbnc replica  │──> outp, outn (5 pF each)
          └────────────────────────────┘                   └────────────────────────────┘       │
                 │ ready                        xp -> inn, xn -> inp ^    ^ trk                 │
                 v                                                   │    │                     │
  clk ──> ┌────────────────────────────────────────────────────────────────────────────┐        │
 inp,inn >│ sample_hold: four 0.25 pF MIM units per side, LVT gates with switched       │<───────┘
  vcmi ──>│ bodies, output equaliser, phase generator with the arm and gain latches     │
 gain0,1 >│                                                                             │
          └────────────────────────────────────────────────────────────────────────────┘
```

| Cell | Files | Contents |
|---|---|---|
| bias | cells/bias.spice | constant-gm core on a res_high_po resistor, start-up, diode-connected mirrors for vbn and vbpc, power-down switches, ready flag |
| ota | cells/ota.spice, ota_stage1.spice, ota_stage2.spice, cmfb.spice, drawn by layout/ota.py | telescopic-cascode first stage with its own vbnc replica, PMOS common-source second stage with Miller Cc and nulling Rz, continuous-time CMFB, first-stage short in track, power-down clamps |
| sample_hold | cells/sample_hold.spice, clock_phases.spice | sampling capacitors of four 0.25 pF units a side in three parts, LVT transmission gates with switched bodies, output equaliser, phase generator with the arm latch, gain latches and decode |

The top cell rousehold (cells/rousehold.spice) joins the three blocks. The ota is drawn and is simulated from its extracted layout, while bias and sample_hold are schematics with junction areas and an estimated wire load on ready. The flip-around capacitor returned to outp sits on the OTA's inverting input, so xp drives the OTA's inn and xn its inp.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | high wakes the driver, low is power-down |
| clk | input | high tracks; a falling edge that follows clk high with ready high samples and starts the hold |
| ready | output | high once the bias has started and its timer has run (see Operation) |
| inp, inn | input | differential input, full scale 1 V at gain 1, 0.5 V at gain 2 and 0.25 V at gain 4, common mode vdd/2 +/- 50 mV; may move over its whole range at any time, also during hold |
| vcm | input | 0.9 V output common-mode reference |
| vcmi | input | OTA input common-mode level in track, vdd/2 + 0.13 V +/- 30 mV |
| outp, outn | output | held differential output, 1 V full scale at every gain, 5 pF on each |
| gain0, gain1 | input | gain code, latched at each sample: 00 gives 1, 01 gives 2, 10 and 11 give 4 (gain1 is the high bit) |

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input common mode (inp + inn)/2 | vdd/2 +/- 50 mV |
| vcmi | vdd/2 + 0.13 V +/- 30 mV, through at most 100 Ohm |
| vcm | 0.9 V, through at most 100 Ohm, and able to sink the second stage's leakage in power-down (0.34 uA at ff_hot) |
| load | 5 pF on each output |
| differential input | +/-1 V divided by the gain, linear to the figures below |

In hold the OTA's input common mode is vcmi + vcm - (inp + inn)/2, 1.03 V at the nominal levels and at every supply. The ends of both ranges, the lowest hold-phase level (input common mode + 50 mV with vcmi - 30 mV) and the highest (- 50 mV with + 30 mV), are judged by the function_range row at ss_cold, ss_hot_lowrc and ff_hot, where the held-value error is 0.02 to 0.15 mV (`make test` run of commit 5c573fb, extracted ota).

The linear differential output range is the largest sample whose held value stays within 2 mV of the input, for that amplitude and every smaller one (`make characterise` with the circuit and layout of commit 5726069, extracted ota, swept 0.8 to 1.6 V).

| Corner | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| linear output range (V, differential peak) | at least 1.6 | 1.3 | 1.3 | 1.2 | at least 1.6 |
| held error at that amplitude (mV) | 0.15 | 0.21 | 0.20 | 0.13 | 0.06 |
| held error one step above (mV) | | 24.5 at 1.4 V | 38.3 at 1.4 V | 3.2 at 1.3 V | |

Above the range the high output leaves the second-stage PMOS in deep triode at 1.62 V, and the loop gain collapses. The full scale of 1 V has 0.2 to 0.6 V of margin at every corner.

## Operation

In track the input gates connect inp and inn to the bottom plates of the sampling capacitors, the top plates (xp, xn) sit at vcmi, the outputs are shorted to each other and the OTA's first-stage outputs are shorted by trk. The CMFB holds the output common mode at vcm meanwhile. At the falling clk edge the early phase opens the top-plate gates first, so only their signal-independent charge is injected, and then the input gates open. After a non-overlap gap of 1.55 to 2.87 ns the hold gates connect the bottom plates to the outputs, and the OTA drives outp - outn to the gain times the sampled inp - inn (see Programmable gain). A rising clk edge opens the hold gates and returns the driver to track, with the top-plate gates closing before the input gates.

| Phase | Switches closed | State |
|---|---|---|
| track (clk high, or arm low) | input gates, top-plate gates, output equaliser, first-stage short | capacitors follow the input; outputs pulled together |
| sample (clk falls with arm set) | early phase opens the top-plate gates, then the input gates open | |
| hold (after the non-overlap gap) | each part's hold gate to its output, or its cross gate (see Programmable gain) | outp - outn equals the gain times the sampled inp - inn |
| power-down (en low) | as in track; first-stage outputs and CMFB node pulled to vdd, outputs clamped to vcm, bias off | leakage only |

The arm latch is set by clk high with ready high and cleared by ready low. The hold request is arm and not clk. A clk fall while ready is low is therefore ignored, and ready rising while clk is low starts no hold. The first valid hold edge is the first clk fall after ready, following a clk high with ready high. ready rises 251 to 471 ns after en over the corners (wake). ready is a timer (Iu/4 into 1.35 pF), not a sense of the OTA. A hold 18 to 19 ns after ready settles within 0.7 ns of a later one at the five corners (wake, `make test` run of commit 5c573fb). In the first release it settled 4.5 to 8.8 ns slower, and at the fast crossings at 1.62 V in 56.3 ns against 51.4 ns (ff_hot_lowvdd) and 55.6 ns against 49.1 ns (ff_cold_lowvdd, `make crossings` on commit 5726069), which were not run again.

In track the first-stage short and the output equaliser bring the outputs together. The first-stage short is an LVT transmission gate (10/0.15 and 20/0.35), because o1 sits near 0.80 V on 1.62 V at ss_cold, where regular-threshold devices barely conduct. What is left of a full-scale hold at the next hold edge falls with the track time, from 86 mV after 50 ns to 12 mV after 100 ns at ss_cold, and from 14 mV after 30 ns to under 0.01 mV after 100 ns at tt (track_time, `make characterise`, extracted ota). The track_reset row judges the memory of a full-scale hold, that is the output difference 100 ns into track less the difference at the end of the 500 ns track phase, where the outputs show only the OTA's own track-phase offset. Without mismatch the memory is at most 11.3 mV (ss_cold), and over the five mismatch seeds of settle_mismatch at ss_cold it is 9.6 to 13.8 mV (track_reset and track_reset_mismatch rows, at most 20 mV, `make test` run of commit b8a2b68). Read against zero, as the row did before, the seeds gave 10.3 to 21.6 mV, because the track-phase offset holds the outputs up to 7.6 mV apart. The track_hold figures include this memory, and the model's step starts from equalised outputs after a long track. The short opens before the hold gates close, so its charge reaches only o1 and leaves the held value alone (0.56 mV of held error at tt in the first release, against 0.54 mV with the regular-threshold short). Its drains add about 9 fF to each o1 node (see Layout).

### Switch bodies

Every sampling gate is an nfet_01v8_lvt in deep n-well in parallel with a pfet_01v8_lvt. A switched body goes to its terminal only about 16 to 28 ns after its gate closes, through a delayed copy of the phase, and returns to its rail the moment the gate opens. Until the plate has followed its new terminal, a body already tied to that terminal would forward-bias its junction. Body-to-rail devices sit in rail-tied wells of their own, and body-to-terminal devices in the switched well.

Each nfet_01v8_lvt sits in a p-well pocket of its own in deep n-well tied to vdd, sized for the device, its p-well tie and a tap (2.76 um by wn + 0.8 um). The pocket junction is in the netlist as a stand-in diode (see Limitations). It stays reverse-biased by at least 0.29 V, at the input gate's sampling edge at ss_hot_lowrc. During the gate edges a switched well swings past its rail by up to 155 mV (phases, jn_rail_mv, at ff_hot), against 73 mV in the first release, and past either of its gate's terminals by up to 16 mV at gain 1 and 75 mV at gain 4 (jn_terminal_mv, at ss_hot_lowrc, `make test` run of commit 5c573fb). The runs do not name the well of the gain-4 figure.

| Switch | Size, nfet / pfet (um) | Body while closed | Body while open |
|---|---|---|---|
| input gates, parts a and b | 0.75/0.15, 2/0.35 | input side, after the delay | rails, from the lagged track phase |
| input gate, part c | 1.5/0.15, 4/0.35 | input side, after the delay | rails, from the lagged track phase |
| top-plate gates | 2/0.15, 6/0.35 | vcmi, after the delay | rails |
| hold gates, parts a and b | 5/0.15, 15/0.35 | bottom plate, after the delay | rails |
| hold gate, part c | 10/0.15, 30/0.35 | bottom plate, after the delay | rails |
| cross gate, part b | 5/0.15, 2/0.35 | rails | rails |
| cross gate, part c | 10/0.15, 4/0.35 | rails | rails |
| output equaliser | 4/0.15, 8/0.35 | rails | rails |

Each part's gates are its share of the single 1 pF gates of the first release (input 3/8, hold 20/60), so the bottom plates keep their time constants. The input gates' bodies leave the input only with the lagged track phase, after the top plates have opened, so the charge of the body swing lands on bottom plates whose charge no longer counts. The cross gates carry common mode alone, and their pmos is cut to about the nmos's gate area, because the cross node floats and whatever channel charge the gate takes from it moves the top plates (see the design notes).

## Programmable gain

Each side's sampling capacitance is four units of 0.25 pF (11.1 um MIM) in three parts: a (one unit), b (one) and c (two). Every part samples the input in track through its own input gate, so the input load and the sampled kT/C are those of 1 pF at every gain. In hold each part goes either to its output through its hold gate (feedback) or, for parts b and c, through its cross gate to the same part of the other side (reference). A cross node carries common mode only, so it sets a differential zero without drawing charge from any port. With k feedback units the held difference is (4/k) times the sampled one.

| gain1 gain0 | Gain | Feedback parts | Reference parts | Feedback factor, parasitics left out | Input full scale |
|---|---|---|---|---|---|
| 00 | 1 | a, b, c | none | 1 | 1 V |
| 01 | 2 | a, b | c | 1/2 | 0.5 V |
| 10, 11 | 4 | a | b, c | 1/4 | 0.25 V |

At gain 1 the circuit is that of the first release split in parallel. The compensation is the same at every gain. The loop's crossover falls with the feedback factor and the margins rise, so linear settling slows while slewing stays the same.

Two latches hold the code. They are transparent while the early phase is high, that is in track and in power-down, and close when it falls, 0.6 to 1.3 ns after the clk fall (phases). The decode then drives each part's hold or cross gate from the hold phase, and each hold gate's body tie from the delayed hold phase, so the non-overlap and the body delay are the same for every part. The code must be set at least 5 ns before the clk fall (gain_setup) and must not change until 5 ns after it. These times hold for clk edges of 1 ns, as in the benches. A change at any other time, in hold, in power-down or during wake, takes effect at the next sample, and a change in the middle of a hold leaves the held value alone (gain_change).

| Figure | Limit | Gain | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| 1 V output step to 0.1% after the hold edge (ns) | at most 200 | 2 | 75.8 | 112.9 | 109.3 | 68.6 | 51.4 |
| | | 4 | 122.5 | 176.9 | 180.4 | 117.5 | 88.1 |
| held output against gain times sampled input at 1 V (mV) | at most 2 | 2 | 0.04 | 0.09 | 0.12 | 0.20 | 0.08 |
| | | 4 | 0.10 | 0.18 | 0.24 | 0.39 | 0.11 |
| the same at code 11 (mV) | at most 2 | 4 | 0.10 | | | | |
| hold-loop phase margin, differential (deg) | at least 55 | 2 | 89.0 | 99.7 | 94.6 | 85.1 | 81.1 |
| | | 4 | 91.5 | 96.6 | 93.8 | 89.4 | 87.6 |
| hold-loop crossover at the least margin (MHz) | | 2 | 23.3 | 18.5 | 18.1 | 26.6 | 28.9 |
| | | 4 | 10.4 | 7.7 | 6.9 | 12.4 | 13.4 |
| hold-loop phase margin, common mode (deg) | at least 45 | 2 | 70.9 | 82.6 | 76.7 | 60.2 | 60.1 |
| | | 4 | 71.5 | 83.0 | 77.3 | 61.0 | 61.0 |
| common-mode low-frequency gain margin, range_end -1 / 0 / +1 (dB) | at least 20 | 2 | 36.0 / 33.4 / 28.6 | 36.2 / 33.9 / 29.6 | 35.5 / 32.6 / 27.5 | 33.4 / 29.1 / 21.6 | 34.9 / 31.8 / 26.2 |
| | | 4 | 35.8 / 33.0 / 27.8 | 36.0 / 33.5 / 28.8 | 35.1 / 32.1 / 26.5 | 32.9 / 28.2 / 20.2 | 35.0 / 31.8 / 26.2 |
| model against transistors (%) | at most 15 | 4 | 2.0 | 0.2 | 4.8 | 10.7 | 3.8 |
| input-referred offset without mismatch (mV) | | 4 | -0.014 | -0.023 | -0.028 | -0.036 | 0.002 |
| sampled noise referred to the output (uVrms) | | 4 | 452 | 375 | 457 | 511 | 525 |
| sampled noise referred to the input (uVrms) | | 4 | 113 | 94 | 114 | 128 | 131 |
| en to held output within 0.1%, first hold at 650 ns (ns) | at most 1000 | 4 | | 827 | 830 | | |
| held value moved by a code change in the middle of a hold (mV) | at most 0.1 | 1 to 2 | 1.0e-06 | 5.8e-04 | 2.3e-05 | 4.4e-07 | 2.7e-08 |
| held output against 4 times the input, code set 5 ns before the clk fall (mV) | at most 2 | 4 | 0.09 | 0.16 | 0.19 | 0.28 | 0.07 |

The figures are from the `make test` run of commit 5c573fb, extracted ota, without mismatch. The phase margins and crossovers are the worst of the three hold points and the three range settings, and the gain margins the worst of the three hold points at each range setting. The model figure is that of the model bench at code 10 (gain_model row).

The step at gain 4 takes up to 180.4 ns, against 120 to 140 ns in the plan. The plan took the crossover at gain 4 to be a quarter of gain 1's. It is about a seventh of it (6.9 MHz against 47.9 MHz at ss_hot), because the zero of Rz and Cc sits below p2 at the resistor-high corners and flattens |T| between them. The 200 ns limit is met at every corner with 19.6 ns to spare.

The capacitor units match closely. Over 20 mismatch seeds at tt the gain error is -0.046% to +0.048% at 3 sigma at gain 2 and -0.10% to +0.08% at gain 4, and the input-referred offset -7.1 to +6.4 mV at both gains, as at gain 1 (`make gain_spread` on commit 5c573fb, extracted ota). These come from the MIM mismatch of the PDK's combined models that signoff runs (0.47% um / sqrt(W L), 0.04% for one unit). The PDK's older ngspice model of the same device gives 2.8% um / sqrt(W L), six times more, for which the plan expected 0.27% and 0.47%. The hub calibrates gain with the bridge, whose own sensitivity varies far more, so no row holds the mismatch gain error, and the held value is judged without mismatch.

## Timing

![wake sequence at tt](wake_tt.png)

The plot shows the whole driver waking at tt with the extracted ota, with a hub that drops clk about 20 ns after it sees ready (wake at tt on the tree of commit 5726069, drawn by rousehold.plots as `make figures` does).

| Quantity | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot | Run |
|---|---|---|---|---|---|---|
| ready after en (ns) | 339 | 471 | 431 | 251 | 268 | wake |
| en to held output within 0.1%, hold edge 20 ns after ready (ns) | 416 | 585 | 536 | 325 | 321 | wake |
| settling of that first hold (ns) | 55.6 | 83.2 | 77.9 | 48.7 | 34.6 | wake |
| settling of a later hold (ns) | 56.2 | 83.9 | 78.5 | 49.3 | 35.0 | wake |
| en to held output within 0.1%, first hold at 650 ns (ns, limit 1000) | 706 | 734 | 728 | 699 | 685 | wake |
| clk edge to hold gates (ns) | 4.32 | 6.14 | 6.20 | 6.20 | 3.40 | phases |
| non-overlap gap at gain 1 (ns, at least 0.5) | 1.90 | 2.63 | 2.85 | 2.87 | 1.55 | phases |
| non-overlap gap at gain 4 (ns, at least 0.5) | 1.99 | 2.78 | 2.98 | 2.99 | 1.61 | phases |
| every part's bottom plate within 1 mV of the input after the track edge (ns) | 22.1 | 34.4 | 31.9 | 23.6 | 18.0 | phases |
| difference left 100 ns into track after a full-scale hold (mV, at most 20) | 0.003 | 11.9 | 1.55 | 0.38 | 0.00003 | track_hold |
| least track time at gain 1 (ns) | 30 | 50 | not stated, a 40 ns track fails on this circuit | 40 | 25 | track_time, `make characterise` |
| 1 V step to 0.1% after the least track time at gain 1 (ns) | 55.8 | 87.0 | not stated | 50.7 | 34.3 | track_time, `make characterise` |
| 1 V step to 0.1% after the hold edge (ns, at most 200) | 56.0 | 83.6 | 78.2 | 49.0 | 34.9 | track_hold |

All figures are from the extracted ota at gain 1 except where a gain is named. Those of wake, phases and track_hold come from the `make test` run of commit 5c573fb (printed figures beside the rows), and those of track_time from the characterisation (doc/characterisation.md) on the circuit of commit 5726069, before the capacitor split. Since the input gates' body ties moved, a hold right after ready settles no slower than a later one, where the first release's was 4.5 to 8.8 ns slower.

The first valid hold edge is the first clk fall after ready that follows clk high with ready high. clk must stay high for the least track time before each hold edge. That time is stated at gain 1, and gains 2 and 4 have not been characterised. At ss_cold the held error reaches 2.8 mV at 40 ns of track after a full-scale reversal. There the bottom plates come within 1 mV of the input 33 ns after the track edge (phases), and the switch bodies are tied to their terminals only 28 ns after it. The runs do not separate which of the two sets the limit. After the least track time of 50 ns, the next hold at ss_cold settles in 87.0 ns, against the 120 ns aim. Settling is measured from the 50% crossing of the falling clk edge to the last exit from a 1 mV band around the value 400 to 440 ns into the hold.

## Operating point

Figures from block runs on the tree of commit 5726069 (`signoff sim` of bias_start, ota_op, and ota_ac for the OTA supply current). ota_op builds the OTA from its sub-blocks on the schematic at the 0 V hold point, and ota_ac runs the extracted ota.

| Quantity | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| unit current Iu (uA) | 10.3 | 7.0 | 9.5 | 14.1 | 14.7 |
| vbn (V) | 0.72 | 0.74 | 0.71 | 0.74 | 0.71 |
| vdd - vbpc (V) | 1.36 | 1.37 | 1.30 | 1.38 | 1.38 |
| vbnc (V) | 1.42 | 1.28 | 1.38 | 1.38 | 1.56 |
| first-stage output (V) | 1.12 | 0.80 | 0.95 | 0.90 | 1.42 |
| OTA supply current (uA) | 854 | 599 | 792 | 1170 | 1201 |

The OTA draws 120 uA in its tail, 240 uA in each second-stage branch, 80 uA in the CMFB and 70 uA in the vbnc replica at tt, all mirrored from vbn with nfet_01v8 of L = 1 um and W = 4 um per unit current.

vbnc is made inside the ota. Two source followers on inp and inn, each half a pair side, pin a replica node rt at the tail node whatever the input level. vbnc is stacked on rt through a res_high_po level shift (35 um of the 0.35 um body, about 40 kOhm) and a diode at the cascodes' current density, fed by one PMOS at Iu whose current the followers absorb. The pair's drains then sit one shift above the tail, and the shift tracks the overdrives because Iu comes from a constant-gm core on the same resistor type.

### First-stage stack

Vds - Vdsat of one finger on each side of every first-stage group, the smaller of the two sides, from ota_op. Hold is the worse of 0 V and +/-1 V differential (the smaller figure is at +/-1 V where the two differ). Track has the inputs at vcmi.

| Device | tt, 1.8 V | ss_cold, 1.62 V | ss_hot, 1.62 V | ss_hot_lowrc, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|---|---|
| tail, hold / track (mV) | 148 / 148 | 156 / 81 | 140 / 66 | 89 / 16 | 123 / 198 |
| input pair, hold / track (mV) | 206 / 207 | 121 / 126 | 149 / 179 | 125 / 165 | 287 / 266 |
| NMOS cascode, hold / track (mV) | 407 / 422 | 257 / 347 | 227 / 303 | 169 / 250 | 536 / 493 |
| PMOS cascode, hold / track (mV) | 302 / 316 | 562 / 574 | 269 / 282 | 260 / 274 | 70 / 85 |
| CMFB-driven source, hold / track (mV) | 135 / 135 | 78 / 80 | 142 / 144 | 163 / 168 | 193 / 191 |
| least in hold (stack_margin, at least 50) | 135 | 78 | 140 | 89 | 70 |

At 1.62 V the track-phase input level is 90 mV below the hold level, so the tail has the least room in track (16 mV at ss_hot_lowrc). At 1.98 V it is 90 mV above, and the PMOS cascode is the tightest device because the first-stage output sits at vdd less the second stage's Vsg. The second-stage PMOS is in triode at a 1.4 V output on 1.62 V (-88 mV at ss_hot_lowrc), which the gain at full swing below includes.

## Pole-zero cancellation

Rz is sized near (1 + CL/Cc)/gm2, so that its left-half-plane zero lands near the second pole. gm2 comes from a constant-gm bias built on the same res_high_po as Rz, which keeps gm2 Rz near constant. ota_op computes p2 and the zero from gm2, the first-stage node capacitance and Rz at the operating point, with Cc taken from the Rz Cc product measured in its AC sweep (schematic, `signoff sim` of ota_op on the tree of commit 5726069).

| Corner | p2 (MHz) | zero (MHz) | third pole, 1/(Rz C1) (MHz) | Rz (kOhm) | Cc (pF) |
|---|---|---|---|---|---|
| tt | 36.3 | 41.8 | 95 | 1.69 | 3.03 |
| ss_cold | 37.9 | 32.6 | 97 | 1.92 | 3.31 |
| ss_hot | 33.3 | 31.8 | 86 | 1.92 | 3.51 |
| ss_hot_lowrc | 39.5 | 54.6 | 105 | 1.44 | 2.76 |
| ff_hot | 37.0 | 55.2 | 101 | 1.45 | 2.76 |

Rz is 7% under the value that puts the zero on p2 at tt, because it also sets the third pole. With the 14.6 um resistor of the earlier drawing the extracted loop kept 58.7 deg at ff_hot, and with 13.6 um it keeps 60.5 deg. The zero then sits 15% above p2 at tt and within 14% below it at the slow corners. With low resistors it moves 38 to 49% above p2, because gm2 is the gm of a pfet_01v8_lvt, which the NMOS constant-gm core does not set exactly.

## Performance

The figures below are at gain 1. Extracted figures are from the `make test` run of commit 5c573fb (a whole `signoff run` of both configurations), with the ota simulated from its annotated extraction (capacitance only, each finger's sa and sb) and bias and sample_hold as schematics. Crossover, step from equalised outputs and current figures that no row holds are printed by the same run's benches. Schematic figures are from commit 5726069, the circuit before the capacitor split, with the same benches and the ota's schematic (`signoff sim signoff/rousehold.toml ota_ac hold_loop track_hold model --schematic --samples 0`), and were not run again. Model figures are from the Python model (rousehold/model.py) with its parameters taken from block runs on the extracted ota at the same corner (`make model` on commit 5c573fb). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high), ss_hot_lowrc (1.62 V, 85 C, low) and ff_hot (1.98 V, 85 C, low).

| Figure | Limit | Source | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| open-loop DC gain (dB) | at least 70 | extracted | 104.5 | 104.0 | 100.2 | 96.4 | 94.7 |
| | | schematic | 102.4 | 100.1 | 98.2 | 94.5 | 98.2 |
| open-loop DC gain at +/-1 V out (dB) | at least 70 | extracted | 101.4 | 95.1 | 84.5 | 76.6 | 91.9 |
| | | schematic | 99.4 | 91.7 | 82.9 | 75.1 | 95.7 |
| hold-loop phase margin, differential (deg) | at least 55 | extracted | 68.0 | 77.2 | 72.5 | 65.0 | 60.5 |
| | | schematic | 69.0 | 79.0 | 74.1 | 64.1 | 60.8 |
| hold-loop crossover at +1 V (MHz) | | extracted | 56.5 | 52.4 | 47.9 | 59.2 | 61.8 |
| | | schematic | 55.4 | 51.2 | 47.3 | 60.6 | 61.4 |
| hold-loop phase margin, common mode (deg) | at least 45 | extracted | 71.5 | 83.3 | 77.6 | 62.3 | 60.8 |
| | | schematic | 68.5 | 79.9 | 75.1 | 59.1 | 57.9 |
| common-mode low-frequency gain margin (dB) | at least 20 | extracted | 33.6 | 34.1 | 32.9 | 29.5 | 31.8 |
| the same at range_end -1 / +1 (dB) | at least 20 | extracted | 36.2 / 29.0 | 36.3 / 30.0 | 35.6 / 28.0 | 33.6 / 22.3 | 34.9 / 26.2 |
| | | schematic | 35.1 | 35.7 | 34.2 | 30.3 | 32.9 |
| 1 V step to 0.1% in the function bench (ns) | at most 200 | extracted | 56.0 | 83.6 | 78.2 | 49.0 | 34.9 |
| | | schematic | 47.6 | 74.0 | 68.9 | 39.3 | 32.6 |
| 1 V step from equalised outputs to 0.1% (ns) | | extracted | 56.0 | 83.5 | 78.2 | 49.0 | 34.9 |
| | | schematic | 47.6 | 74.0 | 68.8 | 39.3 | 32.6 |
| | | model | 54.8 | 80.4 | 75.3 | 49.2 | 35.1 |
| model against transistors (%) | at most 15 | extracted | 2.1 | 3.8 | 3.8 | 0.3 | 0.7 |
| | | schematic | 0.3 | 3.2 | 3.1 | 3.8 | 2.2 |
| memory of a full-scale hold 100 ns into track (mV) | at most 20 | extracted | 0.003 | 11.9 | 1.55 | 0.38 | 0.00003 |
| the same over five mismatch seeds (mV) | at most 20 | extracted |  | 9.5 to 14.3 |  |  |  |
| held-value error at 1 V (mV) | at most 2 | extracted | 0.021 | 0.041 | 0.061 | 0.099 | 0.053 |
| | | schematic | 0.55 | 0.30 | 0.28 | 0.32 | 0.51 |
| of which finite loop gain (uV) | | model | -9 | -19 | -62 | -157 | -26 |
| held difference moved by a common-mode kick, down / up (mV) | at most 1 | extracted | 0.002 / 0.002 | 0.002 / 0.002 | 0.001 / 0.001 | 0.005 / 0.004 | 0.00003 / 0.00003 |
| output common mode from vcm after the kick, down / up (mV) | at most 20 | extracted | 11.6 / 11.6 | 15.1 / 15.1 | 9.7 / 9.7 | 10.6 / 10.6 | 9.4 / 9.4 |
| output common-mode change across the kick, down / up (mV) | at most 1 | extracted | 0.041 / 0.035 | 0.049 / 0.020 | 0.057 / 0.049 | 0.012 / 0.010 | 0.015 / 0.013 |
| output common mode from vcm before the kick (mV) | | extracted | 11.55 | 15.05 | 9.61 | 10.59 | 9.38 |
| sampled noise, differential (uVrms) | at most 300 (stretch) | extracted, estimate | 180 | 152 | 190 | 206 | 209 |
| | | model | 183 | 155 | 194 | 210 | 211 |
| SNDR of a 1 V peak sine (dB) | | model | 71.8 | 73.2 | 71.3 | 70.5 | 70.5 |
| least first-stage Vds - Vdsat in hold (mV) | at least 50 | schematic sub-blocks | 135 | 78 | 140 | 89 | 70 |
| bias start-up (ns) | at most 500 | schematic | 178 | 226 | 233 | 204 | 147 |
| active supply current (mA) | at most 1.4 at tt | extracted | 0.857 | | | | 1.206 |
| power-down supply current (uA) | at most 1 at ff_hot | extracted | 0.003 | | | | 0.361 |
| output common-mode drift over 5 us (mV) | at most 20 | extracted | 0.0002 | 0.0032 | 0.0004 | 0.0004 | 0.0001 |
| held-value droop over 5 us, input reversed (mV) | at most 1 | extracted | 0.0004 | 0.0003 | 0.0007 | 0.0010 | 0.00002 |

The driver's offset without mismatch, with every finger's drawn sa and sb in the extracted ota, is -0.005 mV at tt (offset_systematic, within 1 mV), and each matched group's own stress figure is below 1e-10 mV (see Layout). The first release held a gain about 0.05% high at tt (0.53 mV at 1 V), which the model's finite-gain term (-9 uV) did not explain. It came from the input gates' bodies leaving the input ahead of the top-plate gates, so that the charge of the body swing reached bottom plates whose charge still counted. Their ties now follow the lagged track phase, and the held error at tt is 0.021 mV (see the design notes).

The energy of one wake at tt is 0.669 nJ: 372 pC from vdd at 1.8 V, from the en edge until the held output is within 1 mV of a full-scale sample, with the hold edge 20 ns after ready (415 ns, wake_energy, `make characterise` with the circuit and layout of commit 5726069, extracted ota). Only the vdd supply is counted, not the references or the input source. Asleep, the driver draws 0.361 uA at ff_hot and 3 nA at tt (power, `make test` run of commit 5c573fb). In the first release, 0.344 of its 0.351 uA at ff_hot was the second stage's pfet_01v8_lvt leaking with Vgs = 0 into vcm through the output clamps, so vcm must sink it in power-down (power, i_vcm_sink_ua, on commit 5726069). The judged window is simulated with gear.

![track and hold at tt](track_hold_tt.png)

The plot shows the whole driver at tt with the extracted ota, sampling +1 V, -1 V and 0.25 V with the input reversed in each hold (track_hold at tt on the tree of commit 5726069, drawn by rousehold.plots as `make figures` does).

The function bench (track_hold) reverses the input in every hold, and its -1 V step follows 500 ns of track after the +1 V hold. The model bench takes a 1 V step from equalised outputs after an 800 ns track, which is the step that the model describes. Input-referred offset over 40 fixed mismatch seeds is -7.1 to +6.3 mV as 3-sigma about the mean at tt, against 12 mV, with the stress of every finger included. Settling at ss_cold over five mismatch seeds is 81.6 to 87.5 ns. The held-value error at the ends of the input common-mode and vcmi ranges is 0.02 to 0.15 mV at ss_cold, ss_hot_lowrc and ff_hot.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the kT/C noise left on the sampling capacitors is integrated from .noise in the track state, the OTA and averager noise from .noise at the outputs in the hold state, and the two are added as powers. The model adds 2kT/Cs at the corner's temperature, with Cs from an AC run of the MIM capacitor at that corner, to the same hold-state estimate.

### Hold loop

![hold loop at +1 V](hold_loop_bode.png)

The plot shows the differential loop gain of the whole driver frozen in hold at +1 V at each corner, extracted ota, at gain 1 (hold_loop as run by the model bench, `make model` on commit 5c573fb). The phase margins in the table are the worst of three hold operating points, at 0 V and at +1 V and -1 V differential. At +/-1 V and 1.62 V the high output leaves its PMOS near triode, and the low-frequency loop gain falls from 99 to 84 dB at ss_hot and from 96 to 76 dB at ss_hot_lowrc (model bench). The crossover moves much less, because the first stage and Cc set it.

The differential loop gain is taken by Middlebrook's voltage and current injection between each top plate and its OTA input, with differential sources. The floating top plates get their DC level through 1 GOhm from the charge-weighted mean of their units' bottom plates, shifted to the hold level, which holds them within about 1 mV of it against the junction leakage at 85 C (ss_hot). At gain 1 every bottom plate is on its output. At gains 2 and 4 the cross nodes get theirs through 1 MOhm from the top plates' common mode, as their charge holds them, less a charge loss of 5 mV, so that the paths follow the capacitors at every frequency. The post rejects a run whose top plates sit more than 10 mV off.

The common-mode loop has two loops inside it. The CMFB loop returns the output common mode to vcm through the averager, the CMFB pair and the first-stage PMOS sources. In hold the output common mode also reaches the OTA inputs through the sampling capacitors, and a falling output common mode lowers the tail node and squeezes the tail. That cuts the first-stage current, raises o1 and lowers the outputs further, a positive loop whose gain the design review put near 1,800, and whose latched state has the outputs low and the pair off. The ota brings the CMFB output (cmfb_out) and the gate node of the first-stage PMOS sources (cmfb_in) out as two ports, which the top cell joins, and hold_loop breaks the loop between them with voltage and current injection, as it breaks the differential loop. The return ratio T at low frequency is real and negative, because the inner loop's own gain exceeds one. Its size, |T(0)|, is how much stronger the CMFB path is than the positive path into o1, and the second stage cancels out of that ratio. The tail's headroom sets the positive path, so |T(0)| falls as the hold-phase input level falls, that is towards range_end = +1 (input common mode 50 mV up, vcmi 30 mV down, top plates 80 mV lower in hold). Such a loop is stable only while |T| stays above one where T is real and negative, so the post prints that low-frequency gain margin, 20 log |T|, and the cm_gain_margin row holds it at 20 dB or more. The phase margin is read at the unity crossing as the distance of the phase, unwrapped from -180 deg at low frequency, from -180 deg.

| Figure | Limit | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|
| common-mode T at low frequency | | -47.9 | -50.8 | -44.1 | -29.8 | -38.7 |
| low-frequency gain margin (dB) | at least 20 | 33.6 | 34.1 | 32.9 | 29.5 | 31.8 |
| T at low frequency, range_end -1 / +1 | | -64.3 / -28.3 | -65.4 / -31.5 | -60.5 / -25.2 | -47.9 / -13.0 | -55.7 / -20.4 |
| gain margin, range_end -1 / +1 (dB) | at least 20 | 36.2 / 29.0 | 36.3 / 30.0 | 35.6 / 28.0 | 33.6 / 22.3 | 34.9 / 26.2 |
| phase margin, range_end -1 / +1 (deg) | at least 45 | 72.0 / 70.3 | 83.7 / 82.2 | 78.2 / 76.2 | 63.3 / 59.5 | 61.4 / 59.3 |
| phase margin at the unity crossing (deg) | at least 45 | 71.5 | 83.3 | 77.6 | 62.3 | 60.8 |
| unity crossing (MHz) | | 26.5 | 19.3 | 21.3 | 32.6 | 33.6 |

The figures are the worst of the three hold points at gain 1, from the extracted ota (hold_loop, `make test` run of commit 5c573fb). The gain-2 and gain-4 figures are under Programmable gain. The cm_gain_margin row is judged at all three range settings, and its least figure is 22.3 dB, at ss_hot_lowrc with range_end = +1.

In hold the output common mode sits 9.4 to 15.1 mV from vcm before any kick (cm_static_mv of cm_kick). In track, just before the hold edge, the same records give 5.0 to 12.3 mV, with no positive loop closed, so the offset is the CMFB pair standing off balance at rest (see Limitations) and not a shortfall of loop gain. The cm_kick bench drives 1 mA into or out of each output for 2 ns with 0.5 ns edges (2.5 pC a side) 150 ns into a +1 V hold. Pulled down, the output common mode falls by 296 to 330 mV, and pushed up it rises by 306 to 350 mV, which in either direction steers the CMFB pair fully (in a probed copy of the bench at tt on the schematic, with the earlier sources of 1.5 times the diode, the downward kick took its sense side from 46 to 0.3 uA of the 80 uA tail). The upward kick is the harsher one, because the loop can pull the outputs down only through the fixed second-stage sinks, and an output lifted above vdd runs its second-stage PMOS in reverse, which turns common mode into differential. It moves the held difference by up to 95 mV at ss_cold (18 mV downward), and the difference comes back within 1 mV of its level before the kick after 61 ns (28 ns downward), in the `make test` run of commit 5c573fb.

| Kick figure, down / up | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| common-mode excursion (mV) | 322 / 350 | 322 / 348 | 330 / 337 | 296 / 306 | 311 / 339 |
| largest differential excursion (mV) | 3.3 / 46.7 | 17.5 / 94.6 | 35.5 / 87.1 | 49.0 / 83.9 | 6.0 / 24.5 |
| back within 1 mV (ns) | 22.7 / 42.1 | 28.4 / 60.6 | 40.4 / 51.6 | 34.2 / 31.5 | 22.3 / 28.7 |

The figures are from cm_kick in the `make test` run of commit 5c573fb, extracted ota. 200 ns after a kick of either sign the held difference has moved by at most 0.006 mV, the common mode is within 15.1 mV of vcm, and it has moved by at most 0.057 mV from where it stood just before the kick (rows cm_kick_diff, cm_kick_cm and cm_kick_change, at most 1, 20 and 1 mV).

## Settling model

rousehold/model.py predicts the 0.1% settling time of a hold step as three parts:

| Part | Source | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|
| clk edge to hold gates (ns) | phases | 4.3 | 6.1 | 6.2 | 6.2 | 3.4 |
| slewing (ns) | ota_step slew rate | 23.5 | 40.0 | 27.2 | 14.1 | 14.5 |
| linear settling (ns) | hold_loop T(s) at +1 V | 26.9 | 34.2 | 41.8 | 28.9 | 17.3 |
| differential slew rate (V/us) | ota_step | 36.3 | 22.5 | 30.8 | 54.1 | 55.3 |
| step left to linear settling (mV) | | 145 | 100 | 162 | 237 | 200 |
| hold-gate resistance (Ohm) | hold_loop operating point | 79 | 192 | 151 | 151 | 74 |
| hold gates with the feedback capacitance (ns) | | 0.08 | 0.22 | 0.17 | 0.13 | 0.07 |
| sampling capacitance of a side (pF) | four MIM units at the corner | 1.01 | 1.15 | 1.15 | 0.89 | 0.89 |
| systematic offset (mV) | offset, no mismatch | -0.005 | -0.023 | -0.028 | -0.037 | 0.028 |

The figures are at gain 1, from the model bench on the extracted ota (`make model` on commit 5c573fb). ota_step runs with the sampling units' drawn size (11.1 um), as many units in feedback as the gain leaves there and the rest to ground, and with the hold-gate resistance that hold_loop reads at the corner and gain.

| Corner | Gain | Model (ns) | Transistors (ns) | Error (%) | Slewing (ns) | Linear (ns) | Slew rate (V/us) | Finite-gain error at 1 V (uV) |
|---|---|---|---|---|---|---|---|---|
| tt | 2 / 4 | 74.9 / 125.0 | 75.8 / 122.5 | -1.2 / +2.0 | 21.4 / 24.1 | 49.2 / 96.7 | 34.8 / 26.6 | -17 / -34 |
| ss_cold | 2 / 4 | 109.5 / 176.5 | 112.9 / 176.9 | -3.0 / -0.2 | 38.1 / 41.9 | 65.4 / 128.6 | 22.0 / 18.0 | -36 / -71 |
| ss_hot | 2 / 4 | 109.9 / 189.1 | 109.3 / 180.4 | +0.5 / +4.8 | 25.2 / 31.2 | 78.6 / 151.8 | 28.6 / 20.2 | -121 / -233 |
| ss_hot_lowrc | 2 / 4 | 72.8 / 130.0 | 68.6 / 117.5 | +6.2 / +10.7 | 12.1 / 14.1 | 54.7 / 109.8 | 49.6 / 34.3 | -304 / -571 |
| ff_hot | 2 / 4 | 52.6 / 91.3 | 51.3 / 87.9 | +2.6 / +3.8 | 12.8 / 14.6 | 36.5 / 73.3 | 51.8 / 37.7 | -51 / -102 |

At gains 2 and 4 the linear part grows with the lower crossover, while slewing stays within a few ns of gain 1's (`make model` on commit 5c573fb, build/model/summary.md). The gain_model row holds the gain-4 error to 15% at every corner in CI.

The hold gates are inside the measured T(s), and their time constant with the sampling capacitor is 0.22 ns at most, so they add no term of their own. The linear part is the step response of T/(1 + T), where T(s) is the measured loop gain at the hold point of the step's final value, obtained as twice the inverse transform of Re{T/(1 + T)}. It is normalised to its final value, so the finite-gain error is a separate term. The loop slews until the part of the step that is left is small enough for the steepest slope of that response to stay within the slew rate. The linear response is not that of a single crossover and margin. The zero of Rz and Cc sits below p2 at the resistor-high corners (see Pole-zero cancellation), and the resulting doublet slows the tail. In the runs before the LVT short, a small step still had 11 to 13% of its error left after 10 ns at ss_cold and ss_hot, where one pole at the crossover would leave 3 to 5%, and that remainder decayed with a time constant near 10 ns. The model follows such a tail because it uses the whole measured T(s).

![settling, model and transistors](model_settling.png)

The plot sets the model's step (dashed) beside the transistor step of the whole driver at each corner at gain 1 (model bench, `make model` on commit 5c573fb, extracted ota). The model bench (`model` in signoff/rousehold.toml) repeats the block runs and the transistor step at each corner in CI and prints settle_error_pct, which the model_agreement row holds to 15%.

The model also gives the finite-gain error of the held value, -v/(1 + T0(v)), with T0 interpolated in v squared between the loop gains at 0 V and full scale, and the SNDR of a sampled sine. Each SNDR record is 8192 samples of a coherent sine (2047 cycles) with the finite-gain error, the incomplete settling of each hold after 200 ns, and seeded Gaussian noise of the sampled-noise figure above. The model's offset is the systematic offset of the offset bench at the corner without mismatch. It adds only a DC term, which the SNDR leaves out, and the mismatch offset of the offset row (-7.1 to +6.2 mV at 3 sigma) is not in the model.

![SNDR against amplitude](model_sndr.png)

The plot shows the SNDR against the output amplitude at each gain, the least of the five corners with their spread shaded (`make model` on commit 5c573fb). It rises 20 dB a decade up to full scale at every gain and corner, so noise sets it. At a 1 V output it is 70.5 to 73.2 dB at gain 1, 67.0 to 69.7 dB at gain 2 and 62.3 to 65.0 dB at gain 4, because the sampled charge noise reaches the output multiplied by the gain while the input's full scale shrinks by it. With the noise left out (no amplifier noise and a 1 F sampling capacitor in the model, parameters of `make model` on commit 5726069), the gain lost at full swing alone gave 91.5 dB at full scale at ss_hot_lowrc and 97.0 dB at ss_hot at gain 1.

## Layout

![ota layout](ota_layout.png)

The picture is drawn by layout/ota.py itself (its --png option, which `make figures` uses), with the Cc square at the top and the NMOS rows at the bottom. layout/ota.py draws the ota cell with klayout.db into build/gds/ota.gds (`make layout`, which CI runs). The cell is 74.2 by 238.9 um (17,723 um2). It has zero errors in the PDK's KLayout deck and in Magic's full rules, and LVS matches 99 devices and 13 ports (signoff/ota.toml, `make test` run of commit 5726069). Antenna and density rules are not run. From the bottom up it holds the NMOS rows (tails with the CMFB and replica tails, the CMFB pair, the input pair with the replica followers, the NMOS cascodes, small switches with the LVT first-stage short in five fingers, so that o1p and o1n each carry three of its diffusions), the nulling resistors, the PMOS rows (small switches with the replica's source, the PMOS cascodes, the second stage, the CMFB-driven sources and the CMFB loads), the second-stage sinks, the averager with the level shift and the bridges, and the Cc square on top.

| Group | Arrangement |
|---|---|
| input pair, 8 fingers of 4/0.5 a side | two-finger units (drain in the middle, source shared with the next unit) in the order A B B A B A A B on one diffusion, two dummies at each end on the source, common gate strips |
| CMFB pair, 8 fingers of 5/0.5 a side | the same way |
| CMFB loads, 8 fingers of 7.5/0.5 a side | the same way |
| CMFB-driven sources, 12 fingers of 8/0.5 a side | the same way, units in the order A B A B B B A A A B A B |
| tails | one row with dummies at the ends, the same 4 um finger as the bias unit |
| cascodes | islands of one two-finger unit each, interleaved and mirrored about the cell's axis |
| Cc | four 27.4 um MIM units in a 2 by 2 cross-coupled square, top plate (metal 4) on czp and czn |
| bridges | two 14.1 um MIM units, top plate on mid |
| Rz | each resistor as two 6.8 um halves in the order A B B A, with a dummy at each end |
| averager, level shift | res_high_po segments side by side with a dummy at each end, heads on metal 1; the averager is six 33.3 um segments a side |

The kit's MOS models carry the length-of-diffusion stress effect (sa, sb), and pfet_01v8's threshold term is 3.4 times the nfet's. In each matched group the two sides see mirror-image distances to the diffusion ends, so the stress shifts both sides alike and the groups share one centroid. The order A B B A A B B A can't do that, because one side always holds the fingers nearest an end, and single fingers sharing every source and drain can't be put in the order A B B A B A A B. Hence the two-finger units. The dummies carry the common source on all their terminals, so that LVS drops them and dp and dn carry the same junction.

Magic's netlist has no sa or sb. `make extracted` takes it from `signoff extract layout/magic.toml ota`, a configuration without an `extracted` key kept outside signoff/, and rousehold/annotate.py adds each finger's sa and sb from the drawing into build/extracted/ota_stress.spice. layout/ota.py writes each gate's device and nets on its shape, and the annotator matches every MOS line of Magic's netlist to one drawn finger by model, size and nets, and fails on any line or finger left over. Both configurations sign off on that netlist (the ota's `extracted` key), so every extracted figure in this datasheet includes the stress.

| Stress figure at tt (stress bench, `make test` run of commit 5726069) | Value |
|---|---|
| input pair, gate difference at equal current (stress_offset, within 1 mV) | below 1e-10 mV |
| CMFB pair | below 1e-10 mV |
| CMFB-driven sources | below 1e-10 mV |
| CMFB loads | below 1e-10 mV |
| whole driver, offset without mismatch on the annotated extraction (offset_systematic, within 1 mV) | -0.005 mV |

The stress bench simulates each marked finger of a group with its own sa and sb on the kit's device at the group's bias, so it reads the drawing alone. The offset row and offset_systematic read the annotated extraction. With the source row in its earlier order (p n n p units with one dummy at each end), the driver's offset without mismatch was -3.1 mV at tt. A pytest (tests/test_layout.py) reads the drawn GDS and checks, for every matched group, the same area and one centroid on both sides, mirrored sa and sb for the transistor groups, and two dummies at each end for the two-finger rows. The marks that it reads are set by layout/ota.py from the diffusion nets beside each gate, and the test draws two patched copies of the script that must fail (the earlier source row, and its drains in blocks).

The CMFB loads and sources mirror each other and both use fingers of 7 um or more. The PDK's pfet_01v8 models are binned in width with an edge at 7 um, and loads of 6.25 um fingers against sources of 9.375 um moved the output common mode by about 10 mV. Cc sits above the cell rather than over the second stage.

Extracted wiring capacitance from the `make test` run of commit 5726069, without the MIM plate overlap that Magic counts in parallel with each capacitor (140.7 to 140.9 fF beside Cc and 21 to 23 fF beside each bridge on each output):

| Net | Wiring (fF) | Design target (fF) |
|---|---|---|
| o1p | 73.0 | 50 |
| o1n | 72.3 | 50 |
| outp | 114.2 | 100 |
| outn | 115.5 | 100 |

Both targets are exceeded. On o1, about 31 fF is the second-stage gate's own overlap to its contacts and about 13 fF the PMOS cascode drains, so 50 fF can't be reached at these device sizes, and the LVT first-stage short with its wiring added about 9 fF. The sides differ by 0.7 fF on o1 and 1.3 fF on the outputs. On the outputs the bottom plates add about 50 fF to the substrate, and the rest is wiring and device contacts. These loads are included in every extracted figure above. Against the schematic they cost 0.4 to 1.8 deg of differential margin and add about 16% to the settling time at ss_cold.

## Changes from the reference design

The starting design is the fully differential two-stage OTA of the CMOS OpAmp Course Project (sections 3 and 4), sized with generic 1.8 V models and without power-down. The changes carried to SKY130 are listed below.

| Item | Reference | Rousehold | Reason |
|---|---|---|---|
| first-stage tail | 33.33/1, 114 uA | 4 x 12/1, 120 uA | mirrored from the bias unit (4/1 at Iu) |
| input pair | 50/1 | 4 x 8/0.5 each side, drawn as 8 x 4/0.5 | lower input capacitance and Vgs for tail headroom; offset still within budget |
| NMOS cascodes | 20.65/1, gate from a bias voltage | 2 x 8/0.5, gate from a replica of the tail node inside the ota | vbnc follows the input level and the overdrives, so the pair and cascodes keep their margin at every corner |
| PMOS cascodes | 33.6/1 | 2 x 40/0.5 | pfet_01v8 threshold near 1 V needs wide devices for low Vsg |
| first-stage PMOS sources | 55.38/1, gate from a bias voltage | 3 x 32/0.5, gate from the CMFB diode (2 x 30/0.5) | CMFB output is the diode-connected load on the sense side, so its pole is far above the common-mode crossover; 1.6 times the diode's width, not 1.5, because the diode sits at a larger Vsd |
| second stage | pfet 81/0.3, 572 uA | pfet_01v8_lvt 10 x 20/1, 240 uA | pfet_01v8 at ss_cold needs 1.27 V of Vsg, which leaves no room for the telescopic stack at 1.62 V; the width keeps 76 dB of gain at a 1.4 V output on 1.62 V |
| second-stage sinks | 20.1/0.5 | 4 x 24/1 | mirrored from the bias unit |
| Cc, Rz | 2.5 pF, 1.9 kOhm | 3 pF MIM, 1.7 kOhm res_high_po 2.85 um wide | Rz near (1 + CL/Cc)/gm2, 7% under it for the third pole 1/(Rz C1); 2.85 um keeps the head resistance small; 3 pF for 84 ns at ss_cold |
| CMFB | one pair on each output, high-impedance output | res_high_po averager (95 kOhm) with 0.4 pF bridges, one pair, 80 uA | a pair on each output is fully steered by a 1 V hold; bridges of 0.4 pF rather than 0.2 pF raised pm_cm at ss_hot_lowrc from 56.7 to 64.4 deg (schematic, hold_loop) |
| bias | resistor-referenced diode chain, 10 kOhm | constant-gm core, 7.1 kOhm res_high_po, start-up, power-down, ready | gm tracks 1/R of the same resistor as Rz; power-down and wake |
| sampling | none | flip-around with 1 pF MIM per side and LVT gates | kT/C noise near 100 uV at 85 C |
| supply current | about 1.3 mA in the OTA (572 uA a side in the second stage) | 0.86 mA for the whole driver at tt | the 1.4 mA budget holds the bias, phases and drivers as well |

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the five corners. Inputs come through 1 kOhm per side, clk and en through 100 Ohm with 1 ns edges, vcm and vcmi through 100 Ohm, and each output carries 5 pF. Benches that contain the ota use its extracted layout with each finger's sa and sb (see Layout), except ota_op.

| Bench | Configuration | Figures |
|---|---|---|
| bias_start | bias alone, from en and from a supply ramp, with OTA gate loads | t_start_ns, ready_ns |
| ota_ac | OTA with the bias cell, open loop at the hold input common mode, DC point held by 1 GOhm of differential feedback, at 0 and +/-1 V out | gain_db, gain_swing_db, ugf_mhz |
| ota_op | OTA built from its sub-blocks on the schematic, so that device probes exist | stack_margin_mv and each group's margin in hold and track, p2_mhz, z_mhz |
| ota_step | OTA in a capacitive feedback configuration, 1 V step, with the feedback capacitor and hold-gate resistance as parameters | t_settle_ns, slew_v_per_us (no row; the model runs it with the cell's capacitor and hold_loop's gate resistance) |
| phases | sample_hold alone with a stand-in for the OTA output, at gains 1 and 4 so that every part's hold and cross drive moves | gap_ns, spurious_holds, hold_delay_ns, tie delays, junction voltages |
| hold_loop | whole driver frozen in hold at 0 and +/-1 V, differential loop broken at the OTA inputs, common-mode loop broken between cmfb_out and cmfb_in; also at the ends of the input and vcmi ranges, and at gains 2 and 4 | pm_diff_deg, pm_cm_deg, gm_cm_low_db, r_hold_ohm |
| track_hold | whole driver, samples giving +1 V, -1 V and 0.25 V at the output, the input reversed during each hold; also at the ends of the input and vcmi ranges, over five mismatch seeds at ss_cold, and at gains 2 and 4 | t_settle_ns, held_error_mv, track_reset_mv, gain_error_pct, offset_input_mv |
| gain_change | whole driver, a constant input, the code moved from 00 to 01 in the middle of a hold and to 10 5 ns before the next clk fall | hold_change_mv, setup_error_mv |
| cm_kick | whole driver, 2.5 pC driven into or out of each output (kick_sign +1 or -1) 150 ns into a +1 V hold | kick_diff_mv, kick_cm_mv, kick_cm_change_mv, cm_static_mv, kick_depth_mv, kick_diff_peak_mv, kick_recover_ns |
| wake | whole driver from power-down, four cases of en, clk and ready; also at gain 4 at ss_cold and ss_hot | t_wake_ns, spurious_hold_mv, first_hold_settle_ns, later_hold_settle_ns |
| power | an operating point with en low, then one clock period awake and 10 us asleep with a full-scale input, gear integration | i_active_ma, i_pd_ua, i_pd_op_ua, i_vcm_sink_ua |
| offset | zero input, held output, 40 mismatch seeds | offset_mv, offset_input_mv |
| noise | .noise in track and in hold, at gains 1 and 4 | vn_diff_uv, vn_input_uv |
| long_hold | one +1 V sample held 5 us while the input reverses | cm_drift_mv, droop_mv |
| model | command bench (rousehold/model_bench.py): runs hold_loop, ota_step, ota_ac, phases, offset and an AC run of the sampling capacitors at its corner and gain code through the corner's header and netlist, runs the model, then simulates a 1 V output step of the whole driver (benches/model/step.sp); at gain 1 and, for the gain_model row, at gain 4 | settle_error_pct and the model's own figures |
| stress | command bench (rousehold/stress.py): each marked finger of the input pair, the CMFB pair, the CMFB-driven sources and the CMFB loads from the drawn GDS with its own sa and sb on the kit's device, at the group's bias, tt | stress_offset_mv, cmfb_stress_offset_mv, source_stress_offset_mv, load_stress_offset_mv |

signoff/ota.toml signs the drawn ota off on its own: DRC, LVS, the annotated extraction, the open-loop gain of the extracted ota alone at tt, ss_hot_lowrc and ff_hot (94.7 to 104.5 dB, `make test` run of commit 5726069), and a planted layout fault (the input pair's B units drawn onto dp), which LVS must catch.

Settling time is measured from the 50% crossing of the falling clk edge to the last time the differential output leaves a 1 mV band around its value 400 to 440 ns into the hold. The input is reversed 450 ns into every hold, and the held-value error is read at the end of the hold, after that reversal.

Six planted faults check that the sign-off catches a designer's slips. Each is a patch in tests/cases/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| pair_finger_swapped (signoff/ota.toml) | the input pair's B units drawn with their drain on dp | LVS |
| second_stage_half_width | the second stage written and drawn at 10/1 a finger instead of 20/1, which lowers the loop gain that the model uses; the annotated extraction is rebuilt from it | gain_swing row |
| startup_pullup_short | the bias start-up pull-up written with L = 2 instead of 20, so the kick stays partly on after start-up | bias_startup row |
| ready_gate_bypassed | the phase generator's ready gate fed en twice, so a clk fall before ready starts a hold | phase_spurious row |
| source_row_old_order | the CMFB-driven sources drawn in their earlier order, p n n p units with one dummy at each end, so that sp holds both outermost fingers (-3.1 mV of offset at tt) | offset_systematic row, on the annotated extraction |
| cross_select_one_bit | part c's cross select taken from the latched gain0 bit alone, so that at code 10 part c floats and the gain is 2 instead of 4 | gain_setup row (405 mV at tt in a patched copy) |

## Limitations

- The p-well to deep n-well junctions of the switches are a stand-in diode written from the PDK's pw2dn figures without series resistance, because the PDK's own diode stops the transient in ngspice.
- Only the ota is drawn. bias and sample_hold are schematics, and the wires between the blocks are not modelled except an estimated 20 fF on ready.
- Antenna and density rules are not run on the drawn ota.
- The ota's extracted fingers carry their drawn sa and sb, but bias and sample_hold are schematics without them, so a mirror from the bias cell into the ota includes the stress of the ota's side alone.
- signoff's row table labels every row "met on the schematic" in this configuration of kind models, although the ota in those runs is its extracted netlist (the wiring capacitors in each run's cells.spice).
- The open-loop gain at +/-1 V is 76.6 dB at ss_hot_lowrc against a design target of 78 dB (the limit is 70 dB).
- The input-referred offset is -7.1 to +6.2 mV at 3 sigma, over the 5 mV design target (the limit is 12 mV). Forty seeds leave the 3-sigma figure uncertain by about a fifth, and a change of the device list alone moves it by as much (see the design notes).
- The extraction exceeds its design targets on o1 and the outputs (see Layout).
- In hold the output common mode sits 9.4 to 15.1 mV from vcm (cm_static_mv of cm_kick, `make test` run of commit b8a2b68). It is not a shortfall of loop gain, since track, where no positive loop is closed, already shows 5.0 to 12.3 mV. The CMFB pair stands off balance at rest, probably because its diode-connected side sits at a larger Vsd than the sources that it mirrors into. Sources of 1.6 times the diode's width take up most of it, and a larger ratio costs common-mode margin at ff_hot (see the design notes). It was not balanced further.
- The model describes a step from equalised outputs. It has no track-phase acquisition, no charge injection and no mismatch, and its noise is the .noise estimate plus kT/C.
- The 1 V output step at gain 4 takes up to 180.4 ns, against the plan's 120 to 140 ns (see Programmable gain). The limit of 200 ns is met at every corner.
- The common-mode gain margin at gain 4 with range_end = +1 is 20.2 dB at ss_hot_lowrc, 0.2 dB above its limit. The frozen hold computes the top plates' level at gains 2 and 4 from the capacitor charges, with the cross nodes' charge loss taken at 5 mV, against the -4 to +1 mV that track_hold at gain 4 showed at ss_hot and ss_hot_lowrc, so its level is at or below the circuit's.
- The code must not change from 5 ns before the clk fall until 5 ns after it. The setup time is judged (gain_setup), the hold time after the fall is not, and the latches close 0.6 to 1.3 ns after the clk fall (phases).
- The mismatch gain error comes from the MIM mismatch of the PDK's combined models (0.04% a unit). The PDK's older ngspice model of the device gives six times more (see Programmable gain).
- The schematic lines of the Performance table, and the characterisation (doc/characterisation.md) and crossings (doc/crossings.md), are from the circuit of commit 5726069, before the capacitor split, and were not run again on this one.
- Crossings beyond the five corners are recorded in doc/crossings.md. At ss_cold_lowrc the hold-loop bench's operating point at the 0 V hold level falls into the latched state of the common-mode loop that the frozen hold closes at DC, so that crossing has no hold-loop figure at 0 V. The same happened at ff_cold_lowvdd with range_end = +1. The +/-1 V points of both and the transient benches at both crossings are normal. Over the other crossings and range settings the common-mode gain margin is at least 24.6 dB (tt_hot_lowvdd_lowrc, range_end = +1).
