* cell netlist whose pump reads an amplifier bias that the mirror does not make
.subckt line_bias vctrl vbn vbp enable vdd vss
.ends line_bias
.subckt bias_mirror enable code2 code1 code0 vpreset vlow vhigh vdd vss
.ends bias_mirror
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold vdd vss
.ends charge_pump
