.subckt ota_stage2 vdd vss o1p o1n outp outn vbn

* common source, 10 x 20/1 lvt a side (was 81/0.3)
* the 1 V threshold of pfet_01v8 would leave o1 near 0.35 V at ss_cold, below the telescopic stack
* wide for a small vdsat, so the gain holds with 1.4 V out on 1.62 V
xcsp1 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp2 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp3 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp4 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp5 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp6 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp7 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp8 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp9 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsp10 outp o1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn1 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn2 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn3 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn4 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn5 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn6 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn7 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn8 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn9 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
xcsn10 outn o1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* sinks, 4 x 24/1 = 24 Iu = 240 uA a side (was 20.1/0.5 at 572 uA)
xskp1 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskp2 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskp3 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskp4 outp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskn1 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskn2 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskn3 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xskn4 outn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58

* nulling resistor, 2.85 um wide to keep the head resistance small
* about 1.7 kohm at tt (was 1.9 kohm with cc 2.5 pf), the zero 15% above the second pole
* (1 + cl/cc)/gm2 would put the zero on p2 at tt, but rz also sets the third pole 1/(rz c1),
* and the extracted loop at ff_hot kept only 58.7 deg there with the 14.6 um resistor
xrzp o1p czp vss sky130_fd_pr__res_high_po_2p85 l=13.6
xrzn o1n czn vss sky130_fd_pr__res_high_po_2p85 l=13.6

* miller capacitor, 2 x 1.5 pF a side (was 2.5 pF): 84 ns settling at ss_cold extracted, 60.9 deg worst cm margin
xccp1 czp outp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xccp2 czp outp sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xccn1 czn outn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
xccn2 czn outn sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.ends ota_stage2

