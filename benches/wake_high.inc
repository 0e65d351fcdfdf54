* the whole driver woken with clk high, its references, input and load
* wake.sp adds three more cases on the same references and input
.include cells/rousehold.spice
.include benches/levels.inc

vdd vdd 0 {vdd}
xhigh vdd 0 en clk_high ready_high inp inn vcm vcmi outp_high outn_high gain0 gain1 rousehold

* gain pins and references, shared
vgain0 gain0 0 {code_bit0(code)}
vgain1 gain1 0 {code_bit1(code)}
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 30
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 30

* en at 50 ns, first valid hold edge 650 ns later, reference sample at 1800 ns
ven en_src 0 pwl(0 0 50n 0 51n {vdd})
ren en_src en 30

* clk high at en, falls at 700 ns
vclk_high clk_high_src 0 pwl(0 {vdd} 700n {vdd} 701n 0 1200n 0 1201n {vdd} 1800n {vdd} 1801n 0 2300n 0 2301n {vdd})
rclk_high clk_high_src clk_high 100

* input giving a 1 V output, shared through 1 kohm per side
binp inp_src 0 v={vin_cm + 0.5/gain}
binn inn_src 0 v={vin_cm - 0.5/gain}
rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp_high outp_high 0 5p
cloadn_high outn_high 0 5p
