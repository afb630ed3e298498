* dll_core whose tap reader takes an input the bench has no level for
.subckt dll_core ref_in dummy_enable vdd vss
Xline  tap0 tap1 vbn vbp vdd vss delay_line
Xdummy tap1 dummy_enable vdd vss tap_dummy
.ends dll_core
