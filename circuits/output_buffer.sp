* ==============================================================================
* output_buffer.sp : four-inverter driver into 150 fF
* ==============================================================================
.subckt output_buffer in out vdd vss

* ------------------------------------------------------------------------------
* Tapered chain, about three per stage
* ------------------------------------------------------------------------------
XMn1   s1    in    vss   vss  sg13_lv_nmos w=0.4u  l=0.13u  $ light load on the interpolator
XMp1   s1    in    vdd   vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMn2   s2    s1    vss   vss  sg13_lv_nmos w=1.2u  l=0.13u
XMp2   s2    s1    vdd   vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMn3   s3    s2    vss   vss  sg13_lv_nmos w=3.6u  l=0.13u ng=2
XMp3   s3    s2    vdd   vdd  sg13_lv_pmos w=7.2u  l=0.13u ng=4
XMn4   out   s3    vss   vss  sg13_lv_nmos w=10u   l=0.13u ng=5  $ 150 fF in about 45 ps 20-80 %
XMp4   out   s3    vdd   vdd  sg13_lv_pmos w=20u   l=0.13u ng=10
Cw_s3  s3    vss   3.8f                                     $ metal2 15 um along 15 gate fingers x 0.25, as in delay_stage
Cw_out out   vss   5f                                       $ metal3 strap 20 um x 0.23 = 4.6, drops 0.4

.ends output_buffer
