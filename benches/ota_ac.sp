ota open-loop ac at the hold common mode

.param vcmi={vdd/2+0.13}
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

* differential dc feedback through 1 gohm around a fixed input common mode, open above 1 hz
.param vdiff=0
bfbp fbp 0 v=vicm - (v(outp) - v(outn) - vdiff)/2
bfbn fbn 0 v=vicm + (v(outp) - v(outn) - vdiff)/2
rfbp fbp inp 1g
rfbn fbn inn 1g

* next stage: 5 pF load, 1 pF flip-around capacitor, 0.2 pF wiring
cloadp outp 0 6.2p
cloadn outn 0 6.2p

xdut vdd 0 en trk inp inn outp outn vcm vbn vbpc cmfb cmfb ota

.nodeset v(xdut.o1p)={vdd-0.75} v(xdut.o1n)={vdd-0.75} v(cmfb)={vdd-1.05}

.control
save vdd#branch v(inp) v(inn) v(outp) v(outn)

* 0 V, then the full-swing hold points
set names = ( zero pos neg )
set levels = ( 0 1 -1 )
let swing = 1000
let index = 0
foreach name $names
  let index = index + 1
  alterparam vdiff = $levels[$&index]
  reset
  op
  let out_error_mv = 1e3*abs(v(outp) - v(outn) - $levels[$&index])
  let out_cm_v = (v(outp) + v(outn))/2
  let i_ota_ua = -1e6*i(vdd)
  echo "out_cm_{$name}_v = $&out_cm_v"
  echo "i_ota_{$name}_ua = $&i_ota_ua"
  set held = $&out_error_mv

  * the gain is printed only where the operating point holds the intended output
  ac dec 20 1 10g
  let h = (v(outp) - v(outn))/(v(inp) - v(inn))
  let mag = db(h)
  let phase = 180/pi*cph(h)
  let gain = mag[0]
  if $held lt 10
    echo "gain_{$name}_db = $&gain"
  end
  if index eq 1
    meas ac ugf when mag=0
    meas ac phase_ugf find phase at=ugf
    let ugf_mhz = ugf/1e6
    let pm_ol_deg = 180 + phase_ugf
    echo "ugf_mhz = $&ugf_mhz"
    echo "pm_ol_deg = $&pm_ol_deg"
    if $held lt 10
      echo "gain_db = $&gain"
    end
  else
    let swing = (swing + gain - abs(swing - gain))/2
  end
end
if $held lt 10
  echo "gain_swing_db = $&swing"
end
.endc

.end
