ota operating point, first-stage headroom and second-stage poles, built from the sub-blocks on the schematic
.include cells/ota_stage1.spice
.include cells/ota_stage2.spice
.include cells/cmfb.spice

.param vcmi={vdd/2+0.13}
.param hold=1
.param vicm={vcmi+hold*(0.9-vdd/2)}
.param vdiff=0

* supplies and levels
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 100
vvcm vcm0 0 0.9
rvcm vcm0 vcm 100

* bias, loaded by this ota alone
xbias vdd 0 en vbn vbpc ready bias

* ota as in its own cell, with the track short and power-down clamps left out because they are off in hold
xstage1 vdd 0 inp inn o1p o1n vcmfb vbn vbpc ota_stage1
xstage2 vdd 0 o1p o1n outp outn vbn ota_stage2
xcmfb vdd 0 outp outn vcm vbn vcmfb cmfb

* differential dc feedback around a fixed input common mode, so the bench has no latched state
binp fbp 0 v=vicm - (v(outp) - v(outn) - vdiff)/2
binn fbn 0 v=vicm + (v(outp) - v(outn) - vdiff)/2
vacp fbp inp dc 0 ac 0
vacn fbn inn dc 0 ac 0

* next stage: 5 pF load, 1 pF flip-around capacitor, 0.2 pF wiring
cloadp outp 0 6.2p
cloadn outn 0 6.2p

.nodeset v(o1p)={vdd-0.75} v(o1n)={vdd-0.75} v(vcmfb)={vdd-1.05}

.control
* one finger of each side of each first-stage group
set nfet = msky130_fd_pr__nfet_01v8
set pfet = msky130_fd_pr__pfet_01v8
set groups = ( tail pair ncas pcas psrc )
set sides_p = ( xtail1 xinp1 xncp1 xpcp1 xsrp1 )
set sides_n = ( xtail4 xinn1 xncn1 xpcn1 xsrn1 )
set kinds = ( $nfet $nfet $nfet $pfet $pfet )

* three hold points, then track with the inputs at vcmi
set points = ( zero pos neg track )
set levels = ( 0 1 -1 0 )
let hold_margin = 1
let index = 0
foreach point $points
  let index = index + 1
  alterparam vdiff = $levels[$&index]
  if index eq 4
    alterparam hold = 0
  end
  reset
  op
  let margin = 1
  let k = 0
  foreach group $groups
    let k = k + 1
    set kind = $kinds[$&k]
    set p = $sides_p[$&k]
    set n = $sides_n[$&k]
    let mp = abs(@m.xstage1.{$p}.{$kind}[vds]) - abs(@m.xstage1.{$p}.{$kind}[vdsat])
    let mn = abs(@m.xstage1.{$n}.{$kind}[vds]) - abs(@m.xstage1.{$n}.{$kind}[vdsat])
    let m = (mp + mn - abs(mp - mn))/2
    let m_mv = 1e3*m
    echo "{$group}_{$point}_mv = $&m_mv"
    let margin = (margin + m - abs(margin - m))/2
  end
  let margin_mv = 1e3*margin
  echo "stack_{$point}_mv = $&margin_mv"

  * second stage, printed beside the stack
  let mp = abs(@m.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mn = abs(@m.xstage2.xcsn1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xstage2.xcsn1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let source_mv = 1e3*(mp + mn - abs(mp - mn))/2
  let mp = @m.xstage2.xskp1.{$nfet}[vds] - @m.xstage2.xskp1.{$nfet}[vdsat]
  let mn = @m.xstage2.xskn1.{$nfet}[vds] - @m.xstage2.xskn1.{$nfet}[vdsat]
  let sink_mv = 1e3*(mp + mn - abs(mp - mn))/2
  echo "output_source_{$point}_mv = $&source_mv"
  echo "output_sink_{$point}_mv = $&sink_mv"
  if index ne 4
    let hold_margin = (hold_margin + margin - abs(hold_margin - margin))/2
  end

  * second stage at the 0 V hold point, ten fingers a side
  if index eq 1
    let gm2 = 10*@m.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[gm]
    let c1 = 10*@m.xstage2.xcsp1.msky130_fd_pr__pfet_01v8_lvt[cgg]+0.1e-12
    let rz = @r.xstage2.xrzp.x0.rhead[r]+@r.xstage2.xrzp.x0.rbody[r]
    let out_cm_v = (v(outp)+v(outn))/2
    let o1_v = v(o1p)
    let vbnc_v = v(xstage1.vbnc)
    echo "out_cm_v = $&out_cm_v"
    echo "o1_v = $&o1_v"
    echo "vbnc_v = $&vbnc_v"
    set gm2 = $&gm2
    set c1 = $&c1
    set rz = $&rz
  end
end
let stack_margin_mv = 1e3*hold_margin
echo "stack_margin_mv = $&stack_margin_mv"

* back to the 0 V hold point, whose operating point the ac run solves again
alterparam vdiff = 0
alterparam hold = 1
reset

* cancellation: rz*cc is read from the branch voltages at 1 MHz (index 120), which gives cc at this corner.
* the zero is 1/(cc (rz - 1/gm2)) and p2 the two-stage gm2 cc/(c1 cc + c1 cl + cc cl), with cl the
* 6.2 pF load plus 0.4 pF of bridge and 0.2 pF of drains, and c1 the second-stage gate plus 0.1 pF of drains and rz.
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter @vacn[acphase] = 180
ac dec 20 1 10g
let gm2 = $gm2
let c1 = $c1
let rz = $rz
let vo = v(outp)-v(outn)
let v1 = v(o1p)-v(o1n)
let vz = v(xstage2.czp)-v(xstage2.czn)
let rzcc = imag((v1-vz)/(vz-vo))/(2*pi*frequency)
let cc = rzcc[120]/rz
let cl = 6.8e-12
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
