held output with zero differential input
.include cells/rousehold.spice
.param vcmi_level=0.97
.param vin_cm={vdd/2}

vdd vdd 0 {vdd}
xdut vdd 0 en clk ready inp inn vcm vcmi outp outn rousehold

vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100

ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0)
rclk clk_src clk 100

* zero differential input at the bridge common mode
vinp inp_src 0 {vin_cm}
vinn inn_src 0 {vin_cm}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p

.control
save v(outp) v(outn) v(clk) v(inp_src) v(inn_src)
tran 0.1n 1320n 0 0.5n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vout clk vin
.endc
.end
