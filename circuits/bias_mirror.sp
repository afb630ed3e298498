* ==============================================================================
* bias_mirror.sp : rppd reference, threshold ladder and preset taps
* ==============================================================================
.subckt bias_mirror enable code2 code1 code0 ibias_amp vpreset vlow vhigh vdd vss

* ------------------------------------------------------------------------------
* Ladder taps
* ------------------------------------------------------------------------------
* Tap voltages at vdd = 1.2 V. Moving a tap only changes the two segment
* lengths next to it, and the total ladder length stays fixed. Preset code 0 is
* the highest tap and the line's shortest delay. The taps step the band 0 line
* delay by 7 to 19 % at the sign-off corners (read from the fitted model
* sets), far finer than the 1.67 : 1 of the sequencer's arm window. Code 0 and
* code 7 sit 70 mV and 40 mV inside the monitor's thresholds, about three sigma
* of its comparators' offset.
.param tap_high      = 0.87
.param tap_preset0   = 0.80
.param tap_preset1   = 0.65
.param tap_preset2   = 0.56
.param tap_preset3   = 0.50
.param tap_preset4   = 0.46
.param tap_preset5   = 0.43
.param tap_preset6   = 0.40
.param tap_preset7   = 0.37
.param tap_low       = 0.33
.param ladder_length = 200u    $ 102 kohm, 11.8 uA at 1.2 V
.param unit_length   = {ladder_length/1.2}

* ------------------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------------------
XMenp  enableb  enable   vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u
XMenn  enableb  enable   vss      vss  sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* The current rises with temperature (about +33 % at 125 C) and falls as
* rppd rises (about -11 % at wcs). The kit corners pair wcs with 125 C and
* bcs with -40 C, so the two partly cancel there and nowhere else. The core
* runs at 10 uA with short mirror units, so gate_p carries little gate area
* and the whole bias settles within a few ns of enable.
XMn1   gate_n   gate_n   vss      vss  sg13_lv_nmos w=2u   l=0.5u        $ moderate inversion at 10 uA
XMn2   gate_p   gate_n   source_r vss  sg13_lv_nmos w=2u   l=0.5u  m=4   $ K = 4
XRref  source_r vss      vss           rppd         w=1u   l=33u   b=0   $ 8.6 kohm sets 10 uA
XMp1   gate_p   gate_p   vdd      vdd  sg13_lv_pmos w=2u   l=0.5u        $ unit, 10 uA, short for a fast gate_p
XMp2   gate_n   gate_p   vdd      vdd  sg13_lv_pmos w=2u   l=0.5u        $ unit

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* start rises only while gate_n is below threshold and the block is enabled,
* then XMinj pulls current from gate_p into gate_n. XMsn sinks several times
* the pull-up current once the core runs, so start ends near vss.
XMsp   start    enableb  vdd      vdd  sg13_lv_pmos w=0.5u l=1u          $ pull-up, about 15 uA
XMsn   start    gate_n   vss      vss  sg13_lv_nmos w=8u   l=0.5u  ng=2  $ 4x XMn1, overpowers the pull-up once running
XMsd   start    enableb  vss      vss  sg13_lv_nmos w=0.3u l=0.13u
XMinj  gate_p   start    gate_n   vss  sg13_lv_nmos w=2u   l=0.13u       $ strong, gate_p falls within 2 ns

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XMoffp gate_p   enable   vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u
XMoffn gate_n   enableb  vss      vss  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
XMamp  ibias_amp gate_p  vdd      vdd  sg13_lv_pmos w=2u   l=0.5u        $ 1 unit, 10 uA

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
XMlad  ladder_top enableb vdd     vdd  sg13_lv_pmos w=4u   l=0.13u       $ 0.3 % of ladder resistance
XRtop  ladder_top vhigh   vss          rppd w=0.5u l={unit_length*(1.2-tap_high)-1u}           b=0  $ 1 um short for XMlad
XRhigh vhigh      preset0 vss          rppd w=0.5u l={unit_length*(tap_high-tap_preset0)}      b=0
XRp01  preset0    preset1 vss          rppd w=0.5u l={unit_length*(tap_preset0-tap_preset1)}   b=0
XRp12  preset1    preset2 vss          rppd w=0.5u l={unit_length*(tap_preset1-tap_preset2)}   b=0
XRp23  preset2    preset3 vss          rppd w=0.5u l={unit_length*(tap_preset2-tap_preset3)}   b=0
XRp34  preset3    preset4 vss          rppd w=0.5u l={unit_length*(tap_preset3-tap_preset4)}   b=0
XRp45  preset4    preset5 vss          rppd w=0.5u l={unit_length*(tap_preset4-tap_preset5)}   b=0
XRp56  preset5    preset6 vss          rppd w=0.5u l={unit_length*(tap_preset5-tap_preset6)}   b=0
XRp67  preset6    preset7 vss          rppd w=0.5u l={unit_length*(tap_preset6-tap_preset7)}   b=0
XRmid  preset7    vlow    vss          rppd w=0.5u l={unit_length*(tap_preset7-tap_low)}       b=0
XRlow  vlow       vss     vss          rppd w=0.5u l={unit_length*tap_low}                     b=0

