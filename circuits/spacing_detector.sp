* ==============================================================================
* spacing_detector.sp : tap pair duty meter, first-order sigma-delta
* ==============================================================================
.subckt spacing_detector tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ select2 select1 select0 hk_clk enable det vdd vss

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------
* Every tap drives one inverter of the same size, whatever the select code.
XMt0p   tapb0    tap0     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ one gate load on the tap
XMt0n   tapb0    tap0     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt1p   tapb1    tap1     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt1n   tapb1    tap1     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt2p   tapb2    tap2     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt2n   tapb2    tap2     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt3p   tapb3    tap3     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt3n   tapb3    tap3     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt4p   tapb4    tap4     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt4n   tapb4    tap4     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt5p   tapb5    tap5     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt5n   tapb5    tap5     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt6p   tapb6    tap6     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt6n   tapb6    tap6     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt7p   tapb7    tap7     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt7n   tapb7    tap7     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt8p   tapb8    tap8     vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt8n   tapb8    tap8     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
* tapb0 and tapb8 feed one tree each, the others two. An off gate on each
* end buffer keeps the pair paths equal for selects 0 and 7.
XMd0n   tapb0    vss      dummy0   vss  sg13_lv_nmos w=0.3u  l=0.13u   $ stands in for a second tree leaf
XMd0p   tapb0    vdd      dummy0   vdd  sg13_lv_pmos w=0.45u l=0.13u
XMd8n   tapb8    vss      dummy8   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMd8p   tapb8    vdd      dummy8   vdd  sg13_lv_pmos w=0.45u l=0.13u

* ------------------------------------------------------------------------------
* Select drivers
* ------------------------------------------------------------------------------
XMs0p   selb0    select0  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMs0n   selb0    select0  vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMs1p   selb1    select1  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMs1n   selb1    select1  vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMs2p   selb2    select2  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMs2n   selb2    select2  vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Tree A (tap k)
* ------------------------------------------------------------------------------
* Both trees are built alike and switched by the same select lines, so
* tap k and tap k+1 see the same three gates to the XOR.
XMa10ln tapb0    selb0    a1_0     vss  sg13_lv_nmos w=0.3u  l=0.13u   $ even rise and fall
XMa10lp tapb0    select0  a1_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa10hn tapb1    select0  a1_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa10hp tapb1    selb0    a1_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa11ln tapb2    selb0    a1_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa11lp tapb2    select0  a1_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa11hn tapb3    select0  a1_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa11hp tapb3    selb0    a1_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa12ln tapb4    selb0    a1_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa12lp tapb4    select0  a1_2     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa12hn tapb5    select0  a1_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa12hp tapb5    selb0    a1_2     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa13ln tapb6    selb0    a1_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa13lp tapb6    select0  a1_3     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa13hn tapb7    select0  a1_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa13hp tapb7    selb0    a1_3     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa20ln a1_0     selb1    a2_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa20lp a1_0     select1  a2_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa20hn a1_1     select1  a2_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa20hp a1_1     selb1    a2_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa21ln a1_2     selb1    a2_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa21lp a1_2     select1  a2_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa21hn a1_3     select1  a2_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa21hp a1_3     selb1    a2_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa3ln  a2_0     selb2    a3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa3lp  a2_0     select2  a3       vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa3hn  a2_1     select2  a3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa3hp  a2_1     selb2    a3       vdd  sg13_lv_pmos w=0.45u l=0.13u
XMa4p   edge_a   a3       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u   $ restores the edge after three gates
XMa4n   edge_a   a3       vss      vss  sg13_lv_nmos w=0.4u  l=0.13u

* ------------------------------------------------------------------------------
* Tree B (tap k+1)
* ------------------------------------------------------------------------------
XMb10ln tapb1    selb0    b1_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb10lp tapb1    select0  b1_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb10hn tapb2    select0  b1_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb10hp tapb2    selb0    b1_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb11ln tapb3    selb0    b1_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb11lp tapb3    select0  b1_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb11hn tapb4    select0  b1_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb11hp tapb4    selb0    b1_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb12ln tapb5    selb0    b1_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb12lp tapb5    select0  b1_2     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb12hn tapb6    select0  b1_2     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb12hp tapb6    selb0    b1_2     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb13ln tapb7    selb0    b1_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb13lp tapb7    select0  b1_3     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb13hn tapb8    select0  b1_3     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb13hp tapb8    selb0    b1_3     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb20ln b1_0     selb1    b2_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb20lp b1_0     select1  b2_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb20hn b1_1     select1  b2_0     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb20hp b1_1     selb1    b2_0     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb21ln b1_2     selb1    b2_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb21lp b1_2     select1  b2_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb21hn b1_3     select1  b2_1     vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb21hp b1_3     selb1    b2_1     vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb3ln  b2_0     selb2    b3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb3lp  b2_0     select2  b3       vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb3hn  b2_1     select2  b3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb3hp  b2_1     selb2    b3       vdd  sg13_lv_pmos w=0.45u l=0.13u
XMb4p   edge_b   b3       vdd      vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMb4n   edge_b   b3       vss      vss  sg13_lv_nmos w=0.4u  l=0.13u

