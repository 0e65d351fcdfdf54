track and hold of +1 V, -1 V and a small sample, input reversed during each hold
.include benches/driver.inc

* enable and clock, 1 ns edges through 100 ohm
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd} 1820n {vdd} 1821n 0 2320n 0 2321n {vdd} 2820n {vdd} 2821n 0 3320n 0 3321n {vdd})
rclk clk_src clk 100

* differential input, changed in track and reversed in hold, scaled to +1, -1 and 0.25 V out
.param scale={1/gain}
vdif dif 0 pwl(0 {scale} 1270n {scale} 1275n {-scale} 2270n {-scale} 2275n {scale} 2340n {scale} 2345n {0.25*scale}
+ 3270n {0.25*scale} 3275n {-scale})
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}

.control
save v(outp) v(outn) v(clk) v(dif) v(gain0) v(gain1)
tran 0.1n 3325n 0 0.25n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let clk = v(clk)
let vin = v(dif)
let code0 = v(gain0)
let code1 = v(gain1)
set wr_singlescale
set wr_vecnames
wrdata track_hold.dat vout vocm clk vin code0 code1
.endc
.end
