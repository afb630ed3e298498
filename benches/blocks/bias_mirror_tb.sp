* ==============================================================================
* bias_mirror_tb.sp : bias currents, ladder taps and start-up
* ==============================================================================
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
* Both sources are DC for the operating point. The control section turns them
* into PWL waveforms for the two start-up transients.
Vsupply  vdd      0       {vdd}
Venable  enable_s 0       {vdd}
Renable  enable_s enable  100
Vcode2   code2    0       0
Vcode1   code1    0       0
Vcode0   code0    0       0

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
Xbias    enable code2 code1 code0 amp_out vpreset vlow vhigh vdd 0 bias_mirror

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Vamp     amp_out  amp_in  0
XMampld  amp_in   amp_in  0   0  sg13_lv_nmos w=4u l=1u    $ pump amplifier diode
Cpreset  vpreset  0       5f                              $ preset switch and wire
Clow     vlow     0       0.1p                            $ monitor tap reservoir
Chigh    vhigh    0       0.1p                            $ monitor tap reservoir

.control
set noaskquit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply  = v(vdd)
set supply  = "$&supply"
let iamp    = i(vamp)*1e6
let itotal  = -i(vsupply)*1e6
let iladder = -@n.xbias.xrlow.nr1[ibody]*1e6
let vp      = v(vpreset)
let vl      = v(vlow)
let vh      = v(vhigh)
let vamp    = v(amp_out)
echo "op ibias_amp_ua    $&iamp"
echo "op ladder_ua       $&iladder"
echo "op supply_ua       $&itotal"
echo "op vpreset_code0_v $&vp"
echo "op vlow_v          $&vl"
echo "op vhigh_v         $&vh"
echo "op ibias_amp_node_v $&vamp"

* ------------------------------------------------------------------------------
* Preset taps, code 1 to 7
* ------------------------------------------------------------------------------
alter vcode0 dc = $supply
op
echo "op vpreset_code1_v $&v(vpreset)"
alter vcode0 dc = 0
alter vcode1 dc = $supply
op
echo "op vpreset_code2_v $&v(vpreset)"
alter vcode0 dc = $supply
op
echo "op vpreset_code3_v $&v(vpreset)"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = $supply
op
echo "op vpreset_code4_v $&v(vpreset)"
alter vcode0 dc = $supply
op
echo "op vpreset_code5_v $&v(vpreset)"
alter vcode0 dc = 0
alter vcode1 dc = $supply
op
echo "op vpreset_code6_v $&v(vpreset)"
alter vcode0 dc = $supply
op
echo "op vpreset_code7_v $&v(vpreset)"
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0

* ------------------------------------------------------------------------------
* Supply ramp, enable tied to the supply
* ------------------------------------------------------------------------------
alter @vsupply[pwl] = [ 0 0 1u $supply ]
alter @venable[pwl] = [ 0 0 1u $supply ]
tran 20p 1.5u
meas tran ramp_amp avg i(vamp) from=1.4u to=1.5u
let target = 0.98*ramp_amp
meas tran ramp_t98 when i(vamp)=target cross=last
let ramp_amp = ramp_amp*1e6
let ramp_t98 = ramp_t98*1e9
echo "ramp ibias_amp_ua  $&ramp_amp"
echo "ramp amp_98pct_ns  $&ramp_t98"

* ------------------------------------------------------------------------------
* Enable rising at 50 ns and falling at 650 ns
* ------------------------------------------------------------------------------
alter @vsupply[pwl] = [ 0 $supply 2u $supply ]
alter @venable[pwl] = [ 0 0 50n 0 50.05n $supply 650n $supply 650.05n 0 ]
tran 20p 1u
meas tran en_amp avg i(vamp) from=550n to=650n
let target = 0.98*en_amp
meas tran en_t98 when i(vamp)=target cross=last from=50n to=650n
meas tran en_vp  find v(vpreset) at=650n
meas tran off_vp  find v(vpreset)  at=1u
meas tran off_vh  find v(vhigh)    at=1u
meas tran off_vamp find v(amp_out)  at=1u
let en_amp  = en_amp*1e6
let en_t98  = (en_t98-50n)*1e9
echo "enable ibias_amp_ua      $&en_amp"
echo "enable amp_98pct_ns      $&en_t98"
echo "enable vpreset_v         $&en_vp"
echo "disabled vpreset_v       $&off_vp"
echo "disabled vhigh_v         $&off_vh"
echo "disabled ibias_amp_node_v $&off_vamp"

* ------------------------------------------------------------------------------
* Operating point with enable low
* ------------------------------------------------------------------------------
alter venable dc = 0
op
let off_amp = i(vamp)*1e12
let off_sup = -i(vsupply)*1e9
echo "off ibias_amp_pa     $&off_amp"
echo "off supply_na        $&off_sup"
.endc

.end
