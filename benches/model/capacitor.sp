sampling capacitance of one side at the corner, from its ac current
* four units of cs_w by cs_l in parallel, as in the sample_hold cell, each its own instance
* because the kit's MIM takes its capacitance from w and l alone
xcs1 top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcs2 top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcs3 top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
xcs4 top 0 sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
vdrive top 0 dc 0.9 ac 1

.control
ac lin 1 1meg 1meg
let cs_pf = 1e12*mag(i(vdrive))/(2*pi*1e6)
echo "cs_pf = $&cs_pf"
.endc
.end
