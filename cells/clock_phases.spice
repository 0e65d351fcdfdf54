* Every pfet here is at least 0.25 um long, because the 0.15 um pfet leaks about 50 nA/um at ff_hot.
.subckt phase_inverter in out vdd vss wn=0.42 wp=1.26 nlength=0.15 plength=0.25
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={nlength} as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={plength} as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends phase_inverter

.subckt phase_nand2 a b out vdd vss
* series devices widened by the stack height, the rest at logic size
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends phase_nand2

.subckt phase_nor2 a b out vdd vss
* series devices widened by the stack height, the rest at logic size
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 as=0.731 ad=0.731 ps=5.62 pd=5.62
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 as=0.731 ad=0.731 ps=5.62 pd=5.62
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends phase_nor2

.subckt phase_nor3 a b c out vdd vss
* series devices widened by the stack height, the rest at logic size
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.25 as=1.096 ad=1.096 ps=8.14 pd=8.14
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.25 as=1.096 ad=1.096 ps=8.14 pd=8.14
xpc out c mid2 vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.25 as=1.096 ad=1.096 ps=8.14 pd=8.14
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xnc out c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends phase_nor3

.subckt clock_phases vdd vss en ready clk phi_early phi_earlyb phi_track phi_trackb phi_hold phi_holdb
+ late_track late_trackb late_hold late_holdb trk

* ready gate
xlive ready en live_b vdd vss phase_nand2
xlive_inv live_b live vdd vss phase_inverter

* arm latch
* Set and reset overlap for one gate delay when ready falls. The nand latch then sits at
* arm = arm_b = 1 and resolves to reset once set_b returns high.
xset clk live set_b vdd vss phase_nand2
xarm set_b arm_b arm vdd vss phase_nand2
xarm_b arm live arm_b vdd vss phase_nand2

* hold request
xrequest arm_b clk live_b request vdd vss phase_nor3
xrequest_inv request request_b vdd vss phase_inverter

* track side, turn-on delayed
xtrack_enable request phi_hold track_enable vdd vss phase_nor2
* non-overlap gap, long-channel inverters
xtrack_delay1 track_enable track_delay1 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xtrack_delay2 track_delay1 track_delay2 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xtrack_delay3 track_delay2 track_delay3 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xtrack_delay4 track_delay3 track_delay4 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xearly_nand track_enable track_delay4 early_b vdd vss phase_nand2
xearly_inv early_b early vdd vss phase_inverter wn=0.84 wp=2.52 $ drives the lag chain and one driver

* top-plate gate drivers
xearly_drive early_b phi_early vdd vss phase_inverter wn=0.84 wp=2.52 $ 2 x 2 um nmos gates
xearly_driveb early phi_earlyb vdd vss phase_inverter wn=1.26 wp=3.78 $ 2 x 6 um pmos gates

* input gates lag the top-plate gates at both edges
xlag1 early lag1 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=0.5 plength=0.5
xtrack lag1 track vdd vss phase_inverter wn=0.84 wp=1.68 nlength=0.5 plength=0.5
xtrack_inv track track_b vdd vss phase_inverter wn=0.84 wp=1.68

* input gate and equaliser drivers
xtrack_drive track_b phi_track vdd vss phase_inverter wn=1 wp=3 $ 2 x 3 um plus 4 um nmos gates
xtrack_driveb track phi_trackb vdd vss phase_inverter wn=1.26 wp=3.78 $ 2 x 8 um plus 8 um pmos gates
xtrk_drive track_b trk vdd vss phase_inverter wn=0.84 wp=2.52 $ ota short, 10 um lvt nmos and its pmos driver

* hold side, waits for the track gates and trk
xhold_enable request_b phi_track trk hold_enable vdd vss phase_nor3
* non-overlap gap, long-channel inverters
xhold_delay1 hold_enable hold_delay1 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_delay2 hold_delay1 hold_delay2 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_delay3 hold_delay2 hold_delay3 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_delay4 hold_delay3 hold_delay4 vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_nand hold_enable hold_delay4 hold_b vdd vss phase_nand2
xhold_inv hold_b hold vdd vss phase_inverter wn=0.84 wp=2.52 $ drives the large pmos driver

* hold gate drivers
xhold_drive hold_b phi_hold vdd vss phase_inverter wn=1 wp=3 $ 2 x 20 um nmos gates
xhold_driveb hold phi_holdb vdd vss phase_inverter wn=3 wp=9 $ 2 x 60 um pmos gates, 0.45 pF

* track body delay
* The bodies follow their terminals only after the plates have settled to the new terminal, so
* the body tie waits for an rc copy of phi_track. It drops with track_enable, ahead of the gates.
xtrack_res phi_track track_rc vss sky130_fd_pr__res_high_po_0p35 l=60 $ about 62 kohm
xtrack_cap track_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, tie 16 to 28 ns after the gate over corners
xtrack_slow1 track_rc track_slow_b vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1 $ slow input, low crowbar
xtrack_slow2 track_slow_b track_slow vdd vss phase_inverter
xlate_track_nand track_enable track_slow late_trackb vdd vss phase_nand2
xlate_track_inv late_trackb late_track vdd vss phase_inverter

* hold body delay, sized as the track one
xhold_res phi_hold hold_rc vss sky130_fd_pr__res_high_po_0p35 l=60
xhold_cap hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xhold_slow1 hold_rc hold_slow_b vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_slow2 hold_slow_b hold_slow vdd vss phase_inverter
xlate_hold_nand hold_enable hold_slow late_holdb vdd vss phase_nand2
xlate_hold_inv late_holdb late_hold vdd vss phase_inverter
.ends clock_phases
