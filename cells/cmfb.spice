.subckt cmfb vdd vss outp outn vcm vbn vcmfb

* averager, about 95 kohm a side so the outputs keep their gain
xavp outp mid vss sky130_fd_pr__res_high_po_0p69 l=200
xavn outn mid vss sky130_fd_pr__res_high_po_0p69 l=200

* bridges, 0.4 pF each, put the averager zero near its pole below the cm crossover; top plate on mid
xbrp mid outp sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xbrn mid outn sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* tail, 4 x 8/1 = 8 Iu = 80 uA (was 15/1 at 32 uA per pair)
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58

* pair, 2 x 20/0.5 a side (was 15/1): wide so the tail keeps headroom under the low diode node
* drawn as 8 fingers of 5/0.5 a side, two-finger units mirrored about the row's centre
xsen1 vcmfb mid tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xsen2 vcmfb mid tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xref1 dref vcm tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xref2 dref vcm tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* diode loads, 2 x 30/0.5 (was 25/1); the sense side is the output
* drawn as 8 fingers of 7.5/0.5 a side, two-finger units mirrored about the row's centre
* 7.5 um fingers keep the loads in the pfet model's width bin of the 8 um source fingers that they mirror
xdis1 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xdis2 vcmfb vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xdir1 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58
xdir2 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.5 as=8.7 ad=8.7 ps=60.58 pd=60.58

.ends cmfb
