# Crossings

The blocks were run outside CI at crossings of process, supply, temperature and passives that the specification's ranges allow beyond the five signed-off corners. The figures come from `make crossings` (signoff sim on sweeps/crossings.toml, benches bias_start, ota_ac, ota_op, hold_loop, phases, track_hold and wake, no mismatch), run with the circuit, layout and benches of commit 5726069 (the mirrored two-finger groups, sources of 12 x 8/0.5 a side, Rz of 13.6 um). The ota is its annotated extraction, with each finger's sa and sb, in every bench except ota_op, which builds it from its sub-blocks on the schematic. The bias and sample_hold cells are schematics.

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
| DC gain (dB) | at least 70 | 101.9 | 108.4 | 93.9 | 96.9 | 103.1 | 96.9 |
| DC gain at +/-1 V (dB) | at least 70 | 90.2 | 107.7 | 76.3 | 94.8 | 90.5 | 77.5 |
| smallest first-stage Vds - Vdsat in hold (mV) | at least 50 | 92 | 88 | 89 | 81 | 105 | 108 |
| the same in track (mV) | | 51 | 87 | 54 | 95 | 85 | 35 |
| vbnc (V) | | 1.31 | 1.33 | 1.40 | 1.52 | 1.34 | 1.39 |
| phase margin, differential (deg) | at least 55 | not measured (72.7 at +/-1 V) | 74.0 | 62.5 | 68.0 | 65.5 | 63.9 |
| phase margin, common mode (deg) | at least 45 | not measured (70.7 at +/-1 V) | 84.2 | 61.2 | 76.1 | 66.3 | 61.9 |
| common-mode low-frequency gain margin (dB) | at least 20 | not measured (32.5 at +/-1 V) | 34.0 | 32.0 | 34.4 | 34.2 | 30.9 |
| the same at range_end -1 / +1 (dB) | at least 20 | 35.5 / 26.7 | 36.3 / 29.6 | 35.2 / 26.7 | 36.5 / 30.7 | 36.4 / not measured | 34.4 / 24.6 |
| bias start-up (ns) | at most 500 | 197 | 176 | 174 | 172 | 171 | 187 |
| non-overlap gap (ns) | at least 0.5 | 2.65 | 1.60 | 2.23 | 1.58 | 2.04 | 2.52 |
| settling to 0.1% (ns) | at most 200 | 49.3 | 77.3 | 48.2 | 68.1 | 45.8 | 48.8 |
| held-value error (mV) | at most 2 | 0.39 | 0.62 | 0.33 | 0.41 | 0.58 | 0.40 |
| held-value error at the range ends, worse end (mV) | at most 2 | 0.39 | 0.67 | 0.39 | 0.43 | 0.60 | 0.43 |
| difference left 100 ns into track (mV) | at most 20 | 3.3 | 0.005 | 0.002 | 0.002 | 0.008 | 0.028 |
| ready after en (ns) | | 279 | 494 | 231 | 498 | 249 | 239 |
| wake, en to held output (ns) | at most 1000 | 700 | 728 | 699 | 718 | 696 | 699 |
| wake with the hold 20 ns after ready (ns) | | 359 | 603 | 307 | 591 | 325 | 317 |
| settling of that first hold, and of a later one (ns) | | 52.5, 49.2 | 87.8, 77.2 | 54.0, 48.3 | 73.6, 67.9 | 52.5, 45.7 | 53.9, 48.8 |

Every transient bench holds its rows at every crossing, and no hold was started by ready alone or by a clk fall before ready. The first-stage stack keeps at least 81 mV in hold. The least track-phase margin is 35 mV, on the tail at tt_hot_lowvdd_lowrc, where vcmi is lowest against the largest overdrives. The gain at full swing is lowest at ff_hot_lowvdd (76.3 dB), where the second-stage PMOS has 0.22 V left at a 1.4 V output, as at ss_hot_lowrc. The least differential margin is 62.5 deg, at ff_hot_lowvdd. The first hold after ready settles 0.5 to 10.6 ns slower than a later one.

At ss_cold_lowrc the hold-loop bench did not give its figures. Its operating point at the 0 V hold level came out in the latched state of the common-mode loop, with both outputs near 0 V, the top plates at 0.13 V and the tail node at 0 V, so the loop gain there was near zero and the post refused the run (loop gain below one at the lowest frequency). The frozen-hold bench holds the top plates at the shifted outputs through 1 GOhm, which closes the positive common-mode loop at DC, and ngspice reached that solution through gmin stepping from the nodesets. The +/-1 V hold points of the same run solved in the normal state, and their records give the margins in brackets. Nodesets on the tail and the CMFB midpoint, and a larger DC iteration limit, did not move the 0 V point (scratch runs). The transient benches at this crossing (track_hold, wake) hold and settle normally, so the latch was not seen in the circuit's own operation, but the bench's figure is missing there and is listed under the datasheet's limitations.

The common-mode gain margin at the ends of the input and vcmi ranges comes from a later run of hold_loop alone at every crossing and range setting (`signoff sim sweeps/crossings.toml hold_loop` with the crossings above, benches of commit b8a2b68, the same circuit and drawing, output in build/crossings_hold_loop). Its nominal figures equal those of the table. The margin is least at range_end = +1, where the hold-phase input level is lowest, 24.6 dB at tt_hot_lowvdd_lowrc. At ff_cold_lowvdd with range_end = +1 the 0 V operating point came out in the same latched state as at ss_cold_lowrc (loop gains near zero at 0 V, with the +/-1 V points normal and a |T(0)| of 32.0, 30.1 dB), so that setting has no figure. At ss_cold_lowrc both range ends solved normally.
