* ==============================================================================
* dcv_nor2.sp : NOR2 digitally controlled varactor
* ==============================================================================
* The node drives the input next to the output. ctrl low makes the gate
* switch and adds capacitance, so its sense is opposite to dcv_nand2.
.subckt dcv_nor2 node ctrl vdd vss units=1

XMpa   stack ctrl  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.26u ng={units}  $ unit of min width, 2x min L for a larger channel share
XMpb   drv   node  stack vdd  sg13_lv_pmos w={units*0.15u} l=0.26u ng={units}  $ matches XMpa
XMna   drv   node  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.26u ng={units}  $ same area as XMpb
XMnb   drv   ctrl  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.26u ng={units}  $ matches XMna
Cw_drv drv   vss   {units*0.1f}                                               $ wire load estimate

.ends dcv_nor2
