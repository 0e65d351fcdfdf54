bias start-up from enable and from a supply ramp

* enable case
* en rises after 1 us of power-down and falls at 4 us, so the same run gives the sleep current
vsup1 vdd1 0 {vdd}
ven1 enx1 0 pulse(0 {vdd} 1u 1n 1n 3u 20u)
ren1 enx1 en1 100
xdut1 vdd1 0 en1 vbn1 vbpc1 ready1 bias

* supply ramp with en high
vsup2 vdd2 0 pwl(0 0 1u 0 1.1u {vdd})
ren2 vdd2 en2 100
xdut2 vdd2 0 en2 vbn2 vbpc2 ready2 bias

* enable case loads
* vbn carries the ota mirror gates, 650 um at l = 1 (about 6 pF)
xgn1_1 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_2 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_3 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_4 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_5 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_6 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_7 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_8 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_9 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn1_10 0 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
* cascode gates on vbpc (about 0.3 pF)
xgp1 vdd1 vbpc1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=35 l=1 as=10.15 ad=10.15 ps=70.58 pd=70.58
* phase logic input on ready
xgrp1 vdd1 ready1 vdd1 vdd1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgrn1 0 ready1 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* unit current as an ota sink sees it
vprobe1 probe1 0 0.9
xcopy1 probe1 vbn1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* supply ramp loads
xgn2_1 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_2 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_3 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_4 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_5 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_6 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_7 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_8 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_9 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgn2_10 0 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=65 l=1 as=18.85 ad=18.85 ps=130.58 pd=130.58
xgp2 vdd2 vbpc2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=35 l=1 as=10.15 ad=10.15 ps=70.58 pd=70.58
xgrp2 vdd2 ready2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgrn2 0 ready2 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
vprobe2 probe2 0 0.9
xcopy2 probe2 vbn2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.control
set num_threads=1
save v(en1) v(vdd1) v(vdd2) v(vbn1) v(vbpc1) v(ready1) i(vsup1) i(vprobe1) i(vprobe2)
tran 0.2n 10u 0 1n

* windows and edges
let full = mean(v(vdd1))
let half = full/2
let far = 1
let awake = (time gt 0.5u)*(time lt 3.95u)
let late = (time gt 3.8u)*(time lt 3.9u)
let sleep = (time gt 8.5u)*(time lt 9.5u)
let en_rise = vecmin(time + far*(1 - (v(en1) gt half)*awake))
let en_fall = vecmin(time + far*(1 - (v(en1) lt half)*(time gt 2u)))
let ramp_done = vecmin(time + far*(1 - (v(vdd2) gt 0.9*full)))

* unit current settling, enable case
let iu1 = -i(vprobe1)
let final1 = mean(iu1*late)/mean(late)
let out1 = abs(iu1 - final1) gt 0.01*final1
let start1 = vecmax(time*out1*awake) - en_rise

* unit current settling, ramp case
let iu2 = -i(vprobe2)
let final2 = mean(iu2*late)/mean(late)
let out2 = abs(iu2 - final2) gt 0.01*final2
let start2 = vecmax(time*out2*(time lt 3.95u)) - ramp_done

* ready edges
let ready_on = vecmin(time + far*(1 - (v(ready1) gt half)*awake))
let ready_off = vecmin(time + far*(1 - (v(ready1) lt half)*(time gt en_fall)))
let ready_sleep = mean(v(ready1)*sleep)/mean(sleep)

* figures
let t_start = 1e9*(start1 + start2 + abs(start1 - start2))/2
let t_start_en_ns = 1e9*start1
let t_start_ramp_ns = 1e9*start2
let ready_ns = 1e9*(ready_on - en_rise)
let ready_fall_ns = 1e9*(ready_off - en_fall)
let vbn_v = mean(v(vbn1)*late)/mean(late)
let vbpc_v = mean(v(vbpc1)*late)/mean(late)
let iu_ua = 1e6*final1
let iu_ramp_ua = 1e6*final2
let window = (time gt 3.0u)*(time lt 3.9u)
let i_bias_ua = -1e6*mean(i(vsup1)*window)/mean(window)
let i_pd_bias_na = -1e9*mean(i(vsup1)*sleep)/mean(sleep)

* every edge must have been seen in this run
let ok = (en_rise gt 0.9u)*(en_rise lt 1.1u)*(en_fall lt 4.1u)*(ramp_done lt 1.2u)
let ok = ok*(final1 gt 1u)*(final2 gt 1u)*(start1 gt 0)*(start2 gt 0)
let ok = ok*(ready_on lt 3.9u)*(ready_off lt 5u)*(ready_sleep lt 0.1*full)
if ok
  echo "t_start_ns = $&t_start"
  echo "t_start_en_ns = $&t_start_en_ns"
  echo "t_start_ramp_ns = $&t_start_ramp_ns"
  echo "ready_ns = $&ready_ns"
  echo "ready_fall_ns = $&ready_fall_ns"
  echo "vbn_v = $&vbn_v"
  echo "vbpc_v = $&vbpc_v"
  echo "iu_ua = $&iu_ua"
  echo "iu_ramp_ua = $&iu_ramp_ua"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_pd_bias_na = $&i_pd_bias_na"
else
  echo "bias_start: an edge or settled value was missing, no figures printed"
end
.endc
.end
