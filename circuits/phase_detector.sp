* ==============================================================================
* phase_detector.sp : reset PFD with pulse limit and retimed enable
* ==============================================================================
* Wire loads come from a floorplan sketch of the cell, 20 um by 15 um, with the
* two latches in rows either side of the reset and output columns, and the pump
* 15 um away. Figures from the kit's extraction rules as in delay_stage: metal2
* 0.25 fF/um and metal3 0.23 fF/um with neighbours 0.5 um away.
* The pulse limit and the overlap are set by rhigh into gate capacitance, whose
* delay moved less than 5 % over the three corners, while the line biases move
* with the band and go to the rails when disabled. vbn and vbp only bias the
* tap 8 load at the end of the file.
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss

* ------------------------------------------------------------------------------
* Enable retiming
* ------------------------------------------------------------------------------
* enable low clears both latches at once. A rising enable is taken while ref
* is low (en_s), armed on the next high of ref (armed), and the falling edge
* of ref that ends that high, tap0(n), releases both latches. The up latch
* arms while ref is low and takes tap0(n+1); the down latch arms on the first
* low of fb after the release and takes the tap 8 rise after that. The first
* pair is then tap0(n+1) against tap8(n) for a line delay D from about duty*T
* to (1 + duty)*T, centred on T: with a shorter line tap8(n) has passed before
* the release, with a longer one tap8(n-1) rises after it. benches/pairing.py
* measures the range.
* The release and the down latch's precharge add to the low end, so refb ends
* the down reset directly (XMr13 to XMr16), and run, a latch behind refb,
* releases the up reset and holds both through later highs of ref. Through run
* alone the down reset ended 230 ps after the ref edge at the typical corner,
* and the first pair was right only above 0.70 T at 600 MHz.
* en_s gives a rising enable half a period to settle before the edge that
* releases. Taken during the high of ref itself, an enable rising 0.44 to
* 0.455 T after the ref edge at the slow corner, 600 MHz, armed during the
* fall and released late, and the first pair at 0.70 T took tap8(n+1).
* en_b floats while ref is high, so with ref stopped high an enable change
* waits for ref to fall, except that a falling enable clears at once.
XMe17  en_b      enable    vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ a falling enable clears at once
XMe18  en_b      enable    en_mid    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe19  en_mid    refb      vss       vss  sg13_lv_nmos w=0.3u  l=0.13u  $ a rising enable is taken while ref is low
XMe20  en_s      en_b      vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe21  en_s      en_b      vss       vss  sg13_lv_nmos w=0.15u l=0.13u
XMe1   arm_en    ref       mid_en    vss  sg13_lv_nmos w=0.15u l=0.13u
XMe2   mid_en    en_s      vss       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe3   arm_en    enable    vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe4   arm_en    armed     mid_en    vss  sg13_lv_nmos w=0.3u  l=0.13u  $ holds arm_en low until enable falls
XMe5   armed     arm_en    vdd       vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMe6   armed     arm_en    vss       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe7   refb      ref       vdd       vdd  sg13_lv_pmos w=0.9u  l=0.13u  $ strong rise, so refb leads on a falling ref
XMe8   refb      ref       vss       vss  sg13_lv_nmos w=0.15u l=0.13u
* go_b falls once armed and ref is low, and stays low through later highs of
* ref while run is high.
XMe9   go_b      armed     vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe10  go_b      refb      top_go    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe11  top_go    run       vdd       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMe12  go_b      armed     low_go    vss  sg13_lv_nmos w=0.5u  l=0.13u
XMe13  low_go    refb      vss       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMe14  low_go    run       vss       vss  sg13_lv_nmos w=0.5u  l=0.13u
XMe15  run       go_b      vdd       vdd  sg13_lv_pmos w=2u    l=0.13u  $ four 3 um reset gates within the half period
XMe16  run       go_b      vss       vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Up latch
* ------------------------------------------------------------------------------
XMu1   arm_up    reset     pre_up    vdd  sg13_lv_pmos w=4u    l=0.13u  $ as XMd1
XMu2   pre_up    ref       vdd       vdd  sg13_lv_pmos w=2u    l=0.13u  $ arms while ref is low
XMu3   arm_up    reset     vss       vss  sg13_lv_nmos w=2u    l=0.13u  $ fast clear shortens the reset
XMu4   hold_up   arm_up    vdd       vdd  sg13_lv_pmos w=4u    l=0.13u
XMu5   hold_up   ref       eval_up   vss  sg13_lv_nmos w=4u    l=0.13u  $ clock on top keeps arm_up from sagging
XMu6   eval_up   arm_up    vss       vss  sg13_lv_nmos w=4u    l=0.13u
XMu7   set_up    hold_up   vdd       vdd  sg13_lv_pmos w=3.6u  l=0.13u  $ drives both ramps and the output stack
XMu8   set_up    hold_up   vss       vss  sg13_lv_nmos w=2u    l=0.13u

