hold-phase loop gain at 0 and +/-1 V differential
.param vdiff=0
.include benches/frozen_hold.inc
vclk clk 0 0

.control
set wr_singlescale
set wr_vecnames
let points = 0
foreach level 0 1 -1
  alterparam vdiff = $level
  reset
  op
  let state = v(xsh.phi_hold) - v(xsh.phi_track)
  let vout = v(outp) - v(outn)
  let top_error = (v(xp) + v(xn) - v(fbp) - v(fbn)) / 2
  * hold gates of every part, the open ones adding almost nothing
  let g_hold_p = 0
  let g_hold_n = 0
  foreach part a b c
    let g_hold_p = g_hold_p + @m.xsh.xhold_{$part}_p.xn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsh.xhold_{$part}_p.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
    let g_hold_n = g_hold_n + @m.xsh.xhold_{$part}_n.xn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xsh.xhold_{$part}_n.xp.msky130_fd_pr__pfet_01v8_lvt[gds]
  end
  let r_hold_p = 1 / g_hold_p
  let r_hold_n = 1 / g_hold_n
  let code0 = v(gain0)
  let code1 = v(gain1)
  wrdata hold_loop_op_{$level}.dat state vout top_error r_hold_p r_hold_n code0 code1

  * differential, voltage injection
  alter @vbreakp[acmag] = 1
  alter @vbreakn[acmag] = 1
  alter @vbreakn[acphase] = 180
  ac dec 20 10 10g
  let tv = -(v(xp) - v(xn)) / (v(gate_p) - v(gate_n))
  wrdata hold_loop_tv_{$level}.dat tv

  * differential, current injection
  alter @vbreakp[acmag] = 0
  alter @vbreakn[acmag] = 0
  alter @ibreakp[acmag] = 1
  alter @ibreakn[acmag] = 1
  alter @ibreakn[acphase] = 180
  ac dec 20 10 10g
  let driver = i(vbreakp) - i(vbreakn)
  let ti = driver / (2 - driver)
  wrdata hold_loop_ti_{$level}.dat ti

  * common mode, voltage injection
  alter @ibreakp[acmag] = 0
  alter @ibreakn[acmag] = 0
  alter @vbreakc[acmag] = 1
  ac dec 20 10 10g
  let tv = -v(cmfb_out) / v(cmfb_in)
  wrdata hold_loop_cm_tv_{$level}.dat tv

  * common mode, current injection
  alter @vbreakc[acmag] = 0
  alter @ibreakc[acmag] = 1
  ac dec 20 10 10g
  let driver = i(vbreakc)
  let ti = driver / (1 - driver)
  wrdata hold_loop_cm_ti_{$level}.dat ti
  alter @ibreakc[acmag] = 0
end
.endc
.end
