# Rousehold

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A) for a duty-cycled bridge-sensor hub. It wakes from power-down, settles a differential sample taken at a gain of 1, 2 or 4 to 0.1% within 200 ns into 5 pF on each output, with a 1 V output full scale at every gain, and sleeps again. Its bias, common-mode loop and compensation recover within the hub's short awake time, and a ready flag tells the hub when the first sample can be taken. The design is transistor-level SPICE on the PDK's own devices, described in the [datasheet](doc/datasheet.md).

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

## Results

Figures from a run of `make test` (a whole `signoff run` of every configuration in signoff/) on commit 5c573fb, with the ota simulated from its extracted layout, each transistor finger carrying its drawn diffusion lengths (sa, sb), and bias and sample_hold from their schematics (junction areas and an estimated wire load). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ss_hot_lowrc (1.62 V, 85 C, low resistors and capacitors), ff_hot (1.98 V, 85 C). The specification's rows are judged at gain 1.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| open-loop differential DC gain | at least 70 dB | 94.7 dB | ff_hot | met, extracted ota |
| hold-loop phase margin, differential | at least 55 deg | 60.5 deg | ff_hot | met, extracted ota |
| hold-loop phase margin, common mode | at least 45 deg | 60.8 deg | ff_hot | met, extracted ota |
| 1 V step to 0.1% after the hold edge | at most 200 ns | 83.6 ns | ss_cold | met, extracted ota |
| wake, en to held output within 0.1% | at most 1000 ns | 733.6 ns | ss_cold | met, extracted ota |
| active supply current | at most 1.4 mA | 0.857 mA | tt | met, extracted ota |
| power-down supply current | at most 1 uA | 0.361 uA | ff_hot | met, extracted ota |
| input-referred offset, 3-sigma | within 12 mV | -7.1 mV | tt, 40 seeds | met, extracted ota |
| held output against the sampled input | at most 2 mV | 0.099 mV | ss_hot_lowrc | met, extracted ota |
| bias start-up | at most 500 ns | 232.9 ns | ss_hot | met |
| model against transistors, 0.1% settling | at most 15% | 3.8% | ss_hot | met, model against the extracted ota |
| settling at the slow corners (stretch) | at most 120 ns | 83.6 ns | ss_cold | met, extracted ota |
| sampled noise, estimate from .noise (stretch) | at most 300 uV | 208.6 uV | ff_hot | met, extracted ota |

The driver has a programmable gain of 1, 2 and 4 (gain1 gain0: 00, 01, and 10 or 11), with a 1 V output full scale at every gain. The project's rows judge it at gains 2 and 4 at every corner:

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain_settle, 1 V output step to 0.1% | at most 200 ns | 180.4 ns | ss_hot, gain 4 |
| gain_error, held output against gain times input | at most 2 mV | 0.39 mV | ss_hot_lowrc, gain 4 |
| gain_code_11, the same at code 11 | at most 2 mV | 0.10 mV | tt |
| gain_pm_diff, nominal and at the range ends | at least 55 deg | 81.1 deg | ff_hot, gain 2 |
| gain_pm_cm, nominal and at the range ends | at least 45 deg | 60.1 deg | ff_hot, gain 2, range_end +1 |
| gain_cm_margin, nominal and at the range ends | at least 20 dB | 20.2 dB | ss_hot_lowrc, gain 4, range_end +1 |
| gain_change, held value moved by a code change in hold | at most 0.1 mV | 0.0006 mV | ss_cold |
| gain_setup, code set 5 ns before the clk fall | at most 2 mV | 0.28 mV | ss_hot_lowrc |
| gain_phase_gap, non-overlap with every cross drive | at least 0.5 ns | 1.61 ns | ff_hot |
| gain_wake, wake at gain 4 | at most 1000 ns | 830 ns | ss_hot |
| gain_model, model against transistors at gain 4 | at most 15% | 10.7% | ss_hot_lowrc |

