* ==============================================================================
* dcv_nor2.sp : NOR2 digitally controlled varactor
* ==============================================================================
* The node drives the input next to the output. ctrl low makes the gate
* switch and fills XMpb's channel from vdd, so its sense is opposite to
* dcv_nand2. Sized as the mirror image of dcv_nand2 for the form comparison.
* drv has no wire load here: in the drawn stage it is extracted, and the line
* bench adds an estimate to a unit that it places on its own.
.subckt dcv_nor2 node ctrl vdd vss units=1

XMpa   stack ctrl  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.26u ng={units}  $ feeds the stack with ctrl low
XMpb   drv   node  stack vdd  sg13_lv_pmos w={units*0.15u} l=0.5u  ng={units}  $ long channel is the switched capacitance
XMna   drv   node  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}  $ minimum, its charge does not depend on ctrl
XMnb   drv   ctrl  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.13u ng={units}  $ minimum, ctrl load only

.ends dcv_nor2
