whole driver, one 1 V differential output step from the equalised output into the first hold after wake
.include benches/driver.inc

* enable, then the first hold edge 800 ns later
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1270n 0 1271n {vdd})
rclk clk_src clk 100

* sample of 1 V over the gain, so that the output steps by 1 V at every code, held still through the hold
.param scale={1/gain}
binp inp_src 0 v={vin_cm + 0.5*scale}
binn inn_src 0 v={vin_cm - 0.5*scale}
vdif dif 0 {scale}

.control
save v(outp) v(outn) v(clk) v(dif) v(gain0) v(gain1)
tran 0.1n 1275n 0 0.25n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(dif)
let code0 = v(gain0)
let code1 = v(gain1)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout clk vin code0 code1
.endc
.end
