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

.subckt sample_hold vdd vss en ready clk inp inn vcmi xp xn outp outn trk
xphases vdd vss en ready clk phi_early phi_earlyb phi_track phi_trackb phi_hold phi_holdb
+ late_track late_trackb late_hold late_holdb trk clock_phases

* sampling capacitors, top plate (c0) on the ota input
* 1 pF a side keeps the differential kT/C near 100 uV at 85 C.
xcsp xp botp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcsn xn botn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input gates, bodies on the input side
* about 1.3 kohm at ss_cold, so the bottom plate settles to 0.1% in 40 ns
xinput_p inp botp phi_track phi_trackb late_track late_trackb vdd vss switched_body_gate
+ wn=3 wp=8 wrail=2
xinput_n inn botn phi_track phi_trackb late_track late_trackb vdd vss switched_body_gate
+ wn=3 wp=8 wrail=2

* top-plate gates, bodies on vcmi, small because their charge reaches the caps
xtop_p vcmi xp phi_early phi_earlyb late_track late_trackb vdd vss switched_body_gate
+ wn=2 wp=6 wrail=1
xtop_n vcmi xn phi_early phi_earlyb late_track late_trackb vdd vss switched_body_gate
+ wn=2 wp=6 wrail=1

* hold gates, bodies on the bottom plates, under 200 ohm at ss_cold over the output swing
xhold_p botp outp phi_hold phi_holdb late_hold late_holdb vdd vss switched_body_gate
+ wn=20 wp=60 wrail=4
xhold_n botn outn phi_hold phi_holdb late_hold late_holdb vdd vss switched_body_gate
+ wn=20 wp=60 wrail=4

* output equaliser, bodies on the rails
xequal_n outp phi_track outn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ in the substrate, about 1.2 kohm with the pmos at ss_cold
xequal_p outp phi_trackb outn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ in a vdd n-well
.ends sample_hold
