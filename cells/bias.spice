.subckt bias vdd vss en vbn vbpc ready

* enable complement, logic size
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* constant-gm core
* Iu = 10 uA needs about 7.1 kohm here against the 10 kohm reference resistor, and the pmos
* unit is twice the reference width because |vtp| of pfet_01v8 is near 1 V at l = 1.
* pmos units, two 8/1 for each 8.7/1 of the starting design, for headroom
xmp1a vn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp1b vn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2a vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp2b vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit density, same as the vbn diode
* k = 4, so the gm of a unit is 1/r
xmn2a vbp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2b vbp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2c vbp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn2d vbp vn rs vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xr rs vss vss sky130_fd_pr__res_high_po_2p85 l=61 $ 7.1 kohm for Iu = 10 uA, 2.85 um wide like rz

* start-up
* The kick holds vbp down until vbn itself is near its final value, so the 6 pF on vbn is
* charged by several unit currents instead of one.
xsu1 sdtop vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak pull-up, a few na when running
xsu2 sd enb sdtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ off in power-down
xsn sd vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ releases near vbn = 0.57 V at tt
xkick vbp sd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ tens of ua into the core

* vbn leg
* 2 Iu, which halves the time constant on vbn, into the ota unit 4/1 at Iu
xmp3a vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp3b vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp3c vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmp3d vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmn3a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn3b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* vbpc leg
xmn5 vbpc vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ Iu/2
xmpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ low density, so vbpc rises where vt falls and the first-stage pmos pair keeps room at ff_hot

* ready delay
* The first inverter has a strong pull-up, so it trips near vdd - |vtp|. That threshold rises
* where the bias current is high, which halves the spread of the delay over corners.
xmp6 ramp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ Iu/4
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.35 pF, ready about 340 ns after en at tt
xtrp readyb ramp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong pull-up sets the trip
xtrn readyb ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ weak, limits crowbar current
* output inverter, logic size
xoutp ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoutn ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* power-down switches, minimum width unless noted
xpdvbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdvbpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdvn vn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpdvbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ discharges 6 pF in a few ns
xpdsd sd enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ keeps the kick off
xpdramp ramp enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the delay at once
.ends bias
