ota closed-loop 1 V differential step in a flip-around hold configuration

.param vcmi={vdd/2+0.13}
.param vicm={vcmi+0.9-vdd/2}

* supplies and levels
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 100
vtrk trk0 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rtrk trk0 trk 100
vvcm vcm0 0 0.9
rvcm vcm0 vcm 100
vicm icm0 0 {vicm}
ricm icm0 icm 100

* bias, loaded by this ota alone
xbias vdd 0 en vbn vbpc ready bias

* input dc level, slow enough to hold the charge for the whole run
rdcp icm inp 10meg
rdcn icm inn 10meg

* top-plate wiring and switch junctions
cparp inp 0 0.1p
cparn inn 0 0.1p

* flip-around capacitors, each output to the opposite input.
* the series step stands for the sampled charge: it jumps at the hold edge, 10 ns after trk falls,
* and r_gate stands for the hold gate. The model bench sets cf_w, cf_l and r_gate from the
* sample_hold cell and the hold_loop run. Run alone, the deck takes the cell's capacitor and a
* hold gate near its resistance at the slow corners.
.param cf_w=22.4 cf_l=22.4 r_gate=150
vstepp stp outp pwl(0 0 110n 0 111n 0.5)
vstepn stn outn pwl(0 0 110n 0 111n -0.5)
rgatep stp stp1 {r_gate}
rgaten stn stn1 {r_gate}
xcfp stp1 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfn stn1 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}

* 5 pF load and 0.2 pF wiring
cloadp outp 0 5.2p
cloadn outn 0 5.2p

xdut vdd 0 en trk inp inn outp outn vcm vbn vbpc cmfb cmfb ota

.control
save v(outp) v(outn) vdd#branch
tran 0.05n 1000n

let vd = v(outp)-v(outn)
let cm = (v(outp)+v(outn))/2
meas tran vd_start avg vd from=90n to=100n
meas tran vd_final avg vd from=950n to=1000n
meas tran cm_start avg cm from=90n to=100n
meas tran cm_max max cm from=110n to=1000n
meas tran cm_min min cm from=110n to=1000n
meas tran vd_min min vd from=110n to=1000n
meas tran i_avg avg vdd#branch from=900n to=1000n

* last exit from the 0.1% band (1 mV of the 1 V step)
let err = abs(vd-vd_final)
meas tran t_exit when err=1e-3 cross=last
let t_settle_ns = (t_exit-111e-9)*1e9
let step_v = vd_final-vd_start

* slew rate, 20% to 70% of the step, while the pair is steered
let v20 = vd_start + 0.2*step_v
let v70 = vd_start + 0.7*step_v
meas tran t20 when vd=$&v20 cross=1 td=111n
meas tran t70 when vd=$&v70 cross=1 td=111n
let slew_v_per_us = 1e-6*0.5*abs(step_v)/(t70 - t20)
let cm_excursion_mv = 1e3*max(abs(cm_max-cm_start), abs(cm_min-cm_start))
let overshoot_pct = 100*max(0, vd_final-vd_min)/abs(step_v)
let i_ota_ua = -1e6*i_avg
echo "t_settle_ns = $&t_settle_ns"
echo "step_v = $&step_v"
echo "slew_v_per_us = $&slew_v_per_us"
echo "cm_excursion_mv = $&cm_excursion_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "out_cm_v = $&cm_start"
echo "i_ota_ua = $&i_ota_ua"
.endc

.end
