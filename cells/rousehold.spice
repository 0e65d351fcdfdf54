.subckt rousehold vdd vss en clk ready inp inn vcm vcmi outp outn
xbias vdd vss en vbn vbpc ready bias
xota vdd vss en trk xn xp outp outn vcm vbn vbpc ota
xsh vdd vss en ready clk inp inn vcmi xp xn outp outn trk sample_hold

* estimated wire loads
cw_vbn vbn vss 60f
cw_vbpc vbpc vss 30f
cw_trk trk vss 20f
cw_ready ready vss 20f
cw_xp xp vss 10f
cw_xn xn vss 10f
cw_outp outp vss 80f
cw_outn outn vss 80f
.ends rousehold
