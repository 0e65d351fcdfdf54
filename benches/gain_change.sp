gain code moved in the middle of a hold and 5 ns before the next hold edge
.include benches/driver.inc

* code 0 for the first hold, 1 from its middle, 2 from 5 ns before the second hold edge
.param code_second=1 move_first=1070e-9
.param code_third=2 move_second=1815e-9

* enable and clock, 1 ns edges through 100 ohm
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd} 1820n {vdd} 1821n 0 2320n 0 2321n {vdd})
rclk clk_src clk 100

* constant differential input, 0.2 V out at gain 1 and 0.8 V at gain 4
vdif dif 0 0.2
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}

.control
save v(outp) v(outn) v(clk) v(dif) v(gain0) v(gain1)
tran 0.1n 2325n 0 0.25n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(dif)
let code0 = v(gain0)
let code1 = v(gain1)
set wr_singlescale
set wr_vecnames
wrdata gain_change.dat vout clk vin code0 code1
.endc
.end
