* the driver frozen in hold, top plates broken open at the ota inputs
* blocks as in the top cell, with its wire load
.include benches/levels.inc

vdd vdd 0 {vdd}
xbias vdd 0 en vbn vbpc ready bias
xota vdd 0 en trk gate_n gate_p outp outn vcm vbn vbpc cmfb_out cmfb_in ota
xsh vdd 0 en ready clk inp inn vcmi xp xn outp outn trk sample_hold
cw_ready ready 0 20f

* differential loop break, series source toward the gate and shunt current into it
vbreakp gate_p xp dc 0 ac 0
vbreakn gate_n xn dc 0 ac 0
ibreakp 0 gate_p dc 0 ac 0
ibreakn 0 gate_n dc 0 ac 0

* common-mode loop break between the cmfb output and the source gates, joined in the top cell
vbreakc cmfb_in cmfb_out dc 0 ac 0
ibreakc 0 cmfb_in dc 0 ac 0

* dc path for the floating top plates, open above about 200 Hz
* 1 GOhm: the top plates' junctions leak about 1 pA at 85 C, which drops 1 mV here
* (1 TOhm dropped 0.4 V and moved the hold point at the hot corners)
* the plates were charged to vcmi against inputs at vin_cm, then flipped onto outputs at 0.9 V
.param vcmi_hold={vcmi_level + 0.9 - vin_cm}
vshiftp outp fbp {0.9 + vdiff/2 - vcmi_hold}
vshiftn outn fbn {0.9 - vdiff/2 - vcmi_hold}
rdcp fbp xp 1e9 noisy=0
rdcn fbn xn 1e9 noisy=0

vvcm vcm_src 0 dc 0.9 ac 0
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100
ven en 0 {vdd}

* input held at the sampled value
binp inp_src 0 v={vin_cm + vdiff/2}
binn inn_src 0 v={vin_cm - vdiff/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p

* hold state: the arm latch keeps its state with clk low, so a pull on each side sets it. They
* carry no current once the latch agrees, and the other nodesets only start the operating point.
varm arm_level 0 {vdd}
rarm arm_level xsh.xphases.arm 10k
rarm_b xsh.xphases.arm_b 0 10k
.nodeset v(xsh.xphases.arm_b)=0 v(xsh.xphases.request)={vdd} v(xsh.xphases.request_b)=0
.nodeset v(xsh.phi_hold)={vdd} v(xsh.phi_track)=0 v(trk)=0 v(xsh.xphases.hold_enable)={vdd} v(xsh.xphases.track_enable)=0
.nodeset v(vbn)=0.72 v(xota.o1p)={vdd-0.75} v(xota.o1n)={vdd-0.75} v(cmfb_out)={vdd-1.05} v(cmfb_in)={vdd-1.05}
.nodeset v(outp)={0.9+vdiff/2} v(outn)={0.9-vdiff/2} v(xp)={vcmi_hold} v(xn)={vcmi_hold} v(gate_p)={vcmi_hold} v(gate_n)={vcmi_hold}
