* ==============================================================================
* delay_line.sp : eight delay stages from tap0 to tap8
* ==============================================================================
.subckt delay_line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vbn vbp band6 band5 band4 band3 band2 band1 band0
+ trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_3 trim7_2 trim7_1 trim7_0
+ trim8_3 trim8_2 trim8_1 trim8_0
+ vdd vss

Xs1 tap0 tap1 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim1_3 trim1_2 trim1_1 trim1_0 vdd vss delay_stage
Xs2 tap1 tap2 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim2_3 trim2_2 trim2_1 trim2_0 vdd vss delay_stage
Xs3 tap2 tap3 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim3_3 trim3_2 trim3_1 trim3_0 vdd vss delay_stage
Xs4 tap3 tap4 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim4_3 trim4_2 trim4_1 trim4_0 vdd vss delay_stage
Xs5 tap4 tap5 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim5_3 trim5_2 trim5_1 trim5_0 vdd vss delay_stage
Xs6 tap5 tap6 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim6_3 trim6_2 trim6_1 trim6_0 vdd vss delay_stage
Xs7 tap6 tap7 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim7_3 trim7_2 trim7_1 trim7_0 vdd vss delay_stage
Xs8 tap7 tap8 vbn vbp band6 band5 band4 band3 band2 band1 band0 trim8_3 trim8_2 trim8_1 trim8_0 vdd vss delay_stage

* Tap runs to the receivers beyond each stage's out pin, a 15 um drop and 20 um
* of metal3 bus, 35 um x 0.23 fF/um.
Cw_tap1 tap1 vss 8f
Cw_tap2 tap2 vss 8f
Cw_tap3 tap3 vss 8f
Cw_tap4 tap4 vss 8f
Cw_tap5 tap5 vss 8f
Cw_tap6 tap6 vss 8f
Cw_tap7 tap7 vss 8f
Cw_tap8 tap8 vss 8f

* ------------------------------------------------------------------------------
* Tap 1 to 7 loads
* ------------------------------------------------------------------------------
* tap0 and tap8 each drive an input of phase_detector, 2.9 um of PMOS and
* 4.3 um of NMOS gate with its matching devices, which taps 1 to 7 lack. With
* the blocks placed whole, taps 1 to 7 rose 10 to 14 ps faster than tap0
* (typical, 600 MHz), and the spacing detector and tap sampler read that as
* spacing. A gate capacitor pair on each of taps 1 to 7 makes up most of it,
* and they now rise within 3.3 ps of tap0 at the three main corners. At the
* detector's full 7.2 um the line's shortest delay at the slow corner rose
* from 1333 to 1405 ps, above its 1400 ps margin, so the pair is 5/6 of it.
XMg1p vdd tap1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u  $ 5/6 of the detector's PMOS inputs
XMg1n vss tap1 vss vss sg13_lv_nmos w=3.6u l=0.13u  $ 5/6 of the detector's NMOS inputs
XMg2p vdd tap2 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg2n vss tap2 vss vss sg13_lv_nmos w=3.6u l=0.13u
XMg3p vdd tap3 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg3n vss tap3 vss vss sg13_lv_nmos w=3.6u l=0.13u
XMg4p vdd tap4 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg4n vss tap4 vss vss sg13_lv_nmos w=3.6u l=0.13u
XMg5p vdd tap5 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg5n vss tap5 vss vss sg13_lv_nmos w=3.6u l=0.13u
XMg6p vdd tap6 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg6n vss tap6 vss vss sg13_lv_nmos w=3.6u l=0.13u
XMg7p vdd tap7 vdd vdd sg13_lv_pmos w=2.4u l=0.13u
XMg7n vss tap7 vss vss sg13_lv_nmos w=3.6u l=0.13u

.ends delay_line
