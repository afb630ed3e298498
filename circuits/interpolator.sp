* ==============================================================================
* interpolator.sp : eight-leg phase interpolator with retiming and gate
* ==============================================================================
.subckt interpolator tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0
+ leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 enable out vdd vss

* ------------------------------------------------------------------------------
* Retiming latches
* ------------------------------------------------------------------------------
* Every code bit passes a transmission gate while the two selected taps sit at
* one level and is held on the gates behind it while they differ. The taps
* differ for at most T/8 plus an edge, and stopped taps rest at one level, so
* no held node floats for long.
* Codes load whenever the taps run, enable low included, so a code restored
* while the output gate is closed is already in place when the gate opens.
XMts0n even3_q    same       even3      vss  sg13_lv_nmos w=0.15u l=0.13u      $ minimum, gate load only
XMts0p even3_q    differ     even3      vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts1n even2_q    same       even2      vss  sg13_lv_nmos w=0.15u l=0.13u
XMts1p even2_q    differ     even2      vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts2n even1_q    same       even1      vss  sg13_lv_nmos w=0.15u l=0.13u
XMts2p even1_q    differ     even1      vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts3n even0_q    same       even0      vss  sg13_lv_nmos w=0.15u l=0.13u
XMts3p even0_q    differ     even0      vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts4n odd3_q     same       odd3       vss  sg13_lv_nmos w=0.15u l=0.13u
XMts4p odd3_q     differ     odd3       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts5n odd2_q     same       odd2       vss  sg13_lv_nmos w=0.15u l=0.13u
XMts5p odd2_q     differ     odd2       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts6n odd1_q     same       odd1       vss  sg13_lv_nmos w=0.15u l=0.13u
XMts6p odd1_q     differ     odd1       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMts7n odd0_q     same       odd0       vss  sg13_lv_nmos w=0.15u l=0.13u
XMts7p odd0_q     differ     odd0       vdd  sg13_lv_pmos w=0.15u l=0.13u

XMtl7n leg7_q     same       leg7       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl7p leg7_q     differ     leg7       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl6n leg6_q     same       leg6       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl6p leg6_q     differ     leg6       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl5n leg5_q     same       leg5       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl5p leg5_q     differ     leg5       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl4n leg4_q     same       leg4       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl4p leg4_q     differ     leg4       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl3n leg3_q     same       leg3       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl3p leg3_q     differ     leg3       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl2n leg2_q     same       leg2       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl2p leg2_q     differ     leg2       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl1n leg1_q     same       leg1       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl1p leg1_q     differ     leg1       vdd  sg13_lv_pmos w=0.15u l=0.13u
XMtl0n leg0_q     same       leg0       vss  sg13_lv_nmos w=0.15u l=0.13u
XMtl0p leg0_q     differ     leg0       vdd  sg13_lv_pmos w=0.15u l=0.13u

* Two inverters give each leg static enables of both senses. A held node on a
* leg's own gates would be kicked by the common node during the second edge.
XMie7n leg7_even  leg7_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie7p leg7_even  leg7_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio7n leg7_odd   leg7_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio7p leg7_odd   leg7_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie6n leg6_even  leg6_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie6p leg6_even  leg6_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio6n leg6_odd   leg6_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio6p leg6_odd   leg6_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie5n leg5_even  leg5_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie5p leg5_even  leg5_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio5n leg5_odd   leg5_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio5p leg5_odd   leg5_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie4n leg4_even  leg4_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie4p leg4_even  leg4_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio4n leg4_odd   leg4_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio4p leg4_odd   leg4_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie3n leg3_even  leg3_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie3p leg3_even  leg3_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio3n leg3_odd   leg3_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio3p leg3_odd   leg3_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie2n leg2_even  leg2_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie2p leg2_even  leg2_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio2n leg2_odd   leg2_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio2p leg2_odd   leg2_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie1n leg1_even  leg1_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie1p leg1_even  leg1_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio1n leg1_odd   leg1_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio1p leg1_odd   leg1_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMie0n leg0_even  leg0_q     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMie0p leg0_even  leg0_q     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMio0n leg0_odd   leg0_even  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMio0p leg0_odd   leg0_even  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Even mux, tap8 tap6 tap4 tap2
* ------------------------------------------------------------------------------
* Pseudo-NMOS so that all four inputs take the same path and a code with no
* bit set leaves the ramp low. Select devices sit at the rail, where the
* held select nodes see no swing. The ramp capacitor makes every edge slower
* than the tap spacing, so the legs blend two overlapping ramps.
XMet0  even_pick  tap8       even_s0    vss  sg13_lv_nmos w=1.2u  l=0.13u      $ 2.5 fF on the tap, strong against the pull-up
XMes0  even_s0    even3_q    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet1  even_pick  tap6       even_s1    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMes1  even_s1    even2_q    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet2  even_pick  tap4       even_s2    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMes2  even_s2    even1_q    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet3  even_pick  tap2       even_s3    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMes3  even_s3    even0_q    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMepu  even_pick  vss        vdd        vdd  sg13_lv_pmos w=0.4u  l=0.13u      $ low level 0.1 V against one stack
XMerp  even_ramp  even_pick  vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u      $ rising ramp about 250 ps 20-80 %
XMern  even_ramp  even_pick  vss        vss  sg13_lv_nmos w=1.0u  l=0.13u      $ sets duty, pick node rises late
XCer   even_ramp  vss        cap_cmim w=5.2u l=5.2u                            $ 40 fF swamps the legs' Miller load

