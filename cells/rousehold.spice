.subckt rousehold vdd vss en clk ready inp inn vcm vcmi outp outn gain0 gain1
xbias vdd vss en vbn vbpc ready bias
xota vdd vss en trk xn xp outp outn vcm vbn vbpc cmfb cmfb ota
xsh vdd vss en ready clk inp inn vcmi xp xn outp outn trk gain0 gain1 sample_hold

* estimated wire load between bias and sample_hold
* The ota is drawn, so the wiring on its nets comes from its extraction.
cw_ready ready vss 20f
.ends rousehold
