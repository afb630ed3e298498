* cells for the equivalent load tests, one device of each kind on a tap
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss
XMa    arm    ref    mid    vss  sg13_lv_nmos w=0.3u l=0.13u
XMb    mid    enable vss    vss  sg13_lv_nmos w=0.3u l=0.13u   $ behind the tap device, gate held
XMc    mid    inner  vss    vss  sg13_lv_nmos w=0.3u l=0.13u   $ gate driven inside, not copied
XMd    inner  arm    vss    vss  sg13_lv_nmos w=0.3u l=0.13u   $ driven by the path, not copied
Cw_mid mid    vss    0.5f
Cw_in  inner  vss    0.5f
XMs    load   vbp    vdd    vdd  sg13_lv_pmos w=18.6u l=0.18u ng=4
XRd    arm    slow   vss         rhigh w=0.5u l=7u
.ends phase_detector

.subckt charge_pump up upb dn dnb ibias vctrl hold vdd vss
XMcopy ibias  vctrl  vdd    vdd  sg13_lv_pmos w=1u l=0.13u
.ends charge_pump

.subckt tap_sampler clk tap2 tap1 sample2 sample1 vdd vss
XMp    clkb   clk    vdd    vdd  sg13_lv_pmos w=0.5u l=0.13u
XMn    clkb   clk    vss    vss  sg13_lv_nmos w=0.8u l=0.13u
XM2    s1     tap2
+      vdd    vdd    sg13_lv_pmos w=0.8u l=0.13u
Cw_t1  tap1   vss    1.8f
.ends tap_sampler

.subckt spacing_detector tap2 tap1 tap0 hk_clk det vdd vss
XMt    tapb   tap0   tapm   vss  sg13_lv_nmos w=4u l=0.13u ng=2
XMk    det    hk_clk vss    vss  sg13_lv_nmos w=1u l=0.13u
.ends spacing_detector
