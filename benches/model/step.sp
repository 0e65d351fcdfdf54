whole driver, one 1 V differential step from the equalised output into the first hold after wake
.include benches/driver.inc

* enable, then the first hold edge 800 ns later
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1270n 0 1271n {vdd})
rclk clk_src clk 100

* full-scale sample, held still through the hold
binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}
vdif dif 0 1

.control
save v(outp) v(outn) v(clk) v(dif)
tran 0.1n 1275n 0 0.25n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(dif)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout clk vin
.endc
.end
