* cell netlist with the bias mirror of one fixed preset level, before the preset codes
.subckt line_bias vctrl vbn vbp enable vdd vss
.ends line_bias
.subckt bias_mirror enable ibias_amp vpreset vlow vhigh vdd vss
.ends bias_mirror
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold vdd vss
.ends charge_pump
