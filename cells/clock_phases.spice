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

.subckt phase_nand3 a b c out vdd vss
* series devices widened by the stack height, the rest at logic size
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.244 ad=0.244 ps=2.26 pd=2.26
.ends phase_nand3

* gated sr latch, transparent while enable is high
.subckt phase_latch d enable q qb vdd vss
xd_inv d d_b vdd vss phase_inverter
xset d enable set_b vdd vss phase_nand2
xreset d_b enable reset_b vdd vss phase_nand2
xq set_b qb q vdd vss phase_nand2
xqb reset_b q qb vdd vss phase_nand2
.ends phase_latch

* one capacitor part's gate drives, from the hold phase and the part's select
* Drivers give at least part a's drive per um of gate, so that no part's gates open later than
* part a's, which the track side waits for.
.subckt phase_part hold select on onb vdd vss wn=0.42 wp=1.26 wnb=0.42 wpb=1.26
xselect hold select part_b vdd vss phase_nand2
xpart part_b part vdd vss phase_inverter
xdrive part_b on vdd vss phase_inverter wn={wn} wp={wp}
xdriveb part onb vdd vss phase_inverter wn={wnb} wp={wpb}
.ends phase_part

* body ties of a part's hold gates, from the delayed hold phase and the part's select
.subckt phase_tie hold_enable hold_slow select late lateb vdd vss
xlate hold_enable hold_slow select lateb vdd vss phase_nand3
xlate_inv lateb late vdd vss phase_inverter
.ends phase_tie

.subckt clock_phases vdd vss en ready clk gain0 gain1 phi_early phi_earlyb phi_track phi_trackb
+ late_track late_trackb late_input late_inputb trk phi_hold phi_holdb late_hold late_holdb
+ phi_b_out phi_b_outb late_b_out late_b_outb phi_b_cross phi_b_crossb
+ phi_c_out phi_c_outb late_c_out late_c_outb phi_c_cross phi_c_crossb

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
xhold_inv hold_b hold vdd vss phase_inverter wn=0.84 wp=2.52 $ five part selects

* track body delay
* The bodies follow their terminals only after the plates have settled to the new terminal, so
* the body tie waits for an rc copy of phi_track. It drops with track_enable, ahead of the gates.
xtrack_res phi_track track_rc vss sky130_fd_pr__res_high_po_0p35 l=60 $ about 62 kohm
xtrack_cap track_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, tie 16 to 28 ns after the gate over corners
xtrack_slow1 track_rc track_slow_b vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1 $ slow input, low crowbar
xtrack_slow2 track_slow_b track_slow vdd vss phase_inverter
xlate_track_nand track_enable track_slow late_trackb vdd vss phase_nand2
xlate_track_inv late_trackb late_track vdd vss phase_inverter

* input gate body ties
* They leave the inputs only with the lagged track phase, once the top plates are open. Their
* junction charge then lands on bottom plates whose charge no longer counts.
xlate_input_nand track track_slow late_inputb vdd vss phase_nand2
xlate_input_inv late_inputb late_input vdd vss phase_inverter

* hold body delay, sized as the track one
xhold_res phi_hold hold_rc vss sky130_fd_pr__res_high_po_0p35 l=60
xhold_cap hold_rc vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xhold_slow1 hold_rc hold_slow_b vdd vss phase_inverter wn=0.42 wp=0.84 nlength=1 plength=1
xhold_slow2 hold_slow_b hold_slow vdd vss phase_inverter

* gain latches, transparent in track, closed from the early phase to the next track
xgain0 gain0 early code0 code0b vdd vss phase_latch
xgain1 gain1 early code1 code1b vdd vss phase_latch

* decode: 00 gives 1, 01 gives 2, 1x gives 4
xc_out_select code0 code1 c_out_select vdd vss phase_nor2
xc_cross_select c_out_select c_cross_select vdd vss phase_inverter

* part drives, every one through a select gate of the same depth
* part a always feeds back, so its select is vdd and its drives are the hold phase
xpart_a hold vdd phi_hold phi_holdb vdd vss phase_part wn=0.42 wp=1.26 wnb=0.75 wpb=2.25 $ 2 x 5 um nmos, 2 x 15 um pmos
xpart_b_out hold code1b phi_b_out phi_b_outb vdd vss phase_part wn=0.42 wp=1.26 wnb=0.75 wpb=2.25 $ as part a
xpart_b_cross hold code1 phi_b_cross phi_b_crossb vdd vss phase_part $ 5 um nmos, 2 um pmos, smallest drivers
xpart_c_out hold c_out_select phi_c_out phi_c_outb vdd vss phase_part wn=0.84 wp=2.52 wnb=1.5 wpb=4.5 $ 2 x 10 um nmos, 2 x 30 um pmos
xpart_c_cross hold c_cross_select phi_c_cross phi_c_crossb vdd vss phase_part $ 10 um nmos, 4 um pmos, smallest drivers

* hold gates' body ties; the cross gates keep their bodies at the rails
xtie_a hold_enable hold_slow vdd late_hold late_holdb vdd vss phase_tie
xtie_b hold_enable hold_slow code1b late_b_out late_b_outb vdd vss phase_tie
xtie_c hold_enable hold_slow c_out_select late_c_out late_c_outb vdd vss phase_tie
.ends clock_phases