* ------------------------------------------------------------------------------
* Down latch
* ------------------------------------------------------------------------------
XMd1   arm_dn    reset_dn  pre_dn    vdd  sg13_lv_pmos w=4u    l=0.13u  $ wide, below XMd2: arms soon after a release
XMd2   pre_dn    fb        vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMd3   arm_dn    reset_dn  vss       vss  sg13_lv_nmos w=2u    l=0.13u
XMd4   hold_dn   arm_dn    vdd       vdd  sg13_lv_pmos w=4u    l=0.13u
XMd5   hold_dn   fb        eval_dn   vss  sg13_lv_nmos w=4u    l=0.13u
XMd6   eval_dn   arm_dn    vss       vss  sg13_lv_nmos w=4u    l=0.13u
XMd7   set_dn    hold_dn   vdd       vdd  sg13_lv_pmos w=3.6u  l=0.13u
XMd8   set_dn    hold_dn   vss       vss  sg13_lv_nmos w=2u    l=0.13u
XMdl1  vss       fb        vss       vss  sg13_lv_nmos w=0.3u  l=0.13u  $ matches the retiming load on ref
XMdl2  vdd       fb        vdd       vdd  sg13_lv_pmos w=0.9u  l=0.13u  $ matches the retiming load on ref

* ------------------------------------------------------------------------------
* Ramps
* ------------------------------------------------------------------------------
* Each set latch starts two ramps: early, whose delay sets the overlap, and
* slow, which sets the pulse limit.
XRau   set_up    early_up  vss            rhigh w=0.5u l=0.5u             $ overlap delay, shortest rhigh the rules allow
XMcau  vss       early_up  vss       vss  sg13_lv_nmos w=0.5u  l=0.5u   $ gate capacitor
XRbu   set_up    slow_up   vss            rhigh w=0.5u l=7u               $ pulse limit delay
XMcbu  vss       slow_up   vss       vss  sg13_lv_nmos w=1u    l=0.5u   $ gate capacitor
XRad   set_dn    early_dn  vss            rhigh w=0.5u l=0.5u
XMcad  vss       early_dn  vss       vss  sg13_lv_nmos w=0.5u  l=0.5u
XRbd   set_dn    slow_dn   vss            rhigh w=0.5u l=7u
XMcbd  vss       slow_dn   vss       vss  sg13_lv_nmos w=1u    l=0.5u

* Once a latch has cleared, its early ramp is emptied by an NMOS instead of
* through rhigh, and XMb5 and XMb6 raise both_b as soon as both sets have
* fallen. At a line delay of 1.65 T the next ref edge comes 0.35 T after the
* tap 8 edge that starts the reset, and the up latch must re-arm before it.
* With the ramps emptied through rhigh the reset lasted about 250 ps, and the
* detector slipped to the tap8(n) against tap0(n+2) pair.
XMqu   early_up  hold_up   vss       vss  sg13_lv_nmos w=1u    l=0.13u  $ empties the ramp in about 20 ps
XMqd   early_dn  hold_dn   vss       vss  sg13_lv_nmos w=1u    l=0.13u

* ------------------------------------------------------------------------------
* Both set and latch reset
* ------------------------------------------------------------------------------
XMb1   both_b    early_up  vdd       vdd  sg13_lv_pmos w=2u    l=0.13u  $ quick release so the latches rearm
XMb2   both_b    early_dn  vdd       vdd  sg13_lv_pmos w=2u    l=0.13u
XMb3   both_b    early_up  mid_b     vss  sg13_lv_nmos w=3u    l=0.13u  $ drives both kill inputs
XMb4   mid_b     early_dn  vss       vss  sg13_lv_nmos w=3u    l=0.13u
XMb5   both_b    set_up    top_b     vdd  sg13_lv_pmos w=2u    l=0.13u  $ ends the reset once both latches
XMb6   top_b     set_dn    vdd       vdd  sg13_lv_pmos w=2u    l=0.13u  $ have cleared
XMr1   reset     both_b    vdd       vdd  sg13_lv_pmos w=3u    l=0.13u
XMr2   top_r     run       vdd       vdd  sg13_lv_pmos w=1u    l=0.13u  $ raises the reset only while disabled
XMr3   reset     both_b    mid_r     vss  sg13_lv_nmos w=3u    l=0.13u
XMr4   mid_r     run       vss       vss  sg13_lv_nmos w=3u    l=0.13u
XMr5   reset_dn  both_b    vdd       vdd  sg13_lv_pmos w=3u    l=0.13u  $ as XMr1 to XMr4, so both resets
XMr6   top_rd    run       vdd       vdd  sg13_lv_pmos w=1u    l=0.13u  $ end together in lock
XMr7   reset_dn  both_b    mid_rd    vss  sg13_lv_nmos w=3u    l=0.13u
XMr8   mid_rd    run       vss       vss  sg13_lv_nmos w=3u    l=0.13u
* refb ends the down latch's reset directly. The up latch cannot arm before
* ref falls, and run releases it well inside the half period, so its reset
* carries matching devices, XMr9 on and XMr11 off, for equal loads in lock.
XMr9   reset     vss       top_r     vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ on, so run alone raises the reset
XMr10  reset     armed     top_r     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMr11  mid_r     vss       fast_r    vss  sg13_lv_nmos w=2.5u  l=0.13u  $ off, matches XMr15
XMr12  fast_r    armed     vss       vss  sg13_lv_nmos w=2.5u  l=0.13u
XMr13  reset_dn  refb      top_rd    vdd  sg13_lv_pmos w=0.5u  l=0.13u  $ small drains on the reset node
XMr14  reset_dn  armed     top_rd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMr15  mid_rd    refb      fast_rd   vss  sg13_lv_nmos w=2.5u  l=0.13u  $ ends the reset soon after refb
XMr16  fast_rd   armed     vss       vss  sg13_lv_nmos w=2.5u  l=0.13u
Cw_both both_b   vss       2.5f                                           $ metal2 10 um to both output columns
Cw_reset reset   vss       1.9f                                           $ metal2 7.5 um through the up latch
Cw_rdn  reset_dn vss       1.9f                                           $ metal2 7.5 um through the down latch
Cw_refb refb     vss       1.3f                                           $ metal2 5 um to the down reset

