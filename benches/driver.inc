* the whole driver with its references, input resistance and hub load
.include cells/rousehold.spice
.include benches/levels.inc

vdd vdd 0 {vdd}
xdut vdd 0 en clk ready inp inn vcm vcmi outp outn rousehold

vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 {vcmi_level}
rvcmi vcmi_src vcmi 100

rinp inp_src inp 1k
rinn inn_src inn 1k

cloadp outp 0 5p
cloadn outn 0 5p
