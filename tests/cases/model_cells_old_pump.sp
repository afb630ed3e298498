* cell netlist with the pump fed from a bias_mirror current, before the pump copied vbp
.subckt line_bias vctrl vbn vbp enable vdd vss
.ends line_bias
.subckt bias_mirror enable ibias_cp ibias_amp vpreset vlow vhigh vdd vss
.ends bias_mirror
.subckt charge_pump up upb dn dnb ibias ibias_amp vctrl hold vdd vss
.ends charge_pump
