* ==============================================================================
* delay_stage.sp : starved inverter pair with band and trim varactors
* ==============================================================================
* The stage is drawn (layout/delay_stage.py) and its extracted netlist stands in
* for this one in every bench, so its wiring is extracted, not estimated. The
* tap run from out to the receivers lies outside the stage and is estimated
* where the taps are wired, in delay_line.sp and ref_buffer.sp. The other
* blocks' estimates use the kit's extraction table: metal2 0.2 um wide with
* neighbours 0.5 um away on both sides 0.25 fF/um (73 aF/um to substrate,
* 88 aF/um a side), metal3 0.23 fF/um (65 + 2 x 83 aF/um).
* The estimates this stage carried (mid 9.6 fF, out 7.9 fF inside the stage,
* sources 0.5 fF, straps 2.8 to 6 fF) made it slower than drawn. Extracted
* stage delay over the estimated one, stage bench at the fastest and slowest
* setting: typ 0.976 and 0.960, slow 0.981 and 0.975, fast 0.962 and 0.946
* (sign-off run of signoff/delay_stage.toml against the same bench on this
* netlist with the estimates, build/layout_work/schematic). The drawn mid
* carries 19.2 fF of wiring, out 9.3 fF.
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
