# Crossings

The blocks were run outside CI at crossings of process, supply, temperature and passives that the specification's ranges allow beyond the five signed-off corners. The figures come from `make crossings` (signoff sim on sweeps/crossings.toml, benches bias_start, ota_ac, ota_op, hold_loop, phases, track_hold and wake, no mismatch), run on the commit that set Cc to 3 pF and the bridges to 0.4 pF. The ota is the extracted layout in every bench except ota_op, which builds it from its sub-blocks on the schematic. The bias and sample_hold cells are schematics.

| Crossing | Process | vdd (V) | Temp (C) | R and C |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 | -40 | low |
| ss_cold_highvdd | ss | 1.98 | -40 | high |
| ff_hot_lowvdd | ff | 1.62 | 85 | low |
| ff_hot_highrc | ff | 1.98 | 85 | high |
| ff_cold_lowvdd | ff | 1.62 | -40 | low |
| tt_hot_lowvdd_lowrc | tt | 1.62 | 85 | low |

| Figure | Limit | ss_cold_lowrc | ss_cold_highvdd | ff_hot_lowvdd | ff_hot_highrc | ff_cold_lowvdd | tt_hot_lowvdd_lowrc |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | at least 70 | 100.6 | 106.3 | 95.6 | 99.8 | 102.0 | 96.8 |
| DC gain at +/-1 V (dB) | at least 70 | 89.3 | 105.5 | 76.8 | 98.1 | 89.9 | 77.2 |
| smallest first-stage Vds - Vdsat in hold (mV) | at least 50 | 82 | 79 | 90 | 82 | 96 | 108 |
| the same in track (mV) | | 51 | 78 | 54 | 96 | 85 | 35 |
| vbnc (V) | | 1.31 | 1.33 | 1.40 | 1.52 | 1.34 | 1.39 |
| phase margin, differential (deg) | at least 55 | 72.3 | 78.2 | 80.8 | 75.4 | 68.2 | 84.0 |
| phase margin, common mode (deg) | at least 45 | 75.6 | 88.4 | 62.2 | 82.2 | 72.8 | 60.8 |
| bias start-up (ns) | at most 500 | 198 | 177 | 173 | 171 | 170 | 186 |
| non-overlap gap (ns) | at least 0.5 | 2.65 | 1.60 | 2.23 | 1.58 | 2.04 | 2.52 |
| settling to 0.1% (ns) | at most 200 | 62.1 | 79.2 | 49.6 | 68.7 | 48.4 | 49.5 |
| held-value error (mV) | at most 2 | 0.40 | 0.63 | 0.34 | 0.43 | 0.60 | 0.42 |
| held-value error at the range ends, worse end (mV) | at most 2 | 0.39 | 0.70 | 0.41 | 0.46 | 0.61 | 0.45 |
| ready after en (ns) | | 239 | 428 | 202 | 446 | 208 | 211 |
| wake, en to held output (ns) | at most 1000 | 700 | 730 | 700 | 719 | 697 | 700 |
| wake with the hold 20 ns after ready (ns) | | 352 | 601 | 303 | 588 | 319 | 312 |

Every row holds at every crossing, and no hold was started by ready alone or by a clk fall before ready. The first-stage stack keeps at least 79 mV in hold. The least track-phase margin is 35 mV, on the tail at tt_hot_lowvdd_lowrc, where vcmi is lowest against the largest overdrives. The gain at full swing is lowest at ff_hot_lowvdd and tt_hot_lowvdd_lowrc (77 dB), where the second-stage PMOS has 0.22 V left at a 1.4 V output, as at ss_hot_lowrc. The former weak crossing ss_hot_lowrc is now a signed-off corner.
