* ==============================================================================
* ref_divider_tb.sp : divide ratio, clear and stopped reference
* ==============================================================================
.include corner.spice
.include cells.spice

.param period    = 1.66667n
.param edge_ps   = 150
.param edge      = {edge_ps*1p/0.6}
.param release   = {5n + 0.3*period}
.param clear_at  = 170n
.param stop_at   = {release + 40*period + period/4}

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
Vdd    vdd      0  {vdd}

* ------------------------------------------------------------------------------
* Running reference
* ------------------------------------------------------------------------------
* rst is released in mid-period and asserted again at clear_at while ref_div
* is high, to show the asynchronous clear.
Vclk   clk_src  0  pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
Vrst   rst_src  0  pwl(0 {vdd} {release} {vdd} {release + 100p} 0
+                  {clear_at} 0 {clear_at + 100p} {vdd} {clear_at + 20n} {vdd} {clear_at + 20.1n} 0)
Rclk   clk_src  clk      100
Rrst   rst_src  rst      100

Xrun   clk rst ref_div vdd 0 ref_divider
Cdiv   ref_div  0  5f                                  $ synchroniser input and wire

* ------------------------------------------------------------------------------
* Reference stopped high and low
* ------------------------------------------------------------------------------
* Kit inverters with the footer or the header cut at stop_at stop each clock
* at one level. The sources run on, so that level is refreshed every period.
Vhi    hi_src   0  pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})
Rhi    hi_src   hi_gate  100
XMhi   hi_clk   hi_gate  vdd      vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMhs   hi_clk   hi_gate  hi_mid   0    sg13_lv_nmos w=0.8u  l=0.13u
XMhe   hi_mid   run_hi   0        0    sg13_lv_nmos w=0.8u  l=0.13u
Vrun   run_hi   0  pwl(0 {vdd} {stop_at} {vdd} {stop_at + 50p} 0)
Vlo    lo_src   0  pulse(0 {vdd} {1n + period/2} {edge} {edge} {period/2 - edge} {period})
Rlo    lo_src   lo_gate  100
XMlp   lo_clk   lo_gate  lo_mid   vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMle   lo_mid   run_lo   vdd      vdd  sg13_lv_pmos w=1.6u  l=0.13u
XMln   lo_clk   lo_gate  0        0    sg13_lv_nmos w=0.8u  l=0.13u
Vrunl  run_lo   0  pwl(0 0 {stop_at} 0 {stop_at + 50p} {vdd})
Vrsts  rsts_src 0  pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
Rrsts  rsts_src rsts     100

Xhi    hi_clk rsts div_hi vdd 0 ref_divider
Xlo    lo_clk rsts div_lo vdd 0 ref_divider
Chi    div_hi   0  5f                                  $ synchroniser input and wire
Clo    div_lo   0  5f                                  $ synchroniser input and wire

.control
set noaskquit
let t        = 1.66667e-9
let release  = 5e-9 + 0.3*t
let clear_at = 170e-9
set edges = ( 60 150 )
let e = 1
while e le 2
  set edge_ps = $edges[$&e]
  alterparam edge_ps = $edge_ps
  reset
  if e = 1
    tran 20p 300n
  else
    tran 20p 700n
  end
  let half = 0.5*v(vdd)[0]

* held low in reset, first edges after release
  meas tran held_max max v(ref_div) from=1n to=$&release
  meas tran first_rise when v(ref_div)=$&half rise=1 td=$&release
  meas tran first_fall when v(ref_div)=$&half fall=1 td=$&release
  meas tran second_rise when v(ref_div)=$&half rise=2 td=$&release
  let ratio     = (second_rise - first_rise)/t
  let high_pct  = (first_fall - first_rise)/(second_rise - first_rise)*100
  let to_first  = (first_rise - release)/t
  echo "reset_ref_div_max_v_edge$edge_ps = $&held_max"
  echo "divide_ratio_edge$edge_ps = $&ratio"
  echo "ref_div_high_pct_edge$edge_ps = $&high_pct"
  echo "release_to_first_rise_periods_edge$edge_ps = $&to_first"

* asynchronous clear
  let rst_half = clear_at + 50e-12
  meas tran cleared when v(ref_div)=$&half fall=1 td=$&rst_half
  let clear_ps = (cleared - rst_half)*1e12
  echo "clear_delay_ps_edge$edge_ps = $&clear_ps"
  let settle    = cleared + 1e-9
  let clear_end = clear_at + 20e-9
  meas tran clear_max max v(ref_div) from=$&settle to=$&clear_end
  echo "cleared_ref_div_max_v_edge$edge_ps = $&clear_max"
  let e = e + 1
end

* stopped reference, last run only
* Every stage is dynamic, so the floating nodes are watched as well as
* ref_div. The drift is given in mV per microsecond.
let stop_at    = release + 40*t + t/4
let quiet_from = stop_at + 100e-9
let quiet_to   = 700e-9
let span_us    = (quiet_to - quiet_from)*1e6
set sides = ( hi lo )
let s = 1
while s le 2
  set side = $sides[$&s]
  meas tran div_min min v(div_$side) from=$&quiet_from to=$&quiet_to
  meas tran div_max max v(div_$side) from=$&quiet_from to=$&quiet_to
  echo "stopped_{$side}_ref_div_min_v = $&div_min"
  echo "stopped_{$side}_ref_div_max_v = $&div_max"
  let drift = 0
  let k = 1
  while k le 6
    meas tran node_start find v(x{$side}.qb$&k) at=$&quiet_from
    meas tran node_end find v(x{$side}.qb$&k) at=$&quiet_to
    let change = abs(node_end - node_start)
    if change gt drift
      let drift = change
    end
    meas tran node_start find v(x{$side}.y$&k) at=$&quiet_from
    meas tran node_end find v(x{$side}.y$&k) at=$&quiet_to
    let change = abs(node_end - node_start)
    if change gt drift
      let drift = change
    end
    let k = k + 1
  end
  let drift_rate = drift/span_us*1000
  echo "stopped_{$side}_worst_node_drift_mv_per_us = $&drift_rate"
  let s = s + 1
end
.endc
.end
