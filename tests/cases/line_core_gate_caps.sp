* core for the gate capacitor test
.subckt dll_core vdd vss pd_enable
Xpfd   tap0 tap8 pd_enable up upb dn dnb vbn vbp vdd vss phase_detector
.ends dll_core