* ------------------------------------------------------------------------------
* Preset code inverters
* ------------------------------------------------------------------------------
XMc0p  code0b     code0   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
XMc0n  code0b     code0   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMc1p  code1b     code1   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
XMc1n  code1b     code1   vss     vss  sg13_lv_nmos w=0.3u l=0.13u
XMc2p  code2b     code2   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u
XMc2n  code2b     code2   vss     vss  sg13_lv_nmos w=0.3u l=0.13u

* ------------------------------------------------------------------------------
* Preset tap mux
* ------------------------------------------------------------------------------
* A binary tree of transmission gates, code0 nearest the ladder. The NMOS
* passes the low taps and the PMOS the high ones. With the tree, vpreset has
* 21 to 39 kohm behind it over the codes at the three sign-off corners, about
* what the single preset tap of a 300 um ladder had, so the preset settles
* into the loop capacitor as fast as before.
XMa0n  pick01     code0b  preset0 vss  sg13_lv_nmos w=3u   l=0.13u       $ about 1.5 kohm at the low taps
XMa0p  pick01     code0   preset0 vdd  sg13_lv_pmos w=3u   l=0.13u       $ about 1.5 kohm at the high taps
XMa1n  pick01     code0   preset1 vss  sg13_lv_nmos w=3u   l=0.13u
XMa1p  pick01     code0b  preset1 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa2n  pick23     code0b  preset2 vss  sg13_lv_nmos w=3u   l=0.13u
XMa2p  pick23     code0   preset2 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa3n  pick23     code0   preset3 vss  sg13_lv_nmos w=3u   l=0.13u
XMa3p  pick23     code0b  preset3 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa4n  pick45     code0b  preset4 vss  sg13_lv_nmos w=3u   l=0.13u
XMa4p  pick45     code0   preset4 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa5n  pick45     code0   preset5 vss  sg13_lv_nmos w=3u   l=0.13u
XMa5p  pick45     code0b  preset5 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa6n  pick67     code0b  preset6 vss  sg13_lv_nmos w=3u   l=0.13u
XMa6p  pick67     code0   preset6 vdd  sg13_lv_pmos w=3u   l=0.13u
XMa7n  pick67     code0   preset7 vss  sg13_lv_nmos w=3u   l=0.13u
XMa7p  pick67     code0b  preset7 vdd  sg13_lv_pmos w=3u   l=0.13u
XMb0n  pick03     code1b  pick01  vss  sg13_lv_nmos w=3u   l=0.13u
XMb0p  pick03     code1   pick01  vdd  sg13_lv_pmos w=3u   l=0.13u
XMb1n  pick03     code1   pick23  vss  sg13_lv_nmos w=3u   l=0.13u
XMb1p  pick03     code1b  pick23  vdd  sg13_lv_pmos w=3u   l=0.13u
XMb2n  pick47     code1b  pick45  vss  sg13_lv_nmos w=3u   l=0.13u
XMb2p  pick47     code1   pick45  vdd  sg13_lv_pmos w=3u   l=0.13u
XMb3n  pick47     code1   pick67  vss  sg13_lv_nmos w=3u   l=0.13u
XMb3p  pick47     code1b  pick67  vdd  sg13_lv_pmos w=3u   l=0.13u
XMd0n  vpreset    code2b  pick03  vss  sg13_lv_nmos w=3u   l=0.13u
XMd0p  vpreset    code2   pick03  vdd  sg13_lv_pmos w=3u   l=0.13u
XMd1n  vpreset    code2   pick47  vss  sg13_lv_nmos w=3u   l=0.13u
XMd1p  vpreset    code2b  pick47  vdd  sg13_lv_pmos w=3u   l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The output and ladder wires are counted at their receivers. Figures as in
* delay_stage, metal2 0.25 fF/um.
Cw_gp  gate_p     vss  2f                          $ metal2 8 um along three mirror gates
Cw_gn  gate_n     vss  1.3f                        $ metal2 5 um
Cw_st  start      vss  0.5f                        $ metal1 inside the start-up
Cw_c0  code0      vss  12f                         $ metal3 50 um from the logic, four gate pairs
Cw_c1  code1      vss  12f
Cw_c2  code2      vss  12f
Cw_mux pick03     vss  1.5f                        $ metal2 6 um between mux columns
Cw_mx2 pick47     vss  1.5f

.ends bias_mirror
