* ==============================================================================
* line_bias.sp : starving biases for the delay line from vctrl
* ==============================================================================
* A fixed current in parallel with the vctrl device keeps the line lightly
* starved, so the delay moves about 2:1 over the control range and the gain
* stays moderate near the slow end.
.subckt line_bias vctrl vbn vbp enable vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMei   enb   enable vdd  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMen   enb   enable vss  vss  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Voltage to current
* ------------------------------------------------------------------------------
XMv    vbp   vctrl  vsrc  vss sg13_lv_nmos w=2.5u  l=0.5u   $ control device, long L for smoother gain
XMf    vbp   vdd    vsrc  vss sg13_lv_nmos w=0.45u l=2u     $ fixed part of the current
XMvs   vsrc  enable vss   vss sg13_lv_nmos w=4u    l=0.13u  $ cuts the branch when disabled

* ------------------------------------------------------------------------------
* Mirrors
* ------------------------------------------------------------------------------
XMps   psrc  enb    vdd   vdd sg13_lv_pmos w=8u    l=0.13u  $ cuts the diode when disabled
XMpd   vbp   vbp    psrc  vdd sg13_lv_pmos w=2u    l=0.26u  $ stage starvers are 5x
XMpm   vbn   vbp    vdd   vdd sg13_lv_pmos w=2u    l=0.26u  $ copies the current to the NMOS side
XMnd   vbn   vbn    nsrc  vss sg13_lv_nmos w=1u    l=0.26u  $ stage starvers are 5x
XMns   nsrc  enable vss   vss sg13_lv_nmos w=4u    l=0.13u  $ cuts the diode when disabled

* ------------------------------------------------------------------------------
* Full drive when disabled
* ------------------------------------------------------------------------------
XMpu   vbn   enable vdd   vdd sg13_lv_pmos w=1u    l=0.13u  $ vbn to vdd
XMpdn  vbp   enb    vss   vss sg13_lv_nmos w=1u    l=0.13u  $ vbp to vss
Cw_vbn vbn   vss    20f                                     $ wire load estimate, line length
Cw_vbp vbp   vss    20f                                     $ wire load estimate, line length

.ends line_bias
