* the driver frozen in hold, top plates broken open at the ota inputs
* blocks as in the top cell, with its wire load
.include benches/levels.inc

vdd vdd 0 {vdd}
xbias vdd 0 en vbn vbpc ready bias
xota vdd 0 en trk gate_n gate_p outp outn vcm vbn vbpc cmfb_out cmfb_in ota
xsh vdd 0 en ready clk inp inn vcmi xp xn outp outn trk gain0 gain1 sample_hold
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
* Each path starts from the charge-weighted mean of its side's bottom plates, as the capacitors
* couple them, so that below 200 Hz it doesn't change the loops. At gain 1 every bottom plate is on
* its output.
* the plates were charged to vcmi against inputs at vin_cm, then flipped onto outputs at 0.9 V
.param vcmi_hold={vcmi_level + 0.9 - vin_cm}
.param plate_shift={vin_cm - vcmi_level}
ebottomp bottomp 0 poly(3) xsh.bot_a_p 0 xsh.bot_b_p 0 xsh.bot_c_p 0 0 0.25 0.25 0.5
ebottomn bottomn 0 poly(3) xsh.bot_a_n 0 xsh.bot_b_n 0 xsh.bot_c_n 0 0 0.25 0.25 0.5
vshiftp bottomp fbp {plate_shift + vdiff/(2*gain)}
vshiftn bottomn fbn {plate_shift - vdiff/(2*gain)}
rdcp fbp xp 1e9 noisy=0
rdcn fbn xn 1e9 noisy=0
* dc path for the cross nodes of the parts that cross at this code
* A cross node follows the top plates' common mode in hold at every frequency, so its path starts
* there and can be strong. 1 GOhm lost out to the open hold gates' leakage at +/-1 V.
* The cross nodes float in hold and lose charge to the input and cross gates' channels. track_hold
* at gain 4 puts the loss between -4 and +1 mV at ss_hot_lowrc. Each mV of it lowers the top plates
* by (4 - k)/k mV with k feedback units, and 5 mV is taken so that the bench's level is not above the
* circuit's.
.param cross_loss=0.005
ecross cross_level 0 poly(2) xp 0 xn 0 {plate_shift - cross_loss} 0.5 0.5
rcross_b cross_level xsh.bot_b_p {code >= 2 ? 1e6 : 1e15} noisy=0
rcross_c cross_level xsh.bot_c_p {code >= 1 ? 1e6 : 1e15} noisy=0

vvcm vcm_src 0 dc 0.9 ac 0
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100
ven en 0 {vdd}
vgain0 gain0 0 {code_bit0(code)}
vgain1 gain1 0 {code_bit1(code)}

* input held at the sampled value
binp inp_src 0 v={vin_cm + vdiff/(2*gain)}
binn inn_src 0 v={vin_cm - vdiff/(2*gain)}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p

* hold state: the arm and gain latches keep their state with clk low, so a pull on each side sets them. They
* carry no current once the latch agrees, and the other nodesets only start the operating point.
varm arm_level 0 {vdd}
rarm arm_level xsh.xphases.arm 10k
rarm_b xsh.xphases.arm_b 0 10k
vcode0 code0_level 0 {code_bit0(code)}
vcode0b code0b_level 0 {vdd - code_bit0(code)}
vcode1 code1_level 0 {code_bit1(code)}
vcode1b code1b_level 0 {vdd - code_bit1(code)}
rcode0 code0_level xsh.xphases.code0 10k
rcode0b code0b_level xsh.xphases.code0b 10k
rcode1 code1_level xsh.xphases.code1 10k
rcode1b code1b_level xsh.xphases.code1b 10k
.nodeset v(xsh.xphases.arm_b)=0 v(xsh.xphases.request)={vdd} v(xsh.xphases.request_b)=0
.nodeset v(xsh.phi_hold)={vdd} v(xsh.phi_track)=0 v(trk)=0 v(xsh.xphases.hold_enable)={vdd} v(xsh.xphases.track_enable)=0
.nodeset v(vbn)=0.72 v(xota.o1p)={vdd-0.75} v(xota.o1n)={vdd-0.75} v(cmfb_out)={vdd-1.05} v(cmfb_in)={vdd-1.05}
.nodeset v(outp)={0.9+vdiff/2} v(outn)={0.9-vdiff/2} v(xp)={vcmi_hold} v(xn)={vcmi_hold} v(gate_p)={vcmi_hold} v(gate_n)={vcmi_hold}
