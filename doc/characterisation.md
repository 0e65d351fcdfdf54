# Characterisation

These figures come from `make characterise` (sweeps/characterise.toml, outside CI), on the extracted ota with bias and sample_hold as schematics. The sweeps cover amplitudes of 0.8 to 1.6 V differential and track times of 15 to 100 ns at the five corners. The run folders named below are under build/characterise/. The benches were run from signoff/rousehold.toml before they moved to their own configuration, with the same decks and the same circuit.

| Figure | Corner | Value | Condition | Run |
|---|---|---|---|---|
| Energy of one wake | tt | 0.6469 nJ | en to held output within 1 mV in 412.8 ns, 359.4 pC, hold edge 19.96 ns after ready | wake_energy/spec/wake_energy/tt |
| Linear differential output range | tt | at least 1.6 V | held error 0.1545 mV | linear_range/spec/linear_range/tt_amplitude_1.6 |
| Linear differential output range | ss_cold | 1.3 V | held error 0.1833 mV, 1.4 V gives 21.1 mV | linear_range/spec/linear_range/ss_cold_amplitude_1.3 |
| Linear differential output range | ss_hot | 1.3 V | held error 0.2492 mV, 1.4 V gives 39.65 mV | linear_range/spec/linear_range/ss_hot_amplitude_1.3 |
| Linear differential output range | ss_hot_lowrc | 1.2 V | held error 0.1344 mV, 1.3 V gives 3.721 mV | linear_range/spec/linear_range/ss_hot_lowrc_amplitude_1.2 |
| Linear differential output range | ff_hot | at least 1.6 V | held error 0.1241 mV | linear_range/spec/linear_range/ff_hot_amplitude_1.6 |
| Least track time | tt | 30 ns | -1 V hold after +1 V settles in 67.48 ns, held error 0.4027 mV, output 222.5 mV at the hold edge, 25 ns gives 69.68 ns and 4.115 mV | track_time/spec/track_time/tt_track_ns_30.0 |
| Least track time | ss_cold | 50 ns | -1 V hold after +1 V settles in 123.4 ns, held error 0.0725 mV, output 478.1 mV at the hold edge, 40 ns gives 125 ns and 2.834 mV | track_time/spec/track_time/ss_cold_track_ns_50.0 |
| Least track time | ss_hot | 50 ns | -1 V hold after +1 V settles in 100.2 ns, held error 0.7271 mV, output 395.7 mV at the hold edge, 40 ns gives 100.8 ns and 2.143 mV | track_time/spec/track_time/ss_hot_track_ns_50.0 |
| Least track time | ss_hot_lowrc | 50 ns | -1 V hold after +1 V settles in 63.14 ns, held error 1.044 mV, output 477.9 mV at the hold edge, 40 ns gives 64.77 ns and 2.754 mV | track_time/spec/track_time/ss_hot_lowrc_track_ns_50.0 |
| Least track time | ff_hot | 25 ns | -1 V hold after +1 V settles in 38.26 ns, held error 0.012 mV, output 82.06 mV at the hold edge, 20 ns gives 39.81 ns and 3.94 mV | track_time/spec/track_time/ff_hot_track_ns_25.0 |

The linear range is the largest swept amplitude at which that amplitude and every smaller one keep the held error within the specification's 2 mV. Above it the second stage leaves saturation on the high output and the error grows to tens of millivolts.

The least track time is the shortest swept clk-high time after a +1 V hold at which the following -1 V hold still settles within 200 ns with at most 2 mV of held error, at that time and at every longer one. The held error limits it at every corner, and the settling time never does. The output is not equalised to zero either (up to 478 mV left at ss_cold), which lengthens the next step but not beyond the limit.
