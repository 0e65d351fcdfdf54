# Crossings

The blocks were run outside CI at crossings of process, supply, temperature and passives that the specification's ranges allow beyond the five signed-off corners. The figures come from `make crossings` (signoff sim on sweeps/crossings.toml, benches bias_start, ota_ac, ota_op, hold_loop, phases, track_hold and wake, no mismatch), run with the circuit and layout of commit 110dcbb (after the review repairs). The ota is the extracted layout in every bench except ota_op, which builds it from its sub-blocks on the schematic. The bias and sample_hold cells are schematics.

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
| DC gain (dB) | at least 70 | 100.6 | 106.3 | 95.7 | 100.0 | 102.0 | 96.8 |
| DC gain at +/-1 V (dB) | at least 70 | 89.3 | 105.5 | 76.9 | 98.2 | 89.9 | 77.3 |
| smallest first-stage Vds - Vdsat in hold (mV) | at least 50 | 82 | 79 | 90 | 82 | 96 | 108 |
| the same in track (mV) | | 51 | 78 | 54 | 96 | 85 | 35 |
| vbnc (V) | | 1.31 | 1.33 | 1.40 | 1.52 | 1.34 | 1.39 |
| phase margin, differential (deg) | at least 55 | 66.5 | 71.4 | 61.0 | 65.7 | 64.4 | 62.0 |
| phase margin, common mode (deg) | at least 45 | 70.8 | 85.9 | 63.6 | 78.6 | 68.1 | 64.5 |
| common-mode low-frequency gain margin (dB) | at least 20 | 33.0 | 34.4 | 32.3 | 34.5 | 34.5 | 31.2 |
| bias start-up (ns) | at most 500 | 197 | 176 | 174 | 172 | 171 | 187 |
| non-overlap gap (ns) | at least 0.5 | 2.65 | 1.60 | 2.23 | 1.58 | 2.04 | 2.52 |
| settling to 0.1% (ns) | at most 200 | 52.1 | 81.9 | 51.6 | 72.2 | 49.1 | 51.4 |
| held-value error (mV) | at most 2 | 0.46 | 0.66 | 0.40 | 0.46 | 0.66 | 0.48 |
| held-value error at the range ends, worse end (mV) | at most 2 | 0.47 | 0.75 | 0.45 | 0.51 | 0.65 | 0.48 |
| difference left 100 ns into track (mV) | at most 20 | 3.3 | 0.008 | 0.003 | 0.004 | 0.010 | 0.036 |
| ready after en (ns) | | 279 | 494 | 231 | 498 | 249 | 239 |
| wake, en to held output (ns) | at most 1000 | 702 | 732 | 702 | 722 | 700 | 702 |
| wake with the hold 20 ns after ready (ns) | | 362 | 609 | 309 | 595 | 328 | 319 |
| settling of that first hold, and of a later one (ns) | | 55.5, 52.0 | 93.4, 81.7 | 56.3, 51.4 | 78.1, 72.2 | 55.6, 49.1 | 56.6, 51.1 |

Every row holds at every crossing, and no hold was started by ready alone or by a clk fall before ready. The first-stage stack keeps at least 79 mV in hold. The least track-phase margin is 35 mV, on the tail at tt_hot_lowvdd_lowrc, where vcmi is lowest against the largest overdrives. The gain at full swing is lowest at ff_hot_lowvdd and tt_hot_lowvdd_lowrc (77 dB), where the second-stage PMOS has 0.22 V left at a 1.4 V output, as at ss_hot_lowrc. The differential margins are 4 to 22 deg lower than in the earlier record of these crossings, which was read while the frozen-hold benches held the top plates through 1 TOhm and the loop gain read 12 dB low (see the design notes). The least is 61.0 deg, at ff_hot_lowvdd. The first hold after ready settles 3.5 to 11.7 ns slower than a later one.
