track and hold of +1 V, -1 V and a small sample, input reversed during each hold
.include cells/rousehold.spice
.param vcmi_level=0.97
.param vin_cm={vdd/2}

vdd vdd 0 {vdd}
xdut vdd 0 en clk ready inp inn vcm vcmi outp outn rousehold

* references
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100

* enable and clock, 1 ns edges through 100 ohm
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 620n {vdd} 621n 0 1020n 0 1021n {vdd} 1320n {vdd} 1321n 0 1720n 0 1721n {vdd} 2020n {vdd} 2021n 0)
rclk clk_src clk 100

* differential input, changed in track and reversed in hold
vdif dif 0 pwl(0 1 970n 1 975n -1 1670n -1 1675n 1 1740n 1 1745n 0.25 2370n 0.25 2375n -1)
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* hub input load
cloadp outp 0 5p
cloadn outn 0 5p

.control
save v(outp) v(outn) v(clk) v(dif)
tran 0.1n 2420n 0 0.25n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let clk = v(clk)
let vin = v(dif)
set wr_singlescale
set wr_vecnames
wrdata track_hold.dat vout vocm clk vin
.endc
.end
