* ==============================================================================
* phase_detector_tb.sp : phase detector overlap, pulse limit and retiming
* ==============================================================================
.include corner.spice
.include cells.spice

.param period    = 1.66667n
.param edge      = 80p
.param start     = 1n
.param offset_ps = 0
.param offset    = {offset_ps*1p}
.param enable_at = {start + 2*period + offset/2}

* ------------------------------------------------------------------------------
* Supplies and line biases
* ------------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Vbn    vbn      0  0.6
Vbp    vbp      0  {vdd - 0.6}

* ------------------------------------------------------------------------------
* Offset case
* ------------------------------------------------------------------------------
* enable rises in the middle of a pair, the worst place for it.
Vref   ref_src  0  pulse(0 {vdd} {start}        {edge} {edge} {period/2 - edge} {period})
Vfb    fb_src   0  pulse(0 {vdd} {start+offset} {edge} {edge} {period/2 - edge} {period})
Ven    en_src   0  pwl(0 0 {enable_at} 0 {enable_at + 50p} {vdd})
Rref   ref_src  ref     100
Rfb    fb_src   fb      100
Ren    en_src   enable  100

Xpd    ref fb enable up upb dn dnb vbn vbp vdd 0 phase_detector
Cup    up       0  10f                                 $ pump switch gate
Cupb   upb      0  10f                                 $ pump switch gate
Cdn    dn       0  10f                                 $ pump switch gate
Cdnb   dnb      0  10f                                 $ pump switch gate

* ------------------------------------------------------------------------------
* Stopped reference case
* ------------------------------------------------------------------------------
* The reference gives six edges and then stays low while fb runs on.
Vrefs  refs_src 0  pwl(0 0
+ {start+0*period} 0 {start+0*period+edge} {vdd} {start+0.5*period} {vdd} {start+0.5*period+edge} 0
+ {start+1*period} 0 {start+1*period+edge} {vdd} {start+1.5*period} {vdd} {start+1.5*period+edge} 0
+ {start+2*period} 0 {start+2*period+edge} {vdd} {start+2.5*period} {vdd} {start+2.5*period+edge} 0
+ {start+3*period} 0 {start+3*period+edge} {vdd} {start+3.5*period} {vdd} {start+3.5*period+edge} 0
+ {start+4*period} 0 {start+4*period+edge} {vdd} {start+4.5*period} {vdd} {start+4.5*period+edge} 0
+ {start+5*period} 0 {start+5*period+edge} {vdd} {start+5.5*period} {vdd} {start+5.5*period+edge} 0)
Vfbs   fbs_src  0  pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
Vens   ens_src  0  pwl(0 0 {start + 2*period + 0.3*period} 0 {start + 2.3*period + 50p} {vdd})
Rrefs  refs_src refs    100
Rfbs   fbs_src  fbs     100
Rens   ens_src  ens     100

Xst    refs fbs ens ups upbs dns dnbs vbn vbp vdd 0 phase_detector
Cups   ups      0  10f                                 $ pump switch gate
Cupbs  upbs     0  10f                                 $ pump switch gate
Cdns   dns      0  10f                                 $ pump switch gate
Cdnbs  dnbs     0  10f                                 $ pump switch gate

.control
set noaskquit
let t     = 1.66667e-9
let first = 1e-9
set labels = ( m100 m20 0 p20 p100 p700 )
set values = ( -100 -20 0 20 100 700 )
let i = 1
while i <= 6
  set label = $labels[$&i]
  set value = $values[$&i]
  alterparam offset_ps = $value
  reset
  tran 5p 18n
  let half = 0.5*v(vdd)[0]

* steady pair, cycle 8
* Each output is timed where it crosses its complement, which is where the
* pump's switch pair steers. The drivers are skewed for make-before-break, so
* the half-swing widths of up and dn differ by design.
  let window = first + 6.75*t
  meas tran up_rise when v(up)=v(upb) rise=1 td=$&window
  meas tran up_fall when v(up)=v(upb) fall=1 td=$&window
  meas tran dn_rise when v(dn)=v(dnb) rise=1 td=$&window
  meas tran dn_fall when v(dn)=v(dnb) fall=1 td=$&window
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  echo "up_ps_$label = $&up_ps"
  echo "dn_ps_$label = $&dn_ps"

