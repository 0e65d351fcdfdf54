* input common mode and vcmi at the ends of their ranges
* range_end +1 gives the lowest hold-phase input level, -1 the highest
.param range_end=0
.param vin_shift={0.05*range_end}
.param vcmi_shift={-0.03*range_end}
.param vcmi_level={vdd/2+0.13+vcmi_shift}
.param vin_cm={vdd/2+vin_shift}
