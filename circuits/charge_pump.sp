* ==============================================================================
* charge_pump.sp : current-steering charge pump with held dummy
* ==============================================================================
* Matched devices share one finger width. Single fingers much wider than about
* 10 um give non-physical currents in the PSP cards. Wire loads come from a
* floorplan sketch of the cell, 30 um by 25 um, with the mirrors in one column,
* the switches and hold gate beside the loop capacitor and the dummy buffer
* below, 40 um of bias wire from bias_mirror and 60 um of vbp from line_bias.
* Figures as in delay_stage.
.subckt charge_pump up upb dn dnb vbp ibias_amp vctrl hold vdd vss

* ------------------------------------------------------------------------------
* Reference from the line's starving current
* ------------------------------------------------------------------------------
* XMcopy takes a fixed share of line_bias's PMOS diode current, so the pump
* current follows every stage's starving current. The line gain goes as the
* stage delay over the stage current, so K*I/C at lock changes little with
* band, process and temperature. The copy takes the whole starving current,
* fixed and vctrl shares together, because the stage delay follows the whole
* current. A copy of the rppd share alone would fall to zero near threshold.
XMcon  copy     bias_offb vdd     vdd  sg13_lv_pmos w=8u   l=0.13u          $ 20 mV at 85 uA, 2 % off the copy's Vgs
XMcopy ibias    vbp      copy     vdd  sg13_lv_pmos w=1u   l=0.13u          $ 0.21 of the 4.8 um diode, L as the diode

* line_bias pulls vbp to vss while it is disabled, which would run the copy at
* several hundred uA. ibias_amp carries current only while bias_mirror is
* enabled, so XMcon follows it and cuts the copy when it stops.
XMbs   bias_offb ibias_amp vss    vss  sg13_lv_nmos w=2u   l=1u             $ half of XMna, 3 to 6 uA while the bias runs
XMbp   bias_offb vss     vdd      vdd  sg13_lv_pmos w=0.15u l=4u            $ weak pull-up, about 0.3 uA

* About 10 uA from ibias_amp is added to the copy. Near vctrl = 0.3 V the copy
* alone gives 10 uA, where the switches' charge per cycle cost 20 to 35 ps
* under mismatch. The added share raises K*I/C there by up to 1.5 times.
XMfs   fixed    ibias_amp vss     vss  sg13_lv_nmos w=4u   l=1u             $ 1:1 with XMna, 10 uA
XMfd   fixed    fixed    vdd      vdd  sg13_lv_pmos w=4u   l=1u             $ PMOS diode
XMfc   ibias    fixed    vdd      vdd  sg13_lv_pmos w=4u   l=1u             $ adds the fixed share to the reference

* ------------------------------------------------------------------------------
* NMOS reference, sink and PMOS feed
* ------------------------------------------------------------------------------
* The drop across XRn biases every NMOS cascode gate. The pump current spans
* about 3.5 : 1 with vctrl, so the bottom devices keep their Vds from the
* ratio of their W/L to the cascodes' (1 : 10) as well as from the drop. Long
* cascodes keep the feed, whose drain sits near 0.75 V, within 1.5 % of the
* reference at the bottom of the range.
XRn    ibias    nbot     vss           rppd         w=1u   l=8u    b=0      $ 2.1 kohm, 0.15 V at 70 uA
XMnbc  nbot     ibias    nrx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ input diode with XMnb
XMnb   nrx      nbot     vss      vss  sg13_lv_nmos w=8u   l=2u    ng=2     $ 16 um2, low Vgs for the sink at 0.3 V
XMnsc  sn       ibias    nsx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ low Vdsat, vctrl down to 0.3 V
XMns   nsx      nbot     vss      vss  sg13_lv_nmos w=8u   l=2u    ng=2     $ 1:1 with XMnb
XMnfc  pbot     ibias    nfx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ copy of XMnsc
XMnf   nfx      nbot     vss      vss  sg13_lv_nmos w=8u   l=2u    ng=2     $ feeds the PMOS reference

