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
* and r_gate stands for the hold gates of the feedback parts. The model bench sets cf_w, cf_l and
* r_gate from the sample_hold cell and the hold_loop run. Run alone, the deck takes one 1 pF
* capacitor and a hold gate near its resistance at the slow corners.
* At a gain, cf_units capacitors of cf_w by cf_l feed back (1 to 4) and cr_units more of the same
* size (0 to 3) go from each input to ground, as the parts on the cross nodes do for the difference.
* The step stays 0.5 V a side: on Cf alone it moves the inputs as the whole sample on Cf + Cr does
* at the gain, and it takes the output to 1 V whatever Cr is.
.param cf_w=22.4 cf_l=22.4 r_gate=150 cf_units=1 cr_units=0
vstepp stp outp pwl(0 0 110n 0 111n 0.5)
vstepn stn outn pwl(0 0 110n 0 111n -0.5)
rgatep stp stp1 {r_gate}
rgaten stn stn1 {r_gate}
xcfp stp1 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfn stn1 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}

* more units, each its own instance because the kit's MIM takes its capacitance from w and l alone.
* A unit is in the circuit through 1 mohm and out of it through 1 Tohm, which leaves its bottom plate
* floating for far longer than the run.
xcfp2 cfp2 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfn2 cfn2 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfp3 cfp3 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfn3 cfn3 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfp4 cfp4 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcfn4 cfn4 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
rcfp2 stp1 cfp2 {cf_units >= 2 ? 1e-3 : 1e12}
rcfn2 stn1 cfn2 {cf_units >= 2 ? 1e-3 : 1e12}
rcfp3 stp1 cfp3 {cf_units >= 3 ? 1e-3 : 1e12}
rcfn3 stn1 cfn3 {cf_units >= 3 ? 1e-3 : 1e12}
rcfp4 stp1 cfp4 {cf_units >= 4 ? 1e-3 : 1e12}
rcfn4 stn1 cfn4 {cf_units >= 4 ? 1e-3 : 1e12}
xcrp1 crp1 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcrn1 crn1 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcrp2 crp2 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcrn2 crn2 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcrp3 crp3 inn sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
xcrn3 crn3 inp sky130_fd_pr__cap_mim_m3_1 w={cf_w} l={cf_l}
rcrp1 crp1 0 {cr_units >= 1 ? 1e-3 : 1e12}
rcrn1 crn1 0 {cr_units >= 1 ? 1e-3 : 1e12}
rcrp2 crp2 0 {cr_units >= 2 ? 1e-3 : 1e12}
rcrn2 crn2 0 {cr_units >= 2 ? 1e-3 : 1e12}
rcrp3 crp3 0 {cr_units >= 3 ? 1e-3 : 1e12}
rcrn3 crn3 0 {cr_units >= 3 ? 1e-3 : 1e12}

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