* net switch time, one cycle
  let net_ps = up_ps - dn_ps
  echo "net_up_minus_dn_ps_$label = $&net_ps"

* first pair after enable
  let enable_at = first + 2*t + $value*1e-12/2
  meas tran first_up_rise when v(up)=v(upb) rise=1 td=$&enable_at
  meas tran first_up_fall when v(up)=v(upb) fall=1 td=$&enable_at
  meas tran first_dn_rise when v(dn)=v(dnb) rise=1 td=$&enable_at
  meas tran first_dn_fall when v(dn)=v(dnb) fall=1 td=$&enable_at
  let first_up_ps = (first_up_fall - first_up_rise)*1e12
  let first_dn_ps = (first_dn_fall - first_dn_rise)*1e12
  let first_gap_ps = (first_dn_rise - first_up_rise)*1e12
  echo "first_up_ps_$label = $&first_up_ps"
  echo "first_dn_ps_$label = $&first_dn_ps"
  echo "first_dn_minus_up_start_ps_$label = $&first_gap_ps"
  meas tran off_up_max max v(up) from=0 to=$&enable_at
  meas tran off_dn_max max v(dn) from=0 to=$&enable_at
  meas tran off_upb_min min v(upb) from=0 to=$&enable_at
  meas tran off_dnb_min min v(dnb) from=0 to=$&enable_at
  echo "disabled_up_max_v_$label = $&off_up_max"
  echo "disabled_dn_max_v_$label = $&off_dn_max"
  echo "disabled_upb_min_v_$label = $&off_upb_min"
  echo "disabled_dnb_min_v_$label = $&off_dnb_min"

  if $value = 700
    echo "pulse_limit_ps = $&up_ps"
  end

  if $value = 0
* overlap and complement skew
    let late_rise  = up_rise
    if dn_rise > up_rise
      let late_rise = dn_rise
    end
    let early_fall = up_fall
    if dn_fall < up_fall
      let early_fall = dn_fall
    end
    let overlap_ps = (early_fall - late_rise)*1e12
    echo "overlap_ps = $&overlap_ps"
    echo "net_up_minus_dn_ps = $&net_ps"
    meas tran upb_fall when v(upb)=$&half fall=1 td=$&window
    meas tran upb_rise when v(upb)=$&half rise=1 td=$&window
    meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&window
    meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&window
    let skew_up_on  = (upb_fall - up_rise)*1e12
    let skew_up_off = (upb_rise - up_fall)*1e12
    let skew_dn_on  = (dnb_fall - dn_rise)*1e12
    let skew_dn_off = (dnb_rise - dn_fall)*1e12
    echo "skew_up_on_ps = $&skew_up_on"
    echo "skew_up_off_ps = $&skew_up_off"
    echo "skew_dn_on_ps = $&skew_dn_on"
    echo "skew_dn_off_ps = $&skew_dn_off"
    meas tran up_cross find v(up) when v(up)=v(upb) cross=1 td=$&window
    meas tran dn_cross find v(dn) when v(dn)=v(dnb) cross=1 td=$&window
    echo "cross_up_v = $&up_cross"
    echo "cross_dn_v = $&dn_cross"

* unpaired fb edge after the reference stops
    let stop_window = first + 5.6*t
    meas tran stop_dn_rise when v(dns)=v(dnbs) rise=1 td=$&stop_window
    meas tran stop_dn_fall when v(dns)=v(dnbs) fall=1 td=$&stop_window
    let stop_dn_ps = (stop_dn_fall - stop_dn_rise)*1e12
    let later = stop_dn_fall + 0.2*t
    meas tran stop_dn_later_max max v(dns) from=$&later to=18n
    meas tran stop_up_max max v(ups) from=$&stop_window to=18n
    echo "stop_dn_ps = $&stop_dn_ps"
    echo "stop_dn_later_max_v = $&stop_dn_later_max"
    echo "stop_up_max_v = $&stop_up_max"
  end
  let i = i + 1
end
.endc

.end
