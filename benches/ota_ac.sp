ota open-loop ac at the hold common mode

.param vcmi={vdd/2+0.1}
.param vicm={vcmi+0.9-vdd/2}

* supplies and levels
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 100
vtrk trk0 0 0
rtrk trk0 trk 100
vvcm vcm0 0 0.9
rvcm vcm0 vcm 100

* bias, loaded by this ota alone
.include cells/bias.spice
xbias vdd 0 en vbn vbpc ready bias

* differential drive
vsigp sigp 0 dc 0 ac 0.5
vsign sign 0 dc 0 ac -0.5
rsigp sigp sigp1 1k
rsign sign sign1 1k
ccoup sigp1 inp 1
ccoun sign1 inn 1

* dc feedback, shifted to the hold input common mode
vshp fbp outp {vicm-0.9}
vshn fbn outn {vicm-0.9}
rfbp fbp inn 1g
rfbn fbn inp 1g

* next stage: 5 pF load, 1 pF flip-around capacitor, 0.2 pF wiring
cloadp outp 0 6.2p
cloadn outn 0 6.2p

xdut vdd 0 en trk inp inn outp outn vcm vbn vbpc ota

* the 1 gohm loop also has an all-off solution, so the operating point is steered away from it
.nodeset v(outp)=0.9 v(outn)=0.9 v(inp)={vicm} v(inn)={vicm}
.nodeset v(xdut.o1p)={vdd-0.75} v(xdut.o1n)={vdd-0.75} v(xdut.vcmfb)={vdd-1.05}

.control
save vdd#branch v(inp) v(inn) v(outp) v(outn) v(xdut.o1p) v(xdut.o1n) v(xdut.xstage2.czp) v(xdut.xstage2.czn)
op

* stack headroom, vds - vdsat of one finger of each first-stage device
let m_tail = @m.xdut.xstage1.xtail1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xstage1.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let m_pair = @m.xdut.xstage1.xinp1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xstage1.xinp1.msky130_fd_pr__nfet_01v8[vdsat]
let m_ncas = @m.xdut.xstage1.xncp1.msky130_fd_pr__nfet_01v8[vds]-@m.xdut.xstage1.xncp1.msky130_fd_pr__nfet_01v8[vdsat]
let m_pcas = abs(@m.xdut.xstage1.xpcp1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xstage1.xpcp1.msky130_fd_pr__pfet_01v8[vdsat])
let m_psrc = abs(@m.xdut.xstage1.xsrp1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xstage1.xsrp1.msky130_fd_pr__pfet_01v8[vdsat])
let stack_margin_mv = 1e3*min(min(min(m_tail, m_pair), min(m_ncas, m_pcas)), m_psrc)
let tail_margin_mv = 1e3*m_tail
let pair_margin_mv = 1e3*m_pair

* second stage, for the pole and zero
let gm2 = 6*@m.xdut.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let c1 = 6*@m.xdut.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[cgg]+0.1e-12
let rz = @r.xdut.xstage2.xrzp.x0.rhead[r]+@r.xdut.xstage2.xrzp.x0.rbody[r]

let out_cm_v = (v(outp)+v(outn))/2
let o1_v = v(xdut.o1p)
let i_ota_ua = -i(vdd)*1e6
echo "out_cm_v = $&out_cm_v"
echo "o1_v = $&o1_v"
echo "i_ota_ua = $&i_ota_ua"
echo "stack_margin_mv = $&stack_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"

ac dec 20 1 10g
let gm2 = op1.gm2
let c1 = op1.c1
let rz = op1.rz

* open loop
let vin = v(inp)-v(inn)
let vo = v(outp)-v(outn)
let h = vo/vin
let mag = db(h)
let phase = 180/pi*cph(h)
let gain_db = mag[0]
meas ac ugf when mag=0
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_ol_deg = 180+phase_ugf
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_ol_deg = $&pm_ol_deg"

* cancellation: rz*cc is read from the branch voltages at 1 MHz (index 120), which gives cc at this corner.
* the zero is 1/(cc (rz - 1/gm2)) and p2 the two-stage gm2 cc/(c1 cc + c1 cl + cc cl), with cl the
* 6.2 pF load plus 0.4 pF of bridges and drains, and c1 the second-stage gate plus 0.1 pF of drains and rz.
let v1 = v(xdut.o1p)-v(xdut.o1n)
let vz = v(xdut.xstage2.czp)-v(xdut.xstage2.czn)
let rzcc = imag((v1-vz)/(vz-vo))/(2*pi*frequency)
let cc = rzcc[120]/rz
let cl = 6.6e-12
let z_mhz = 1/(2*pi*1e6*cc*(rz-1/gm2))
let p2_mhz = gm2*cc/(2*pi*1e6*(c1*cc+c1*cl+cc*cl))
let p3_mhz = 1/(2*pi*1e6*rz*c1)
let cc_pf = 1e12*cc
let rz_ohm = rz
echo "p2_mhz = $&p2_mhz"
echo "z_mhz = $&z_mhz"
echo "p3_mhz = $&p3_mhz"
echo "cc_pf = $&cc_pf"
echo "rz_ohm = $&rz_ohm"
.endc

.end
