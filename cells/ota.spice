.include ota_stage1.spice
.include ota_stage2.spice
.include cmfb.spice

.subckt ota vdd vss en trk inp inn outp outn vcm vbn vbpc

xstage1 vdd vss inp inn o1p o1n vcmfb vbn vbpc ota_stage1
xstage2 vdd vss o1p o1n outp outn vbn ota_stage2
xcmfb vdd vss outp outn vcm vbn vcmfb cmfb

* enable and track complements, minimum inverters
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xtrkn trkb trk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xtrkp trkb trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* first-stage short in track, small transmission gate with bodies at the rails
xshn o1p trk o1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xshp o1p trkb o1n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* power-down clamps, minimum size
* o1 and the cmfb node go to vdd so that no pmos conducts, and the outputs are held at vcm
xpdp o1p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdn o1n en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpdc vcmfb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclpn outp enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclpp outp en vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclnn outn enb vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclnp outn en vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends ota
