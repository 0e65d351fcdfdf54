# Characterisation

These figures come from `make characterise` (sweeps/characterise.toml, outside CI), on the extracted ota with bias and sample_hold as schematics. The sweeps cover amplitudes of 0.8 to 1.6 V differential and track times of 15 to 100 ns at the five corners. The run folders named below are under build/characterise/. The run was made with the circuit, layout and benches of commit 5726069 (the mirrored two-finger groups and the annotated extraction), and the summary is written by `python3 -m rousehold.characterise summary`.

| Figure | Corner | Value | Condition | Run |
|---|---|---|---|---|
| Energy of one wake | tt | 0.6691 nJ | en to held output within 1 mV in 414.8 ns, 371.7 pC, hold edge 20.01 ns after ready | wake_energy/spec/wake_energy/tt |
| Linear differential output range | tt | at least 1.6 V | held error 0.1532 mV | linear_range/spec/linear_range/tt_amplitude_1.6 |
| Linear differential output range | ss_cold | 1.3 V | held error 0.2072 mV, 1.4 V gives 24.54 mV | linear_range/spec/linear_range/ss_cold_amplitude_1.3 |
| Linear differential output range | ss_hot | 1.3 V | held error 0.1975 mV, 1.4 V gives 38.34 mV | linear_range/spec/linear_range/ss_hot_amplitude_1.3 |
| Linear differential output range | ss_hot_lowrc | 1.2 V | held error 0.1267 mV, 1.3 V gives 3.238 mV | linear_range/spec/linear_range/ss_hot_lowrc_amplitude_1.2 |
| Linear differential output range | ff_hot | at least 1.6 V | held error 0.05718 mV | linear_range/spec/linear_range/ff_hot_amplitude_1.6 |
| Least track time | tt | 30 ns | -1 V hold after +1 V settles in 55.75 ns, held error 0.3921 mV, output 12.76 mV at the hold edge, 25 ns gives 56.68 ns and 4.082 mV | track_time/spec/track_time/tt_track_ns_30.0 |
| Least track time | ss_cold | 50 ns | -1 V hold after +1 V settles in 86.95 ns, held error 0.06913 mV, output 86.53 mV at the hold edge, 40 ns gives 89.75 ns and 2.847 mV | track_time/spec/track_time/ss_cold_track_ns_50.0 |
| Least track time | ss_hot | 40 ns | -1 V hold after +1 V settles in 80.16 ns, held error 1.529 mV, output 60.66 mV at the hold edge, 30 ns gives 83.03 ns and 10.9 mV. On the current circuit, after the capacitor split, a 40 ns track fails at ss_hot. | track_time/spec/track_time/ss_hot_track_ns_40.0 |
| Least track time | ss_hot_lowrc | 40 ns | -1 V hold after +1 V settles in 50.68 ns, held error 0.1529 mV, output 42.68 mV at the hold edge, 30 ns gives 52.11 ns and 2.335 mV | track_time/spec/track_time/ss_hot_lowrc_track_ns_40.0 |
| Least track time | ff_hot | 25 ns | -1 V hold after +1 V settles in 34.3 ns, held error 0.01846 mV, output 3.762 mV at the hold edge, 20 ns gives 34.6 ns and 3.878 mV | track_time/spec/track_time/ff_hot_track_ns_25.0 |

The linear range is the largest swept amplitude at which that amplitude and every smaller one keep the held error within the specification's 2 mV. Above it the second stage leaves saturation on the high output and the error grows to tens of millivolts.

The least track time is the shortest swept clk-high time after a +1 V hold at which the following -1 V hold still settles within 200 ns with at most 2 mV of held error, at that time and at every longer one. The held error limits it at every corner, and the settling time never does. The output left from the +1 V hold at the next hold edge falls with track time, from 87 mV after 50 ns to 11 mV after 100 ns at ss_cold and from 13 mV after 30 ns to under 0.01 mV after 100 ns at tt. It lengthens the next step by a few nanoseconds at most (87.0 ns after 50 ns of track at ss_cold, 84.3 ns after 100 ns).
