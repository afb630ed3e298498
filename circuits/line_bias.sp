* ==============================================================================
* line_bias.sp : starving biases for the delay line from vctrl
* ==============================================================================
* The starving current is a fixed share from an rppd beta multiplier plus a
* vctrl share, vctrl less one NMOS threshold across an rppd. Both are summed
* in a wide PMOS diode and copied to the NMOS and PMOS bias diodes, which sit
* on the rails as their starvers do. Wire figures as in delay_stage.
.subckt line_bias vctrl vbn vbp enable vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMei   enb    enable vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMen   enb    enable vss    vss  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Beta-multiplier reference
* ------------------------------------------------------------------------------
* A beta multiplier of its own, about 12 uA, copied once into the fixed share.
* It must settle within a few ns of enable. At 5 uA with 2 um PMOS mirrors it
* took over 30 ns, and the line's delay overshot its final value by over a third
* on the way, enough to pair tap 8 with the wrong reference edge.
XMr1   gate_n gate_n vss    vss  sg13_lv_nmos w=1u    l=0.5u         $ unit of the fixed share
XMr2   gate_p gate_n src_r  vss  sg13_lv_nmos w=1u    l=0.5u   m=4   $ K = 4
XRr    src_r  vss    vss         rppd         w=1u    l=37u    b=0   $ 9.6 kohm sets 12 uA
XMr3   gate_p gate_p vdd    vdd  sg13_lv_pmos w=2u    l=0.5u         $ short L keeps gate_p fast
XMr4   gate_n gate_p vdd    vdd  sg13_lv_pmos w=2u    l=0.5u

* start rises only while gate_n is below threshold and the block is enabled.
XMsp   start  enb    vdd    vdd  sg13_lv_pmos w=0.15u l=1u           $ weak pull-up, at 0.5 um it held start on at ff
XMsn   start  gate_n vss    vss  sg13_lv_nmos w=2u    l=1u           $ overpowers pull-up once running
XMsd   start  enb    vss    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMinj  gate_p start  gate_n vss  sg13_lv_nmos w=1u    l=0.26u
XMoffp gate_p enable vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMoffn gate_n enb    vss    vss  sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Fixed and vctrl shares
* ------------------------------------------------------------------------------
* The fixed share keeps the line running at any vctrl, 0 V included.
XMfix  sum    gate_n vss    vss  sg13_lv_nmos w=1u    l=0.5u         $ 12 uA, copies XMr1
XMv    sum    vctrl  src_v  vss  sg13_lv_nmos w=16u   l=0.26u  ng=4  $ wide, so its Vgs stays near threshold
XRv    src_v  cut_v  vss         rppd         w=1u    l=10u    b=0   $ 2.6 kohm, sets the vctrl gain
XMvs   cut_v  enable vss    vss  sg13_lv_nmos w=4u    l=0.13u        $ opens the branch when disabled
XMsum  sum    sum    vdd    vdd  sg13_lv_pmos w=20u   l=0.26u  ng=4  $ low Vgs keeps XMv saturated up to vdd - 0.3 V
XMcp   vbn    sum    vdd    vdd  sg13_lv_pmos w=40u   l=0.26u  ng=8  $ 2x the sum into the NMOS diode

* ------------------------------------------------------------------------------
* Bias diodes
* ------------------------------------------------------------------------------
* Each diode's source is on its rail like its starvers. The enable switch sits
* in the drain, where its drop only adds to Vds. The PMOS starvers carry 1.25x
* the NMOS current, which evened the rising and falling delays of the loaded
* line to within 1 % of T.
XMnsw  vbn    enable diode_n vss sg13_lv_nmos w=3u    l=0.13u
XMnd   diode_n vbn   vss    vss  sg13_lv_nmos w=3u    l=0.13u        $ starvers are 5x
XMnc   vbp    vbn    vss    vss  sg13_lv_nmos w=3u    l=0.13u        $ copies the NMOS diode current to the PMOS diode
XMpd   diode_p vbp   vdd    vdd  sg13_lv_pmos w=4.8u  l=0.13u        $ starvers are 6.25x
XMpsw  vbp    enb    diode_p vdd sg13_lv_pmos w=6u    l=0.13u

* ------------------------------------------------------------------------------
* Full drive when disabled
* ------------------------------------------------------------------------------
XMpu   vbn    enable vdd    vdd  sg13_lv_pmos w=1u    l=0.13u        $ vbn to vdd
XMpdn  vbp    enb    vss    vss  sg13_lv_nmos w=1u    l=0.13u        $ vbp to vss

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_vbn vbn    vss    4.6f  $ metal3 20 um to the first stage x 0.23
Cw_vbp vbp    vss    4.6f
Cw_sum sum    vss    2.0f  $ metal2 8 um x 0.25
Cw_v   vctrl  vss    2.3f  $ metal3 10 um from the loop filter x 0.23

.ends line_bias
