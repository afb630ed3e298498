* ==============================================================================
* vctrl_monitor.sp : clocked window comparators on vctrl
* ==============================================================================
.subckt vctrl_monitor vctrl vlow vhigh hk_clk low high vdd vss

* ------------------------------------------------------------------------------
* Low comparator, PMOS StrongARM, evaluates while hk_clk is low
* ------------------------------------------------------------------------------
* PMOS inputs stay in strong inversion near vlow, where NMOS inputs would be
* close to threshold and slow to resolve at the fast corner.
XMlt   ltail  hk_clk vdd    vdd  sg13_lv_pmos w=2u    l=0.13u
XMli1  ly1    vlow   ltail  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ 12 mV pair sigma
XMli2  ly2    vctrl  ltail  vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ 12 mV pair sigma
XMlp1  lrst   lset   ly1    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMlp2  lset   lrst   ly2    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMln1  lrst   lset   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMln2  lset   lrst   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMlr1  lrst   hk_clk vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMlr2  lset   hk_clk vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Low hold latch, NOR set-reset
* ------------------------------------------------------------------------------
XMla1  lap    lrst   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMla2  low    lowb   lap    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMla3  low    lrst   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMla4  low    lowb   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMlb1  lbp    lset   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMlb2  lowb   low    lbp    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMlb3  lowb   lset   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMlb4  lowb   low    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* High comparator, NMOS StrongARM, evaluates while hk_clk is high
* ------------------------------------------------------------------------------
XMht   htail  hk_clk vss    vss  sg13_lv_nmos w=1u    l=0.13u
XMhi1  hx1    vhigh  htail  vss  sg13_lv_nmos w=0.4u  l=0.26u  $ 17 mV pair sigma
XMhi2  hx2    vctrl  htail  vss  sg13_lv_nmos w=0.4u  l=0.26u  $ 17 mV pair sigma
XMhn1  hrstb  hsetb  hx1    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhn2  hsetb  hrstb  hx2    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMhp1  hrstb  hsetb  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhp2  hsetb  hrstb  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhr1  hrstb  hk_clk vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMhr2  hsetb  hk_clk vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* High hold latch, NAND set-reset
* ------------------------------------------------------------------------------
* The comparator outputs drive the NMOS next to vss. On top of the stack their
* gate load followed the latch state and gave 45 mV of hysteresis.
XMha1  high   hsetb  vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMha2  high   highb  vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMha3  high   highb  han    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMha4  han    hsetb  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMhb1  highb  hrstb  vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMhb2  highb  high   vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMhb3  highb  high   hbn    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMhb4  hbn    hrstb  vss    vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Kickback cancellation
* ------------------------------------------------------------------------------
* Both comparators pull vctrl down on the rising hk_clk edge and push it up on
* the falling edge. Each dummy has its gate on vctrl and its source and drain
* on a slowed copy of hk_clk, so it moves vctrl the other way by the same
* charge. The NMOS dummy tracks the high comparator and the PMOS dummy the low
* one. XRkick delays the dummy charge to the time of the comparator decision,
* which keeps the peak disturbance under 1 mV as well as the settled step.
XRkick hk_clk kick   vss    rppd         w=0.5u  l=55u  b=0   $ 28 kohm, sized on the kickback bench
XMkn   kick   vctrl  kick   vss  sg13_lv_nmos w=0.3u  l=0.26u  $ sized on the kickback bench
XMkp   kick   vctrl  kick   vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ sized on the kickback bench

* ------------------------------------------------------------------------------
* Threshold reservoirs
* ------------------------------------------------------------------------------
* The ladder taps have about 35 kohm behind them. Without these capacitors the
* comparator kick on a tap is still tens of mV when the latch decides.
XCvl   vlow   vss    cap_cmim w=8u l=8u                         $ 0.1 pF
XCvh   vhigh  vss    cap_cmim w=8u l=8u                         $ 0.1 pF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* The monitor sits beside the loop capacitor, 30 um from the ladder and 100 um
* from the logic. Figures as in delay_stage, metal3 0.23 fF/um.
Cw_vl  vlow   vss    6.9f                                       $ metal3 30 um from the ladder
Cw_vh  vhigh  vss    6.9f
Cw_hk  hk_clk vss    23f                                        $ metal3 100 um from the logic
Cw_lo  low    vss    23f                                        $ metal3 100 um to the synchroniser
Cw_hi  high   vss    23f
Cw_kk  kick   vss    1.3f                                       $ metal2 5 um to both dummies

.ends vctrl_monitor
