common-mode kick on both outputs during a +1 V hold, downward or upward
.include benches/driver.inc

* enable, one track and one hold
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 100
vclk clk_src 0 pwl(0 {vdd} 820n {vdd} 821n 0 1320n 0 1321n {vdd})
rclk clk_src clk 100

binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}

* equal currents into both outputs, 150 ns into hold
* kick_sign -1 pulls the outputs down and +1 pushes them up
* 2.5 pC a side moves the output common mode by about 0.3 V, enough to steer the cmfb pair fully
.param kick_sign=-1
vkick kick 0 pwl(0 0 971n 0 971.5n {kick_sign} 973.5n {kick_sign} 974n 0)
gkickp 0 outp kick 0 1m
gkickn 0 outn kick 0 1m

.control
save v(outp) v(outn) v(clk) v(kick) v(vcm)
tran 0.1n 1330n 0 0.25n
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
