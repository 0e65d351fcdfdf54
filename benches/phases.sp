sample-and-hold block with its phase generator, ready gating, input reversal in hold and power-down
.include benches/levels.inc

vdd vdd 0 {vdd}
xsh vdd 0 en ready clk inp inn vcmi xp xn outp outn trk gain0 gain1 sample_hold

* gain pins at code throughout
vgain0 gain0 0 {code_bit0(code)}
vgain1 gain1 0 {code_bit1(code)}

* reference
vvcmi vcmi_src 0 0.9
rvcmi vcmi_src vcmi 100

* en at 50 ns, ready at 300 ns, both low again at 2100 ns during the second hold
ven en_src 0 pwl(0 0 50n 0 51n {vdd} 2100n {vdd} 2101n 0)
ren en_src en 100
vready ready_src 0 pwl(0 0 300n 0 301n {vdd} 2100n {vdd} 2101n 0)
rready ready_src ready 100

* clk falls 20 ns after en and again in power-down, both to be ignored. Holds start at 900 and 1800 ns.
vclk clk_src 0 pwl(0 {vdd} 70n {vdd} 71n 0 600n 0 601n {vdd} 900n {vdd} 901n 0 1500n 0 1501n {vdd}
+ 1800n {vdd} 1801n 0 2400n 0 2401n {vdd} 2700n {vdd} 2701n 0)
rclk clk_src clk 100

