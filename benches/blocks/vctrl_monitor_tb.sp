* ==============================================================================
* vctrl_monitor_tb.sp : window trip points and kickback onto vctrl
* ==============================================================================
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
Vsupply  vdd      0        {vdd}
Vclock   clock_s  0        pulse(0 {vdd} 10n 200p 200p 19.8n 40n)
Rclock   clock_s  hk_clk   100

* ------------------------------------------------------------------------------
* Thresholds at the ladder ratios through the ladder's source resistance
* ------------------------------------------------------------------------------
Vlow     low_s    0        {0.40*vdd/1.2}
Rlow     low_s    vlow     35k                            $ ladder Thevenin at vlow
Clowtap  vlow     0        3f                             $ wire
Vhigh    high_s   0        {0.85*vdd/1.2}
Rhigh    high_s   vhigh    33k                            $ ladder Thevenin at vhigh
Chightap vhigh    0        3f                             $ wire

* ------------------------------------------------------------------------------
* vctrl through 1 Mohm onto the loop capacitor
* ------------------------------------------------------------------------------
Vramp    ramp     0        0.6
Rramp    ramp     vctrl    1meg
Cloop    vctrl    0        0.3p                           $ loop filter

* ------------------------------------------------------------------------------
* Block and loads
* ------------------------------------------------------------------------------
Xmon     vctrl vlow vhigh hk_clk low high vdd 0 vctrl_monitor
Clow     low      0        3f                             $ synchroniser flop input
Chigh    high     0        3f                             $ synchroniser flop input

.control
set noaskquit
op
let level_low  = v(vlow)
let level_high = v(vhigh)
let supply     = v(vdd)
set vl = "$&level_low"
set vh = "$&level_high"
echo "tap vlow V   $&level_low"
echo "tap vhigh V  $&level_high"

* ------------------------------------------------------------------------------
* Ramp end points
* ------------------------------------------------------------------------------
* Computed while the operating point is the current plot, kept as strings.
let slope  = 1.25e-3/40n
let span   = 12.5e-3
let length = 2*span/slope
let lead   = slope*300n
let half   = supply/2
set length = "$&length"
set half   = "$&half"
let low_rise_start  = level_low-span
let low_rise_jump   = low_rise_start+lead
let low_rise_end    = low_rise_jump+2*span
let low_fall_start  = level_low+span
let low_fall_jump   = low_fall_start-lead
let low_fall_end    = low_fall_jump-2*span
let high_rise_start = level_high-span
let high_rise_jump  = high_rise_start+lead
let high_rise_end   = high_rise_jump+2*span
let high_fall_start = level_high+span
let high_fall_jump  = high_fall_start-lead
let high_fall_end   = high_fall_jump-2*span
set low_rise_start  = "$&low_rise_start"
set low_rise_jump   = "$&low_rise_jump"
set low_rise_end    = "$&low_rise_end"
set low_fall_start  = "$&low_fall_start"
set low_fall_jump   = "$&low_fall_jump"
set low_fall_end    = "$&low_fall_end"
set high_rise_start = "$&high_rise_start"
set high_rise_jump  = "$&high_rise_jump"
set high_rise_end   = "$&high_rise_end"
set high_fall_start = "$&high_fall_start"
set high_fall_jump  = "$&high_fall_jump"
set high_fall_end   = "$&high_fall_end"

* ------------------------------------------------------------------------------
* Kickback with vctrl held
* ------------------------------------------------------------------------------
* Each level runs four clock cycles. The step is vctrl 8 ns after an edge
* minus vctrl 1 ns before it, on the edges at 130 ns and 150 ns. The peak is
* the largest excursion from the value before the edge. Both outputs are read
* at 158 ns, well inside the hold phase of the low comparator.
foreach level 0.30 $vl 0.60 $vh 0.90
  alter vramp dc = $level
  tran 20p 160n
  meas tran before_rise find v(vctrl) at=129n
  meas tran after_rise  find v(vctrl) at=138n
  meas tran before_fall find v(vctrl) at=149n
  meas tran after_fall  find v(vctrl) at=158n
  meas tran rise_max    max  v(vctrl) from=129n to=138n
  meas tran rise_min    min  v(vctrl) from=129n to=138n
  meas tran fall_max    max  v(vctrl) from=149n to=158n
  meas tran fall_min    min  v(vctrl) from=149n to=158n
  let kick_rise = (after_rise-before_rise)*1e3
  let kick_fall = (after_fall-before_fall)*1e3
  let peak_rise = max(rise_max-before_rise, before_rise-rise_min)*1e3
  let peak_fall = max(fall_max-before_fall, before_fall-fall_min)*1e3
  meas tran low_out  find v(low)  at=158n
  meas tran high_out find v(high) at=158n
  echo "kick at $level V  step rise mV $&kick_rise  fall mV $&kick_fall  peak rise mV $&peak_rise  fall mV $&peak_fall"
  echo "outputs at $level V  low V $&low_out  high V $&high_out"
end

* ------------------------------------------------------------------------------
* Trip points
* ------------------------------------------------------------------------------
* vctrl ramps by 1.25 mV per hk_clk cycle over 12.5 mV either side of a tap.
* The source leads by slope times 300 ns so that vctrl itself ramps linearly
* from the start. The trip is read 2 ns before the output's last crossing of
* vdd/2, ahead of the deciding clock edge and its kickback, and the offset is
* taken against the tap's operating point.

alter @vramp[pwl] = [ 0 $low_rise_start 1p $low_rise_jump $length $low_rise_end ]
tran 20p $length
meas tran t_trip when v(low)=$half fall=last
let t_read = t_trip-2n
meas tran v_trip find v(vctrl) at=t_read
let offset = (v_trip-$vl)*1e3
let delay  = (t_trip-30n-floor((t_trip-30n)/40n)*40n)*1e9
echo "trip low_rising  vctrl V $&v_trip  tap V $vl  offset mV $&offset  decision ns $&delay"

alter @vramp[pwl] = [ 0 $low_fall_start 1p $low_fall_jump $length $low_fall_end ]
tran 20p $length
meas tran t_trip when v(low)=$half rise=last
let t_read = t_trip-2n
meas tran v_trip find v(vctrl) at=t_read
let offset = (v_trip-$vl)*1e3
let delay  = (t_trip-30n-floor((t_trip-30n)/40n)*40n)*1e9
echo "trip low_falling  vctrl V $&v_trip  tap V $vl  offset mV $&offset  decision ns $&delay"

alter @vramp[pwl] = [ 0 $high_rise_start 1p $high_rise_jump $length $high_rise_end ]
tran 20p $length
meas tran t_trip when v(high)=$half rise=last
let t_read = t_trip-2n
meas tran v_trip find v(vctrl) at=t_read
let offset = (v_trip-$vh)*1e3
let delay  = (t_trip-10n-floor((t_trip-10n)/40n)*40n)*1e9
echo "trip high_rising  vctrl V $&v_trip  tap V $vh  offset mV $&offset  decision ns $&delay"

alter @vramp[pwl] = [ 0 $high_fall_start 1p $high_fall_jump $length $high_fall_end ]
tran 20p $length
meas tran t_trip when v(high)=$half fall=last
let t_read = t_trip-2n
meas tran v_trip find v(vctrl) at=t_read
let offset = (v_trip-$vh)*1e3
let delay  = (t_trip-10n-floor((t_trip-10n)/40n)*40n)*1e9
echo "trip high_falling  vctrl V $&v_trip  tap V $vh  offset mV $&offset  decision ns $&delay"
.endc

.end