* ------------------------------------------------------------------------------
* Odd mux, tap7 tap5 tap3 tap1
* ------------------------------------------------------------------------------
XMot0  odd_pick   tap7       odd_s0     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos0  odd_s0     odd3_q     vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot1  odd_pick   tap5       odd_s1     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos1  odd_s1     odd2_q     vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot2  odd_pick   tap3       odd_s2     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos2  odd_s2     odd1_q     vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot3  odd_pick   tap1       odd_s3     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos3  odd_s3     odd0_q     vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMopu  odd_pick   vss        vdd        vdd  sg13_lv_pmos w=0.4u  l=0.13u
XMorp  odd_ramp   odd_pick   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMorn  odd_ramp   odd_pick   vss        vss  sg13_lv_nmos w=1.0u  l=0.13u
XCor   odd_ramp   vss        cap_cmim w=5.2u l=5.2u

* ------------------------------------------------------------------------------
* Same-level window
* ------------------------------------------------------------------------------
* The latches close on the first pick node to switch, before the common node
* moves, and open only after the second ramp has passed mid-swing.
XMvp1  pick_nor   even_pick  vss        vss  sg13_lv_nmos w=0.6u  l=0.13u      $ low threshold, pick nodes rise slowly
XMvp2  pick_nor   odd_pick   vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMvp3  pick_nor_p even_pick  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMvp4  pick_nor   odd_pick   pick_nor_p vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMvr1  ramp_nor   even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMvr2  ramp_nor   odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMvr3  ramp_nor_p even_ramp  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMvr4  ramp_nor   odd_ramp   ramp_nor_p vdd  sg13_lv_pmos w=0.6u  l=0.13u

