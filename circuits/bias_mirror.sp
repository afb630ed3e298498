* ==============================================================================
* bias_mirror.sp : rppd beta-multiplier reference and threshold ladder
* ==============================================================================
.subckt bias_mirror enable ibias_cp ibias_amp vpreset vlow vhigh vdd vss

* ------------------------------------------------------------------------------
* Ladder taps
* ------------------------------------------------------------------------------
* Tap voltages at vdd = 1.2 V. Moving a tap only changes the two segment
* lengths next to it, and the total ladder length stays fixed.
.param tap_high      = 0.85
.param tap_preset    = 0.45
.param tap_low       = 0.35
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
* bcs with -40 C, so the two partly cancel there and nowhere else.
XMn1   gate_n   gate_n   vss      vss  sg13_lv_nmos w=1u   l=0.5u        $ moderate inversion at 5 uA
XMn2   gate_p   gate_n   source_r vss  sg13_lv_nmos w=1u   l=0.5u  m=4   $ K = 4
XRref  source_r vss      vss           rppd         w=1u   l=61u   b=0   $ 15.7 kohm sets 5 uA
XMp1   gate_p   gate_p   vdd      vdd  sg13_lv_pmos w=2u   l=2u          $ long L unit for mirror match
XMp2   gate_n   gate_p   vdd      vdd  sg13_lv_pmos w=2u   l=2u          $ unit

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* start rises only while gate_n is below threshold and the block is enabled,
* then XMinj pulls current from gate_p into gate_n.
XMsp   start    enableb  vdd      vdd  sg13_lv_pmos w=0.15u l=3u         $ weak pull-up
XMsn   start    gate_n   vss      vss  sg13_lv_nmos w=2u   l=1u          $ overpowers pull-up once running
XMsd   start    enableb  vss      vss  sg13_lv_nmos w=0.3u l=0.13u
XMinj  gate_p   start    gate_n   vss  sg13_lv_nmos w=1u   l=0.26u

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
XMoffp gate_p   enable   vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u
XMoffn gate_n   enableb  vss      vss  sg13_lv_nmos w=0.5u l=0.13u

* ------------------------------------------------------------------------------
* Output mirrors
* ------------------------------------------------------------------------------
XMcp   ibias_cp  gate_p  vdd      vdd  sg13_lv_pmos w=2u   l=2u    m=4   $ 4 units, 20 uA
XMamp  ibias_amp gate_p  vdd      vdd  sg13_lv_pmos w=2u   l=2u    m=2   $ 2 units, 10 uA

* ------------------------------------------------------------------------------
* Threshold ladder
* ------------------------------------------------------------------------------
XMlad  ladder_top enableb vdd     vdd  sg13_lv_pmos w=4u   l=0.13u       $ 0.3 % of ladder resistance
XRtop  ladder_top vhigh   vss          rppd w=0.5u l={ladder_length*(1.2-tap_high)/1.2-1u}   b=0  $ 1 um short for XMlad
XRhigh vhigh      vpreset vss          rppd w=0.5u l={ladder_length*(tap_high-tap_preset)/1.2} b=0
XRmid  vpreset    vlow    vss          rppd w=0.5u l={ladder_length*(tap_preset-tap_low)/1.2}  b=0
XRlow  vlow       vss     vss          rppd w=0.5u l={ladder_length*tap_low/1.2}             b=0

.ends bias_mirror
