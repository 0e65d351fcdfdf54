# Rousehold datasheet

Rousehold is a fully differential flip-around sample-and-hold driver on the SKY130 PDK (sky130A). It wakes from power-down, takes a 1 V differential sample from a bridge sensor, drives it onto 5 pF on each output and settles to 0.1% within 200 ns of the hold edge, then sleeps again. The hub that uses it is almost always asleep, so the driver's wake-up sets the hub's awake time.

The driver contains three blocks, each a hand-written SPICE subcircuit.

| Cell | Files | Contents |
|---|---|---|
| bias | cells/bias.spice | constant-gm core on a res_high_po resistor, start-up, diode-connected mirrors for vbn, vbnc and vbpc, power-down switches, ready flag |
| ota | cells/ota.spice, ota_stage1.spice, ota_stage2.spice, cmfb.spice | telescopic-cascode first stage, PMOS common-source second stage with Miller Cc and nulling Rz, continuous-time CMFB, first-stage short in track, power-down clamps |
| sample_hold | cells/sample_hold.spice, clock_phases.spice | 1 pF sampling capacitors, LVT transmission gates with switched bodies, output equaliser, phase generator with the arm latch |

The top cell rousehold (cells/rousehold.spice) joins them with estimated wire loads. The flip-around capacitor returned to outp sits on the OTA's inverting input, so xp drives the OTA's inn and xn its inp.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| en | input | high wakes the driver, low is power-down |
| clk | input | high tracks; a falling edge that follows clk high with ready high samples and starts the hold |
| ready | output | high once the bias and the OTA have recovered |
| inp, inn | input | differential input, 1 V differential full scale, common mode vdd/2; may move over its whole range at any time, also during hold |
| vcm | input | 0.9 V output common-mode reference |
| vcmi | input | OTA input common-mode level in track, 0.97 V |
| outp, outn | output | held differential output, 5 pF on each |

## Operation

In track the input gates connect inp and inn to the bottom plates of the sampling capacitors, the top plates (xp, xn) sit at vcmi, the outputs are shorted to each other and the OTA's first-stage outputs are shorted by trk. The CMFB holds the output common mode at vcm meanwhile. At the falling clk edge the early phase opens the top-plate gates first, so only their signal-independent charge is injected, and then the input gates open. After a non-overlap gap of 1.6 to 2.9 ns the hold gates connect the bottom plates to the outputs, and the OTA drives outp - outn to the sampled inp - inn. A rising clk edge opens the hold gates and returns the driver to track, with the top-plate gates closing before the input gates.

| Phase | Switches closed | State |
|---|---|---|
| track (clk high, or arm low) | input gates, top-plate gates, output equaliser, first-stage short | capacitors follow the input; differential path reset |
| sample (clk falls with arm set) | early phase opens the top-plate gates, then the input gates open | |
| hold (after the non-overlap gap) | hold gates | outp - outn equals the sampled inp - inn |
| power-down (en low) | as in track; first-stage outputs and CMFB node pulled to vdd, outputs clamped to vcm, bias off | leakage only |

The arm latch is set by clk high with ready high and cleared by ready low. The hold request is arm and not clk. A clk fall while ready is low is therefore ignored, and ready rising while clk is low starts no hold. The first valid hold edge is the first clk fall after ready, following a clk high with ready high. ready rises 267 to 468 ns after en over the corners, and a hold started 20 ns after ready settles as fast as any later one, so the OTA has recovered by then.

### Switch bodies

Every sampling gate is an nfet_01v8_lvt in deep n-well in parallel with a pfet_01v8_lvt. A switched body goes to its terminal only about 16 to 28 ns after its gate closes, through a delayed copy of the phase, and returns to its rail the moment the gate opens. Until the plate has followed its new terminal, a body already tied to that terminal would forward-bias its junction. Body-to-rail devices sit in rail-tied wells of their own, and body-to-terminal devices in the switched well.

| Switch | Size, nfet / pfet (um) | Body while closed | Body while open |
|---|---|---|---|
| input gates | 3/0.15, 8/0.35 | input side, after the delay | rails |
| top-plate gates | 2/0.15, 6/0.35 | vcmi, after the delay | rails |
| hold gates | 20/0.15, 60/0.35 | bottom plate, after the delay | rails |
| output equaliser | 2/0.15, 4/0.35 | rails | rails |

## Operating point

