# Rousehold

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A) for a duty-cycled bridge-sensor hub. It wakes from power-down, settles a 1 V differential sample to 0.1% within 200 ns into 5 pF on each output, and sleeps again. Its bias, common-mode loop and compensation recover within the hub's short awake time, and a ready flag tells the hub when the first sample can be taken. The design is transistor-level SPICE on the PDK's own devices, described in the [datasheet](doc/datasheet.md).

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

## Results

Figures from the CI run of `make test` (a whole `signoff run` of every configuration in signoff/) on a clean clone of the commit that carries this table, with the ota simulated from its extracted layout and bias and sample_hold from their schematics (junction areas and an estimated wire load). Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ss_hot_lowrc (1.62 V, 85 C, low resistors and capacitors), ff_hot (1.98 V, 85 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| open-loop differential DC gain | at least 70 dB | 96.0 dB | ss_hot_lowrc | met, extracted ota |
| hold-loop phase margin, differential | at least 55 deg | 61.9 deg | ff_hot | met, extracted ota |
| hold-loop phase margin, common mode | at least 45 deg | 70.1 deg | ff_hot | met, extracted ota |
| 1 V step to 0.1% after the hold edge | at most 200 ns | 112.0 ns | ss_cold | met, extracted ota |
| wake, en to held output within 0.1% | at most 1000 ns | 736.3 ns | ss_cold | met, extracted ota |
| active supply current | at most 1.4 mA | 0.829 mA | tt | met, extracted ota |
| power-down supply current | at most 1 uA | 0.465 uA | ff_hot | met, extracted ota |
| input-referred offset, 3-sigma | within 12 mV | -4.7 mV | tt, 40 seeds | met, extracted ota |
| held output against the sampled input | at most 2 mV | 0.54 mV | tt | met, extracted ota |
| bias start-up | at most 500 ns | 234.5 ns | ss_hot | met |
| model against transistors, 0.1% settling | at most 15% | 4.5% | ss_hot | met, model against the extracted ota |
| settling at the slow corners (stretch) | at most 120 ns | 112.0 ns | ss_cold | met, extracted ota |
| sampled noise, estimate from .noise (stretch) | at most 300 uV | 205.8 uV | ff_hot | met, extracted ota |

The project's own rows are met as well: settling over five mismatch seeds at ss_cold (118.7 ns at worst), the held value at the ends of the input common-mode and vcmi ranges (0.57 mV), the open-loop gain at +/-1 V output (76.1 dB against 70), the least first-stage Vds - Vdsat in hold (69.7 mV against 50, schematic sub-blocks), no hold before a valid clk fall, common-mode drift and droop over a 5 us hold, and phase-generator non-overlap and ordering. The three planted circuit faults are each caught by their row. The drawn ota passes its own configuration, signoff/ota.toml (DRC, LVS, extraction, its gain row and its planted layout fault). The pending list, [signoff/pending](signoff/pending), which CI prints, is empty.

The release run, `signoff run signoff/rousehold.toml --release`, was run once and ended `SIGNOFF PASS` (exit 0). It ran on the tree of commit 6e0085d, and during the run commit c17d2ce regrouped the post scripts' printing and the documents without changing any printed figure. Its figures are those above.

## Use

The sign-off tool `signoff` is needed: it is installed on the project's machines and is not part of this repository. It runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. ngspice and the sky130A PDK under `$PDK_ROOT` are needed as well. Python packages (numpy, matplotlib, pytest, klayout) are installed by `make` into `build/venv`.

Draw the ota into build/gds/ota.gds:

```
make layout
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
| `make model` | the model bench and the noise bench at the five corners, then the model's long records: SNDR against amplitude, settling beside the transistors, the hold-loop Bode plot | doc/model_*.png, doc/hold_loop_bode.png, build/model/summary.md, [datasheet](doc/datasheet.md) |
| `make characterise` | energy of one wake, linear output range and least track time (sweeps/characterise.toml) | [doc/characterisation.md](doc/characterisation.md) |
| `make crossings` | the block benches at crossings beyond the signed-off corners | [doc/crossings.md](doc/crossings.md) |
| `make figures` | track and hold and wake at tt, and the layout picture | doc/track_hold_tt.png, doc/wake_tt.png, doc/ota_layout.png |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits, and the top cell rousehold |
| layout/ | the klayout.db script that draws the ota |
| benches/ | ngspice decks, one for each row's bench; benches/model/ holds the decks that only the model bench runs |
| rousehold/ | measurement code that turns bench waveforms into figures, the settling model (model.py) and its command bench (model_bench.py), characterisation and plots |
| tests/ | unit tests of the measurement code and the model, on synthetic records that the tests build; tests/cases/ holds the planted faults |
| signoff/ | the sign-off configurations (the driver, and the drawn ota on its own), the copy of the locked limits, and the pending list |
| sweeps/ | configurations for runs outside CI |
| doc/ | datasheet, design review, design notes, characterisation, crossings |

The phase generator is a transistor-level gate circuit inside sample_hold. The driver has no clocked logic, so there is no RTL, logic bench or digital flow.
