supply current awake over one clock period, then 10 us into power-down
.include benches/driver.inc

* awake period 1220 to 2220 ns, en falls at 2300 ns, asleep to 12300 ns
ven en_src 0 pwl(0 0 20n 0 21n {vdd} 2300n {vdd} 2301n 0)
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1220n 0 1221n {vdd} 1820n {vdd} 1821n 0 2220n 0 2221n {vdd})
rclk clk_src clk 100

* full-scale input throughout
binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}

.control
* asleep at time zero, as 10 us into power-down
op
let i_pd_op_ua = -1e6*i(vdd)
echo "i_pd_op_ua = $&i_pd_op_ua"
let i_vcm_sink_ua = 1e6*i(vvcm)
echo "i_vcm_sink_ua = $&i_vcm_sink_ua"

* gear, because the trapezoidal rule rings from step to step on the idle circuit
option method=gear
save i(vdd) v(en) v(clk)
tran 0.1n 12400n 0 2n
let isupply = -i(vdd)
let en = v(en)
let clk = v(clk)
set wr_singlescale
set wr_vecnames
wrdata power.dat isupply en clk
.endc
.end