| Quantity | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unit current Iu (uA) | 10.3 | 7.0 | 9.5 | 14.6 |
| vbn (V) | 0.72 | 0.74 | 0.71 | 0.71 |
| vbnc (V) | 1.43 | 1.27 | 1.49 | 1.62 |
| vdd - vbpc (V) | 1.48 | 1.44 | 1.42 | 1.55 |
| first-stage output (V) | 1.03 | 0.73 | 0.85 | 1.29 |
| smallest first-stage Vds - Vdsat (mV) | 108 | 71 | 57 | 4 (tail) |

The OTA draws 120 uA in its tail, 300 uA in each second-stage branch and 80 uA in the CMFB at tt, all mirrored from vbn with nfet_01v8 of L = 1 um and W = 4 um per unit current.

## Pole-zero cancellation

Rz is sized as (1 + CL/Cc)/gm2, so that its left-half-plane zero lands on the second pole. gm2 comes from a constant-gm bias built on the same res_high_po as Rz, which keeps gm2 Rz near constant. The zero and p2 are computed in ota_ac from gm2, the first-stage node capacitance, Rz at the operating point and the Rz Cc product measured in the AC sweep.

| Corner | p2 (MHz) | zero (MHz) | Rz (kOhm) | Cc (pF) |
|---|---|---|---|---|
| tt | 40.3 | 44.7 | 1.35 | 4.00 |
| ss_cold | 41.0 | 34.3 | 1.53 | 4.37 |
| ss_hot | 36.4 | 34.2 | 1.53 | 4.63 |
| ff_hot | 42.1 | 60.0 | 1.16 | 3.65 |

The zero follows p2 closely at tt and ss_hot. At ss_cold and ff_hot it moves by 16% and 43%, because gm2 is the gm of a pfet_01v8_lvt, which the NMOS constant-gm core does not set exactly.

## Performance

The figures below are from the schematic netlists with junction areas and estimated wire loads, in a whole `signoff run signoff/rousehold.toml` (the run that `make test` and CI make). Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_hot (1.98 V, 85 C, low).

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling of a 1 V step to 0.1% (ns) | at most 200 | 60.8 | 110.8 | 97.1 | 37.3 |
| held-value error (mV) | at most 2 | 0.33 | 0.22 | 0.12 | 0.25 |
| wake, en to held output within 0.1% (ns) | at most 1000 | 711 | 745 | 744 | 687 |
| wake with the hold 20 ns after ready (ns) | | 420 | 593 | 550 | 323 |
| ready after en (ns) | | 337 | 468 | 429 | 267 |
| open-loop DC gain (dB) | at least 70 | 102.2 | 95.0 | 90.3 | 98.4 |
| hold-loop phase margin, differential (deg) | at least 55 | 84.2 | 93.1 | 91.7 | 80.7 |
| hold-loop phase margin, common mode (deg) | at least 45 | 71.5 | 78.0 | 67.5 | 58.4 |
| hold-loop crossover, differential (MHz) | | 40.1 | 33.8 | 11.4 | 33.4 |
| active supply current (mA) | at most 1.4 at tt | 0.917 | | | 1.275 |
| power-down supply current (uA) | at most 1 at ff_hot | 0.002 | | | 0.316 |
| bias start-up (ns) | at most 500 | 182 | 230 | 240 | 150 |
| sampled noise, differential, estimate (uVrms) | at most 300 (stretch) | 167 | 140 | 176 | 191 |
| output common-mode drift over 5 us (mV) | at most 20 | 0.0003 | 0.0075 | 0.0003 | 0.0003 |
| held-value droop over 5 us, input reversed (mV) | at most 1 | 0.0004 | 0.0005 | 0.0007 | 0.00005 |

The phase margins are the worst of three hold operating points, at 0 V and at +1 V and -1 V differential. At -1 V and ss_hot, outn sits at 1.4 V with its PMOS near triode, which lowers the differential crossover to 11.4 MHz there.

Input-referred offset over 40 fixed mismatch seeds is -6.5 to +5.8 mV as 3-sigma about the mean at tt, against 12 mV. Settling at ss_cold over five mismatch seeds is 101 to 136 ns.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the kT/C noise left on the sampling capacitors is integrated from .noise in the track state, the OTA and averager noise from .noise at the outputs in the hold state, and the two are added as powers.

## Changes from the reference design

The starting design is the fully differential two-stage OTA of the CMOS OpAmp Course Project (sections 3 and 4), sized with generic 1.8 V models and without power-down. The changes carried to SKY130 are listed below.

