* cell netlist whose pump has a pin that no deck wires
.subckt line_bias vctrl vbn vbp enable vdd vss
.ends line_bias
.subckt bias_mirror enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd vss
.ends bias_mirror
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold trim vdd vss
.ends charge_pump
