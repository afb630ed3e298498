* ==============================================================================
* dcv_nand2.sp : NAND2 digitally controlled varactor
* ==============================================================================
* The node drives the input next to the output. With ctrl high the gate
* switches and XMna's channel fills from vss, with ctrl low its source floats
* and the channel stays nearly empty. The node's PMOS is kept short and the
* node's NMOS long, so most of the node's gate area is the part that switches.
* drv has no wire load here: in the drawn stage it is extracted, and the line
* bench adds an estimate to a unit that it places on its own.
.subckt dcv_nand2 node ctrl vdd vss units=1

XMpa   drv   node  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.13u ng={units}  $ minimum, its charge does not depend on ctrl
XMpb   drv   ctrl  vdd   vdd  sg13_lv_pmos w={units*0.15u} l=0.13u ng={units}  $ minimum, ctrl load only
XMna   drv   node  stack vss  sg13_lv_nmos w={units*0.15u} l=0.5u  ng={units}  $ long channel is the switched capacitance
XMnb   stack ctrl  vss   vss  sg13_lv_nmos w={units*0.15u} l=0.26u ng={units}  $ grounds the stack with ctrl high

.ends dcv_nand2
