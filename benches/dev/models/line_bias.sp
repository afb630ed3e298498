* ==============================================================================
* line_bias.sp : behavioural line bias passing vctrl through
* ==============================================================================
.subckt line_bias vctrl vbn vbp enable vdd vss

Bvbn   vbn   vss V = v(vctrl)
Bvbp   vbp   vss V = v(vdd) - v(vctrl)

.ends line_bias
