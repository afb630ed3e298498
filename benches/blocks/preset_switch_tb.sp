* ==============================================================================
* preset_switch_tb.sp : preset settling, release step and off leakage
* ==============================================================================
.include corner.spice
.include cells.spice

* ------------------------------------------------------------------------------
* Supply and preset control
* ------------------------------------------------------------------------------
Vsupply  vdd       0          {vdd}
Vpreset  preset_s  0          pulse(0 {vdd} 1n 50p 50p 500n 1200n)
Rpreset  preset_s  preset     100
Vbias_en bias_en   0          {vdd}

* ------------------------------------------------------------------------------
* Stiff preset level, vctrl starting high
* ------------------------------------------------------------------------------
Vstiff   vpreset_a 0          0.55
Xstiff   vctrl_a   vpreset_a  preset vdd 0 preset_switch
Cloop_a  vctrl_a   0          1.33p                       $ loop filter

* ------------------------------------------------------------------------------
* Ladder preset level, vctrl starting low
* ------------------------------------------------------------------------------
* Code 1 puts the most resistance behind vpreset.
Xbias    bias_en   0 0 bias_en amp_out vpreset_b vlow vhigh vdd 0 bias_mirror
XMampld  amp_out   amp_out    0       0  sg13_lv_nmos w=4u l=1u   $ pump amplifier diode
Xladder  vctrl_b   vpreset_b  preset vdd 0 preset_switch
Cloop_b  vctrl_b   0          1.33p                       $ loop filter

* ------------------------------------------------------------------------------
* Leakage probe
* ------------------------------------------------------------------------------
Vleak    vctrl_c   0          0.55
Vlevel   vpreset_c 0          0.55
Xleak    vctrl_c   vpreset_c  preset vdd 0 preset_switch

.ic v(vctrl_a)=0.9 v(vctrl_b)=0.3

.control
set noaskquit

* ------------------------------------------------------------------------------
* Off-state leakage into vctrl over 0.3 to 0.9 V
* ------------------------------------------------------------------------------
* Positive current flows from the switch into vctrl.
dc Vleak 0.3 0.9 0.05
let leak_pa = i(vleak)*1e12
let worst   = vecmax(abs(leak_pa))
let leak_low  = leak_pa[0]
let leak_mid  = leak_pa[5]
let leak_high = leak_pa[12]
echo "leak at 0.30 V pA    $&leak_low"
echo "leak at 0.55 V pA    $&leak_mid"
echo "leak at 0.90 V pA    $&leak_high"
echo "leak worst pA        $&worst"

* ------------------------------------------------------------------------------
* Settling and release
* ------------------------------------------------------------------------------
tran 10p 520n
meas tran level_b find v(vpreset_b) at=0.9n
meas tran a_1mv  when v(vctrl_a)=0.551   cross=last to=500n
meas tran a_5mv  when v(vctrl_a)=0.555   cross=last to=500n
let b_1 = level_b-1m
let b_5 = level_b-5m
meas tran b_1mv  when v(vctrl_b)=b_1     cross=last to=500n
meas tran b_5mv  when v(vctrl_b)=b_5     cross=last to=500n
meas tran a_held find v(vctrl_a) at=500n
meas tran a_open find v(vctrl_a) at=520n
meas tran b_held find v(vctrl_b) at=500n
meas tran b_open find v(vctrl_b) at=520n
let a_1mv  = (a_1mv-1.025n)*1e9
let a_5mv  = (a_5mv-1.025n)*1e9
let b_1mv  = (b_1mv-1.025n)*1e9
let b_5mv  = (b_5mv-1.025n)*1e9
let a_step = (a_open-a_held)*1e3
let b_step = (b_open-b_held)*1e3
echo "stiff settle 5 mV ns    $&a_5mv"
echo "stiff settle 1 mV ns    $&a_1mv"
echo "stiff release step mV   $&a_step"
echo "ladder vpreset V        $&level_b"
echo "ladder settle 5 mV ns   $&b_5mv"
echo "ladder settle 1 mV ns   $&b_1mv"
echo "ladder release step mV  $&b_step"
.endc

.end
