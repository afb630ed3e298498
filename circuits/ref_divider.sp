* ==============================================================================
* ref_divider.sp : ripple divide-by-64 of tap0 with asynchronous clear
* ==============================================================================
.subckt ref_divider clk rst ref_div vdd vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------
* rst holds the first clock high, so every stage is parked with its clock
* high and the clear never fights a precharge.
XMg1   mid_g    clk      vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ one gate load on tap0
XMg2   clk_nb   rst      mid_g    vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMg3   clk_nb   clk      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMg4   clk_nb   rst      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMg5   clk1     clk_nb   vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u  $ sharp edge into stage 1
XMg6   clk1     clk_nb   vss      vss  sg13_lv_nmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Toggle stages
* ------------------------------------------------------------------------------
* Each stage is a TSPC flop with qb fed back as data, clocked by qb of the
* stage before. A droop on qb would clock the next stage, but in toggle
* mode y discharges only while qb is low, so qb never droops.
* rst discharges y in every stage, which sets every qb high and ref_div low.
* Every stage is dynamic. With tap0 stopped, the worst floating node drifts
* by up to 0.1 V per microsecond at 125 C.

* stage 1, tap0 rate
XM1a   s1_1     qb1      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ sized for 600 MHz at slow
XM1b   x1       clk1     s1_1     vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM1c   x1       qb1      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM1d   y1       clk1     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM1e   y1       x1       s2_1     vss  sg13_lv_nmos w=0.8u  l=0.13u  $ fast discharge of y
XM1f   s2_1     clk1     vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XM1g   qb1      y1       vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XM1h   qb1      clk1     s3_1     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM1i   s3_1     y1       vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM1r   y1       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u  $ y only, the clock is parked high

* stage 2
XM2a   s1_2     qb2      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ 300 MHz and below, near minimum
XM2b   x2       qb1      s1_2     vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2c   x2       qb2      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM2d   y2       qb1      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2e   y2       x2       s2_2     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM2f   s2_2     qb1      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM2g   qb2      y2       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM2h   qb2      qb1      s3_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM2i   s3_2     y2       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM2r   y2       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* stage 3
XM3a   s1_3     qb3      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM3b   x3       qb2      s1_3     vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM3c   x3       qb3      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM3d   y3       qb2      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM3e   y3       x3       s2_3     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM3f   s2_3     qb2      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM3g   qb3      y3       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM3h   qb3      qb2      s3_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM3i   s3_3     y3       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM3r   y3       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* stage 4
XM4a   s1_4     qb4      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM4b   x4       qb3      s1_4     vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM4c   x4       qb4      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM4d   y4       qb3      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM4e   y4       x4       s2_4     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM4f   s2_4     qb3      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM4g   qb4      y4       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM4h   qb4      qb3      s3_4     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM4i   s3_4     y4       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM4r   y4       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* stage 5
XM5a   s1_5     qb5      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM5b   x5       qb4      s1_5     vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM5c   x5       qb5      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM5d   y5       qb4      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM5e   y5       x5       s2_5     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM5f   s2_5     qb4      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM5g   qb5      y5       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM5h   qb5      qb4      s3_5     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM5i   s3_5     y5       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM5r   y5       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* stage 6
XM6a   s1_6     qb6      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM6b   x6       qb5      s1_6     vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM6c   x6       qb6      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM6d   y6       qb5      vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM6e   y6       x6       s2_6     vss  sg13_lv_nmos w=0.4u  l=0.13u
XM6f   s2_6     qb5      vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XM6g   qb6      y6       vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XM6h   qb6      qb5      s3_6     vss  sg13_lv_nmos w=0.3u  l=0.13u
XM6i   s3_6     y6       vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XM6r   y6       rst      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Output driver
* ------------------------------------------------------------------------------
XMo1   ref_div  qb6      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ drives a synchroniser input
XMo2   ref_div  qb6      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_out ref_div  vss  23f                          $ metal3 100 um to the synchroniser x 0.23, as in delay_stage
Cw_c1  clk1     vss  1.3f                         $ metal2 5 um into stage 1
Cw_rst rst      vss  23f                          $ metal3 100 um from the logic

.ends ref_divider
