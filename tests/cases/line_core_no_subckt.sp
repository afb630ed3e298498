* a netlist that lost its .subckt line
Xpfd   tap0 tap8 pd_enable up upb dn dnb vbn vbp vdd vss phase_detector
.ends dll_core
