.include ota_stage1.spice
.include ota_stage2.spice
.include cmfb.spice

.subckt ota vdd vss en trk inp inn outp outn vcm vbn vbpc cmfb_out cmfb_in

* The cmfb output and the source gates are joined in the top cell, so that a bench can break the
* common-mode loop between them.
xstage1 vdd vss inp inn o1p o1n cmfb_in vbn vbpc ota_stage1
xstage2 vdd vss o1p o1n outp outn vbn ota_stage2
xcmfb vdd vss outp outn vcm vbn cmfb_out cmfb

* enable complement, minimum inverter
* Every pfet here is at least 0.25 um long, because the 0.15 um pfet leaks about 50 nA/um at ff_hot.
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 as=0.24 ad=0.24 ps=2.26 pd=2.26
* trk complement, wide enough to drive the 20 um short pmos
xtrkn trkb trk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrkp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 as=0.87 ad=0.87 ps=6.58 pd=6.58

* first-stage short in track, lvt with bodies at the rails
* o1 sits near 0.8 V on 1.62 V at ss_cold, where regular-threshold devices of this size barely
* conduct and the outputs kept 0.4 V apart after 500 ns of track.
xshn o1p trk o1n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xshp o1p trkb o1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58

* power-down clamps, minimum width
* o1 and the cmfb node go to vdd so that no pmos conducts, and the outputs are held at vcm
xpdp o1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdn o1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdc cmfb_out en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclpn outp enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclpp outp en vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclnn outn enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclnp outn en vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends ota
