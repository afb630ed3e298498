* ==============================================================================
* charge_pump.sp : current-steering charge pump with held dummy
* ==============================================================================
* Wide devices are drawn as 5 um fingers. Single fingers much wider than about
* 10 um give non-physical currents in the PSP cards, and matched devices must
* share one finger width.
.subckt charge_pump up upb dn dnb ibias ibias_amp vctrl hold vdd vss

* ------------------------------------------------------------------------------
* NMOS reference, sink and PMOS feed
* ------------------------------------------------------------------------------
* The drop across XRn biases every NMOS cascode gate, so the bottom devices of
* the reference, the sink and the feed all sit at the same Vds.
XRn    ibias    nbot     vss           rppd         w=1u   l=30u   b=0      $ 7.8 kohm, 0.16 V at 20 uA
XMnbc  nbot     ibias    nrx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ input diode with XMnb
XMnb   nrx      nbot     vss      vss  sg13_lv_nmos w=40u  l=4u    ng=8     $ long L for output resistance
XMnsc  sn       ibias    nsx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ low Vdsat, vctrl down to 0.3 V
XMns   nsx      nbot     vss      vss  sg13_lv_nmos w=40u  l=4u    ng=8     $ 1:1 with XMnb
XMnfc  pbot     ibias    nfx      vss  sg13_lv_nmos w=40u  l=1u    ng=8     $ copy of XMnsc
XMnf   nfx      nbot     vss      vss  sg13_lv_nmos w=40u  l=4u    ng=8     $ feeds the PMOS reference

* ------------------------------------------------------------------------------
* PMOS reference and source
* ------------------------------------------------------------------------------
XRp    ptop     pbot     vss           rppd         w=1u   l=24u   b=0      $ 6.2 kohm cascode bias
XMpbc  ptop     pbot     prx      vdd  sg13_lv_pmos w=30u  l=0.25u ng=6     $ short and narrow to keep sp light
XMpb   prx      ptop     vdd      vdd  sg13_lv_pmos w=80u  l=2u    ng=16    $ weak inversion, low Vdsat
XMpsc  sp       pbot     psx      vdd  sg13_lv_pmos w=30u  l=0.25u ng=6     $ copy of XMpbc, vctrl up to vdd-0.3 V
XMps   psx      ptop     vdd      vdd  sg13_lv_pmos w=80u  l=2u    ng=16    $ 1:1 with XMpb

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* Both sources run all the time. Each pair is symmetric because its charge
* injection only cancels when the two halves match. Wider switches add net
* charge at the ends of the vctrl range.
XMpu   out      upb      sp       vdd  sg13_lv_pmos w=1.5u l=0.13u          $ small for injection, 60 mV at the top
XMpd   dummy    up       sp       vdd  sg13_lv_pmos w=1.5u l=0.13u          $ matches XMpu
XMnu   out      dn       sn       vss  sg13_lv_nmos w=1.2u l=0.13u          $ small for injection, 32 mV at 0.3 V
XMnd   dummy    dnb      sn       vss  sg13_lv_nmos w=1.2u l=0.13u          $ matches XMnu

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
XMna   ibias_amp ibias_amp vss    vss  sg13_lv_nmos w=10u  l=2u    ng=2     $ 10 uA input diode
XMnt   tail     ibias_amp vss     vss  sg13_lv_nmos w=5u   l=2u             $ 5 uA tail
XMn1   stage1   vctrl    tail     vss  sg13_lv_nmos w=10u  l=1u    ng=2     $ small gate, vctrl sees 45 fF
XMn2   mirror   dummy    tail     vss  sg13_lv_nmos w=10u  l=1u    ng=2     $ matches XMn1
XMp3   mirror   mirror   vdd      vdd  sg13_lv_pmos w=5u   l=0.5u           $ drains near 0.8 V for the top of the range
XMp4   stage1   mirror   vdd      vdd  sg13_lv_pmos w=5u   l=0.5u           $ matches XMp3
XMo    dummy    stage1   vdd      vdd  sg13_lv_pmos w=20u  l=0.5u  ng=4     $ 4x XMp3 at 4x current
XMsk   dummy    ibias_amp vss     vss  sg13_lv_nmos w=10u  l=2u    ng=2     $ 10 uA output sink

* Miller capacitor with a nulling resistor, 70 degrees of phase margin
XRz    stage1   zero     vss           rppd         w=0.5u l=20u   b=0      $ 10 kohm moves the zero left
XCc    zero     dummy    cap_cmim                   w=11.5u l=11.5u         $ 0.2 pF sets the 30 to 70 MHz crossover
XCx    dummy    vss      cap_cmim                   w=8u   l=8u             $ holds the dummy over one-sided pulses

.ends charge_pump
