* cell netlist that defines charge_pump twice
.subckt bias_mirror enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd vss
.ends bias_mirror
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold vdd vss
.ends charge_pump
.subckt charge_pump up upb dn dnb ibias ibias_amp vctrl hold vdd vss
.ends charge_pump
