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

.ends delay_line