* ------------------------------------------------------------------------------
* Up output
* ------------------------------------------------------------------------------
* The pulse ends at both_b or at the limit, while the latch keeps its state, so
* an unpaired edge gives one limited pulse and the latch waits for its partner.
* The last inverters of up and upb pull down harder than they pull up, so the
* pair crosses low and the pump's PMOS switches make before they break. dn and
* dnb are skewed the other way for the NMOS switches. With equal inverters
* both pairs crossed near mid-rail, the PMOS pair was briefly off, and sp
* charged and then dumped 0.26 fC a cycle into vctrl at the typical corner.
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
XMu19  up        delay_up  vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u  $ weak rise
XMu20  up        delay_up  vss       vss  sg13_lv_nmos w=1.2u  l=0.13u  $ strong fall
XMu21  drive_upb pulse_upb vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMu22  drive_upb pulse_upb vss       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMu23  upb       drive_upb vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMu24  upb       drive_upb vss       vss  sg13_lv_nmos w=1.2u  l=0.13u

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
XMd21  dn        delay_dn  vdd       vdd  sg13_lv_pmos w=2.4u  l=0.13u  $ strong rise
XMd22  dn        delay_dn  vss       vss  sg13_lv_nmos w=0.4u  l=0.13u  $ weak fall
XMd23  drive_dnb pulse_dnb vdd       vdd  sg13_lv_pmos w=0.8u  l=0.13u
XMd24  drive_dnb pulse_dnb vss       vss  sg13_lv_nmos w=0.4u  l=0.13u
XMd25  dnb       drive_dnb vdd       vdd  sg13_lv_pmos w=2.4u  l=0.13u
XMd26  dnb       drive_dnb vss       vss  sg13_lv_nmos w=0.4u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_run  run      vss       2.5f                                           $ metal2 10 um to both reset gates
Cw_setu set_up   vss       2f                                             $ metal2 8 um to ramps and output stack
Cw_setd set_dn   vss       2f
Cw_pu   pulse_upb vss      1.3f                                           $ metal2 5 um to both output paths
Cw_pd   pulse_dnb vss      1.3f
Cw_up   up       vss       3.8f                                           $ metal2 15 um to the pump switches
Cw_upb  upb      vss       3.8f
Cw_dn   dn       vss       3.8f
Cw_dnb  dnb      vss       3.8f

* ------------------------------------------------------------------------------
* Tap 8 load
* ------------------------------------------------------------------------------
* tap0 drives the input of stage 1 and tap8 drives none. The load is 0.68 of
* the first starved inverter of delay_stage, placed where a ninth stage would
* sit, and its node carries 0.68 of that inverter's node load, so its Miller
* charge follows the same swing. Its sizes follow delay_stage. At 0.93 tap 8
* rose 8 to 10 ps slower than tap 0 with the blocks placed whole (typical,
* 600 MHz), and the spacing detector read pair 7 long. With 0.68 and the gate
* capacitors on taps 1 to 7 in delay_line, taps 0 to 8 rise within 3.3 ps of
* each other at the three sign-off corners.
XMlps  load_sp   vbp       vdd       vdd  sg13_lv_pmos w=13.6u l=0.18u ng=4  $ 0.68 of the stage starver
XMlp   load      fb        load_sp   vdd  sg13_lv_pmos w=8.19u l=0.13u ng=3  $ 0.68 of 12 um
XMln   load      fb        load_sn   vss  sg13_lv_nmos w=4.09u l=0.13u ng=2  $ 0.68 of 6 um
XMlns  load_sn   vbn       vss       vss  sg13_lv_nmos w=6.87u l=0.18u ng=2  $ 0.68 of the stage starver
* The stage's mid node holds 36 varactor units, the second inverter and
* 9.6 fF of wire, about 90 fF. Two gate capacitors stand in for 0.68 of it.
XMlcn  vss       load      vss       vss  sg13_lv_nmos w=4.39u l=0.5u        $ about 30 fF above threshold
XMlcp  vdd       load      vdd       vdd  sg13_lv_pmos w=4.39u l=0.5u        $ about 30 fF below vdd less threshold
Cw_load load     vss       2f                                              $ metal2 8 um x 0.25

.ends phase_detector