The project's own rows of the first release are met as well. The driver's offset without mismatch, with the stress of every finger in the extracted ota, is -0.005 mV at tt (offset_systematic, within 1 mV), and the input pair's own stress figure is below 1e-10 mV (stress_offset). The memory of a full-scale hold 100 ns into track, the output difference there less the difference at the end of a long track, is 11.9 mV at ss_cold, and 9.5 to 14.3 mV over five mismatch seeds there (track_reset and track_reset_mismatch, at most 20 mV). The common-mode loop in hold keeps 22.3 dB of low-frequency gain margin at its weakest point at gain 1, ss_hot_lowrc with the input common mode at the top of its range and vcmi at the bottom (cm_gain_margin, at least 20 dB, judged nominal and at both range ends). A common-mode kick of either sign that steers the CMFB pair fully moves the held difference by 0.005 mV at ss_hot_lowrc, leaves the common mode 15.1 mV from vcm at ss_cold after 200 ns, of which 15.05 mV stood there before the kick, and moves it by at most 0.057 mV across the kick (cm_kick_diff, cm_kick_cm and cm_kick_change, at most 1, 20 and 1 mV). Settling over five mismatch seeds at ss_cold is 87.5 ns at worst, the held value at the ends of the input common-mode and vcmi ranges is within 0.15 mV, the open-loop gain at +/-1 V output is 76.6 dB against 70, and the least first-stage Vds - Vdsat in hold is 69.9 mV against 50 (schematic sub-blocks). No hold starts before a valid clk fall, common-mode drift and droop over a 5 us hold are met, and so are phase-generator non-overlap and ordering. The five planted circuit and layout faults of this configuration are each caught by their row. The drawn ota passes its own configuration, signoff/ota.toml (DRC, LVS, the annotated extraction, its gain row and its planted layout fault). The pending list, [signoff/pending](signoff/pending), which CI prints, is empty.

Both configurations ended `SIGNOFF PASS` in that run. The gain_wake row has since moved to a bench of one driver (wake_gain) to shorten CI. Its figure above is from the four-driver wake bench at gain 4 in that run, and the one-driver bench gave 829.9 ns at ss_hot (`signoff sim` of wake_gain). The release run, `signoff run signoff/rousehold.toml --release`, was last made on commit 6e0085d, before the review repairs, and has not been repeated since.

## Use

The sign-off tool `signoff` is needed: it is installed on the project's machines and is not part of this repository. It runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. ngspice and the sky130A PDK under `$PDK_ROOT` are needed as well. Python packages (numpy, matplotlib, pytest, klayout) are installed by `make` into `build/venv`.

Draw the ota into build/gds/ota.gds:

```
make layout
```

Extract it and add each transistor finger's drawn sa and sb, into build/extracted/ota_stress.spice, the netlist that both configurations sign off on (every target that simulates makes it first):

```
make extracted
```

Run the whole circuit sampling at the typical corner, and plot the held output to build/track_hold_tt.png (`make figures` also copies it to doc/ and redraws doc/ota_layout.png):

```
make sample
```

Run the tests (measurement unit tests, the layout, `signoff run` on every configuration in signoff/, and the pending list):

```
make test
```

Runs outside CI, each recorded in doc/:

| Command | What it runs | Record |
|---|---|---|
| `make model` | the model bench and the noise bench at the five corners and at gains 1, 2 and 4, then the model's long records: SNDR against amplitude at each gain, settling beside the transistors and the hold-loop Bode plot at gain 1 | doc/model_*.png, doc/hold_loop_bode.png, build/model/summary.md |
| `make characterise` | energy of one wake, linear output range and least track time (sweeps/characterise.toml) | [doc/characterisation.md](doc/characterisation.md) |
| `make gain_spread` | the gain error and input-referred offset over 20 mismatch seeds at gains 2 and 4, tt (the gain_spread rows of sweeps/characterise.toml) | the datasheet's Programmable gain section |
| `make crossings` | the block benches at crossings beyond the signed-off corners | [doc/crossings.md](doc/crossings.md) |
| `make figures` | track and hold and wake at tt, and the layout picture | doc/track_hold_tt.png, doc/wake_tt.png, doc/ota_layout.png |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits, and the top cell rousehold |
| layout/ | the klayout.db script that draws the ota, and layout/magic.toml, the configuration that `make extracted` takes Magic's netlist from |
| benches/ | ngspice decks, one for each row's bench; benches/model/ holds the decks that only the model bench runs |
| rousehold/ | measurement code that turns bench waveforms into figures, the settling model (model.py) and its command bench (model_bench.py), the stress bench (stress.py), the sa and sb annotation of the extracted netlist (annotate.py), characterisation and plots |
| tests/ | unit tests of the measurement code, the model, the stress bench and the annotation on synthetic records and drawings that the tests build, and of the drawn ota's matched groups; tests/cases/ holds the planted faults and the patched drawings that the layout test must reject |
| signoff/ | the sign-off configurations (the driver, and the drawn ota on its own), the copy of the locked limits, and the pending list |
| sweeps/ | configurations for runs outside CI |
| doc/ | datasheet, design review, design notes, characterisation, crossings |

The phase generator is a transistor-level gate circuit inside sample_hold. The driver has no clocked logic, so there is no RTL, logic bench or digital flow.