* full-scale input, reversed in each hold and left at full scale in power-down
vdif dif 0 pwl(0 1 1150n 1 1160n -1 1950n -1 1960n 1)
binp inp_src 0 v={vin_cm + v(dif)/2}
binn inn_src 0 v={vin_cm - v(dif)/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* ota input capacitance on the top plates, about 0.1 pF
xloadp xp 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xloadn xn 0 sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

* ota first-stage short, its pmos driver and the wire on trk
ctrk trk 0 50f

* ota output stand-in, 0.9 V plus or minus half the held difference, slewing in 50 ns
voutp outp_src 0 pwl(0 0.9 902n 0.9 952n 1.4 1502n 1.4 1522n 0.9 1802n 0.9 1852n 0.4 2102n 0.4 2122n 0.9)
voutn outn_src 0 pwl(0 0.9 902n 0.9 952n 0.4 1502n 0.4 1522n 0.9 1802n 0.9 1852n 1.4 2102n 1.4 2122n 0.9)
routp outp_src outp 300
routn outn_src outn 300
cloadp outp 0 5p
cloadn outn 0 5p

.control
save v(vdd) i(vdd) v(clk) v(inp) v(inn) v(vcmi) v(xp) v(xn) v(outp) v(outn) v(trk) v(gain0) v(gain1)
+ v(xsh.phi_early) v(xsh.phi_earlyb) v(xsh.phi_track) v(xsh.phi_trackb) v(xsh.phi_hold) v(xsh.phi_holdb)
+ v(xsh.phi_b_out) v(xsh.phi_b_outb) v(xsh.phi_b_cross) v(xsh.phi_b_crossb)
+ v(xsh.phi_c_out) v(xsh.phi_c_outb) v(xsh.phi_c_cross) v(xsh.phi_c_crossb)
+ v(xsh.late_track) v(xsh.late_input) v(xsh.late_hold) v(xsh.late_b_out) v(xsh.late_c_out)
+ v(xsh.bot_a_p) v(xsh.bot_b_p) v(xsh.bot_c_p) v(xsh.bot_a_n) v(xsh.bot_b_n) v(xsh.bot_c_n)
+ v(xsh.xinput_a_p.pwell) v(xsh.xinput_a_p.nwell) v(xsh.xinput_b_p.pwell) v(xsh.xinput_b_p.nwell)
+ v(xsh.xinput_c_p.pwell) v(xsh.xinput_c_p.nwell) v(xsh.xinput_a_n.pwell) v(xsh.xinput_a_n.nwell)
+ v(xsh.xinput_b_n.pwell) v(xsh.xinput_b_n.nwell) v(xsh.xinput_c_n.pwell) v(xsh.xinput_c_n.nwell)
+ v(xsh.xtop_p.pwell) v(xsh.xtop_p.nwell) v(xsh.xtop_n.pwell) v(xsh.xtop_n.nwell)
+ v(xsh.xhold_a_p.pwell) v(xsh.xhold_a_p.nwell) v(xsh.xhold_b_p.pwell) v(xsh.xhold_b_p.nwell)
+ v(xsh.xhold_c_p.pwell) v(xsh.xhold_c_p.nwell) v(xsh.xhold_a_n.pwell) v(xsh.xhold_a_n.nwell)
+ v(xsh.xhold_b_n.pwell) v(xsh.xhold_b_n.nwell) v(xsh.xhold_c_n.pwell) v(xsh.xhold_c_n.nwell)
+ v(xsh.xcross_b.pwell) v(xsh.xcross_b.nwell) v(xsh.xcross_c.pwell) v(xsh.xcross_c.nwell)
tran 0.1n 3200n 0 0.25n
let half = vecmax(v(vdd))/2

* drives that the code moves
* Each drive phi_x switches with its complement phi_xb. Part a always feeds back, part b goes to
* the outputs at codes 0 and 1 and across at 2 and 3, and part c to the outputs at code 0 alone.
let bit0 = v(gain0)[0] gt half
let bit1 = v(gain1)[0] gt half
set track_side = ( phi_early phi_track )
set hold_side = ( phi_hold )
set out_drives = ( phi_hold )
set out_ties = ( late_hold )
if bit1
  set hold_side = ( $hold_side phi_b_cross phi_c_cross )
  set idle = ( phi_b_out phi_c_out )
else
  set hold_side = ( $hold_side phi_b_out )
  set out_drives = ( $out_drives phi_b_out )
  set out_ties = ( $out_ties late_b_out )
  if bit0
    set hold_side = ( $hold_side phi_c_cross )
    set idle = ( phi_b_cross phi_c_out )
  else
    set hold_side = ( $hold_side phi_c_out )
    set out_drives = ( $out_drives phi_c_out )
    set out_ties = ( $out_ties late_c_out )
    set idle = ( phi_b_cross phi_c_cross )
  end
end

* non-overlap and early phase
* Each edge takes the last gate drive to cross 50% towards off and the first to cross towards on.
* max(a, b) is written (a + b + abs(a - b))/2 and min(a, b) (a + b - abs(a - b))/2, because the
* control language has no max or min of two scalars.
let gap = 1
let early = 1
let trk_lead = 1
let hold_delay = 0
foreach edge 895e-9 1795e-9
  let last_off = 0
  foreach net $track_side
    meas tran t_cross when v(xsh.$net)=$&half fall=1 td=$edge
    let last_off = (last_off + t_cross + abs(last_off - t_cross))/2
    meas tran t_cross when v(xsh.{$net}b)=$&half rise=1 td=$edge
    let last_off = (last_off + t_cross + abs(last_off - t_cross))/2
  end
  let first_on = 1
  let last_on = 0
  foreach net $hold_side
    meas tran t_cross when v(xsh.$net)=$&half rise=1 td=$edge
    let first_on = (first_on + t_cross - abs(first_on - t_cross))/2
    let last_on = (last_on + t_cross + abs(last_on - t_cross))/2
    meas tran t_cross when v(xsh.{$net}b)=$&half fall=1 td=$edge
    let first_on = (first_on + t_cross - abs(first_on - t_cross))/2
    let last_on = (last_on + t_cross + abs(last_on - t_cross))/2
  end
  let gap = (gap + first_on - last_off - abs(gap - first_on + last_off))/2
  meas tran t_early when v(xsh.phi_early)=$&half fall=1 td=$edge
  meas tran t_input when v(xsh.phi_track)=$&half fall=1 td=$edge
  meas tran t_earlyb when v(xsh.phi_earlyb)=$&half rise=1 td=$edge
  meas tran t_inputb when v(xsh.phi_trackb)=$&half rise=1 td=$edge
  let lead = (t_input - t_early + t_inputb - t_earlyb - abs(t_input - t_early - t_inputb + t_earlyb))/2
  let early = (early + lead - abs(early - lead))/2
  meas tran t_trk when v(trk)=$&half fall=1 td=$edge
  let trk_lead = (trk_lead + first_on - t_trk - abs(trk_lead - first_on + t_trk))/2
  meas tran t_clk when v(clk)=$&half fall=1 td=$edge
  let hold_delay = (hold_delay + last_on - t_clk + abs(hold_delay - last_on + t_clk))/2
end
foreach edge 1495e-9 2095e-9
  let last_off = 0
  foreach net $hold_side
    meas tran t_cross when v(xsh.$net)=$&half fall=1 td=$edge
    let last_off = (last_off + t_cross + abs(last_off - t_cross))/2
    meas tran t_cross when v(xsh.{$net}b)=$&half rise=1 td=$edge
    let last_off = (last_off + t_cross + abs(last_off - t_cross))/2
  end
  let first_on = 1
  foreach net $track_side
    meas tran t_cross when v(xsh.$net)=$&half rise=1 td=$edge
    let first_on = (first_on + t_cross - abs(first_on - t_cross))/2
    meas tran t_cross when v(xsh.{$net}b)=$&half fall=1 td=$edge
    let first_on = (first_on + t_cross - abs(first_on - t_cross))/2
  end
  let gap = (gap + first_on - last_off - abs(gap - first_on + last_off))/2
end

* idle drives
* A drive that the code leaves off has no edges to measure. If one passes 50% towards on at any
* time, the gap is set to -1 s, since its overlap with the track phase is then unknown.
let idle_drives_on = 0
foreach net $idle
  let idle_drives_on = idle_drives_on + (vecmax(v(xsh.$net)) gt half) + (vecmin(v(xsh.{$net}b)) lt half)
end
if idle_drives_on
  let gap = -1
end
let gap_ns = 1e9*gap
let early_ns = 1e9*early
let trk_lead_ns = 1e9*trk_lead
echo "gap_ns = $&gap_ns"
echo "idle_drives_on = $&idle_drives_on"

* slowest 10% to 90% edge of a gate drive, both transitions
let low = 0.2*half
let high = 1.8*half
let edge = 0
foreach net $track_side $hold_side
  meas tran t_rise trig v(xsh.$net) val=$&low rise=1 td=895n targ v(xsh.$net) val=$&high rise=1 td=895n
  meas tran t_fall trig v(xsh.$net) val=$&high fall=1 td=895n targ v(xsh.$net) val=$&low fall=1 td=895n
  let edge = (edge + t_rise + abs(edge - t_rise))/2
  let edge = (edge + t_fall + abs(edge - t_fall))/2
  meas tran t_rise trig v(xsh.{$net}b) val=$&low rise=1 td=895n targ v(xsh.{$net}b) val=$&high rise=1 td=895n
  meas tran t_fall trig v(xsh.{$net}b) val=$&high fall=1 td=895n targ v(xsh.{$net}b) val=$&low fall=1 td=895n
  let edge = (edge + t_rise + abs(edge - t_rise))/2
  let edge = (edge + t_fall + abs(edge - t_fall))/2
end
let edge_ns = 1e9*edge
echo "edge_ns = $&edge_ns"
echo "early_ns = $&early_ns"
echo "trk_lead_ns = $&trk_lead_ns"
let hold_delay_ns = 1e9*hold_delay
echo "hold_delay_ns = $&hold_delay_ns"

* body tie delays, the hold one the shortest of the parts on the outputs
meas tran t_track_on when v(xsh.phi_track)=$&half rise=1 td=1495n
meas tran t_track_tie when v(xsh.late_track)=$&half rise=1 td=1495n
meas tran t_input_tie when v(xsh.late_input)=$&half rise=1 td=1495n
let tie_hold = 1
let k = 0
foreach net $out_drives
  let k = k + 1
  set tie = $out_ties[$&k]
  meas tran t_hold_on when v(xsh.$net)=$&half rise=1 td=895n
  meas tran t_hold_tie when v(xsh.$tie)=$&half rise=1 td=895n
  let delay = t_hold_tie - t_hold_on
  let tie_hold = (tie_hold + delay - abs(tie_hold - delay))/2
end
let tie_track_ns = 1e9*(t_track_tie - t_track_on)
let tie_input_ns = 1e9*(t_input_tie - t_track_on)
let tie_hold_ns = 1e9*tie_hold
echo "tie_track_ns = $&tie_track_ns"
echo "tie_input_ns = $&tie_input_ns"
echo "tie_hold_ns = $&tie_hold_ns"

* hold count
* Valid holds start within 40 ns of the clk falls at 900 and 1800 ns, and any other start is spurious.
let held = v(xsh.phi_hold) gt half
let last = length(held) - 1
let before_last = last - 1
let starts = held[1,$&last] * (1 - held[0,$&before_last])
let start_time = time[1,$&last]
let valid_window = ((start_time gt 900n) * (start_time lt 940n)) + ((start_time gt 1800n) * (start_time lt 1840n))
let all_holds = mean(starts)*length(starts)
let valid_holds = mean(starts*valid_window)*length(starts)
let spurious_holds = all_holds - valid_holds
echo "valid_holds = $&valid_holds"
echo "spurious_holds = $&spurious_holds"

* bottom plates after the track edge at 1500 ns, the worst part at each instant
let input = v(inp) - v(inn)
let error_a = abs(v(xsh.bot_a_p) - v(xsh.bot_a_n) - input)
let error_b = abs(v(xsh.bot_b_p) - v(xsh.bot_b_n) - input)
let error_c = abs(v(xsh.bot_c_p) - v(xsh.bot_c_n) - input)
let error_ab = (error_a + error_b + abs(error_a - error_b))/2
let plate_error = (error_ab + error_c + abs(error_ab - error_c))/2
meas tran t_settled when plate_error=1m fall=last from=1500n to=1790n
meas tran t_100mv when plate_error=0.1 fall=last from=1500n to=1790n
meas tran t_10mv when plate_error=0.01 fall=last from=1500n to=1790n
let t_track_ns = 1e9*(t_settled - t_track_on)
let tau_track_ns = 1e9*(t_10mv - t_100mv)/ln(10)
echo "t_track_ns = $&t_track_ns"
echo "tau_track_ns = $&tau_track_ns"

* supply current, one clock period awake and 700 ns into power-down
meas tran i_cycle avg i(vdd) from=600n to=1600n
meas tran i_sleep avg i(vdd) from=2800n to=3200n
let i_active_ua = -1e6*i_cycle
let i_pd_na = -1e9*i_sleep
echo "i_active_ua = $&i_active_ua"
echo "i_pd_na = $&i_pd_na"

* junction forward voltage
* Each switched well is compared with both switch terminals, and separately with its pocket, the
* substrate and the drain of its rail device.
set wells = ( xinput_a_p xinput_b_p xinput_c_p xinput_a_n xinput_b_n xinput_c_n xtop_p xtop_n
+ xhold_a_p xhold_b_p xhold_c_p xhold_a_n xhold_b_n xhold_c_n xcross_b xcross_c )
set side_a = ( inp inp inp inn inn inn vcmi vcmi
+ xsh.bot_a_p xsh.bot_b_p xsh.bot_c_p xsh.bot_a_n xsh.bot_b_n xsh.bot_c_n xsh.bot_b_p xsh.bot_c_p )
set side_b = ( xsh.bot_a_p xsh.bot_b_p xsh.bot_c_p xsh.bot_a_n xsh.bot_b_n xsh.bot_c_n xp xn
+ outp outp outp outn outn outn xsh.bot_b_n xsh.bot_c_n )
let terminal = -10
let rail = -10
let k = 0
foreach well $wells
  let k = k + 1
  set a = $side_a[$&k]
  set b = $side_b[$&k]
  let pwell = v(xsh.{$well}.pwell)
  let nwell = v(xsh.{$well}.nwell)
  let f = pwell - v($a)
  let terminal = (terminal + f + abs(terminal - f))/2
  let f = pwell - v($b)
  let terminal = (terminal + f + abs(terminal - f))/2
  let f = v($a) - nwell
  let terminal = (terminal + f + abs(terminal - f))/2
  let f = v($b) - nwell
  let terminal = (terminal + f + abs(terminal - f))/2
  let f = pwell - v(vdd)
  let rail = (rail + f + abs(rail - f))/2
  let f = -pwell
  let rail = (rail + f + abs(rail - f))/2
  let f = nwell - v(vdd)
  let rail = (rail + f + abs(rail - f))/2
  let f = -nwell
  let rail = (rail + f + abs(rail - f))/2
end
let jn_terminal_mv = 1e3*vecmax(terminal)
let jn_rail_mv = 1e3*vecmax(rail)
let jn_mv = (jn_terminal_mv + jn_rail_mv + abs(jn_terminal_mv - jn_rail_mv))/2
echo "jn_terminal_mv = $&jn_terminal_mv"
echo "jn_rail_mv = $&jn_rail_mv"
echo "jn_mv = $&jn_mv"

* held top plates across the input reversal at 1150 ns
meas tran xp_before find v(xp) at=1140n
meas tran xp_after find v(xp) at=1490n
meas tran xn_before find v(xn) at=1140n
meas tran xn_after find v(xn) at=1490n
let shift_p = abs(xp_after - xp_before)
let shift_n = abs(xn_after - xn_before)
let leak_mv = 1e3*(shift_p + shift_n + abs(shift_p - shift_n))/2
echo "leak_mv = $&leak_mv"
.endc
.end
