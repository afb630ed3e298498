* ==============================================================================
* ref_buffer.sp : reference input inverter and replica stage
* ==============================================================================
* tap0 rises on the falling edge of ref_in. The replica runs on the line's own
* biases and band code, so tap0 and tap8 have the same edge rate.
.subckt ref_buffer ref_in tap0 vbn vbp band6 band5 band4 band3 band2 band1 band0 vdd vss

XMpi   drive ref_in vdd   vdd sg13_lv_pmos w=2u    l=0.13u  $ sharp edge into the replica
XMni   drive ref_in vss   vss sg13_lv_nmos w=1u    l=0.13u
Cw_in  drive vss    1f                                      $ wire load estimate
* Replica trims sit at mid code, where the line's trims start.
XR     drive tap0   vbn   vbp band6 band5 band4 band3 band2 band1 band0
+      vdd   vss    vss   vss vdd   vss   delay_stage

.ends ref_buffer
