held output with zero differential input
.include benches/driver.inc

ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd})
rclk clk_src clk 100

* zero differential input at the bridge common mode
vinp inp_src 0 {vin_cm}
vinn inn_src 0 {vin_cm}

.control
save v(outp) v(outn) v(clk) v(inp_src) v(inn_src) v(gain0) v(gain1)
tran 0.1n 1325n 0 0.5n
let vout = v(outp) - v(outn)
let clk = v(clk)
let vin = v(inp_src) - v(inn_src)
let code0 = v(gain0)
let code1 = v(gain1)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vout clk vin code0 code1
.endc
.end
