* ==============================================================================
* charge_pump_tb.sp : pump current match, lock drift and hold leakage
* ==============================================================================
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* An ideal source stands in for bias_mirror here only. The pump's reference
* is a copy of the line's starving current, so line_bias runs on vctrl.
Vsupply  vdd       0          {vdd}
Vrange   range_top 0          {vdd-0.3}
Iamp     vdd       ibias_amp  10u
Xlbias   vctrl     vbn        vbp  vdd vdd 0 line_bias

* ------------------------------------------------------------------------------
* Phase detector drive
* ------------------------------------------------------------------------------
* The DC values set the static cases. In the transients up and dn pulse
* together, 100 ps at half swing with 40 ps edges, once per 600 MHz cycle.
.param period = 1.667n
Vup      up_src    0  dc 0      pulse(0     {vdd} 0.5n 40p 40p 60p {period})
Vupb     upb_src   0  dc {vdd}  pulse({vdd} 0     0.5n 40p 40p 60p {period})
Vdn      dn_src    0  dc 0      pulse(0     {vdd} 0.5n 40p 40p 60p {period})
Vdnb     dnb_src   0  dc {vdd}  pulse({vdd} 0     0.5n 40p 40p 60p {period})
Rup      up_src    up         100
Rupb     upb_src   upb        100
Rdn      dn_src    dn         100
Rdnb     dnb_src   dnb        100
Vhold    hold      0          0

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------
Xpump    up upb dn dnb vbp ibias_amp vctrl hold vdd 0 charge_pump
Xfilter  vctrl 0 loop_filter

* vctrl is forced through Rforce, and currents are positive into vctrl. The
* drift run raises Rforce to 10 Mohm. That still sets the operating point to
* within about 12 mV at 125 C, where the off switches leak about 1 nA, and its
* 3.4 us time constant on the loop capacitor is long against the 12 ns read.
Vforce   vset      0          0.6
Rforce   vset      vctrl      1m

.control
set noaskquit

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
op
let supply = v(vdd)
let top    = v(range_top)
set supply = "$&supply"
set top    = "$&top"
let vvbp   = v(vbp)
let viamp  = v(ibias_amp)
echo "op vbp_node_v        $&vvbp"
echo "op ibias_amp_node_v  $&viamp"

setplot const
let rtop     = $top
let worst    = 0
let worst_at = 0
let up_ua    = 0
let dn_ua    = 0
let seen     = 0
setplot op1

* ------------------------------------------------------------------------------
* Static currents into vctrl
* ------------------------------------------------------------------------------
* The worst mismatch is taken over 0.3 V to vdd-0.3 V only. At the slow
* corner 0.9 V lies above that range and is printed for reference. At the
* typical corner vdd-0.3 V is 0.9 V and is run once.
foreach vc 0.3 0.45 0.6 0.75 0.9 $top
  let vcv  = $vc
  let skip = 0
  if abs(vcv - 0.9) < 1e-6
    let skip = const.seen
    let const.seen = 1
  end
  if skip < 0.5
    alter vforce dc = $vc

    alter vup  dc = $supply
    alter vupb dc = 0
    alter vdn  dc = 0
    alter vdnb dc = $supply
    op
    let const.up_ua = i(vforce)*1e6

    alter vup  dc = 0
    alter vupb dc = $supply
    alter vdn  dc = $supply
    alter vdnb dc = 0
    op
    let const.dn_ua = -i(vforce)*1e6

    alter vup  dc = $supply
    alter vupb dc = 0
    op
    let both_na  = i(vforce)*1e9
    let up_ua    = const.up_ua
    let dn_ua    = const.dn_ua
    let mismatch = 200*(up_ua-dn_ua)/(up_ua+dn_ua)
    let amis     = abs(mismatch)
    let vcv      = $vc
    echo "dc vctrl_v=$vc up_ua=$&up_ua dn_ua=$&dn_ua mismatch_pct=$&mismatch both_na=$&both_na"
    if vcv < const.rtop + 1e-6
      if amis > const.worst
        let const.worst    = amis
        let const.worst_at = vcv
      end
    end
  end
end
echo "dc worst_mismatch_pct $&const.worst at vctrl_v $&const.worst_at"

* ------------------------------------------------------------------------------
* Leakage into vctrl with hold high
* ------------------------------------------------------------------------------
alter vhold dc = $supply
foreach vc 0.3 0.6 $top
  alter vforce dc = $vc
  op
  let leak = i(vforce)*1e12
  echo "hold vctrl_v=$vc up_dn_high_leak_pa=$&leak"
end
alter vhold dc = 0

* ------------------------------------------------------------------------------
* Net charge per cycle with vctrl forced
* ------------------------------------------------------------------------------
* The phase error is the net charge over the up current at that vctrl.
foreach vc 0.3 0.6 $top
  alter vforce dc = $vc
  alter vup  dc = $supply
  alter vupb dc = 0
  alter vdn  dc = 0
  alter vdnb dc = $supply
  op
  let const.up_ua = i(vforce)*1e6
  alter vup  dc = 0
  alter vupb dc = $supply
  tran 5p 6.668n
  meas tran qnet integ i(vforce) from=1.667n to=6.668n
  let q_ac  = qnet/3*1e18
  let phase = qnet/3/(const.up_ua*1e-6)*1e12
  echo "tran vctrl_v=$vc net_charge_ac_per_cycle=$&q_ac phase_error_ps=$&phase"
end

* ------------------------------------------------------------------------------
* Free vctrl drift on the loop capacitor
* ------------------------------------------------------------------------------
alter rforce = 1e7
foreach vc 0.3 0.6 $top
  alter vforce dc = $vc
  tran 5p 16.67n
  meas tran vstart find v(vctrl) at=3.4n
  meas tran vend   find v(vctrl) at=15.07n
  let drift = (vend-vstart)/7*1e6
  echo "drift vctrl_v=$vc start_v=$&vstart drift_uv_per_cycle=$&drift"
end
.endc

.end
