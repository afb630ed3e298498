* ==============================================================================
* bias_mirror.sp : rppd beta-multiplier reference and threshold ladder
* ==============================================================================
.subckt bias_mirror enable ibias_amp vpreset vlow vhigh vdd vss

* ------------------------------------------------------------------------------
* Ladder taps
* ------------------------------------------------------------------------------
* Tap voltages at vdd = 1.2 V. Moving a tap only changes the two segment
* lengths next to it, and the total ladder length stays fixed.
.param tap_high      = 0.87
.param tap_preset    = 0.35
.param tap_low       = 0.33
.param ladder_length = 300u    $ 153 kohm, 7.9 uA at 1.2 V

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
XRtop  ladder_top vhigh   vss          rppd w=0.5u l={ladder_length*(1.2-tap_high)/1.2-1u}   b=0  $ 1 um short for XMlad
XRhigh vhigh      vpreset vss          rppd w=0.5u l={ladder_length*(tap_high-tap_preset)/1.2} b=0
XRmid  vpreset    vlow    vss          rppd w=0.5u l={ladder_length*(tap_preset-tap_low)/1.2}  b=0
XRlow  vlow       vss     vss          rppd w=0.5u l={ladder_length*tap_low/1.2}             b=0

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The output and ladder wires are counted at their receivers. Figures as in
* delay_stage, metal2 0.25 fF/um.
Cw_gp  gate_p     vss  2f                          $ metal2 8 um along three mirror gates
Cw_gn  gate_n     vss  1.3f                        $ metal2 5 um
Cw_st  start      vss  0.5f                        $ metal1 inside the start-up

.ends bias_mirror
