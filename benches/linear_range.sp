held error of a +amplitude and a -amplitude sample, input reversed during each hold
.include benches/driver.inc
.param amplitude=1

ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd} 1820n {vdd} 1821n 0 2320n 0 2321n {vdd})
rclk clk_src clk 100

vdif dif 0 pwl(0 {amplitude} 1270n {amplitude} 1275n {-amplitude} 2270n {-amplitude} 2275n {amplitude})
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}

.control
save v(outp) v(outn) v(clk) v(dif)
tran 0.1n 2325n 0 0.25n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(dif)
set wr_singlescale
set wr_vecnames
wrdata linear_range.dat vout clk vin
.endc
.end