XMwn1  apart      even_pick  wn1        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMwn2  wn1        odd_pick   wn2        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMwn3  apart      pick_nor   wn2        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMwn4  wn2        even_ramp  wn3        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMwn5  wn3        odd_ramp   vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMwn6  wn2        ramp_nor   vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMwp1  wp1        even_pick  vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u      $ fast close on the first pick edge
XMwp2  wp1        odd_pick   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMwp3  apart      pick_nor   wp1        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMwp4  wp2        even_ramp  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMwp5  wp2        odd_ramp   vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMwp6  apart      ramp_nor   wp2        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMws1  same       apart      vss        vss  sg13_lv_nmos w=0.8u  l=0.13u      $ drives sixteen gate NMOS
XMws2  same       apart      vdd        vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMwd1  differ     same       vss        vss  sg13_lv_nmos w=0.4u  l=0.13u      $ drives sixteen gate PMOS
XMwd2  differ     same       vdd        vdd  sg13_lv_pmos w=0.8u  l=0.13u

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Data devices sit at the rails and enable devices at the common node, so a
* leg that listens to the other mux hides its idle ramp from the common node.
XMl7a  leg7_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl7b  mix        leg7_odd   leg7_pe    vdd  sg13_lv_pmos w=1u    l=0.5u       $ long enables slow the common node
XMl7c  mix        leg7_even  leg7_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl7d  leg7_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl7e  leg7_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl7f  mix        leg7_even  leg7_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl7g  mix        leg7_odd   leg7_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl7h  leg7_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl6a  leg6_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl6b  mix        leg6_odd   leg6_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl6c  mix        leg6_even  leg6_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl6d  leg6_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl6e  leg6_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl6f  mix        leg6_even  leg6_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl6g  mix        leg6_odd   leg6_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl6h  leg6_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl5a  leg5_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl5b  mix        leg5_odd   leg5_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl5c  mix        leg5_even  leg5_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl5d  leg5_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl5e  leg5_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl5f  mix        leg5_even  leg5_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl5g  mix        leg5_odd   leg5_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl5h  leg5_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl4a  leg4_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl4b  mix        leg4_odd   leg4_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl4c  mix        leg4_even  leg4_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl4d  leg4_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl4e  leg4_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl4f  mix        leg4_even  leg4_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl4g  mix        leg4_odd   leg4_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl4h  leg4_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl3a  leg3_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl3b  mix        leg3_odd   leg3_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl3c  mix        leg3_even  leg3_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl3d  leg3_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl3e  leg3_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl3f  mix        leg3_even  leg3_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl3g  mix        leg3_odd   leg3_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl3h  leg3_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl2a  leg2_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl2b  mix        leg2_odd   leg2_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl2c  mix        leg2_even  leg2_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl2d  leg2_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl2e  leg2_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl2f  mix        leg2_even  leg2_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl2g  mix        leg2_odd   leg2_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl2h  leg2_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl1a  leg1_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl1b  mix        leg1_odd   leg1_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl1c  mix        leg1_even  leg1_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl1d  leg1_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl1e  leg1_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl1f  mix        leg1_even  leg1_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl1g  mix        leg1_odd   leg1_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl1h  leg1_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl0a  leg0_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl0b  mix        leg0_odd   leg0_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl0c  mix        leg0_even  leg0_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl0d  leg0_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl0e  leg0_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl0f  mix        leg0_even  leg0_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl0g  mix        leg0_odd   leg0_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl0h  leg0_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
Cw_mix mix        vss        2f                                                $ wire load estimate

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------
XMr1n  phase      mix        vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr1p  phase      mix        vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMr2n  phaseb     phase      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr2p  phaseb     phase      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Gate flop, loads enable as phase falls
* ------------------------------------------------------------------------------
XMg1   master_p   enable     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg2   master     phaseb     master_p   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg3   master     phase      master_n   vss  sg13_lv_nmos w=0.15u l=0.13u
XMg4   master_n   enable     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg5   masterb    master     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg6   masterb    master     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg7   master     masterb    vss        vss  sg13_lv_nmos w=0.15u l=1.5u       $ weak keeper, static through a stop
XMg8   master     masterb    vdd        vdd  sg13_lv_pmos w=0.15u l=1.5u
XMg9   slave_p    masterb    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg10  gateb      phase      slave_p    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg11  gateb      phaseb     slave_n    vss  sg13_lv_nmos w=0.15u l=0.13u
XMg12  slave_n    masterb    vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg13  gate       gateb      vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg14  gate       gateb      vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg15  gateb      gate       vss        vss  sg13_lv_nmos w=0.15u l=1.5u       $ weak keeper
XMg16  gateb      gate       vdd        vdd  sg13_lv_pmos w=0.15u l=1.5u

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------
* gateb changes just after phase falls, so the NOR opens and closes only
* while its output is low.
XMo1   out        phaseb     vss        vss  sg13_lv_nmos w=0.4u  l=0.13u
XMo2   out        gateb      vss        vss  sg13_lv_nmos w=0.4u  l=0.13u
XMo3   out_p      gateb      vdd        vdd  sg13_lv_pmos w=1.6u  l=0.13u      $ series pair, drives the buffer input
XMo4   out        phaseb     out_p      vdd  sg13_lv_pmos w=1.6u  l=0.13u
Cw_out out        vss        1f                                                $ wire load estimate

.ends interpolator
