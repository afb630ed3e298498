* cell netlist with the pump reading the line's vbp
.subckt line_bias vctrl vbn vbp enable vdd vss
.ends line_bias
.subckt bias_mirror enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd vss
.param tap_low = 0.33
.ends bias_mirror
.subckt charge_pump up upb dn dnb vbp ibias_amp
+ vctrl hold vdd vss   $ continued header
.ends charge_pump
