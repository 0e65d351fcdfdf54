supply current awake over one clock period, then 10 us into power-down
.include cells/rousehold.spice
.param vcmi_level=0.97
.param vin_cm={vdd/2}

vdd vdd 0 {vdd}
xdut vdd 0 en clk ready inp inn vcm vcmi outp outn rousehold

vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100

* awake period 1220 to 2220 ns, en falls at 2300 ns, asleep to 12300 ns
ven en_src 0 pwl(0 0 20n 0 21n {vdd} 2300n {vdd} 2301n 0)
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd} 1820n {vdd} 1821n 0 2220n 0 2221n {vdd})
rclk clk_src clk 100

* full-scale input throughout
binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p

.control
save i(vdd) v(en) v(clk)
tran 0.1n 12400n 0 2n
let isupply = -i(vdd)
let en = v(en)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata power.dat isupply en clk
.endc
.end
