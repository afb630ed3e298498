* ==============================================================================
* phase_detector.sp : reset PFD with pulse limit and retimed enable
* ==============================================================================
* vbn and vbp are not used. The pulse limit and the overlap are set by rhigh
* into gate capacitance, whose delay moved less than 5 % over the three corners,
* while the line biases move with the band and go to the rails when disabled.
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------
* enable low clears both latches at once. A rising enable reaches them only at
* the next falling edge of ref, so the first pair compared is tap0(n+1) against
* tap8(n) and never the second edge of a pair already under way.
XMe1   arm_en    ref       mid_en    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe2   mid_en    enable    vss       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe3   arm_en    enable    vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe4   run       arm_en    vss       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe5   top_en    ref       vdd       vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMe6   run       arm_en    top_en    vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Up latch
* ------------------------------------------------------------------------------
XMu1   pre_up    reset     vdd       vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMu2   arm_up    ref       pre_up    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ arms while ref is low
XMu3   arm_up    reset     vss       vss  sg13_lv_nmos w=1u    l=0.13u
XMu4   hold_up   arm_up    vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMu5   hold_up   ref       eval_up   vss  sg13_lv_nmos w=2u    l=0.13u  $ clock on top keeps arm_up from sagging
XMu6   eval_up   arm_up    vss       vss  sg13_lv_nmos w=2u    l=0.13u
XMu7   set_up    hold_up   vdd       vdd  sg13_lv_pmos w=1.8u  l=0.13u
XMu8   set_up    hold_up   vss       vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Down latch
* ------------------------------------------------------------------------------
XMd1   pre_dn    reset     vdd       vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMd2   arm_dn    fb        pre_dn    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMd3   arm_dn    reset     vss       vss  sg13_lv_nmos w=1u    l=0.13u
XMd4   hold_dn   arm_dn    vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMd5   hold_dn   fb        eval_dn   vss  sg13_lv_nmos w=2u    l=0.13u
XMd6   eval_dn   arm_dn    vss       vss  sg13_lv_nmos w=2u    l=0.13u
XMd7   set_dn    hold_dn   vdd       vdd  sg13_lv_pmos w=1.8u  l=0.13u
XMd8   set_dn    hold_dn   vss       vss  sg13_lv_nmos w=1u    l=0.13u
XMdl1  vss       fb        vss       vss  sg13_lv_nmos w=0.3u  l=0.13u  $ matches the retiming load on ref
XMdl2  vdd       fb        vdd       vdd  sg13_lv_pmos w=0.6u  l=0.13u  $ matches the retiming load on ref

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------
* Each set latch starts two ramps: early, whose delay sets the overlap, and
* slow, which sets the pulse limit.
XRau   set_up    early_up  vss            rhigh w=0.5u l=0.75u            $ overlap delay
XMcau  vss       early_up  vss       vss  sg13_lv_nmos w=0.5u  l=0.5u   $ gate capacitor
XRbu   set_up    slow_up   vss            rhigh w=0.5u l=7u               $ pulse limit delay
XMcbu  vss       slow_up   vss       vss  sg13_lv_nmos w=1u    l=0.5u   $ gate capacitor
XRad   set_dn    early_dn  vss            rhigh w=0.5u l=0.75u
XMcad  vss       early_dn  vss       vss  sg13_lv_nmos w=0.5u  l=0.5u
XRbd   set_dn    slow_dn   vss            rhigh w=0.5u l=7u
XMcbd  vss       slow_dn   vss       vss  sg13_lv_nmos w=1u    l=0.5u

* ------------------------------------------------------------------------------
* Both set and latch reset
* ------------------------------------------------------------------------------
XMb1   both_b    early_up  vdd       vdd  sg13_lv_pmos w=2u    l=0.13u  $ quick release so the latches rearm
XMb2   both_b    early_dn  vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMb3   both_b    early_up  mid_b     vss  sg13_lv_nmos w=3u    l=0.13u  $ drives both kill inputs
XMb4   mid_b     early_dn  vss       vss  sg13_lv_nmos w=3u    l=0.13u
XMr1   reset     both_b    vdd       vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMr2   reset     run       vdd       vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMr3   reset     both_b    mid_r     vss  sg13_lv_nmos w=1.5u  l=0.13u
XMr4   mid_r     run       vss       vss  sg13_lv_nmos w=1.5u  l=0.13u
Cw_both both_b   vss       1f                                             $ wire load estimate, both sides
Cw_reset reset   vss       1f                                             $ wire load estimate, both latches

* ------------------------------------------------------------------------------
* Up output
* ------------------------------------------------------------------------------
* The pulse ends at both_b or at the limit, while the latch keeps its state, so
* an unpaired edge gives one limited pulse and the latch waits for its partner.
XMu9   allow_up  slow_up   vss       vss  sg13_lv_nmos w=1u    l=0.13u
XMu10  allow_up  slow_up   vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMu11  pulse_upb set_up    vdd       vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ only restores after the kill
XMu12  pulse_upb both_b    vdd       vdd  sg13_lv_pmos w=2.5u  l=0.13u  $ sharp end of the overlap
XMu13  pulse_upb allow_up  vdd       vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMu14  pulse_upb set_up    n1_up     vss  sg13_lv_nmos w=3u    l=0.13u
XMu15  n1_up     both_b    n2_up     vss  sg13_lv_nmos w=3u    l=0.13u  $ wide lower stack for a fast start
XMu16  n2_up     allow_up  vss       vss  sg13_lv_nmos w=3u    l=0.13u
XMu17  delay_up  vdd       pulse_upb vss  sg13_lv_nmos w=0.4u  l=0.13u  $ matches the extra inverter on upb
XMu18  delay_up  vss       pulse_upb vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMu19  up        delay_up  vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMu20  up        delay_up  vss       vss  sg13_lv_nmos w=0.8u  l=0.13u
XMu21  drive_upb pulse_upb vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMu22  drive_upb pulse_upb vss       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMu23  upb       drive_upb vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMu24  upb       drive_upb vss       vss  sg13_lv_nmos w=0.8u  l=0.13u

* ------------------------------------------------------------------------------
* Down output
* ------------------------------------------------------------------------------
XMd11  allow_dn  slow_dn   vss       vss  sg13_lv_nmos w=1u    l=0.13u
XMd12  allow_dn  slow_dn   vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMd13  pulse_dnb set_dn    vdd       vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMd14  pulse_dnb both_b    vdd       vdd  sg13_lv_pmos w=2.5u  l=0.13u
XMd15  pulse_dnb allow_dn  vdd       vdd  sg13_lv_pmos w=1.5u  l=0.13u
XMd16  pulse_dnb set_dn    n1_dn     vss  sg13_lv_nmos w=3u    l=0.13u
XMd17  n1_dn     both_b    n2_dn     vss  sg13_lv_nmos w=3u    l=0.13u
XMd18  n2_dn     allow_dn  vss       vss  sg13_lv_nmos w=3u    l=0.13u
XMd19  delay_dn  vdd       pulse_dnb vss  sg13_lv_nmos w=0.4u  l=0.13u
XMd20  delay_dn  vss       pulse_dnb vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMd21  dn        delay_dn  vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMd22  dn        delay_dn  vss       vss  sg13_lv_nmos w=0.8u  l=0.13u
XMd23  drive_dnb pulse_dnb vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMd24  drive_dnb pulse_dnb vss       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMd25  dnb       drive_dnb vdd       vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMd26  dnb       drive_dnb vss       vss  sg13_lv_nmos w=0.8u  l=0.13u

.ends phase_detector
