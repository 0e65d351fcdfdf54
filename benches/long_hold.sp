one +1 V sample held for 5 us while the input reverses
.include benches/driver.inc

ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 5820n 0 5821n {vdd})
rclk clk_src clk 100

vdif dif 0 pwl(0 1 1300n 1 1305n -1)
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}

.control
save v(outp) v(outn) v(clk) v(dif) v(vcm)
tran 0.1n 5825n 0 2n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let clk = v(clk)
let vin = v(dif)
set wr_singlescale
set wr_vecnames
wrdata long_hold.dat vout vocm clk vin
.endc
.end
