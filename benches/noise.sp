sampled noise estimated from .noise in track and in hold
.param vdiff=0
.include benches/frozen_hold.inc
vclk clk 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* track: kT/C left on one side's sampling capacitors, the charge-weighted mean of its bottom plates
op
let state = v(xsh.phi_track) - v(xsh.phi_hold)
let vout = v(outp) - v(outn)
wrdata noise_op_track.dat state vout
noise v(bottomp, xp) vvcm dec 20 1k 100g
setplot noise2
let track_side = onoise_total
setplot const

* hold: the amplifier and averager noise at the outputs
alter @vclk[dc] = 0
op
let state = v(xsh.phi_hold) - v(xsh.phi_track)
let vout = v(outp) - v(outn)
let top_error = (v(xp) + v(xn) - v(fbp) - v(fbn)) / 2
let code0 = v(gain0)
let code1 = v(gain1)
wrdata noise_op_hold.dat state vout top_error code0 code1
noise v(outp, outn) vvcm dec 20 1k 100g
setplot noise4
let hold_total = onoise_total
let track_side = noise2.track_side
wrdata noise.dat track_side hold_total
.endc
.end
