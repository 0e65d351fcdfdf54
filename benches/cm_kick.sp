common-mode kick out of both outputs during a +1 V hold
.include benches/driver.inc

* enable, one track and one hold
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd})
rclk clk_src clk 100

binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}

* equal pulls out of both outputs, 150 ns into hold
* 2 pC a side drops the output common mode by about 0.3 V, enough to steer the cmfb pair fully
vkick kick 0 pwl(0 0 971n 0 971.5n 1 973.5n 1 974n 0)
gkickp outp 0 kick 0 1m
gkickn outn 0 kick 0 1m

.control
save v(outp) v(outn) v(clk) v(kick) v(vcm)
tran 0.1n 1250n 0 0.25n
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let clk = v(clk)
let kick = v(kick)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata cm_kick.dat vout vocm clk kick vcm
.endc
.end
