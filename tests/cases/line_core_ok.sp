* dll_core cut down to one reader of each kind, for the tap load tests
.subckt dll_core ref_in pd_enable hk_clk det sample2 sample1 vdd vss
Xref   ref_in tap0 vbn vbp b6 b5 b4 b3 b2 b1 b0 vdd vss ref_buffer
Xline  tap0 tap1 tap2 vbn vbp vdd vss delay_line
Xbias  vctrl vbn vbp bias_enable vdd vss line_bias
Xpfd   tap0 tap2 pd_enable up upb dn dnb vbn vbp vdd vss phase_detector
Xpump  up upb dn dnb ibias vctrl hold vdd vss charge_pump
Xsamp  tap0 tap2 tap1
+      sample2 sample1 vdd vss tap_sampler   $ continuation line
Xspace tap2 tap1 tap0 hk_clk det vdd vss spacing_detector
.ends dll_core
