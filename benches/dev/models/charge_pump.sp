* ==============================================================================
* charge_pump.sp : behavioural charge pump for loop development
* ==============================================================================
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold vdd vss
.param ipump=20u

Ramp   ibias_amp vss 30k
* Each source stops within 0.1 V of its rail, as a real one would.
Bpump  vss vctrl I = ipump*((v(up) > v(vdd)/2)*(v(vctrl) < v(vdd)-0.1) - (v(dn) > v(vdd)/2)*(v(vctrl) > 0.1))*(v(hold) < v(vdd)/2)

.ends charge_pump
