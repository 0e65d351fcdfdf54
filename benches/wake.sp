wake from power-down with clk high, with clk low, with a clk fall 20 ns after en and with the first clk fall right after ready
.include benches/wake_high.inc

xlow vdd 0 en clk_low ready_low inp inn vcm vcmi outp_low outn_low gain0 gain1 rousehold
xearly vdd 0 en clk_early ready_early inp inn vcm vcmi outp_early outn_early gain0 gain1 rousehold
xprompt vdd 0 en clk_prompt ready_prompt inp inn vcm vcmi outp_prompt outn_prompt gain0 gain1 rousehold

* clk low at en and while ready rises, high at 680 ns, falls at 700 ns
vclk_low clk_low_src 0 pwl(0 0 680n 0 681n {vdd} 700n {vdd} 701n 0 1200n 0 1201n {vdd} 1800n {vdd} 1801n 0 2300n 0 2301n {vdd})
rclk_low clk_low_src clk_low 100

* clk falls 20 ns after en, before ready, high again at 350 ns
vclk_early clk_early_src 0 pwl(0 {vdd} 70n {vdd} 71n 0 350n 0 351n {vdd} 700n {vdd} 701n 0 1200n 0 1201n {vdd} 1800n {vdd} 1801n 0 2300n 0 2301n {vdd})
rclk_early clk_early_src clk_early 100

* hub that drops clk about 20 ns after it sees ready, then samples again at 1800 ns
rhub ready_prompt ready_seen 20k
chub ready_seen 0 1p
bhub clk_hub 0 v={v(ready_seen) > vdd/2 ? 0 : vdd}
vhub_late clk_late 0 pwl(0 0 1200n 0 1201n {vdd} 1800n {vdd} 1801n 0 2300n 0 2301n {vdd})
bclk_prompt clk_prompt_src 0 v={max(v(clk_hub), v(clk_late))}
rclk_prompt clk_prompt_src clk_prompt 100
cclk_prompt clk_prompt 0 10f

cloadp_low outp_low 0 5p
cloadn_low outn_low 0 5p
cloadp_early outp_early 0 5p
cloadn_early outn_early 0 5p
cloadp_prompt outp_prompt 0 5p
cloadn_prompt outn_prompt 0 5p

.control
save v(en) v(clk_high) v(clk_low) v(clk_early) v(outp_high) v(outn_high) v(outp_low) v(outn_low) v(outp_early) v(outn_early) v(clk_prompt) v(outp_prompt) v(outn_prompt) v(ready_high) v(ready_prompt)
tran 0.1n 2305n 0 0.25n
let en = v(en)
let clk_high = v(clk_high)
let clk_low = v(clk_low)
let clk_early = v(clk_early)
let vout_high = v(outp_high) - v(outn_high)
let vout_low = v(outp_low) - v(outn_low)
let vout_early = v(outp_early) - v(outn_early)
let clk_prompt = v(clk_prompt)
let vout_prompt = v(outp_prompt) - v(outn_prompt)
let ready = v(ready_high)
let ready_prompt = v(ready_prompt)
set wr_singlescale
set wr_vecnames
wrdata wake.dat en ready clk_high vout_high clk_low vout_low clk_early vout_early clk_prompt vout_prompt ready_prompt
.endc
.end
