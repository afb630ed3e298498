* delay_line with a second tap run capacitor on tap1
.subckt delay_line tap0 tap1 tap2 vdd vss
Xs1 tap0 tap1 vdd vss delay_stage
Xs2 tap1 tap2 vdd vss delay_stage
Cw_tap1 tap1 vss 8f
Cw_tap2 vss tap2 8f
Cx_tap1 vss tap1 2f
.ends delay_line