* ------------------------------------------------------------------------------
* PMOS reference and source
* ------------------------------------------------------------------------------
* At vctrl = vdd - 0.3 V and 85 uA the switch, cascode and source share 0.3 V,
* so both devices are wide. The bottom devices are 1 : 10 in W/L to the
* cascodes, which keeps them out of triode at 11 uA. ptop is kept light
* because the up current must follow vctrl as fast as the down current does.
* With 240 um2 of gate on ptop the up current trailed the down current by
* 13 % for 10 ns after a 0.1 V step of vctrl.
XRp    ptop     pbot     vss           rppd         w=1u   l=2u    b=0      $ 0.5 kohm cascode bias
XMpbc  ptop     pbot     prx      vdd  sg13_lv_pmos w=80u  l=0.25u ng=16    $ 0.1 V Vdsat at 85 uA
XMpb   prx      ptop     vdd      vdd  sg13_lv_pmos w=30u  l=1u    ng=6     $ 30 um2, light ptop for a fast up current
XMpsc  sp       pbot     psx      vdd  sg13_lv_pmos w=80u  l=0.25u ng=16    $ copy of XMpbc
XMps   psx      ptop     vdd      vdd  sg13_lv_pmos w=30u  l=1u    ng=6     $ 1:1 with XMpb

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Both sources run all the time. Each pair is symmetric, so the charge one half
* takes from sp or sn the other gives back. What a switch takes from out when
* it opens is returned by a half-width device on out driven the other way.
* A switch conducts only while its gate is beyond the source node by one
* threshold, and sp and sn follow vctrl, so the net charge per cycle at zero
* offset moves with vctrl. The PMOS width is the least that keeps up and down
* within 7 % at vdd - 0.3 V, because wider switches add charge at 0.3 V.
XMpu   out      upb      sp       vdd  sg13_lv_pmos w=4u   l=0.13u          $ 80 mV at the top of the range, 90 uA
XMpd   dummy    up       sp       vdd  sg13_lv_pmos w=4u   l=0.13u          $ matches XMpu
XMpx   out      up       out      vdd  sg13_lv_pmos w=2u   l=0.13u          $ half of XMpu
XMnu   out      dn       sn       vss  sg13_lv_nmos w=1.5u l=0.13u          $ keeps the slow sink cascode saturated at the top
XMnd   dummy    dnb      sn       vss  sg13_lv_nmos w=1.5u l=0.13u          $ matches XMnu
XMnx   out      dnb      out      vss  sg13_lv_nmos w=0.75u l=0.13u         $ half of XMnu

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* hold opens the gate to vctrl and ties out to the dummy, so both sources end
* in the dummy whatever up and dn do, and out stays at vctrl for the release.
XMhp   holdb    hold     vdd      vdd  sg13_lv_pmos w=0.5u l=0.13u          $ static control, minimum inverter
XMhn   holdb    hold     vss      vss  sg13_lv_nmos w=0.3u l=0.13u          $ static control, minimum inverter
XMon   vctrl    holdb    out      vss  sg13_lv_nmos w=4u   l=0.13u          $ 4:6 balances the release step
XMop   vctrl    hold     out      vdd  sg13_lv_pmos w=6u   l=0.13u          $ its junction sets the hold leakage
XMkn   dummy    hold     out      vss  sg13_lv_nmos w=1u   l=0.13u          $ carries current only while held
XMkp   dummy    holdb    out      vdd  sg13_lv_pmos w=2u   l=0.13u          $ carries current only while held

* ------------------------------------------------------------------------------
* Dummy buffer
* ------------------------------------------------------------------------------
* Two stages, so both input drains sit one PMOS Vsg below vdd at any vctrl. A
* five-transistor follower left the dummy 10 to 20 mV off at the ends of the
* range, which the switches turn into charge on vctrl. XMo carries 4x the
* current of XMp3 at 4x its width to keep the two drains equal.
XMna   ibias_amp ibias_amp vss    vss  sg13_lv_nmos w=4u   l=1u             $ 10 uA input diode, light for start-up
XMnt   tail     ibias_amp vss     vss  sg13_lv_nmos w=2u   l=1u             $ 5 uA tail
XMn1   stage1   vctrl    tail     vss  sg13_lv_nmos w=10u  l=1u    ng=2     $ small gate, vctrl sees 45 fF
XMn2   mirror   dummy    tail     vss  sg13_lv_nmos w=10u  l=1u    ng=2     $ matches XMn1
XMp3   mirror   mirror   vdd      vdd  sg13_lv_pmos w=5u   l=0.5u           $ drains near 0.8 V for the top of the range
XMp4   stage1   mirror   vdd      vdd  sg13_lv_pmos w=5u   l=0.5u           $ matches XMp3
XMo    dummy    stage1   vdd      vdd  sg13_lv_pmos w=20u  l=0.5u  ng=4     $ 4x XMp3 at 4x current
XMsk   dummy    ibias_amp vss     vss  sg13_lv_nmos w=4u   l=1u             $ 10 uA output sink

* Miller capacitor with a nulling resistor, 70 degrees of phase margin
XRz    stage1   zero     vss           rppd         w=0.5u l=20u   b=0      $ 10 kohm moves the zero left
XCc    zero     dummy    cap_cmim                   w=11.5u l=11.5u         $ 0.2 pF sets the 30 to 70 MHz crossover
XCx    dummy    vss      cap_cmim                   w=8u   l=8u             $ holds the dummy over one-sided pulses

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_vbp vbp       vss  13.8f   $ metal3 60 um from line_bias x 0.23
Cw_ib  ibias     vss  3.8f    $ metal2 15 um along the cascode gates x 0.25
Cw_bo  bias_offb vss  0.5f    $ metal1 inside the cell
Cw_fx  fixed     vss  1.3f    $ metal2 5 um
Cw_ia  ibias_amp vss  11.7f   $ metal3 40 um from bias_mirror x 0.23 = 9.2, metal2 10 um x 0.25 = 2.5
Cw_nb  nbot      vss  3.8f    $ metal2 15 um along the three bottom gates
Cw_pt  ptop      vss  2.5f    $ metal2 10 um
Cw_pb  pbot      vss  2.5f    $ metal2 10 um
Cw_sp  sp        vss  1.3f    $ metal2 5 um, cascode to both switches
Cw_sn  sn        vss  1.3f
Cw_out out       vss  1.5f    $ metal2 6 um, switches to the hold gate
Cw_dm  dummy     vss  5f      $ metal2 20 um, switches to the buffer, Cx and Cc
Cw_s1  stage1    vss  1.3f    $ metal2 5 um
Cw_mr  mirror    vss  1.3f
Cw_tl  tail      vss  1.3f

.ends charge_pump
