# Rousehold datasheet

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A). It wakes from power-down, takes a 1 V differential sample from a bridge sensor, drives it onto 5 pF on each output and settles to 0.1% within 200 ns of the hold edge, then sleeps again. The hub that uses it is almost always asleep, so the driver's wake-up and settling set the hub's awake time.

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
 inp,inn >│ sample_hold: 1 pF MIM per side, LVT gates with switched bodies, output      │<───────┘
  vcmi ──>│ equaliser, phase generator with the arm latch                               │
          └────────────────────────────────────────────────────────────────────────────┘
```

| Cell | Files | Contents |
|---|---|---|
| bias | cells/bias.spice | constant-gm core on a res_high_po resistor, start-up, diode-connected mirrors for vbn and vbpc, power-down switches, ready flag |
| ota | cells/ota.spice, ota_stage1.spice, ota_stage2.spice, cmfb.spice, drawn by layout/ota.py | telescopic-cascode first stage with its own vbnc replica, PMOS common-source second stage with Miller Cc and nulling Rz, continuous-time CMFB, first-stage short in track, power-down clamps |
| sample_hold | cells/sample_hold.spice, clock_phases.spice | 1 pF sampling capacitors, LVT transmission gates with switched bodies, output equaliser, phase generator with the arm latch |

The top cell rousehold (cells/rousehold.spice) joins the three blocks. The ota is drawn and is simulated from its extracted layout, while bias and sample_hold are schematics with junction areas and an estimated wire load on ready. The flip-around capacitor returned to outp sits on the OTA's inverting input, so xp drives the OTA's inn and xn its inp.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | high wakes the driver, low is power-down |
| clk | input | high tracks; a falling edge that follows clk high with ready high samples and starts the hold |
| ready | output | high once the bias and the OTA have recovered |
| inp, inn | input | differential input, 1 V differential full scale, common mode vdd/2 +/- 50 mV; may move over its whole range at any time, also during hold |
| vcm | input | 0.9 V output common-mode reference |
| vcmi | input | OTA input common-mode level in track, vdd/2 + 0.13 V +/- 30 mV |
| outp, outn | output | held differential output, 5 pF on each |

## Operating conditions

| Quantity | Range |
|---|---|
| supply vdd | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| input common mode (inp + inn)/2 | vdd/2 +/- 50 mV |
| vcmi | vdd/2 + 0.13 V +/- 30 mV, through at most 100 Ohm |
| vcm | 0.9 V, through at most 100 Ohm |
| load | 5 pF on each output |
| differential input | +/-1 V full scale, linear to the figures below |

In hold the OTA's input common mode is vcmi + vcm - (inp + inn)/2, 1.03 V at the nominal levels and at every supply. The ends of both ranges, the lowest hold-phase level (input common mode + 50 mV with vcmi - 30 mV) and the highest (- 50 mV with + 30 mV), are judged by the function_range row at ss_cold, ss_hot_lowrc and ff_hot, where the held-value error is at most 0.57 mV (release run, extracted ota).

The linear differential output range is the largest sample whose held value stays within 2 mV of the input, for that amplitude and every smaller one (`make characterise`, extracted ota, swept 0.8 to 1.6 V).

| Corner | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| linear output range (V, differential peak) | at least 1.6 | 1.3 | 1.3 | 1.2 | at least 1.6 |
| held error at that amplitude (mV) | 0.15 | 0.18 | 0.25 | 0.13 | 0.12 |
| held error one step above (mV) | | 21.1 at 1.4 V | 39.6 at 1.4 V | 3.7 at 1.3 V | |

Above the range the high output leaves the second-stage PMOS in deep triode at 1.62 V, and the loop gain collapses. The full scale of 1 V has 0.2 to 0.6 V of margin at every corner.

## Operation

In track the input gates connect inp and inn to the bottom plates of the sampling capacitors, the top plates (xp, xn) sit at vcmi, the outputs are shorted to each other and the OTA's first-stage outputs are shorted by trk. The CMFB holds the output common mode at vcm meanwhile. At the falling clk edge the early phase opens the top-plate gates first, so only their signal-independent charge is injected, and then the input gates open. After a non-overlap gap of 1.58 to 2.86 ns the hold gates connect the bottom plates to the outputs, and the OTA drives outp - outn to the sampled inp - inn. A rising clk edge opens the hold gates and returns the driver to track, with the top-plate gates closing before the input gates.

| Phase | Switches closed | State |
|---|---|---|
| track (clk high, or arm low) | input gates, top-plate gates, output equaliser, first-stage short | capacitors follow the input; outputs pulled together |
| sample (clk falls with arm set) | early phase opens the top-plate gates, then the input gates open | |
| hold (after the non-overlap gap) | hold gates | outp - outn equals the sampled inp - inn |
| power-down (en low) | as in track; first-stage outputs and CMFB node pulled to vdd, outputs clamped to vcm, bias off | leakage only |

The arm latch is set by clk high with ready high and cleared by ready low. The hold request is arm and not clk. A clk fall while ready is low is therefore ignored, and ready rising while clk is low starts no hold. The first valid hold edge is the first clk fall after ready, following a clk high with ready high. ready rises 248 to 466 ns after en over the corners (wake), and a hold started 20 ns after ready settles as fast as any later one, so the OTA has recovered by then.

The output equaliser does not bring the outputs fully together at the slow corners. At ss_cold 0.45 to 0.48 V of the previous held value is left after 50 to 100 ns of track (0.22 V at tt after 30 ns), so the next hold starts from there. The track_hold figures include this, and the model's step starts from equalised outputs after a long track.

### Switch bodies

Every sampling gate is an nfet_01v8_lvt in deep n-well in parallel with a pfet_01v8_lvt. A switched body goes to its terminal only about 16 to 28 ns after its gate closes, through a delayed copy of the phase, and returns to its rail the moment the gate opens. Until the plate has followed its new terminal, a body already tied to that terminal would forward-bias its junction. Body-to-rail devices sit in rail-tied wells of their own, and body-to-terminal devices in the switched well.

Each nfet_01v8_lvt sits in a p-well pocket of its own in deep n-well tied to vdd, sized for the device, its p-well tie and a tap (2.76 um by wn + 0.8 um). The pocket junction is in the netlist as a stand-in diode (see Limitations). It stays reverse-biased by at least 0.29 V, at the input gate's sampling edge at ss_hot_lowrc.

| Switch | Size, nfet / pfet (um) | Body while closed | Body while open |
|---|---|---|---|
| input gates | 3/0.15, 8/0.35 | input side, after the delay | rails |
| top-plate gates | 2/0.15, 6/0.35 | vcmi, after the delay | rails |
| hold gates | 20/0.15, 60/0.35 | bottom plate, after the delay | rails |
| output equaliser | 2/0.15, 4/0.35 | rails | rails |

## Timing

![wake sequence at tt](wake_tt.png)

The plot shows the whole driver waking at tt with the extracted ota, with a hub that drops clk about 20 ns after it sees ready (wake, `make figures`).

| Quantity | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot | Run |
|---|---|---|---|---|---|---|
| ready after en (ns) | 336 | 466 | 428 | 248 | 267 | wake, release run |
| en to held output within 0.1%, hold edge 20 ns after ready (ns) | 418 | 581 | 535 | 323 | 320 | wake, release run |
| en to held output within 0.1%, first hold at 650 ns (ns, limit 1000) | 707 | 736 | 730 | 700 | 685 | wake, release run |
| clk edge to hold gates (ns) | 3.98 | 5.72 | 5.75 | 5.76 | 3.12 | phases, make model |
| non-overlap gap (ns, at least 0.5) | 1.93 | 2.64 | 2.86 | 2.86 | 1.58 | phases, release run |
| bottom plates within 1 mV of the input after the track edge (ns) | 20.3 | 33.2 | 30.2 | 22.6 | 16.2 | phases, release run |
| least track time (ns) | 30 | 50 | 50 | 50 | 25 | track_time, make characterise |
| 1 V step to 0.1% after the hold edge (ns, at most 200) | 56.6 | 112.0 | 79.7 | 50.1 | 35.4 | track_hold, release run |

The first valid hold edge is the first clk fall after ready that follows clk high with ready high. clk must stay high for the least track time before each hold edge. At ss_cold the held error reaches 2.8 mV at 40 ns of track after a full-scale reversal. There the bottom plates come within 1 mV of the input 33 ns after the track edge (phases), and the switch bodies are tied to their terminals only 28 ns after it. The runs do not separate which of the two sets the limit. Settling is measured from the 50% crossing of the falling clk edge to the last exit from a 1 mV band around the value 400 to 440 ns into the hold.

## Operating point

Figures from the release run, bias_start and ota_op. ota_op builds the OTA from its sub-blocks on the schematic at the 0 V hold point.

| Quantity | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|
| unit current Iu (uA) | 10.3 | 7.0 | 9.5 | 14.1 | 14.6 |
| vbn (V) | 0.72 | 0.74 | 0.71 | 0.74 | 0.71 |
| vdd - vbpc (V) | 1.36 | 1.37 | 1.30 | 1.38 | 1.38 |
| vbnc (V) | 1.42 | 1.28 | 1.38 | 1.38 | 1.56 |
| first-stage output (V) | 1.13 | 0.80 | 0.95 | 0.90 | 1.42 |
| OTA supply current (uA) | 827 | 574 | 768 | 1140 | 1168 |

The OTA draws 120 uA in its tail, 240 uA in each second-stage branch, 80 uA in the CMFB and 70 uA in the vbnc replica at tt, all mirrored from vbn with nfet_01v8 of L = 1 um and W = 4 um per unit current.

vbnc is made inside the ota. Two source followers on inp and inn, each half a pair side, pin a replica node rt at the tail node whatever the input level. vbnc is stacked on rt through a res_high_po level shift (35 um of the 0.35 um body, about 40 kOhm) and a diode at the cascodes' current density, fed by one PMOS at Iu whose current the followers absorb. The pair's drains then sit one shift above the tail, and the shift tracks the overdrives because Iu comes from a constant-gm core on the same resistor type.

### First-stage stack

Vds - Vdsat of one finger on each side of every first-stage group, the smaller of the two sides, from ota_op. Hold is the worse of 0 V and +/-1 V differential (the smaller figure is at +/-1 V where the two differ). Track has the inputs at vcmi.

| Device | tt, 1.8 V | ss_cold, 1.62 V | ss_hot, 1.62 V | ss_hot_lowrc, 1.62 V | ff_hot, 1.98 V |
|---|---|---|---|---|---|
| tail, hold / track (mV) | 148 / 148 | 156 / 81 | 140 / 66 | 89 / 16 | 123 / 198 |
| input pair, hold / track (mV) | 206 / 207 | 121 / 126 | 149 / 179 | 125 / 165 | 286 / 266 |
| NMOS cascode, hold / track (mV) | 407 / 422 | 256 / 347 | 224 / 303 | 165 / 250 | 537 / 494 |
| PMOS cascode, hold / track (mV) | 302 / 316 | 562 / 575 | 269 / 282 | 261 / 274 | 71 / 85 |
| CMFB-driven source, hold / track (mV) | 125 / 125 | 70 / 71 | 131 / 133 | 150 / 155 | 179 / 177 |
| least in hold (stack_margin, at least 50) | 124 | 70 | 131 | 89 | 71 |

At 1.62 V the track-phase input level is 90 mV below the hold level, so the tail has the least room in track (16 mV at ss_hot_lowrc). At 1.98 V it is 90 mV above, and the PMOS cascode is the tightest device because the first-stage output sits at vdd less the second stage's Vsg. The second-stage PMOS is in triode at a 1.4 V output on 1.62 V (-88 mV at ss_hot_lowrc), which the gain at full swing below includes.

## Pole-zero cancellation

Rz is sized as (1 + CL/Cc)/gm2, so that its left-half-plane zero lands on the second pole. gm2 comes from a constant-gm bias built on the same res_high_po as Rz, which keeps gm2 Rz near constant. ota_op computes p2 and the zero from gm2, the first-stage node capacitance and Rz at the operating point, with Cc taken from the Rz Cc product measured in its AC sweep (schematic, release run).

| Corner | p2 (MHz) | zero (MHz) | third pole, 1/(Rz C1) (MHz) | Rz (kOhm) | Cc (pF) |
|---|---|---|---|---|---|
| tt | 36.3 | 38.3 | 89 | 1.81 | 3.03 |
| ss_cold | 37.9 | 30.0 | 91 | 2.05 | 3.31 |
| ss_hot | 33.3 | 29.2 | 80 | 2.05 | 3.51 |
| ss_hot_lowrc | 39.5 | 50.0 | 99 | 1.54 | 2.76 |
| ff_hot | 36.9 | 50.5 | 95 | 1.55 | 2.76 |

The zero follows p2 within 6% at tt and within 21% at the slow corners. With low resistors it moves 27 to 37% above p2, because gm2 is the gm of a pfet_01v8_lvt, which the NMOS constant-gm core does not set exactly.

## Performance

Extracted figures are from the release run (`signoff run signoff/rousehold.toml --release`), with the ota simulated from its extracted layout (capacitance only) and bias and sample_hold as schematics. Schematic figures are the same benches with the ota's schematic (`signoff sim signoff/rousehold.toml ota_ac hold_loop track_hold model --schematic --samples 0`). Model figures are from the Python model (rousehold/model.py) with its parameters taken from block runs on the extracted ota at the same corner (`make model`). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high), ss_hot_lowrc (1.62 V, 85 C, low) and ff_hot (1.98 V, 85 C, low).

| Figure | Limit | Source | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|---|
| open-loop DC gain (dB) | at least 70 | extracted | 103.6 | 102.2 | 99.5 | 96.0 | 98.3 |
| | | schematic | 102.2 | 99.8 | 98.0 | 94.4 | 98.0 |
| open-loop DC gain at +/-1 V out (dB) | at least 70 | extracted | 100.5 | 93.6 | 83.8 | 76.1 | 95.9 |
| | | schematic | 99.1 | 90.8 | 81.8 | 73.9 | 95.6 |
| hold-loop phase margin, differential (deg) | at least 55 | extracted | 69.9 | 80.5 | 74.9 | 66.0 | 61.9 |
| | | schematic | 67.6 | 76.6 | 71.8 | 63.4 | 60.1 |
| hold-loop crossover at that margin (MHz) | | extracted | 53.8 | 48.1 | 45.6 | 58.0 | 60.3 |
| | | schematic | 59.4 | 56.3 | 51.5 | 64.3 | 64.9 |
| hold-loop phase margin, common mode (deg) | at least 45 | extracted | 78.9 | 87.2 | 84.4 | 72.2 | 70.1 |
| | | schematic | 79.0 | 88.3 | 84.9 | 71.3 | 69.4 |
| 1 V step to 0.1% in the function bench (ns) | at most 200 | extracted | 56.6 | 112.0 | 79.7 | 50.1 | 35.4 |
| | | schematic | 50.7 | 98.9 | 72.2 | 45.1 | 32.6 |
| 1 V step from equalised outputs to 0.1% (ns) | | extracted | 56.5 | 85.7 | 79.4 | 49.8 | 35.4 |
| | | schematic | 50.7 | 76.0 | 71.8 | 44.6 | 32.6 |
| | | model | 55.1 | 82.4 | 75.9 | 49.0 | 35.5 |
| model against transistors (%) | at most 15 | extracted | 2.6 | 3.9 | 4.5 | 1.6 | 0.2 |
| | | schematic | 0.9 | 3.8 | 3.8 | 0.4 | 0.9 |
| held-value error at 1 V (mV) | at most 2 | extracted | 0.54 | 0.32 | 0.32 | 0.37 | 0.53 |
| | | schematic | 0.55 | 0.28 | 0.27 | 0.31 | 0.51 |
| of which finite loop gain (uV) | | model | -10 | -22 | -67 | -167 | -16 |
| sampled noise, differential (uVrms) | at most 300 (stretch) | extracted, estimate | 178 | 149 | 188 | 204 | 206 |
| | | model | 180 | 152 | 191 | 207 | 208 |
| SNDR of a 1 V peak sine (dB) | | model | 71.9 | 73.4 | 71.4 | 70.6 | 70.7 |
| least first-stage Vds - Vdsat in hold (mV) | at least 50 | schematic sub-blocks | 124 | 70 | 131 | 89 | 71 |
| bias start-up (ns) | at most 500 | schematic | 178 | 226 | 234 | 204 | 147 |
| active supply current (mA) | at most 1.4 at tt | extracted | 0.829 | | | | 1.173 |
| power-down supply current (uA) | at most 1 at ff_hot | extracted | 0.003 | | | | 0.465 |
| output common-mode drift over 5 us (mV) | at most 20 | extracted | 0.0002 | 0.0038 | 0.0005 | 0.0003 | 0.0003 |
| held-value droop over 5 us, input reversed (mV) | at most 1 | extracted | 0.0006 | 0.0006 | 0.0013 | 0.0012 | 0.00001 |

The energy of one wake at tt is 0.647 nJ: 359 pC from vdd at 1.8 V, from the en edge until the held output is within 1 mV of a full-scale sample, with the hold edge 20 ns after ready (413 ns, wake_energy, `make characterise`, extracted ota). Only the vdd supply is counted, not the references or the input source. Asleep, the driver draws 0.465 uA at ff_hot and 3 nA at tt.

![track and hold at tt](track_hold_tt.png)

The plot shows the whole driver at tt with the extracted ota, sampling +1 V, -1 V and 0.25 V with the input reversed in each hold (track_hold, `make figures`).

The function bench (track_hold) reverses the input in every hold, and its -1 V step at ss_cold starts from the +0.4 V that track left on the outputs, so it is a 1.4 V step (see Operation). The model bench takes a 1 V step from equalised outputs after an 800 ns track, which is the step that the model describes. Input-referred offset over 40 fixed mismatch seeds is -4.7 to +4.2 mV as 3-sigma about the mean at tt, against 12 mV. Settling at ss_cold over five mismatch seeds is 101 to 119 ns. The held-value error at the ends of the input common-mode and vcmi ranges is 0.19 to 0.57 mV at ss_cold, ss_hot_lowrc and ff_hot.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the kT/C noise left on the sampling capacitors is integrated from .noise in the track state, the OTA and averager noise from .noise at the outputs in the hold state, and the two are added as powers. The model adds 2kT/Cs at the corner's temperature, with Cs from an AC run of the MIM capacitor at that corner, to the same hold-state estimate.

### Hold loop

![hold loop at +1 V](hold_loop_bode.png)

The plot shows the differential loop gain of the whole driver frozen in hold at +1 V at each corner, extracted ota (hold_loop as run by the model bench, `make model`). The phase margins in the table are the worst of three hold operating points, at 0 V and at +1 V and -1 V differential. At +/-1 V and 1.62 V the high output leaves its PMOS near triode, and the low-frequency loop gain falls from 99 to 84 dB at ss_hot and from 96 to 76 dB at ss_hot_lowrc. The crossover falls by less than 20% (45.6 to 37.6 MHz at ss_hot), because the first stage and Cc set it.

The differential loop gain is taken by Middlebrook's voltage and current injection between each top plate and its OTA input, with differential sources. The floating top plates get their DC level through 1 GOhm from the shifted outputs, which holds them within about 1 mV of their hold level against the junction leakage at 85 C (ss_hot). The post rejects a run whose top plates sit more than 10 mV off. The common-mode loop gain is taken at the CMFB pair's error, from the averager midpoint with an AC source on vcm: T = v(mid)/(K v(vcm) - v(mid)), where K is the gain from vcm to mid where the response is flat below 100 kHz (0.95 to 0.98 at every corner).

## Settling model

rousehold/model.py predicts the 0.1% settling time of a hold step as three parts:

| Part | Source | tt | ss_cold | ss_hot | ss_hot_lowrc | ff_hot |
|---|---|---|---|---|---|---|
| clk edge to hold gates (ns) | phases | 4.0 | 5.7 | 5.8 | 5.8 | 3.1 |
| slewing (ns) | ota_step slew rate | 24.8 | 42.7 | 28.7 | 14.7 | 15.0 |
| linear settling (ns) | hold_loop T(s) at +1 V | 26.3 | 33.9 | 41.4 | 28.5 | 17.4 |
| differential slew rate (V/us) | ota_step | 34.6 | 21.1 | 29.3 | 52.3 | 53.6 |
| step left to linear settling (mV) | | 142 | 98 | 158 | 231 | 196 |
| hold-gate resistance (Ohm) | hold_loop operating point | 79 | 189 | 150 | 151 | 74 |
| hold gate with its sampling capacitor (ns) | | 0.08 | 0.22 | 0.17 | 0.14 | 0.07 |
| sampling capacitor (pF) | MIM at the corner | 1.02 | 1.14 | 1.14 | 0.90 | 0.90 |

The hold gates are inside the measured T(s), and their time constant with the sampling capacitor is 0.22 ns at most, so they add no term of their own. The linear part is the step response of T/(1 + T), where T(s) is the measured loop gain at the hold point of the step's final value, obtained as twice the inverse transform of Re{T/(1 + T)}. It is normalised to its final value, so the finite-gain error is a separate term. The loop slews until the part of the step that is left is small enough for the steepest slope of that response to stay within the slew rate. The linear response is not that of a single crossover and margin. The zero of Rz and Cc sits below p2 at the resistor-high corners (see Pole-zero cancellation), and the resulting doublet slows the tail. After 10 ns a small step still has 11 to 13% of its error left at ss_cold and ss_hot and 6% at tt, where one pole at the crossover would leave 3 to 5%, and that remainder decays with a time constant near 10 ns. The model follows it because it uses the whole measured T(s).

![settling, model and transistors](model_settling.png)

The plot sets the model's step (dashed) beside the transistor step of the whole driver at each corner (model bench, `make model`, extracted ota). The model bench (`model` in signoff/rousehold.toml) repeats the block runs and the transistor step at each corner in CI and prints settle_error_pct, which the model_agreement row holds to 15%.

The model also gives the finite-gain error of the held value, -v/(1 + T0(v)), with T0 interpolated in v squared between the loop gains at 0 V and full scale, and the SNDR of a sampled sine. Each SNDR record is 8192 samples of a coherent sine (2047 cycles) with the finite-gain error, the incomplete settling of each hold after 200 ns, and seeded Gaussian noise of the sampled-noise figure above. The offset, -4.7 to +4.2 mV 3-sigma from the offset row, adds only a DC term and is left out of the SNDR.

![SNDR against amplitude](model_sndr.png)

The SNDR rises 20 dB a decade up to full scale at every corner, so noise sets it. With the noise left out, the gain lost at full swing alone gives 90.7 dB at full scale at ss_hot_lowrc and 97.6 dB at ss_hot.

## Layout

![ota layout](ota_layout.png)

The picture is drawn by layout/ota.py itself (`make figures`), with the Cc square at the top and the NMOS rows at the bottom. layout/ota.py draws the ota cell with klayout.db into build/gds/ota.gds (`make layout`, which CI runs). The cell is 74.2 by 260.0 um (19,295 um2). It has zero errors in the PDK's KLayout deck and in Magic's full rules, and LVS matches 99 devices and 11 ports (signoff/ota.toml, CI run). From the bottom up it holds the NMOS rows (tails with the CMFB and replica tails, the CMFB pair, the input pair with the replica followers, the NMOS cascodes, small switches), the nulling resistors, the PMOS rows (small switches with the replica's source, the PMOS cascodes, the second stage, the CMFB-driven sources and the CMFB loads), the second-stage sinks, the averager with the level shift and the bridges, and the Cc square on top.

| Group | Arrangement |
|---|---|
| input pair, 4 fingers a side | A A B B B B A A between dummies, common gate and source strips, common centroid in x |
| CMFB pair | A A B B B B A A, the same way |
| tails | one row with dummies at the ends, the same 4 um finger as the bias unit |
| cascodes | interleaved islands, mirrored about the cell's axis |
| Cc | four 27.4 um MIM units in a 2 by 2 cross-coupled square, top plate (metal 4) on czp and czn |
| bridges | two 14.1 um MIM units, top plate on mid |
| Rz, averager, level shift | res_high_po segments side by side with a dummy at each end, heads on metal 1; the averager is six 33.3 um segments a side |

The floorplan departs from the plan in three places. The pairs are A A B B B B A A rather than A B B A A B B A, which is still common-centroid and gives both drains equal diffusion. Cc sits above the cell, not over the second stage. Dummies are tied to vss as islands of their own.

Extracted wiring capacitance from the release run's extraction, against the plan's budget:

| Net | Total (fF) | Of which the capacitors' own plates (fF) | Budget (fF) |
|---|---|---|---|
| o1p | 64.4 | | 50 |
| o1n | 63.2 | | 50 |
| outp | 278.5 | 140.8 (Cc), 23.0 (bridge) | 100 |
| outn | 278.2 | 140.9 (Cc), 21.2 (bridge) | 100 |

The sides match within 1.2 fF on o1 and 0.3 fF on the outputs, against 2 fF. Both budgets are exceeded. On o1, 31 fF is the second-stage gate's own overlap to its contacts and about 13 fF the PMOS cascode drains, so 50 fF can't be reached at these device sizes. On the outputs Magic counts the metal-4 top plate over the metal-3 bottom plate as wiring, which makes Cc about 4.3% larger than drawn, and the bottom plates add about 50 fF to the substrate. The remaining 115 fF on each output is wiring and device contacts. These loads are included in every extracted figure above.

## Changes from the reference design

The starting design is the fully differential two-stage OTA of the CMOS OpAmp Course Project (sections 3 and 4), sized with generic 1.8 V models and without power-down. The changes carried to SKY130 are listed below.

| Item | Reference | Rousehold | Reason |
|---|---|---|---|
| first-stage tail | 33.33/1, 114 uA | 4 x 12/1, 120 uA | mirrored from the bias unit (4/1 at Iu) |
| input pair | 50/1 | 4 x 8/0.5 each side | lower input capacitance and Vgs for tail headroom; offset still within budget |
| NMOS cascodes | 20.65/1, gate from a bias voltage | 2 x 8/0.5, gate from a replica of the tail node inside the ota | vbnc follows the input level and the overdrives, so the pair and cascodes keep their margin at every corner |
| PMOS cascodes | 33.6/1 | 2 x 40/0.5 | pfet_01v8 threshold near 1 V needs wide devices for low Vsg |
| first-stage PMOS sources | 55.38/1, gate from a bias voltage | 3 x 25/0.5, gate from the CMFB diode | CMFB output is the diode-connected load on the sense side, so its pole is far above the common-mode crossover |
| second stage | pfet 81/0.3, 572 uA | pfet_01v8_lvt 10 x 20/1, 240 uA | pfet_01v8 at ss_cold needs 1.27 V of Vsg, which leaves no room for the telescopic stack at 1.62 V; the width keeps 76 dB of gain at a 1.4 V output on 1.62 V |
| second-stage sinks | 20.1/0.5 | 4 x 24/1 | mirrored from the bias unit |
| Cc, Rz | 2.5 pF, 1.9 kOhm | 3 pF MIM, 1.85 kOhm res_high_po 2.85 um wide | Rz = (1 + CL/Cc)/gm2; 2.85 um keeps the head resistance small; 3 pF for 112 ns at ss_cold |
| CMFB | one pair on each output, high-impedance output | res_high_po averager (95 kOhm) with 0.4 pF bridges, one pair, 80 uA | a pair on each output is fully steered by a 1 V hold; bridges of 0.4 pF rather than 0.2 pF raised pm_cm at ss_hot_lowrc from 56.7 to 64.4 deg (schematic, hold_loop) |
| bias | resistor-referenced diode chain, 10 kOhm | constant-gm core, 7.1 kOhm res_high_po, start-up, power-down, ready | gm tracks 1/R of the same resistor as Rz; power-down and wake |
| sampling | none | flip-around with 1 pF MIM per side and LVT gates | kT/C noise near 100 uV at 85 C |
| supply current | about 1.3 mA in the OTA (572 uA a side in the second stage) | 0.83 mA for the whole driver at tt | the 1.4 mA budget holds the bias, phases and drivers as well |

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the five corners. Inputs come through 1 kOhm per side, clk and en through 100 Ohm with 1 ns edges, vcm and vcmi through 100 Ohm, and each output carries 5 pF. Benches that contain the ota use its extracted layout, except ota_op.

| Bench | Configuration | Figures |
|---|---|---|
| bias_start | bias alone, from en and from a supply ramp, with OTA gate loads | t_start_ns, ready_ns |
| ota_ac | OTA with the bias cell, open loop at the hold input common mode, DC point held by 1 GOhm of differential feedback, at 0 and +/-1 V out | gain_db, gain_swing_db, ugf_mhz |
| ota_op | OTA built from its sub-blocks on the schematic, so that device probes exist | stack_margin_mv and each group's margin in hold and track, p2_mhz, z_mhz |
| ota_step | OTA in a capacitive feedback configuration, 1 V step | t_settle_ns, slew_v_per_us (no row; the model runs it) |
| phases | sample_hold alone with a stand-in for the OTA output | gap_ns, spurious_holds, hold_delay_ns, tie delays, junction voltages |
| hold_loop | whole driver frozen in hold at 0 and +/-1 V, loop broken at the OTA inputs, AC source on vcm | pm_diff_deg, pm_cm_deg, r_hold_ohm |
| track_hold | whole driver, samples of +1 V, -1 V and 0.25 V, the input reversed during each hold; also at the ends of the input and vcmi ranges | t_settle_ns, held_error_mv |
| wake | whole driver from power-down, four cases of en, clk and ready | t_wake_ns, spurious_hold_mv |
| power | one clock period awake, then 10 us asleep with a full-scale input | i_active_ma, i_pd_ua |
| offset | zero input, held output, 40 mismatch seeds | offset_mv |
| noise | .noise in track and in hold | vn_diff_uv |
| long_hold | one +1 V sample held 5 us while the input reverses | cm_drift_mv, droop_mv |
| model | command bench (rousehold/model_bench.py): runs ota_ac, ota_step, phases, hold_loop and an AC run of the sampling capacitor at its corner through the corner's header and netlist, runs the model, then simulates a 1 V step of the whole driver (benches/model/step.sp) | settle_error_pct and the model's own figures |

signoff/ota.toml signs the drawn ota off on its own: DRC, LVS, extraction, the open-loop gain of the extracted ota alone at tt, ss_hot_lowrc and ff_hot (96.0 to 103.6 dB, CI run), and a planted layout fault (one pair of inn fingers drawn onto dp), which LVS must catch.

Settling time is measured from the 50% crossing of the falling clk edge to the last time the differential output leaves a 1 mV band around its value 400 to 440 ns into the hold. The input is reversed 450 ns into every hold, and the held-value error is read at the end of the hold, after that reversal.

Four planted faults check that the sign-off catches a designer's slips. Each is a patch in tests/cases/ that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| pair_finger_swapped (signoff/ota.toml) | one inn finger pair of the input pair drawn with its drain on dp | LVS |
| second_stage_half_width | both second-stage rows drawn 10 um wide instead of 20, which lowers the loop gain that the model uses | gain_swing row |
| startup_pullup_short | the bias start-up pull-up written with L = 2 instead of 20, so the kick stays partly on after start-up | bias_startup row |
| ready_gate_bypassed | the phase generator's ready gate fed en twice, so a clk fall before ready starts a hold | phase_spurious row |

## Limitations

- The p-well to deep n-well junctions of the switches are a stand-in diode written from the PDK's pw2dn figures without series resistance, because the PDK's own diode stops the transient in ngspice.
- Only the ota is drawn. bias and sample_hold are schematics, and the wires between the blocks are not modelled except an estimated 20 fF on ready.
- signoff's row table labels every row "met on the schematic" in this configuration of kind models, although the ota in those runs is its extracted netlist (304 wiring capacitors in each run's cells.spice).
- The open-loop gain at +/-1 V is 76.1 dB at ss_hot_lowrc against the plan's aim of 78 dB (the limit is 70 dB).
- The extraction exceeds the plan's budget on o1 and the outputs (see Layout).
- The output equaliser leaves up to 0.48 V on the outputs after a short track at ss_cold, so the settling of a step depends on the previous sample there (see Operation).
- The model describes a step from equalised outputs. It has no track-phase acquisition, no charge injection and no mismatch, and its noise is the .noise estimate plus kT/C.
- Crossings beyond the five corners are recorded in doc/crossings.md.
