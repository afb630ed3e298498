* ==============================================================================
* ref_buffer.sp : reference input inverter and replica stage
* ==============================================================================
* tap0 rises on the falling edge of ref_in. The replica runs on the line's own
* biases and band code, so tap0 and tap8 have the same edge rate.
.subckt ref_buffer ref_in tap0 vbn vbp band6 band5 band4 band3 band2 band1 band0 vdd vss

XMpi   drive ref_in vdd   vdd sg13_lv_pmos w=9u    l=0.13u ng=2  $ strong rise lengthens tap0's high time by 5 ps
XMni   drive ref_in vss   vss sg13_lv_nmos w=3u    l=0.13u           $ sharp edge into the replica's 18 um of switch gates
Cw_in  drive vss    2f                                      $ metal2 8 um x 0.25
* Replica trims sit at mid code, where the line's trims start.
XR     drive tap0   vbn   vbp band6 band5 band4 band3 band2 band1 band0
+      vdd   vss    vss   vss vdd   vss   delay_stage
* The drawn stage holds its own wiring up to its out pin. The tap run beyond it,
* a 15 um drop and 20 um of metal3 bus to the receivers, is estimated here.
Cw_tap0 tap0 vss   8f                                      $ metal3 35 um x 0.23

* ------------------------------------------------------------------------------
* Tap 0 load trim
* ------------------------------------------------------------------------------
* With the detector's ninth-stage load on tap8, tap0 drives 31.9 um of gate in
* dll_core and tap8 32.8 um. These two gate capacitors make up the difference.
XMtp   vdd   tap0   vdd   vdd sg13_lv_pmos w=0.6u  l=0.13u           $ with XMtn, 0.9 um
XMtn   vss   tap0   vss   vss sg13_lv_nmos w=0.3u  l=0.13u

.ends ref_buffer
