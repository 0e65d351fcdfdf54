first-stage headroom and second-stage poles, ota built from its sub-blocks on the schematic
.include cells/ota_stage1.spice
.include cells/ota_stage2.spice
.include cells/cmfb.spice

.param vcmi={vdd/2+0.1}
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
binp inp 0 v=vicm - (v(outp) - v(outn) - vdiff)/2
binn inn 0 v=vicm + (v(outp) - v(outn) - vdiff)/2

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
  if index ne 4
    let hold_margin = (hold_margin + margin - abs(hold_margin - margin))/2
  end
end
let stack_margin_mv = 1e3*hold_margin
echo "stack_margin_mv = $&stack_margin_mv"
.endc
.end
