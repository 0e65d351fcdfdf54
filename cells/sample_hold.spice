.include clock_phases.spice

* pocket junction, p-well to deep n-well
* This is a stand-in written from the kit's pw2dn figures at the corner, with no series resistance.
* The kit's own diode can't be used because ngspice divides its rs of 9e-10 ohm by the area in um2,
* and the near-zero resistance quantises the current and stops the transient however the well is split.
.model pocket_junction d level=3
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ tlevc=1 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 gap1=0.000473 gap2=1110 xti=3 tref=30
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106

* The switched body of each gate is tied to terminal a only while late is high, and sits at the
* rails otherwise. Each tie device is placed in the well that it switches, and each rail device in
* a rail-tied well of its own, so that neither can forward-bias its own drain.
.subckt switched_body_gate a b on onb late lateb vdd vss wn=1 wp=2 wrail=0.42

* main devices, nmos in a p-well pocket in deep n-well (tied to vdd), pmos in a switched n-well
xn a on b pwell sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xp a onb b nwell sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 as={0.29*wp} ad={0.29*wp} ps={2*(wp+0.29)} pd={2*(wp+0.29)}

* p-well ties
xpwell_tie pwell late a pwell sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ in the switched p-well, smallest lvt bin
xpwell_rail pwell lateb vss vss sky130_fd_pr__nfet_01v8 w={wrail} l=0.15 as={0.29*wrail} ad={0.29*wrail} ps={2*(wrail+0.29)} pd={2*(wrail+0.29)} $ in the substrate, holds the well through gate edges

* pocket junction
* The pocket holds the nmos, the tie and a p-tap side by side, 0.27 um apart and 0.34 um inside the
* n-well ring, which makes it 2.76 um across and wn + 0.8 um long with the gate contact head.
dpocket pwell vdd pocket_junction area={2.76*(wn+0.8)} pj={2*(wn+3.56)} $ pocket of xn and xpwell_tie

* n-well ties
xnwell_tie nwell lateb a nwell sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ in the switched n-well, l = 1 cuts leakage from 0.3 uA to 2 nA at ff_hot
xnwell_rail nwell late vdd vdd sky130_fd_pr__pfet_01v8 w={2*wrail} l=0.25 as={0.58*wrail} ad={0.58*wrail} ps={2*(2*wrail+0.29)} pd={2*(2*wrail+0.29)} $ own vdd n-well, l = 0.25 for leakage
.ends switched_body_gate

.subckt sample_hold vdd vss en ready clk inp inn vcmi xp xn outp outn trk gain0 gain1
xphases vdd vss en ready clk gain0 gain1 phi_early phi_earlyb phi_track phi_trackb
+ late_track late_trackb late_input late_inputb trk phi_hold phi_holdb late_hold late_holdb
+ phi_b_out phi_b_outb late_b_out late_b_outb phi_b_cross phi_b_crossb
+ phi_c_out phi_c_outb late_c_out late_c_outb phi_c_cross phi_c_crossb clock_phases

* sampling capacitors, four units a side with the top plate (c0) on the ota input
* 1 pF a side keeps the differential kT/C near 100 uV at 85 C. The unit of 11.1 um is a quarter of
* it with the kit's perimeter term, and part c is two units on one bottom plate.
xunit_a_p xp bot_a_p sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_b_p xp bot_b_p sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_c1_p xp bot_c_p sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_c2_p xp bot_c_p sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_a_n xn bot_a_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_b_n xn bot_b_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_c1_n xn bot_c_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1
xunit_c2_n xn bot_c_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=11.1

* input gates, bodies on the input side until the top plates open, each part's share of 3 / 8 um
* about 1.3 kohm a pF at ss_cold, so every bottom plate settles to 0.1% in 40 ns
xinput_a_p inp bot_a_p phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=0.75 wp=2 wrail=0.5
xinput_b_p inp bot_b_p phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=0.75 wp=2 wrail=0.5
xinput_c_p inp bot_c_p phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=1.5 wp=4 wrail=1
xinput_a_n inn bot_a_n phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=0.75 wp=2 wrail=0.5
xinput_b_n inn bot_b_n phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=0.75 wp=2 wrail=0.5
xinput_c_n inn bot_c_n phi_track phi_trackb late_input late_inputb vdd vss switched_body_gate
+ wn=1.5 wp=4 wrail=1

* top-plate gates, bodies on vcmi, small because their charge reaches the caps
xtop_p vcmi xp phi_early phi_earlyb late_track late_trackb vdd vss switched_body_gate
+ wn=2 wp=6 wrail=1
xtop_n vcmi xn phi_early phi_earlyb late_track late_trackb vdd vss switched_body_gate
+ wn=2 wp=6 wrail=1

* hold gates, bodies on the bottom plates, each part's share of 20 / 60 um
* under 200 ohm a pF at ss_cold over the output swing
xhold_a_p bot_a_p outp phi_hold phi_holdb late_hold late_holdb vdd vss switched_body_gate
+ wn=5 wp=15 wrail=1
xhold_b_p bot_b_p outp phi_b_out phi_b_outb late_b_out late_b_outb vdd vss switched_body_gate
+ wn=5 wp=15 wrail=1
xhold_c_p bot_c_p outp phi_c_out phi_c_outb late_c_out late_c_outb vdd vss switched_body_gate
+ wn=10 wp=30 wrail=2
xhold_a_n bot_a_n outn phi_hold phi_holdb late_hold late_holdb vdd vss switched_body_gate
+ wn=5 wp=15 wrail=1
xhold_b_n bot_b_n outn phi_b_out phi_b_outb late_b_out late_b_outb vdd vss switched_body_gate
+ wn=5 wp=15 wrail=1
xhold_c_n bot_c_n outn phi_c_out phi_c_outb late_c_out late_c_outb vdd vss switched_body_gate
+ wn=10 wp=30 wrail=2

* cross gates, one a part, joining its two bottom plates at gains 2 and 4
* The cross node floats, so whatever charge the gate takes from it moves the top plates. The
* bodies stay at the rails, because a body tied in hold charges its wells from that node, and the
* pmos is cut to about the nmos's gate area so that their channel charges nearly cancel. A pmos of
* three times the nmos width lowered the top plates by 35 mV at gain 4 at ss_hot.
* They carry common mode alone, so a few hundred ohms is plenty.
xcross_b bot_b_p bot_b_n phi_b_cross phi_b_crossb vss vdd vdd vss switched_body_gate
+ wn=5 wp=2 wrail=1
xcross_c bot_c_p bot_c_n phi_c_cross phi_c_crossb vss vdd vdd vss switched_body_gate
+ wn=10 wp=4 wrail=2

* output equaliser, bodies on the rails
xequal_n outp phi_track outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ in the substrate, about 1.2 kohm with the pmos at ss_cold
xequal_p outp phi_trackb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ in a vdd n-well
.ends sample_hold
