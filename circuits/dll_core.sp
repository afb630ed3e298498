* ==============================================================================
* dll_core.sp : the DLL's analog blocks wired together
* ==============================================================================
* The supply pins come first. ngspice's parameter pass reads only the first 100
* nodes of a subcircuit and of its instance, and a later node that shares a
* parameter's name (vdd) is silently replaced by the parameter's value.
.subckt dll_core vdd vss ref_in hk_clk bias_enable preset preset_code2 preset_code1 preset_code0 pd_enable cp_hold det_enable div_rst
+ det_select2 det_select1 det_select0
+ band6 band5 band4 band3 band2 band1 band0
+ trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0
+ trim8_3 trim8_2 trim8_1 trim8_0
+ cmd_even3 cmd_even2 cmd_even1 cmd_even0 cmd_odd3 cmd_odd2 cmd_odd1 cmd_odd0 cmd_leg7 cmd_leg6 cmd_leg5 cmd_leg4 cmd_leg3 cmd_leg2 cmd_leg1 cmd_leg0 cmd_enable
+ wrs_even3 wrs_even2 wrs_even1 wrs_even0 wrs_odd3 wrs_odd2 wrs_odd1 wrs_odd0 wrs_leg7 wrs_leg6 wrs_leg5 wrs_leg4 wrs_leg3 wrs_leg2 wrs_leg1 wrs_leg0 wrs_enable
+ cmd_req wrs_req
+ cmd_clk wr_strobe
+ cmd_ack wrs_ack
+ sample8 sample7 sample6 sample5 sample4 sample3 sample2 sample1
+ det ref_div vctrl_low vctrl_high

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------
Xref   ref_in tap0 vbn vbp band6 band5 band4 band3 band2 band1 band0 vdd vss ref_buffer
Xline  tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band6 band5 band4 band3 band2 band1 band0
+      trim1_3 trim1_2 trim1_1 trim1_0 trim2_3 trim2_2 trim2_1 trim2_0 trim3_3 trim3_2 trim3_1 trim3_0 trim4_3 trim4_2 trim4_1 trim4_0 trim5_3 trim5_2 trim5_1 trim5_0 trim6_3 trim6_2 trim6_1 trim6_0 trim7_3 trim7_2 trim7_1 trim7_0 trim8_3 trim8_2 trim8_1 trim8_0 vdd vss delay_line
Xbias  vctrl vbn vbp bias_enable vdd vss line_bias

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
Xpfd   tap0 tap8 pd_enable up upb dn dnb vbn vbp vdd vss phase_detector
Xpump  up upb dn dnb vbp ibias_amp vctrl cp_hold vdd vss charge_pump
Xcap   vctrl vss loop_filter
Xmirr  bias_enable preset_code2 preset_code1 preset_code0 ibias_amp vpreset vlow vhigh vdd vss bias_mirror
Xpre   vctrl vpreset preset vdd vss preset_switch
Xmon   vctrl vlow vhigh hk_clk vctrl_low vctrl_high vdd vss vctrl_monitor

* ------------------------------------------------------------------------------
* Sensing
* ------------------------------------------------------------------------------
Xsamp  tap0 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 sample8 sample7 sample6 sample5 sample4 sample3 sample2 sample1 vdd vss tap_sampler
Xdiv   tap0 div_rst ref_div vdd vss ref_divider
Xspace tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 det_select2 det_select1 det_select0 hk_clk det_enable det vdd vss spacing_detector

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
Xicmd  tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 cmd_even3 cmd_even2 cmd_even1 cmd_even0 cmd_odd3 cmd_odd2 cmd_odd1 cmd_odd0 cmd_leg7 cmd_leg6 cmd_leg5 cmd_leg4 cmd_leg3 cmd_leg2 cmd_leg1 cmd_leg0 cmd_req cmd_enable cmd_mix cmd_ack vdd vss interpolator
Xiwrs  tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 wrs_even3 wrs_even2 wrs_even1 wrs_even0 wrs_odd3 wrs_odd2 wrs_odd1 wrs_odd0 wrs_leg7 wrs_leg6 wrs_leg5 wrs_leg4 wrs_leg3 wrs_leg2 wrs_leg1 wrs_leg0 wrs_req wrs_enable wrs_mix wrs_ack vdd vss interpolator
Xbcmd  cmd_mix cmd_clk vdd vss output_buffer
Xbwrs  wrs_mix wr_strobe vdd vss output_buffer

.ends dll_core
