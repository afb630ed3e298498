* ==============================================================================
* loop_dev.sp : loop of line, detector and pump for block swaps
* ==============================================================================
.include corner.spice
.include cells.spice
.param period={1e-6/fref_mhz} vstart=0.4 stop=200n

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
Vdd    vdd    0      {vdd}
Vlogic logic  0      {vdd}
Vref   refsrc 0      pulse(0 {vdd} 0 60p 60p {period/2-60p} {period})
Rref   refsrc ref_in 100

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
Rlo    low    0      1k
Rhi    high   logic  1k
Ven    pdsrc  0      pulse(0 {vdd} {4*period} 100p 100p 1 2)
Rpden  pdsrc  pd_en  1k
Ibamp  vdd    ibias_amp 10u

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
Xref   ref_in tap0 vbn vbp low low low low low low low vdd 0 ref_buffer
Xline  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp low low low low low low low
+      high low low low high low low low high low low low high low low low
+      high low low low high low low low high low low low high low low low vdd 0 delay_line
Xbias  vctrl vbn vbp high vdd 0 line_bias
Xpfd   tap0 tap8 pd_en up upb dn dnb vbn vbp vdd 0 phase_detector
Xpump  up upb dn dnb vbp ibias_amp vctrl low vdd 0 charge_pump
Xcap   vctrl 0 loop_filter
Cload0 tap0   0      20f
Cload8 tap8   0      20f

.ic v(vctrl)={vstart}
.tran 10p {stop}
.control
run
wrdata loop_dev.txt v(tap0) v(tap8) v(vctrl)
.endc
.end