* ------------------------------------------------------------------------------
* XOR
* ------------------------------------------------------------------------------
* xor = NOR(a.b, NOR(a, b)), symmetric in its inputs. Each edge pair goes
* through one gate on one side and two on the other, and the two sides
* swap between rising and falling tap edges, so the mean width is nearly kept.
XMx1    nor_s    edge_a   vdd      vdd  sg13_lv_pmos w=1.2u  l=0.13u   $ stacked PMOS at twice width
XMx2    nor_ab   edge_b   nor_s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx3    nor_ab   edge_a   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMx4    nor_ab   edge_b   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMx5    aoi_s    edge_a   aoi_t    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx6    aoi_s    edge_b   aoi_t    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx7    xor      nor_ab   aoi_s    vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMx8    xor      edge_a   and_s    vss  sg13_lv_nmos w=0.8u  l=0.13u
XMx9    and_s    edge_b   vss      vss  sg13_lv_nmos w=0.8u  l=0.13u
XMx10   xor      nor_ab   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
* enable low holds xor low. A running steering switch would otherwise pump
* vint up to the dump level.
XMx11   aoi_t    en_b     vdd      vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMx12   xor      en_b     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* enable low cuts the reference, so both integrator currents stop and vint
* holds its charge.
XMe1    en_b     enable   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe2    en_b     enable   vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb1    r_top    en_b     vdd      vdd  sg13_lv_pmos w=1u    l=0.13u
XRb     r_top    vref     vss      rppd w=0.5u l=170u                  $ about 7 uA at typical
XMb2    vref     vref     vss      vss  sg13_lv_nmos w=0.5u  l=1u      $ reference diode, also the comparator threshold
XMb3    vref     en_b     vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMb4    pbias    vref     vss      vss  sg13_lv_nmos w=0.5u  l=1u
XMb5    pbias    pbias    vdd      vdd  sg13_lv_pmos w=2u    l=2u      $ long L for matching with XMi6
XMb6    pbias    enable   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XCb     vref     vss      cap_cmim w=7u l=7u                           $ holds vref through comparator kickback

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
* Each XOR pulse pulls I from vint, each det cycle returns I/2 for the whole
* hk_clk period, so the fraction of ones moves by twice the change in XOR
* duty.
XCi     vint     vss      cap_cmim w=26u l=26u                         $ 1 pF, 0.15 V per feedback cycle
* Both currents run all the time and are steered. The dump switches are
* sized so the steering nodes sit near vint in either state, which keeps the
* charge shared at each switch edge small and the same for every pair.
XMi1    steer_x  vref     vss      vss  sg13_lv_nmos w=0.5u  l=1u      $ 1:1 with the reference
XMi2    vint     xor      steer_x  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi3    vdd      xor_b    steer_x  vss  sg13_lv_nmos w=0.3u  l=1u      $ drops about vdd - vint
XMi4    xor_b    xor      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi5    xor_b    xor      vss      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi6    steer_f  pbias    vdd      vdd  sg13_lv_pmos w=1u    l=2u      $ half the reference
XMi7    vint     det_b    steer_f  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi8    vss      det      steer_f  vdd  sg13_lv_pmos w=0.3u  l=0.5u    $ drops about vint

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* Clocked on the rising edge of hk_clk. out_low falls when vint is below vref.
XMc1    tail     hk_clk   tail_en  vss  sg13_lv_nmos w=1u    l=0.13u   $ decides within a few hundred ps
XMc2    tail_en  enable   vss      vss  sg13_lv_nmos w=1u    l=0.13u
XMc3    node_p   vint     tail     vss  sg13_lv_nmos w=1u    l=0.26u   $ 2x min L, offset only shifts vint
XMc4    node_n   vref     tail     vss  sg13_lv_nmos w=1u    l=0.26u
XMc5    out_high out_low  node_p   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMc6    out_low  out_high node_n   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMc7    out_high out_low  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc8    out_low  out_high vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc9    out_high hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc10   out_low  hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc11   node_p   hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc12   node_n   hk_clk   vdd      vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* The latch holds det for the whole hk_clk cycle. enable low forces det_b
* high, and with the comparator parked det falls.
XMl1    det      out_low  vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u   $ drives det and the feedback switch
XMl2    det      det_b    vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl3    det      out_low  l1       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl4    l1       det_b    vss      vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl5    det_b    out_high vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl6    det_b    det      vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl7    det_b    enable   vdd      vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMl8    det_b    out_high l2       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl9    l2       det      l3       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMl10   l3       enable   vss      vss  sg13_lv_nmos w=0.4u  l=0.13u

.ends spacing_detector
