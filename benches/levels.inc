* input common mode and vcmi at the ends of their ranges
* range_end +1 gives the lowest hold-phase input level, -1 the highest
.param range_end=0
.param vin_shift={0.05*range_end}
.param vcmi_shift={-0.03*range_end}
.param vcmi_level={vdd/2+0.13+vcmi_shift}
.param vin_cm={vdd/2+vin_shift}

* gain code on gain1 and gain0: 0 gives a gain of 1, 1 gives 2, 2 and 3 give 4
.param code=0
.func code_bit0(c) {(c == 1 || c == 3) ? vdd : 0}
.func code_bit1(c) {c >= 2 ? vdd : 0}
.param gain={code == 0 ? 1 : (code == 1 ? 2 : 4)}
