* ==============================================================================
* delay_stage.sp : starved inverter pair with band and trim varactors
* ==============================================================================
.subckt delay_stage in out vbn vbp band6 band5 band4 band3 band2 band1 band0
+ trim3 trim2 trim1 trim0 vdd vss

* ------------------------------------------------------------------------------
* Starved inverters
* ------------------------------------------------------------------------------
XMp1s  src1p vbp   vdd   vdd  sg13_lv_pmos w=10u   l=0.26u ng=2  $ 5x the line_bias diode, 2x min L for flicker noise, 5u fingers
XMp1   mid   in    src1p vdd  sg13_lv_pmos w=4u    l=0.13u  $ switch only, the starver sets the current
XMn1   mid   in    src1n vss  sg13_lv_nmos w=2u    l=0.13u  $ switch only
XMn1s  src1n vbn   vss   vss  sg13_lv_nmos w=5u    l=0.26u  $ 5x the line_bias diode
XMp2s  src2p vbp   vdd   vdd  sg13_lv_pmos w=10u   l=0.26u ng=2  $ as first inverter
XMp2   out   mid   src2p vdd  sg13_lv_pmos w=4u    l=0.13u
XMn2   out   mid   src2n vss  sg13_lv_nmos w=2u    l=0.13u
XMn2s  src2n vbn   vss   vss  sg13_lv_nmos w=5u    l=0.26u
Cw_mid mid   vss   1f                                       $ wire load estimate
Cw_out out   vss   3f                                       $ wire load estimate, stage to stage

* ------------------------------------------------------------------------------
* Band bank, thermometer, both nodes
* ------------------------------------------------------------------------------
XBm6   mid   band6 vdd   vss  dcv_nand2 units=3             $ three units a group per node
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
* Trim bank, binary, output node
* ------------------------------------------------------------------------------
XT3    out   trim3 vdd   vss  dcv_nand2 units=8
XT2    out   trim2 vdd   vss  dcv_nand2 units=4
XT1    out   trim1 vdd   vss  dcv_nand2 units=2
XT0    out   trim0 vdd   vss  dcv_nand2 units=1

.ends delay_stage
