* the whole driver with its references, input resistance and hub load
.include cells/rousehold.spice
.include benches/levels.inc

vdd vdd 0 {vdd}
xdut vdd 0 en clk ready inp inn vcm vcmi outp outn gain0 gain1 rousehold

* gain pins at code, moved to code_second at move_first and to code_third at move_second
* (after any record unless a bench sets the times)
.param move_first=1 move_second=2 code_second={code} code_third={code}
vgain0 gain0_src 0 pwl(0 {code_bit0(code)} {move_first} {code_bit0(code)} {move_first+1e-9} {code_bit0(code_second)}
+ {move_second} {code_bit0(code_second)} {move_second+1e-9} {code_bit0(code_third)})
vgain1 gain1_src 0 pwl(0 {code_bit1(code)} {move_first} {code_bit1(code)} {move_first+1e-9} {code_bit1(code_second)}
+ {move_second} {code_bit1(code_second)} {move_second+1e-9} {code_bit1(code_third)})
rgain0 gain0_src gain0 100
rgain1 gain1_src gain1 100

vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100

rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p
