* ==============================================================================
* delay_stage.sp : starved inverter pair with band and trim varactors
* ==============================================================================
* Wire loads come from a floorplan sketch of the stage, 24 um long. Each node
* has its inverter column at one end and its varactor units in two rows on
* either side of a metal2 spine, 1.0 um a unit (two poly pitches). Figures
* from the kit's extraction table: metal2 0.2 um wide with neighbours 0.5 um
* away on both sides 0.25 fF/um (73 aF/um to substrate, 88 aF/um a side),
* metal3 0.23 fF/um (65 + 2 x 83 aF/um), gate poly stub and metal1 landing
* 0.1 fF a unit.
.subckt delay_stage in out vbn vbp band6 band5 band4 band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 vdd vss

* ------------------------------------------------------------------------------
* Starved inverters
* ------------------------------------------------------------------------------
* Starvers are wide copies of the line_bias diodes at minimum L. At 0.18 um
* and two thirds of this width, 16 % more bias current shortened the slow
* corner's shortest line delay by only 3 %, and it stayed above 1.4 ns.
XMp1s  src1p vbp   vdd   vdd  sg13_lv_pmos w=30u   l=0.13u ng=6  $ 6.25x the PMOS diode, 5 um fingers
XMp1   mid   in    src1p vdd  sg13_lv_pmos w=12u   l=0.13u ng=3  $ switch, wide enough that the starver sets the current
XMn1   mid   in    src1n vss  sg13_lv_nmos w=6u    l=0.13u ng=2  $ switch
XMn1s  src1n vbn   vss   vss  sg13_lv_nmos w=15u   l=0.13u ng=3  $ 5x the NMOS diode
XMp2s  src2p vbp   vdd   vdd  sg13_lv_pmos w=30u   l=0.13u ng=6  $ as first inverter
XMp2   out   mid   src2p vdd  sg13_lv_pmos w=12u   l=0.13u ng=3
XMn2   out   mid   src2n vss  sg13_lv_nmos w=6u    l=0.13u ng=2
XMn2s  src2n vbn   vss   vss  sg13_lv_nmos w=15u   l=0.13u ng=3

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_mid   mid   vss  9.6f   $ spine 22 um x 0.25 = 5.5, 36 units x 0.1 = 3.6, switch gate stubs 0.5
* out also carries the tap run to the receivers, a 15 um drop and 20 um of bus
* in metal3, 35 um x 0.23 = 8.0 fF.
Cw_out   out   vss  15.9f  $ spine 15 um and run to next stage 6 um, 21 um x 0.25 = 5.3, 21 units x 0.1 = 2.1, stubs 0.5, tap run 8.0
Cw_s1p   src1p vss  0.5f   $ metal1 3 um x 0.085 + 0.25 of vias
Cw_s1n   src1n vss  0.5f
Cw_s2p   src2p vss  0.5f
Cw_s2n   src2n vss  0.5f
Cw_vbn   vbn   vss  5.8f   $ strap share, metal3 24 um x 0.23 = 5.5, drops 0.3
Cw_vbp   vbp   vss  5.8f
Cw_b6    band6 vss  6f     $ strap share, metal3 24 um x 0.23 = 5.5, two drops 0.5
Cw_b5    band5 vss  6f
Cw_b4    band4 vss  6f
Cw_b3    band3 vss  6f
Cw_b2    band2 vss  6f
Cw_b1    band1 vss  6f
Cw_b0    band0 vss  6f
Cw_t3    trim3 vss  2.8f   $ metal3 10 um from the stage pin x 0.23 = 2.3, drops 0.5
Cw_t2    trim2 vss  2.8f
Cw_t1    trim1 vss  2.8f
Cw_t0    trim0 vss  2.8f

* ------------------------------------------------------------------------------
* Band bank, thermometer, both nodes
* ------------------------------------------------------------------------------
XBm6   mid   band6 vdd   vss  dcv_nand2 units=3             $ three units a group on each node
XBm5   mid   band5 vdd   vss  dcv_nand2 units=3
XBm4   mid   band4 vdd   vss  dcv_nand2 units=3
XBm3   mid   band3 vdd   vss  dcv_nand2 units=3
XBm2   mid   band2 vdd   vss  dcv_nand2 units=3
XBm1   mid   band1 vdd   vss  dcv_nand2 units=3
XBm0   mid   band0 vdd   vss  dcv_nand2 units=3
XBo6   out   band6 vdd   vss  dcv_nand2 units=3
XBo5   out   band5 vdd   vss  dcv_nand2 units=3
XBo4   out   band4 vdd   vss  dcv_nand2 units=3
XBo3   out   band3 vdd   vss  dcv_nand2 units=3
XBo2   out   band2 vdd   vss  dcv_nand2 units=3
XBo1   out   band1 vdd   vss  dcv_nand2 units=3
XBo0   out   band0 vdd   vss  dcv_nand2 units=3

* ------------------------------------------------------------------------------
* Trim bank, binary, on mid
* ------------------------------------------------------------------------------
* The trim bank sits on mid, where it balances the tap wire and tap loads that
* only out carries, so rising and falling edges see alike loads.
XT3    mid   trim3 vdd   vss  dcv_nand2 units=8
XT2    mid   trim2 vdd   vss  dcv_nand2 units=4
XT1    mid   trim1 vdd   vss  dcv_nand2 units=2
XT0    mid   trim0 vdd   vss  dcv_nand2 units=1

.ends delay_stage
