* ==============================================================================
* delay_stage.sp : behavioural delay stage for loop development
* ==============================================================================
* vbn carries vctrl itself here, from the behavioural line_bias. Each half is
* an RC whose time constant follows the stage delay fitted to the transistor
* line at typ_1p20V_25C (8 stages, 0.3 to 0.9 V, bands 0 to 7).
.subckt delay_stage in out vbn vbp band6 band5 band4 band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 vdd vss
.param cnode=20f dfast=184p dslow=384p vmid=0.415 vwidth=0.176 bandstep=0.0286

Bcount count vss V = (v(band6)+v(band5)+v(band4)+v(band3)+v(band2)+v(band1)+v(band0))/v(vdd)
Bdelay delay vss V = (dfast + (dslow-dfast)*0.5*(1-tanh((v(vbn)-vmid)/vwidth))) * (1 + bandstep*v(count))
Bmid   mid   vss I = (v(mid) - (v(in) > v(vdd)/2 ? 0 : v(vdd))) * 1.386*cnode/v(delay)
Cmid   mid   vss {cnode}
Bout   out   vss I = (v(out) - (v(mid) > v(vdd)/2 ? 0 : v(vdd))) * 1.386*cnode/v(delay)
Cout   out   vss {cnode}

.ends delay_stage
