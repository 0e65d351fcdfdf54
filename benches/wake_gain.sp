wake from power-down with clk high, one driver, for the gain rows
.include benches/wake_high.inc

.control
save v(en) v(clk_high) v(outp_high) v(outn_high) v(ready_high)
tran 0.1n 2305n 0 0.25n
let en = v(en)
let ready = v(ready_high)
let clk_high = v(clk_high)
let vout_high = v(outp_high) - v(outn_high)
set wr_singlescale
set wr_vecnames
wrdata wake.dat en ready clk_high vout_high
.endc
.end
