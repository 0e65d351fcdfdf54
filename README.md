# Rousehold

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A) for a duty-cycled bridge-sensor hub. It wakes from power-down, settles a 1 V differential sample to 0.1% within 200 ns into 5 pF on each output, and sleeps again. Its bias, common-mode loop and compensation recover within the hub's short awake time, and a ready flag tells the hub when the first sample can be taken. The design is transistor-level SPICE on the PDK's own devices, described in the [datasheet](doc/datasheet.md).

```
              en ──────────────┐
                               v
          ┌────────────────────────────┐  vbn, vbnc, vbpc  ┌────────────────────────────┐
          │ bias                       │──────────────────>│ ota                        │
          │ constant-gm on res_high_po │                   │ telescopic first stage     │
          │ start-up, power-down,      │                   │ PMOS second stage, Cc + Rz │
          │ ready flag                 │                   │ CMFB on vcm                │──> outp, outn (5 pF each)
          └────────────────────────────┘                   └────────────────────────────┘       │
                 │ ready                        xp -> inn, xn -> inp ^    ^ trk                 │
                 v                                                   │    │                     │
  clk ──> ┌────────────────────────────────────────────────────────────────────────────┐        │
 inp,inn >│ sample_hold: 1 pF MIM per side, LVT gates with switched bodies, output      │<───────┘
  vcmi ──>│ equaliser, phase generator with the arm latch                               │
          └────────────────────────────────────────────────────────────────────────────┘
```

## Results

Figures from the schematic netlists (junction areas and estimated wire loads, no layout yet), from a whole `signoff run signoff/rousehold.toml` as `make test` and CI make it. Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_hot (1.98 V, 85 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| open-loop differential DC gain | at least 70 dB | 90.3 dB | ss_hot | met on the schematic; the extracted core is not drawn yet |
| hold-loop phase margin, differential | at least 55 deg | 80.7 deg | ff_hot | met on the schematic |
| hold-loop phase margin, common mode | at least 45 deg | 58.4 deg | ff_hot | met on the schematic |
| 1 V step to 0.1% after the hold edge | at most 200 ns | 110.8 ns | ss_cold | met |
| wake, en to held output within 0.1% | at most 1000 ns | 744.9 ns | ss_cold | met |
| active supply current | at most 1.4 mA | 0.917 mA | tt | met |
| power-down supply current | at most 1 uA | 0.316 uA | ff_hot | met |
| input-referred offset, 3-sigma | within 12 mV | -6.5 mV | tt, 40 seeds | met |
| held output against the sampled input | at most 2 mV | 0.33 mV | tt | met |
| bias start-up | at most 500 ns | 239.6 ns | ss_hot | met |
| model against transistors | at most 15% | | | not built (pending) |
| settling at the slow corners (stretch) | at most 120 ns | 110.8 ns | ss_cold | met on the schematic |
| sampled noise, estimate from .noise (stretch) | at most 300 uV | 191.2 uV | ff_hot | met |

The project's own rows from the design review (settling over five mismatch seeds at ss_cold, no hold before a valid clk fall, common-mode drift and droop over a 5 us hold, phase-generator non-overlap and ordering) are all met. What is not built yet stands in [signoff/pending](signoff/pending), which CI prints.

## Use

The sign-off tool `signoff` is needed: it is installed on the project's machines and is not part of this repository. It runs the benches at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list. ngspice and the sky130A PDK under `$PDK_ROOT` are needed as well. Python packages (numpy, matplotlib, pytest) are installed by `make` into `build/venv`.

Run the whole circuit sampling at the typical corner, and plot the held output to doc/track_hold_tt.png:

```
make sample
```

Run the tests (measurement unit tests, `signoff run` on every configuration in signoff/, and the pending list):

```
make test
```

`make crossings` runs the block benches at crossings beyond the signed-off corners; its results are recorded in [doc/crossings.md](doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE subcircuits, and the top cell rousehold |
| benches/ | ngspice decks, one for each row's bench |
| rousehold/ | measurement code that turns bench waveforms into figures, and plots |
| tests/ | unit tests of the measurement code, on synthetic records that the tests build |
| signoff/ | the sign-off configuration, its copy of the locked limits, and the pending list |
| sweeps/ | configurations for runs outside CI |
| doc/ | datasheet, design review, design notes, crossings |

The phase generator is a transistor-level gate circuit inside sample_hold. The driver has no clocked logic, so there is no RTL, logic bench or digital flow.