| Item | Reference | Rousehold | Reason |
|---|---|---|---|
| first-stage tail | 33.33/1, 114 uA | 4 x 12/1, 120 uA | mirrored from the bias unit (4/1 at Iu) |
| input pair | 50/1 | 4 x 8/0.5 each side | lower input capacitance and Vgs for tail headroom; offset still within budget |
| NMOS cascodes | 20.65/1 | 2 x 8/0.5 | small drain area on the first-stage output |
| PMOS cascodes | 33.6/1 | 2 x 40/0.5 | pfet_01v8 threshold near 1 V needs wide devices for low Vsg |
| first-stage PMOS sources | 55.38/1, gate from a bias voltage | 3 x 25/0.5, gate from the CMFB diode | CMFB output is the diode-connected load on the sense side, so its pole is far above the common-mode crossover |
| second stage | pfet 81/0.3, 572 uA | pfet_01v8_lvt 6 x 20/1, 300 uA | pfet_01v8 at ss_cold needs 1.27 V of Vsg, which leaves no room for the telescopic stack at 1.62 V |
| second-stage sinks | 20.1/0.5 | 5 x 24/1 | mirrored from the bias unit |
| Cc, Rz | 2.5 pF, 1.9 kOhm | 4 pF MIM, 1.35 kOhm res_high_po 2.85 um wide | Rz = (1 + CL/Cc)/gm2; 2.85 um keeps the head resistance small |
| CMFB | one pair on each output, high-impedance output | res_high_po averager (95 kOhm) with 0.2 pF bridges, one pair, 80 uA | a pair on each output is fully steered by a 1 V hold |
| bias | resistor-referenced diode chain, 10 kOhm | constant-gm core, 7.1 kOhm res_high_po, start-up, power-down, ready | gm tracks 1/R of the same resistor as Rz; power-down and wake |
| sampling | none | flip-around with 1 pF MIM per side and LVT gates | kT/C noise near 100 uV at 85 C |
| supply current | about 1.3 mA in the OTA (572 uA a side in the second stage) | 0.92 mA for the whole driver at tt | the 1.4 mA budget holds the bias, phases and drivers as well |

## Verification

Every bench is a plain ngspice deck in benches/, run by `signoff` at the four corners. Inputs come through 1 kOhm per side, clk and en through 100 Ohm with 1 ns edges, vcm and vcmi through 100 Ohm, and each output carries 5 pF.

| Bench | Configuration | Figures |
|---|---|---|
| bias_start | bias alone, from en and from a supply ramp, with OTA gate loads | t_start_ns, ready_ns |
| ota_ac | OTA with the bias cell, open loop at the hold input common mode, DC point held by 1 GOhm | gain_db, ugf_mhz, p2_mhz, z_mhz, stack margins |
| ota_step | OTA in a capacitive feedback configuration, 1 V step | t_settle_ns (design bench, no row) |
| phases | sample_hold alone with a stand-in for the OTA output | gap_ns, spurious_holds, tie delays, junction voltages |
| hold_loop | whole driver frozen in hold at 0 and +/-1 V, loop broken at the OTA inputs | pm_diff_deg, pm_cm_deg |
| track_hold | whole driver, samples of +1 V, -1 V and 0.25 V, the input reversed during each hold | t_settle_ns, held_error_mv |
| wake | whole driver from power-down, four cases of en, clk and ready | t_wake_ns, spurious_hold_mv |
| power | one clock period awake, then 10 us asleep with a full-scale input | i_active_ma, i_pd_ua |
| offset | zero input, held output, 40 mismatch seeds | offset_mv |
| noise | .noise in track and in hold | vn_diff_uv |
| long_hold | one +1 V sample held 5 us while the input reverses | cm_drift_mv, droop_mv |

Settling time is measured from the 50% crossing of the falling clk edge to the last time the differential output leaves a 1 mV band around its value 400 to 440 ns into the hold. The input is reversed 450 ns into every hold, and the held-value error is read at the end of the hold, after that reversal.

The differential loop gain is taken by Middlebrook's voltage and current injection between each top plate and its OTA input, with differential sources. The common-mode loop is inside the OTA and can't be broken from outside, so its loop gain is taken from the response of the output common mode to vcm, normalised to its mid-band value, T = H/(1 - H). This assumes that vcm and the averaged outputs reach the CMFB pair with the same gain. A second, positive, common-mode loop runs through the sampling capacitors and the input pair's common-mode gain, and it is included in that response.

## Limitations

The OTA core is not drawn yet, so the rows that the specification sets on the extracted core (DC gain, both phase margins and the slow-corner settling) are met on the schematic only. The Python model is not built yet. The p-well to deep n-well junctions of the switches are not in the schematic, because the PDK's diode model stops the transient. Crossings beyond the four corners are recorded in doc/crossings.md.
