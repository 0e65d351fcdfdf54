hold of -1 V after a short track phase that follows a +1 V hold
.include benches/driver.inc
.param track_ns=100

ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100

* clk high again at 1320 ns for track_ns, then a 500 ns hold
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd} {1.32e-6 + track_ns*1e-9} {vdd} {1.321e-6 + track_ns*1e-9} 0 {1.821e-6 + track_ns*1e-9} 0 {1.822e-6 + track_ns*1e-9} {vdd})
rclk clk_src clk 100

* input reversed in the first hold, 50 ns before the track phase
vdif dif 0 pwl(0 1 1270n 1 1275n -1)
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}

.control
save v(outp) v(outn) v(clk) v(dif)
tran 0.1n 1930n 0 0.25n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(dif)
set wr_singlescale
set wr_vecnames
wrdata track_time.dat vout clk vin
.endc
.end
