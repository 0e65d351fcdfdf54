wake from power-down with clk high, with clk low and with a clk fall 20 ns after en
.include cells/rousehold.spice
.param vcmi_level=0.97
.param vin_cm={vdd/2}

vdd vdd 0 {vdd}
xhigh vdd 0 en clk_high ready_high inp inn vcm vcmi outp_high outn_high rousehold
xlow vdd 0 en clk_low ready_low inp inn vcm vcmi outp_low outn_low rousehold
xearly vdd 0 en clk_early ready_early inp inn vcm vcmi outp_early outn_early rousehold

* references, shared
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 30
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 30

* en at 50 ns, first valid hold edge 600 ns later, reference sample at 1750 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 30

* clk high at en, falls at 650 ns
vclk_high clk_high_src 0 pwl(0 {vdd} 650n {vdd} 651n 0 1150n 0 1151n {vdd} 1750n {vdd} 1751n 0)
rclk_high clk_high_src clk_high 100

* clk low at en and while ready rises, high at 550 ns, falls at 650 ns
vclk_low clk_low_src 0 pwl(0 0 550n 0 551n {vdd} 650n {vdd} 651n 0 1150n 0 1151n {vdd} 1750n {vdd} 1751n 0)
rclk_low clk_low_src clk_low 100

* clk falls 20 ns after en, before ready, high again at 350 ns
vclk_early clk_early_src 0 pwl(0 {vdd} 70n {vdd} 71n 0 350n 0 351n {vdd} 650n {vdd} 651n 0 1150n 0 1151n {vdd} 1750n {vdd} 1751n 0)
rclk_early clk_early_src clk_early 100

* full-scale input, shared through 1 kohm per side
binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp_high outp_high 0 5p
cloadn_high outn_high 0 5p
cloadp_low outp_low 0 5p
cloadn_low outn_low 0 5p
cloadp_early outp_early 0 5p
cloadn_early outn_early 0 5p

.control
save v(en) v(clk_high) v(clk_low) v(clk_early) v(outp_high) v(outn_high) v(outp_low) v(outn_low) v(outp_early) v(outn_early) v(ready_high)
tran 0.1n 2150n 0 0.25n
let en = v(en)
let clk_high = v(clk_high)
let clk_low = v(clk_low)
let clk_early = v(clk_early)
let vout_high = v(outp_high) - v(outn_high)
let vout_low = v(outp_low) - v(outn_low)
let vout_early = v(outp_early) - v(outn_early)
let ready = v(ready_high)
set wr_singlescale
set wr_vecnames
wrdata wake.dat en ready clk_high vout_high clk_low vout_low clk_early vout_early
.endc
.end
