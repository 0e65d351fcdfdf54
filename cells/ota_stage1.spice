.subckt ota_stage1 vdd vss inp inn o1p o1n vcmfb vbn vbpc

* tail, 4 x 12/1 = 12 Iu = 120 uA (was 33/1 at 114 uA), split to match the bias mirror
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xtail3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xtail4 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58

* input pair, 4 x 8/0.5 a side (was 50/1): l halved for less cin and vgs, 16 um2 a side for matching
* drawn as 8 fingers of 4/0.5 a side, two-finger units mirrored about the row's centre
xinp1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinp2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinp3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinp4 dp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinn1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinn2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinn3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xinn4 dn inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* nmos cascodes, 2 x 8/0.5 a side (was 20.65/1): small drain area on o1
xncp1 o1p vbnc dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xncp2 o1p vbnc dp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xncn1 o1n vbnc dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xncn2 o1n vbnc dn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* pmos cascodes, 2 x 40/0.5 a side (was 33.6/1): wide for low vsg under the 1 V pfet threshold
xpcp1 o1p vbpc sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpcp2 o1p vbpc sp vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpcn1 o1n vbpc sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
xpcn2 o1n vbpc sn vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58

* cmfb-driven sources, 3 x 32/0.5 a side (was 55.38/1), 1.6 times the cmfb diode
* 1.6 rather than 1.5 makes up for the diode's larger vsd, so the cmfb pair stands near balance
* and the output common mode within 15 mV of vcm in hold
* drawn as 12 fingers of 8/0.5 a side in mirrored two-finger units
xsrp1 sp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsrp2 sp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsrp3 sp vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsrn1 sn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsrn2 sn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58
xsrn3 sn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58

* vbnc replica
* The follower pins rt at the tail node whatever the input level. vbnc sits a level shift and
* a diode at cascode density above rt, so the pair keeps a vds of about iu times the shift.
* followers, half a pair side each, over half the pair's tail
xrfp1 vdd inp rt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrfp2 vdd inp rt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrfn1 vdd inn rt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrfn2 vdd inn rt vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xrtail1 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrtail2 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
xrtail3 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one iu, the stack current
xrshift rt shift vss sky130_fd_pr__res_high_po_0p35 l=35 $ about 40 kohm, one overdrive and margin at iu
xrdiode vbnc vbnc shift vss sky130_fd_pr__nfet_01v8 w=2.67 l=0.5 as=0.774 ad=0.774 ps=6.92 pd=6.92 $ cascode current density at iu
xrsource vbnc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ iu, twice the bias vbpc diode
.ends ota_stage1
