# Crossings

The blocks were run outside CI at crossings of process, supply, temperature and passives that the specification's ranges allow beyond the four signed-off corners. The figures are from the schematic, made by `make crossings` (signoff sim on sweeps/crossings.toml, benches bias_start, ota_ac, phases, track_hold and wake, no mismatch).

| Crossing | Process | vdd (V) | Temp (C) | R and C |
|---|---|---|---|---|
| ss_cold_lowrc | ss | 1.62 | -40 | low |
| ss_hot_lowrc | ss | 1.62 | 85 | low |
| ff_hot_lowvdd | ff | 1.62 | 85 | low |
| ff_hot_highrc | ff | 1.98 | 85 | high |
| ff_cold_lowvdd | ff | 1.62 | -40 | low |
| tt_hot_lowvdd_lowrc | tt | 1.62 | 85 | low |

| Figure | Limit | ss_cold_lowrc | ss_hot_lowrc | ff_hot_lowvdd | ff_hot_highrc | ff_cold_lowvdd | tt_hot_lowvdd_lowrc |
|---|---|---|---|---|---|---|---|
| DC gain (dB) | at least 70 | 90.6 | 74.6 | 90.9 | 100.5 | 93.9 | 85.3 |
| smallest first-stage Vds - Vdsat (mV) | | 58 | -46 | 122 | 53 | 63 | 36 |
| vbnc (V) | | 1.41 | 1.54 | 1.50 | 1.41 | 1.27 | 1.52 |
| bias start-up (ns) | at most 500 | 203 | 208 | 178 | 174 | 173 | 191 |
| non-overlap gap (ns) | at least 0.5 | 2.64 | 2.86 | 2.23 | 1.58 | 2.04 | 2.52 |
| settling to 0.1% (ns) | at most 200 | 58.0 | 65.2 | 65.6 | 75.2 | 63.0 | 64.6 |
| held-value error (mV) | at most 2 | 0.27 | 1.57 | 0.31 | 0.20 | 0.36 | 0.54 |
| ready after en (ns) | | 278 | 250 | 230 | 496 | 246 | 239 |
| wake, en to held output (ns) | at most 1000 | 706 | 714 | 716 | 725 | 708 | 715 |
| wake with the hold 20 ns after ready (ns) | | 361 | 339 | 317 | 591 | 331 | 326 |

Every row holds at every crossing, and no hold was started by ready alone or by a clk fall before ready. The weakest crossing is ss_hot_lowrc. There the low resistors raise the unit current, vbnc rises to 1.54 V, and the NMOS cascodes sit 46 mV into triode. The DC gain falls to 74.6 dB and the held-value error rises to 1.57 mV, against 2 mV. A vbnc that rises less with temperature and current would restore the margin. It is the first item to mend before the corners are closed.
