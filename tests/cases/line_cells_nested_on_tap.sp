* cells whose sampler puts a cell of its own on a tap, which has no equivalent load
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss
XMa    arm    ref    mid    vss  sg13_lv_nmos w=0.3u l=0.13u
.ends phase_detector

.subckt charge_pump up upb dn dnb ibias vctrl hold vdd vss
XMcopy ibias  vctrl  vdd    vdd  sg13_lv_pmos w=1u l=0.13u
.ends charge_pump

.subckt tap_sampler clk tap2 tap1 sample2 sample1 vdd vss
Xin    tap2   s1     vdd    vss  sampler_input
.ends tap_sampler

.subckt spacing_detector tap2 tap1 tap0 hk_clk det vdd vss
XMt    tapb   tap0   tapm   vss  sg13_lv_nmos w=4u l=0.13u ng=2
.ends spacing_detector
