# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic, in the bench and corner named.

## Bias

**vbn charged too slowly.** The 6 pF of OTA mirror gates on vbn took 200 to 400 ns to charge from one unit current. The vbn leg now carries 2 Iu, and the start-up kick senses vbn itself, so it keeps the core pulled on until vbn is near its final value (bias_start, t_start 156 ns from en at tt).

**ready delay spread over corners.** With a plain inverter the ready delay ran from 300 to 647 ns, because the unit current moves by a factor of 2.1 over the corners. The trip inverter now has a strong pull-up and trips near vdd - |Vtp|, which rises where the current is high. The spread fell to 306 to 528 ns (bias_start, all four corners), with little margin at ff_hot.

**Floating start-up node.** The node inside the start-up pull-up floated in power-down. The pull-up devices were reordered so that the enable device sits next to the sensing node.

**PMOS headroom in the core.** pfet_01v8 needs about 1.19 V of Vsg at 10 uA in 8/1. With the reference design's PMOS width the core NMOS sat near triode at ss_cold, so the PMOS unit width was doubled.

**vbnc did not fit the OTA's stack.** A narrow diode at Iu/2 gave vbnc near 1.0 V, which left the input pair in triode. A sweep of a fixed vbnc in the ota_ac bench found the window that keeps every first-stage device 60 mV or more out of triode: 1.31 to 1.45 V at ss_cold, 1.37 to 1.49 V at ss_hot, 1.25 to 1.6 V at tt and above 1.2 V at ff_hot. The long diode (0.42/6) now gives 1.27, 1.43, 1.49 and 1.62 V at those corners. Its rise with temperature is steeper than the window's, so ss_cold keeps only 71 mV and ss_hot 57 mV of stack margin.

## OTA

**Output stage moved to pfet_01v8_lvt.** pfet_01v8 has a threshold near 1 V, and at 300 uA and ss_cold its Vsg of 1.27 V left the first-stage output near 0.35 V, below what the telescopic stack needs. The second stage uses pfet_01v8_lvt, and the first stage keeps nfet_01v8 and pfet_01v8.

**ota_ac found an all-off operating point.** The 1 GOhm DC feedback loop also has a solution with every device off. Nodesets on the inputs, outputs, first-stage outputs and CMFB node steer the operating point away from it.

**First-stage PMOS sources in triode.** With vbpc at vdd - 1.25 V the CMFB-driven sources had 0.11 V across them. vbpc was lowered to vdd - 1.45 V and the PMOS cascodes widened.

**.pz gave spurious poles.** ngspice's .pz hit its iteration limit on the OTA, and a fit to the AC response was ill-conditioned. ota_ac now computes p2 and the zero from gm2, the first-stage node capacitance and Rz at the operating point, with Cc taken from the Rz Cc product measured in the AC sweep.

**Settling too slow with Cc = 8 pF.** ota_step gave 163 ns at ss_hot. Cc was cut to 6 pF and Rz retuned, which gave 126 ns.

**Wake with floating inputs latched the outputs low.** With the OTA inputs floating during wake, the outputs fell, the feedback capacitors pulled the inputs down and the pair turned off. The inputs must sit at vcmi through power-down and until ready, as the track phase gives. The OTA then recovers within about 280 ns of en at ss_cold.

**Cancellation drifts apart away from tt.** With the real bias cell, p2 and the zero are 42.3 and 41.6 MHz at tt, but 42.7 and 31.2 MHz at ss_cold and 44.4 and 56.8 MHz at ff_hot (ota_ac). gm2 is the gm of a pfet_01v8_lvt, which does not follow the constant-gm NMOS core as closely as an NMOS would. The open-loop margin stays above 80 deg at every corner.

**Tail at the edge of saturation at ff_hot.** At 1.98 V the hold-phase input common mode is 0.88 V, and the tail keeps only 4 mV above its Vdsat (ota_ac, ff_hot). The differential gain is unaffected (98 dB).
