* ==============================================================================
* tap_sampler.sp : eight TSPC flops sampling the taps on tap0
* ==============================================================================
.subckt tap_sampler clk tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ sample8 sample7 sample6 sample5 sample4 sample3 sample2 sample1 vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
* The first inverter has the gate area of one data input, so tap0 is loaded
* about like the taps. Its strong NMOS switches early on the slow rising
* edge, which is the one that samples.
XMc1   clkb     clk      vdd      vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMc2   clkb     clk      vss      vss  sg13_lv_nmos w=0.8u  l=0.13u  $ low threshold
XMc3   clki     clkb     vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ fast rise into 32 clock gates
XMc4   clki     clkb     vss      vss  sg13_lv_nmos w=0.6u  l=0.13u
Cw_clk clki     vss      10f                                              $ metal2 40 um along eight flops x 0.25

* ------------------------------------------------------------------------------
* Flops
* ------------------------------------------------------------------------------
* The input stage is clocked on both sides. clkb shuts its NMOS side before
* clki starts the precharged stage, so a tap rising just after tap0 cannot
* discharge x and is still read low.
* y is precharged when clki rises, so qb droops until y has fallen. The
* output stack is kept weaker than the precharged stage to hold that droop
* to about 10 mV at the sample output.
* Every flop is dynamic, so the samples are valid only while tap0 runs.

* flop 8
XM8a   s1_8     tap8     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ one gate load on the tap
XM8b   x8       clki     s1_8     vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ stack of two raises x in time
XM8c   x8       clkb     s4_8     vss  sg13_lv_nmos w=0.5u  l=0.13u  $ closes the NMOS side on clkb
XM8d   s4_8     tap8     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM8e   y8       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ half a period to precharge
XM8f   y8       x8       s2_8     vss  sg13_lv_nmos w=0.8u  l=0.13u  $ fast discharge of y
XM8g   s2_8     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM8h   qb8      y8       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM8i   qb8      clki     s3_8     vss  sg13_lv_nmos w=0.3u  l=0.13u  $ weak, limits the qb droop
XM8j   s3_8     y8       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM8k   sample8  qb8      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ drives a synchroniser input
XM8l   sample8  qb8      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 7
XM7a   s1_7     tap7     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM7b   x7       clki     s1_7     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM7c   x7       clkb     s4_7     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM7d   s4_7     tap7     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM7e   y7       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM7f   y7       x7       s2_7     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM7g   s2_7     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM7h   qb7      y7       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM7i   qb7      clki     s3_7     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM7j   s3_7     y7       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM7k   sample7  qb7      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM7l   sample7  qb7      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 6
XM6a   s1_6     tap6     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM6b   x6       clki     s1_6     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM6c   x6       clkb     s4_6     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM6d   s4_6     tap6     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM6e   y6       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM6f   y6       x6       s2_6     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM6g   s2_6     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM6h   qb6      y6       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM6i   qb6      clki     s3_6     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM6j   s3_6     y6       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM6k   sample6  qb6      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM6l   sample6  qb6      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 5
XM5a   s1_5     tap5     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM5b   x5       clki     s1_5     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM5c   x5       clkb     s4_5     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM5d   s4_5     tap5     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM5e   y5       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM5f   y5       x5       s2_5     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM5g   s2_5     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM5h   qb5      y5       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM5i   qb5      clki     s3_5     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM5j   s3_5     y5       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM5k   sample5  qb5      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM5l   sample5  qb5      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 4
XM4a   s1_4     tap4     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM4b   x4       clki     s1_4     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM4c   x4       clkb     s4_4     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM4d   s4_4     tap4     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM4e   y4       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM4f   y4       x4       s2_4     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM4g   s2_4     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM4h   qb4      y4       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM4i   qb4      clki     s3_4     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM4j   s3_4     y4       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM4k   sample4  qb4      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM4l   sample4  qb4      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 3
XM3a   s1_3     tap3     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM3b   x3       clki     s1_3     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM3c   x3       clkb     s4_3     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM3d   s4_3     tap3     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM3e   y3       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM3f   y3       x3       s2_3     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM3g   s2_3     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM3h   qb3      y3       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM3i   qb3      clki     s3_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM3j   s3_3     y3       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM3k   sample3  qb3      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM3l   sample3  qb3      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 2
XM2a   s1_2     tap2     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM2b   x2       clki     s1_2     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM2c   x2       clkb     s4_2     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM2d   s4_2     tap2     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM2e   y2       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2f   y2       x2       s2_2     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM2g   s2_2     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM2h   qb2      y2       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM2i   qb2      clki     s3_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM2j   s3_2     y2       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM2k   sample2  qb2      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM2l   sample2  qb2      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* flop 1
XM1a   s1_1     tap1     vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM1b   x1       clki     s1_1     vdd  sg13_lv_pmos w=0.8u  l=0.13u
XM1c   x1       clkb     s4_1     vss  sg13_lv_nmos w=0.5u  l=0.13u
XM1d   s4_1     tap1     vss      vss  sg13_lv_nmos w=0.5u  l=0.13u
XM1e   y1       clki     vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM1f   y1       x1       s2_1     vss  sg13_lv_nmos w=0.8u  l=0.13u
XM1g   s2_1     clki     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM1h   qb1      y1       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM1i   qb1      clki     s3_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM1j   s3_1     y1       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM1k   sample1  qb1      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM1l   sample1  qb1      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Each sample runs 100 um in metal3 to its synchroniser in the logic, 0.23 fF/um
* as in delay_stage.
Cw_s8  sample8  vss  23f
Cw_s7  sample7  vss  23f
Cw_s6  sample6  vss  23f
Cw_s5  sample5  vss  23f
Cw_s4  sample4  vss  23f
Cw_s3  sample3  vss  23f
Cw_s2  sample2  vss  23f
Cw_s1  sample1  vss  23f
Cw_cb  clkb     vss  1.3f                                             $ metal2 5 um

.ends tap_sampler
