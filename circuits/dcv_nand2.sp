* ==============================================================================
* dcv_nand2.sp : NAND2 digitally controlled varactor
* ==============================================================================
* The node drives the input next to the output, where the channel charge
* swings most with ctrl. ctrl high makes the gate switch and adds capacitance.
.subckt dcv_nand2 node ctrl vdd vss units=1

XMpa   drv   node  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.26u ng={units}  $ unit of min width, 2x min L for a larger channel share
XMpb   drv   ctrl  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.26u ng={units}  $ matches XMpa
XMna   drv   node  stack vss  sg13_lv_nmos w={units*0.15u} l=0.26u ng={units}  $ same area as XMpa
XMnb   stack ctrl  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.26u ng={units}  $ matches XMna
Cw_drv drv   vss   {units*0.1f}                                               $ wire load estimate

.ends dcv_nand2
