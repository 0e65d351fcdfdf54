supply charge of one wake, full-scale input, the hub holding 20 ns after ready
.include benches/driver.inc

ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 100

* hub that drops clk 20 ns after ready crosses vdd/2
* Its comparators load ready with a gate alone, and its RC crosses vdd/2 after ln 2 of 28.85 ns.
cready ready 0 10f
bready ready_seen 0 v={v(ready) > vdd/2 ? vdd : 0}
rhub ready_seen ready_late 28.85k
chub ready_late 0 1p
bhub clk_src 0 v={v(ready_late) > vdd/2 && time < 1500n ? 0 : vdd}
rclk clk_src clk 100
cclk clk 0 10f

binp inp_src 0 v={vin_cm + 0.5}
binn inn_src 0 v={vin_cm - 0.5}

.control
save i(vdd) v(en) v(ready) v(clk) v(outp) v(outn) v(inp_src) v(inn_src)
tran 0.1n 1505n 0 0.25n
let isupply = -i(vdd)
let en = v(en)
let ready = v(ready)
let clk = v(clk)
let vout = v(outp) - v(outn)
let vin = v(inp_src) - v(inn_src)
set wr_singlescale
set wr_vecnames
wrdata wake_energy.dat isupply en ready clk vout vin
.endc
.end
