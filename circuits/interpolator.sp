* ==============================================================================
* interpolator.sp : eight-leg phase interpolator with retiming and gate
* ==============================================================================
.subckt interpolator tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+ even3 even2 even1 even0 odd3 odd2 odd1 odd0
+ leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 req enable out ack vdd vss

* ------------------------------------------------------------------------------
* Request and enable inputs
* ------------------------------------------------------------------------------
* req reaches the master latch later than the code bits written with it, so
* a req that is caught always brings its code and ack never runs ahead. A
* rising enable is delayed the same way, so the gate never opens on a code
* older than the enable, while a falling enable passes at once.
XMd1n  req_d1     req        vss        vss  sg13_lv_nmos w=0.15u l=0.25u      $ delay, twice minimum length
XMd1p  req_d1     req        vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMd2n  req_d2     req_d1     vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMd2p  req_d2     req_d1     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMd3n  req_d3     req_d2     vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMd3p  req_d3     req_d2     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMd4n  req_late   req_d3     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u      $ strong, writes the master
XMd4p  req_late   req_d3     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

XMf1n  enable_d1  enable     vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMf1p  enable_d1  enable     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMf2n  enable_d2  enable_d1  vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMf2p  enable_d2  enable_d1  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMf3n  enable_d3  enable_d2  vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMf3p  enable_d3  enable_d2  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMf4n  enable_d4  enable_d3  vss        vss  sg13_lv_nmos w=0.15u l=0.25u
XMf4p  enable_d4  enable_d3  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.25u
XMf5   enable_nd  enable     f5         vss  sg13_lv_nmos w=0.3u  l=0.13u
XMf6   f5         enable_d4  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMf7   enable_nd  enable     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMf8   enable_nd  enable_d4  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMf9   enable_in  enable_nd  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u      $ strong, writes the master
XMf10  enable_in  enable_nd  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Master latches, closed while the clock is high
* ------------------------------------------------------------------------------
* Static, because taps stopped high hold them closed for as long as the
* reference is away.
XMme3a even3_m    mclk       even3      vss  sg13_lv_nmos w=0.3u  l=0.13u      $ pass gate, overrides the keeper
XMme3b even3_m    mclkb      even3      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMme3c even3_mb   even3_m    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u      $ drives the slave pass gate
XMme3d even3_mb   even3_m    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMme3e even3_m    even3_mb   vss        vss  sg13_lv_nmos w=0.15u l=1u         $ weak keeper, static through a stop
XMme3f even3_m    even3_mb   vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMme2a even2_m    mclk       even2      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme2b even2_m    mclkb      even2      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMme2c even2_mb   even2_m    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme2d even2_mb   even2_m    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMme2e even2_m    even2_mb   vss        vss  sg13_lv_nmos w=0.15u l=1u
XMme2f even2_m    even2_mb   vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMme1a even1_m    mclk       even1      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme1b even1_m    mclkb      even1      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMme1c even1_mb   even1_m    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme1d even1_mb   even1_m    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMme1e even1_m    even1_mb   vss        vss  sg13_lv_nmos w=0.15u l=1u
XMme1f even1_m    even1_mb   vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMme0a even0_m    mclk       even0      vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme0b even0_m    mclkb      even0      vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMme0c even0_mb   even0_m    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMme0d even0_mb   even0_m    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMme0e even0_m    even0_mb   vss        vss  sg13_lv_nmos w=0.15u l=1u
XMme0f even0_m    even0_mb   vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmo3a odd3_m     mclk       odd3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo3b odd3_m     mclkb      odd3       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmo3c odd3_mb    odd3_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo3d odd3_mb    odd3_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmo3e odd3_m     odd3_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmo3f odd3_m     odd3_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmo2a odd2_m     mclk       odd2       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo2b odd2_m     mclkb      odd2       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmo2c odd2_mb    odd2_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo2d odd2_mb    odd2_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmo2e odd2_m     odd2_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmo2f odd2_m     odd2_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmo1a odd1_m     mclk       odd1       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo1b odd1_m     mclkb      odd1       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmo1c odd1_mb    odd1_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo1d odd1_mb    odd1_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmo1e odd1_m     odd1_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmo1f odd1_m     odd1_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmo0a odd0_m     mclk       odd0       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo0b odd0_m     mclkb      odd0       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmo0c odd0_mb    odd0_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmo0d odd0_mb    odd0_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmo0e odd0_m     odd0_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmo0f odd0_m     odd0_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml7a leg7_m     mclk       leg7       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml7b leg7_m     mclkb      leg7       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml7c leg7_mb    leg7_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml7d leg7_mb    leg7_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml7e leg7_m     leg7_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml7f leg7_m     leg7_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml6a leg6_m     mclk       leg6       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml6b leg6_m     mclkb      leg6       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml6c leg6_mb    leg6_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml6d leg6_mb    leg6_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml6e leg6_m     leg6_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml6f leg6_m     leg6_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml5a leg5_m     mclk       leg5       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml5b leg5_m     mclkb      leg5       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml5c leg5_mb    leg5_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml5d leg5_mb    leg5_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml5e leg5_m     leg5_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml5f leg5_m     leg5_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml4a leg4_m     mclk       leg4       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml4b leg4_m     mclkb      leg4       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml4c leg4_mb    leg4_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml4d leg4_mb    leg4_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml4e leg4_m     leg4_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml4f leg4_m     leg4_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml3a leg3_m     mclk       leg3       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml3b leg3_m     mclkb      leg3       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml3c leg3_mb    leg3_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml3d leg3_mb    leg3_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml3e leg3_m     leg3_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml3f leg3_m     leg3_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml2a leg2_m     mclk       leg2       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml2b leg2_m     mclkb      leg2       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml2c leg2_mb    leg2_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml2d leg2_mb    leg2_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml2e leg2_m     leg2_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml2f leg2_m     leg2_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml1a leg1_m     mclk       leg1       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml1b leg1_m     mclkb      leg1       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml1c leg1_mb    leg1_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml1d leg1_mb    leg1_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml1e leg1_m     leg1_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml1f leg1_m     leg1_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMml0a leg0_m     mclk       leg0       vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml0b leg0_m     mclkb      leg0       vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMml0c leg0_mb    leg0_m     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMml0d leg0_mb    leg0_m     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMml0e leg0_m     leg0_mb    vss        vss  sg13_lv_nmos w=0.15u l=1u
XMml0f leg0_m     leg0_mb    vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmrqa req_m      mclk       req_late   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmrqb req_m      mclkb      req_late   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmrqc req_mb     req_m      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmrqd req_mb     req_m      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmrqe req_m      req_mb     vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmrqf req_m      req_mb     vdd        vdd  sg13_lv_pmos w=0.15u l=1u

XMmena enable_m   mclk       enable_in  vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmenb enable_m   mclkb      enable_in  vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMmenc enable_mb  enable_m   vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMmend enable_mb  enable_m   vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMmene enable_m   enable_mb  vss        vss  sg13_lv_nmos w=0.15u l=1u
XMmenf enable_m   enable_mb  vdd        vdd  sg13_lv_pmos w=0.15u l=1u

* ------------------------------------------------------------------------------
* Slave latches, loaded by a pulse after each rise of the clock
* ------------------------------------------------------------------------------
* The pulse starts after the master latches have closed and is timed from
* the clock's rise, so a reselected idle tap that ends the window early
* cannot cut a transfer short.
XMse3a even3_s    pulse      even3_mb   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMse3b even3_s    pulse_b    even3_mb   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse3c even3_q    even3_s    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u      $ drives a 1.2 um select gate
XMse3d even3_q    even3_s    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse3e even3_s    even3_q    vss        vss  sg13_lv_nmos w=0.15u l=2u
XMse3f even3_s    even3_q    vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMse2a even2_s    pulse      even2_mb   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMse2b even2_s    pulse_b    even2_mb   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse2c even2_q    even2_s    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMse2d even2_q    even2_s    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse2e even2_s    even2_q    vss        vss  sg13_lv_nmos w=0.15u l=2u
XMse2f even2_s    even2_q    vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMse1a even1_s    pulse      even1_mb   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMse1b even1_s    pulse_b    even1_mb   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse1c even1_q    even1_s    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMse1d even1_q    even1_s    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse1e even1_s    even1_q    vss        vss  sg13_lv_nmos w=0.15u l=2u
XMse1f even1_s    even1_q    vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMse0a even0_s    pulse      even0_mb   vss  sg13_lv_nmos w=0.6u  l=0.13u
XMse0b even0_s    pulse_b    even0_mb   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse0c even0_q    even0_s    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMse0d even0_q    even0_s    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMse0e even0_s    even0_q    vss        vss  sg13_lv_nmos w=0.15u l=2u
XMse0f even0_s    even0_q    vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMso3a odd3_s     pulse      odd3_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMso3b odd3_s     pulse_b    odd3_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso3c odd3_q     odd3_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMso3d odd3_q     odd3_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso3e odd3_s     odd3_q     vss        vss  sg13_lv_nmos w=0.15u l=2u
XMso3f odd3_s     odd3_q     vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMso2a odd2_s     pulse      odd2_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMso2b odd2_s     pulse_b    odd2_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso2c odd2_q     odd2_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMso2d odd2_q     odd2_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso2e odd2_s     odd2_q     vss        vss  sg13_lv_nmos w=0.15u l=2u
XMso2f odd2_s     odd2_q     vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMso1a odd1_s     pulse      odd1_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMso1b odd1_s     pulse_b    odd1_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso1c odd1_q     odd1_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMso1d odd1_q     odd1_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso1e odd1_s     odd1_q     vss        vss  sg13_lv_nmos w=0.15u l=2u
XMso1f odd1_s     odd1_q     vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMso0a odd0_s     pulse      odd0_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMso0b odd0_s     pulse_b    odd0_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso0c odd0_q     odd0_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMso0d odd0_q     odd0_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMso0e odd0_s     odd0_q     vss        vss  sg13_lv_nmos w=0.15u l=2u
XMso0f odd0_s     odd0_q     vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl7a leg7_s     pulse      leg7_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl7b leg7_s     pulse_b    leg7_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl7c leg7_even  leg7_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl7d leg7_even  leg7_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl7e leg7_s     leg7_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl7f leg7_s     leg7_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl6a leg6_s     pulse      leg6_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl6b leg6_s     pulse_b    leg6_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl6c leg6_even  leg6_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl6d leg6_even  leg6_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl6e leg6_s     leg6_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl6f leg6_s     leg6_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl5a leg5_s     pulse      leg5_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl5b leg5_s     pulse_b    leg5_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl5c leg5_even  leg5_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl5d leg5_even  leg5_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl5e leg5_s     leg5_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl5f leg5_s     leg5_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl4a leg4_s     pulse      leg4_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl4b leg4_s     pulse_b    leg4_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl4c leg4_even  leg4_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl4d leg4_even  leg4_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl4e leg4_s     leg4_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl4f leg4_s     leg4_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl3a leg3_s     pulse      leg3_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl3b leg3_s     pulse_b    leg3_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl3c leg3_even  leg3_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl3d leg3_even  leg3_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl3e leg3_s     leg3_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl3f leg3_s     leg3_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl2a leg2_s     pulse      leg2_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl2b leg2_s     pulse_b    leg2_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl2c leg2_even  leg2_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl2d leg2_even  leg2_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl2e leg2_s     leg2_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl2f leg2_s     leg2_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl1a leg1_s     pulse      leg1_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl1b leg1_s     pulse_b    leg1_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl1c leg1_even  leg1_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl1d leg1_even  leg1_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl1e leg1_s     leg1_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl1f leg1_s     leg1_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsl0a leg0_s     pulse      leg0_mb    vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsl0b leg0_s     pulse_b    leg0_mb    vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl0c leg0_even  leg0_s     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsl0d leg0_even  leg0_s     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsl0e leg0_s     leg0_even  vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsl0f leg0_s     leg0_even  vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsrqa req_s      pulse      req_mb     vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsrqb req_s      pulse_b    req_mb     vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsrqc req_q      req_s      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsrqd req_q      req_s      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsrqe req_s      req_q      vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsrqf req_s      req_q      vdd        vdd  sg13_lv_pmos w=0.15u l=2u

XMsena enable_s   pulse      enable_mb  vss  sg13_lv_nmos w=0.6u  l=0.13u
XMsenb enable_s   pulse_b    enable_mb  vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsenc enable_q   enable_s   vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMsend enable_q   enable_s   vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMsene enable_s   enable_q   vss        vss  sg13_lv_nmos w=0.15u l=2u
XMsenf enable_s   enable_q   vdd        vdd  sg13_lv_pmos w=0.15u l=2u

* ------------------------------------------------------------------------------
* Leg enables, both senses driven
* ------------------------------------------------------------------------------
* A held node on a leg's own gates would be kicked by the common node during
* the second edge, so the legs see inverter outputs only.
XMi7n  leg7_odd   leg7_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi7p  leg7_odd   leg7_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi6n  leg6_odd   leg6_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi6p  leg6_odd   leg6_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi5n  leg5_odd   leg5_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi5p  leg5_odd   leg5_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi4n  leg4_odd   leg4_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi4p  leg4_odd   leg4_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi3n  leg3_odd   leg3_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi3p  leg3_odd   leg3_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi2n  leg2_odd   leg2_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi2p  leg2_odd   leg2_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi1n  leg1_odd   leg1_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi1p  leg1_odd   leg1_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMi0n  leg0_odd   leg0_even  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMi0p  leg0_odd   leg0_even  vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Even mux, tap8 tap6 tap4 tap2
* ------------------------------------------------------------------------------
* Pseudo-NMOS so that all four inputs take the same path. Tap devices sit at
* the rail and select devices at the pick node, so an unselected stack hides
* its inner node from the pick node. With the order reversed, the first edge
* after taps stopped high came 35 ps late from charge left in those nodes.
* The ramp capacitor makes every edge slower than the tap spacing, so the
* legs blend two overlapping ramps.
XMes0  even_pick  even3_q    even_s0    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet0  even_s0    tap8       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u      $ 2.5 fF on the tap, strong against the pull-up
XMes1  even_pick  even2_q    even_s1    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet1  even_s1    tap6       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMes2  even_pick  even1_q    even_s2    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet2  even_s2    tap4       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMes3  even_pick  even0_q    even_s3    vss  sg13_lv_nmos w=1.2u  l=0.13u
XMet3  even_s3    tap2       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMepu  even_pick  vss        vdd        vdd  sg13_lv_pmos w=0.32u l=0.13u      $ trips near mid-rail, duty holds over tap edges
XMerp  even_ramp  even_pick  vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u      $ rising ramp about 250 ps 20-80 %
XMern  even_ramp  even_pick  vss        vss  sg13_lv_nmos w=1.0u  l=0.13u      $ sets duty, pick node rises late
XCer   even_ramp  vss        cap_cmim w=5.2u l=5.2u                            $ 40 fF swamps the legs' Miller load

* ------------------------------------------------------------------------------
* Odd mux, tap7 tap5 tap3 tap1
* ------------------------------------------------------------------------------
XMos0  odd_pick   odd3_q     odd_s0     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot0  odd_s0     tap7       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos1  odd_pick   odd2_q     odd_s1     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot1  odd_s1     tap5       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos2  odd_pick   odd1_q     odd_s2     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot2  odd_s2     tap3       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMos3  odd_pick   odd0_q     odd_s3     vss  sg13_lv_nmos w=1.2u  l=0.13u
XMot3  odd_s3     tap1       vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMopu  odd_pick   vss        vdd        vdd  sg13_lv_pmos w=0.32u l=0.13u
XMorp  odd_ramp   odd_pick   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMorn  odd_ramp   odd_pick   vss        vss  sg13_lv_nmos w=1.0u  l=0.13u
XCor   odd_ramp   vss        cap_cmim w=5.2u l=5.2u

* ------------------------------------------------------------------------------
* Clock and pulse
* ------------------------------------------------------------------------------
* The window opens once both selected ramps are past mid-swing, by which
* time both taps have been high for at least a ramp time. It closes as the
* first ramp falls back through mid-swing.
XMw1   window_n   even_ramp  w1         vss  sg13_lv_nmos w=0.6u  l=0.13u
XMw2   w1         odd_ramp   vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMw3   window_n   even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMw4   window_n   odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMw5   window     window_n   vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMw6   window     window_n   vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* While the gate is closed tap8 clocks the latches instead. A code caught
* half changed during a jump can select taps that never give a window, and
* this loads the next code all the same. The output is gated off meanwhile.
XMt1n  tap8_n     tap8       vss        vss  sg13_lv_nmos w=0.15u l=0.13u      $ one small gate on tap8
XMt1p  tap8_n     tap8       vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMt2n  tap8_b     tap8_n     vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt2p  tap8_b     tap8_n     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt3   clock_n    window     t3         vss  sg13_lv_nmos w=0.6u  l=0.13u
XMt4   t3         gate       vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMt5   clock_n    tap8_b     t4         vss  sg13_lv_nmos w=0.6u  l=0.13u
XMt6   t4         gateb      vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMt7   t5         window     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt8   t5         gate       vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt9   clock_n    tap8_b     t5         vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt10  clock_n    gateb      t5         vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMt11  clock      clock_n    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMt12  clock      clock_n    vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* The master latches stay closed while the clock is high and also while the
* pulse lasts, so the two can never be open together.
XMw7   mclkb      clock_n    w2         vss  sg13_lv_nmos w=1.2u  l=0.13u
XMw8   w2         pulse_b    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMw9   mclkb      clock_n    vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u      $ drives eighteen pass gates
XMw10  mclkb      pulse_b    vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMw11  mclk       mclkb      vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMw12  mclk       mclkb      vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u

* Pulse delay of two inverters, width of five
XMp1n  clock_d1   clock      vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMp1p  clock_d1   clock      vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMp2n  clock_d2   clock_d1   vss        vss  sg13_lv_nmos w=0.6u  l=0.13u      $ drives the pulse NAND
XMp2p  clock_d2   clock_d1   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMp3n  clock_d3   clock_d2   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMp3p  clock_d3   clock_d2   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMp4n  clock_d4   clock_d3   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMp4p  clock_d4   clock_d3   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMp5n  clock_d5   clock_d4   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMp5p  clock_d5   clock_d4   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMp6n  clock_d6   clock_d5   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMp6p  clock_d6   clock_d5   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMp7n  clock_d7   clock_d6   vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMp7p  clock_d7   clock_d6   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u

* The slave is held while enable is low and the gate still open, so a reset
* never moves the output before the gate has closed.
XMh1   keep_n     armed      h1         vss  sg13_lv_nmos w=0.6u  l=0.13u      $ faster than the pulse delay
XMh2   h1         enable     vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMh3   keep_n     armed      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMh4   keep_n     enable     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMh5   slave_en   keep_n     h2         vss  sg13_lv_nmos w=0.6u  l=0.13u
XMh6   h2         gate       vss        vss  sg13_lv_nmos w=0.6u  l=0.13u
XMh7   slave_en   keep_n     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMh8   slave_en   gate       vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMh9   armed      enable_mb  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMh10  armed      enable_mb  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u

* Pulse, NAND of the delayed clock, its inverted end and slave_en. The NAND
* drives the PMOS pass gates itself, so both halves open within one stage.
XMq1   pulse_b    clock_d2   q1         vss  sg13_lv_nmos w=3u    l=0.13u ng=2 $ three in series, 8.8 fF of wire and eighteen gates
XMq2   q1         clock_d7   q2         vss  sg13_lv_nmos w=3u    l=0.13u ng=2
XMq3   q2         slave_en   vss        vss  sg13_lv_nmos w=3u    l=0.13u ng=2
XMq4   pulse_b    clock_d2   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMq5   pulse_b    clock_d7   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMq6   pulse_b    slave_en   vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u
XMq7   pulse      pulse_b    vss        vss  sg13_lv_nmos w=1.2u  l=0.13u
XMq8   pulse      pulse_b    vdd        vdd  sg13_lv_pmos w=2.4u  l=0.13u ng=2 $ 8.8 fF of wire and eighteen gates

* ------------------------------------------------------------------------------
* Legs
* ------------------------------------------------------------------------------
* Data devices sit at the rails and enable devices at the common node, so a
* leg that listens to the other mux hides its idle ramp from the common node.
XMl7a  leg7_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl7b  mix        leg7_odd   leg7_pe    vdd  sg13_lv_pmos w=1u    l=0.5u       $ long enables slow the common node
XMl7c  mix        leg7_even  leg7_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl7d  leg7_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl7e  leg7_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl7f  mix        leg7_even  leg7_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl7g  mix        leg7_odd   leg7_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl7h  leg7_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl6a  leg6_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl6b  mix        leg6_odd   leg6_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl6c  mix        leg6_even  leg6_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl6d  leg6_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl6e  leg6_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl6f  mix        leg6_even  leg6_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl6g  mix        leg6_odd   leg6_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl6h  leg6_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl5a  leg5_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl5b  mix        leg5_odd   leg5_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl5c  mix        leg5_even  leg5_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl5d  leg5_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl5e  leg5_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl5f  mix        leg5_even  leg5_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl5g  mix        leg5_odd   leg5_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl5h  leg5_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl4a  leg4_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl4b  mix        leg4_odd   leg4_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl4c  mix        leg4_even  leg4_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl4d  leg4_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl4e  leg4_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl4f  mix        leg4_even  leg4_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl4g  mix        leg4_odd   leg4_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl4h  leg4_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl3a  leg3_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl3b  mix        leg3_odd   leg3_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl3c  mix        leg3_even  leg3_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl3d  leg3_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl3e  leg3_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl3f  mix        leg3_even  leg3_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl3g  mix        leg3_odd   leg3_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl3h  leg3_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl2a  leg2_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl2b  mix        leg2_odd   leg2_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl2c  mix        leg2_even  leg2_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl2d  leg2_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl2e  leg2_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl2f  mix        leg2_even  leg2_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl2g  mix        leg2_odd   leg2_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl2h  leg2_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl1a  leg1_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl1b  mix        leg1_odd   leg1_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl1c  mix        leg1_even  leg1_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl1d  leg1_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl1e  leg1_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl1f  mix        leg1_even  leg1_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl1g  mix        leg1_odd   leg1_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl1h  leg1_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

XMl0a  leg0_pe    even_ramp  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl0b  mix        leg0_odd   leg0_pe    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl0c  mix        leg0_even  leg0_ne    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl0d  leg0_ne    even_ramp  vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMl0e  leg0_po    odd_ramp   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMl0f  mix        leg0_even  leg0_po    vdd  sg13_lv_pmos w=1u    l=0.5u
XMl0g  mix        leg0_odd   leg0_no    vss  sg13_lv_nmos w=0.3u  l=0.5u
XMl0h  leg0_no    odd_ramp   vss        vss  sg13_lv_nmos w=0.15u l=0.13u

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------
XMr1n  phase      mix        vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr1p  phase      mix        vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMr2n  phaseb     phase      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMr2p  phaseb     phase      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u

* ------------------------------------------------------------------------------
* Gate flop, loads enable as phase falls
* ------------------------------------------------------------------------------
* The gate opens once enable has passed the slave latch, that is once the
* codes written with it are in place, and closes at the first fall of phase
* after enable falls. A phase that never falls is overridden by force below.
XMg1a  master_p   enable     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg1b  master_p   armed      vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg1c  master_p   enable_q   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg2   master     phaseb     master_p   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg3   master     phase      master_n   vss  sg13_lv_nmos w=0.45u l=0.13u
XMg4a  master_n   enable     g4         vss  sg13_lv_nmos w=0.45u l=0.13u      $ three in series
XMg4b  g4         armed      g5         vss  sg13_lv_nmos w=0.45u l=0.13u
XMg4c  g5         enable_q   vss        vss  sg13_lv_nmos w=0.45u l=0.13u
XMg5   masterb    master     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg6   masterb    master     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg7   master     masterb    vss        vss  sg13_lv_nmos w=0.15u l=1.5u       $ weak keeper, static through a stop
XMg8   master     masterb    vdd        vdd  sg13_lv_pmos w=0.15u l=1.5u
XMg9   slave_p    masterb    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg10  gateb      phase      slave_p    vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg11  gateb      phaseb     slave_n    vss  sg13_lv_nmos w=0.3u  l=0.13u      $ three in series
XMg12  slave_n    masterb    slave_f    vss  sg13_lv_nmos w=0.3u  l=0.13u
XMg17  slave_f    force_b    vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMg18  gateb      force_b    vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u      $ closes the gate, overrides the keeper
XMg13  gate       gateb      vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMg14  gate       gateb      vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMg15  gateb      gate       vss        vss  sg13_lv_nmos w=0.15u l=1.5u       $ weak keeper
XMg16  gateb      gate       vdd        vdd  sg13_lv_pmos w=0.15u l=1.5u

* ------------------------------------------------------------------------------
* Stalled phase, three tap8 rises with enable low
* ------------------------------------------------------------------------------
* A mux left without a select after power-up stops phase, and with it the gate
* flop. Three flops on tap8, cleared while enable is high, then close the gate
* from outside so tap8 loads every latch. A live phase closes the gate within
* a period of enable falling, about a period before force, so force does not
* cut an output pulse.
XMe1n  enable_lo  enable     vss        vss  sg13_lv_nmos w=0.15u l=0.13u      $ minimum, off the output path
XMe1p  enable_lo  enable     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u

* Flop 1
XMc1a  stall1_m   tap8_n     vdd        vss  sg13_lv_nmos w=0.15u l=0.13u      $ minimum devices, a period of slack at each flop
XMc1b  stall1_m   tap8_b     vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc1c  stall1_x   stall1_m   stall1_a   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc1d  stall1_a   enable_lo  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc1e  stall1_x   stall1_m   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc1f  stall1_x   enable_lo  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc1g  stall1_m   stall1_x   stall1_b   vss  sg13_lv_nmos w=0.15u l=0.13u      $ clocked keeper
XMc1h  stall1_b   tap8_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1i  stall1_m   stall1_x   stall1_c   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc1j  stall1_c   tap8_n     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc1k  stall1_s   tap8_b     stall1_x   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1l  stall1_s   tap8_n     stall1_x   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc1m  stall1_q   stall1_s   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1n  stall1_q   enable     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1o  stall1_d   enable     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u      $ series pair at twice the width
XMc1p  stall1_q   stall1_s   stall1_d   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc1q  stall1_s   stall1_q   stall1_e   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1r  stall1_e   tap8_n     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc1s  stall1_s   stall1_q   stall1_f   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc1t  stall1_f   tap8_b     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u

* Flop 2
XMc2a  stall2_m   tap8_n     stall1_q   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2b  stall2_m   tap8_b     stall1_q   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc2c  stall2_x   stall2_m   stall2_a   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc2d  stall2_a   enable_lo  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc2e  stall2_x   stall2_m   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc2f  stall2_x   enable_lo  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc2g  stall2_m   stall2_x   stall2_b   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2h  stall2_b   tap8_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2i  stall2_m   stall2_x   stall2_c   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc2j  stall2_c   tap8_n     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc2k  stall2_s   tap8_b     stall2_x   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2l  stall2_s   tap8_n     stall2_x   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc2m  stall2_q   stall2_s   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2n  stall2_q   enable     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2o  stall2_d   enable     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc2p  stall2_q   stall2_s   stall2_d   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc2q  stall2_s   stall2_q   stall2_e   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2r  stall2_e   tap8_n     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc2s  stall2_s   stall2_q   stall2_f   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc2t  stall2_f   tap8_b     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u

* Flop 3
XMc3a  stall3_m   tap8_n     stall2_q   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3b  stall3_m   tap8_b     stall2_q   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc3c  stall3_x   stall3_m   stall3_a   vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc3d  stall3_a   enable_lo  vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMc3e  stall3_x   stall3_m   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc3f  stall3_x   enable_lo  vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc3g  stall3_m   stall3_x   stall3_b   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3h  stall3_b   tap8_b     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3i  stall3_m   stall3_x   stall3_c   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc3j  stall3_c   tap8_n     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc3k  stall3_s   tap8_b     stall3_x   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3l  stall3_s   tap8_n     stall3_x   vdd  sg13_lv_pmos w=0.3u  l=0.13u
XMc3m  stall3_q   stall3_s   vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3n  stall3_q   enable     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3o  stall3_d   enable     vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc3p  stall3_q   stall3_s   stall3_d   vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMc3q  stall3_s   stall3_q   stall3_e   vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3r  stall3_e   tap8_n     vss        vss  sg13_lv_nmos w=0.15u l=0.13u
XMc3s  stall3_s   stall3_q   stall3_f   vdd  sg13_lv_pmos w=0.15u l=0.13u
XMc3t  stall3_f   tap8_b     vdd        vdd  sg13_lv_pmos w=0.15u l=0.13u

XMe2n  force_b    stall3_q   vss        vss  sg13_lv_nmos w=0.15u l=0.13u      $ one PMOS and one NMOS gate
XMe2p  force_b    stall3_q   vdd        vdd  sg13_lv_pmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------
* gateb changes just after phase falls, so the NOR opens and closes only
* while its output is low.
XMo1   out        phaseb     vss        vss  sg13_lv_nmos w=0.4u  l=0.13u
XMo2   out        gateb      vss        vss  sg13_lv_nmos w=0.4u  l=0.13u
XMo3   out_p      gateb      vdd        vdd  sg13_lv_pmos w=1.6u  l=0.13u      $ series pair, drives the buffer input
XMo4   out        phaseb     out_p      vdd  sg13_lv_pmos w=1.6u  l=0.13u

* ------------------------------------------------------------------------------
* Acknowledge
* ------------------------------------------------------------------------------
XMa1n  ack_b      req_q      vss        vss  sg13_lv_nmos w=0.3u  l=0.13u
XMa1p  ack_b      req_q      vdd        vdd  sg13_lv_pmos w=0.6u  l=0.13u
XMa2n  ack        ack_b      vss        vss  sg13_lv_nmos w=0.6u  l=0.13u      $ route to the logic's synchroniser
XMa2p  ack        ack_b      vdd        vdd  sg13_lv_pmos w=1.2u  l=0.13u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Floorplan sketch: a row of eighteen latch slices at 2.9 um, the row of eight
* legs at 3 um under it, then the muxes (0.48 um a device), ramps, window and
* gate. Each load is count x pitch x capacitance per um. Metal1 0.085 fF/um is
* a 0.16 um wire from the nominal area and perimeter values of the kit's magic
* extraction rules, Metal2 0.169 and Metal3 0.183 fF/um are from the layer RC
* table of the kit's librelane configuration.
Cw_mix     mix        vss        5.4f                                          $ 8 x 3 um M2 x 0.169 + 16 x 1 um M1 x 0.085 = 5.4 fF
Cw_even_r  even_ramp  vss        4.7f                                          $ 8 x 3 um M2 x 0.169 + 16 x 0.5 um M1 x 0.085 = 4.7 fF
Cw_odd_r   odd_ramp   vss        4.7f                                          $ 8 x 3 um M2 x 0.169 + 16 x 0.5 um M1 x 0.085 = 4.7 fF
Cw_even_p  even_pick  vss        0.5f                                          $ 12 x 0.48 um M1 x 0.085 = 0.5 fF
Cw_odd_p   odd_pick   vss        0.5f                                          $ 12 x 0.48 um M1 x 0.085 = 0.5 fF
Cw_tap8    tap8       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap7    tap7       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap6    tap6       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap5    tap5       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap4    tap4       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap3    tap3       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap2    tap2       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_tap1    tap1       vss        1.8f                                          $ 1 x 10 um M3 x 0.183 = 1.8 fF
Cw_mclk    mclk       vss        8.8f                                          $ 18 x 2.9 um M2 x 0.169 = 8.8 fF
Cw_mclkb   mclkb      vss        8.8f                                          $ 18 x 2.9 um M2 x 0.169 = 8.8 fF
Cw_pulse   pulse      vss        8.8f                                          $ 18 x 2.9 um M2 x 0.169 = 8.8 fF
Cw_pulse_b pulse_b    vss        8.8f                                          $ 18 x 2.9 um M2 x 0.169 = 8.8 fF
Cw_even3   even3_q    vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_even2   even2_q    vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_even1   even1_q    vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_even0   even0_q    vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_odd3    odd3_q     vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_odd2    odd2_q     vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_odd1    odd1_q     vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_odd0    odd0_q     vss        5.3f                                          $ 7 x 2.9 um M2 x 0.169 + 1 x 10 um M3 x 0.183 = 5.3 fF
Cw_leg7e   leg7_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg7o   leg7_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg6e   leg6_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg6o   leg6_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg5e   leg5_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg5o   leg5_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg4e   leg4_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg4o   leg4_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg3e   leg3_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg3o   leg3_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg2e   leg2_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg2o   leg2_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg1e   leg1_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg1o   leg1_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_leg0e   leg0_even  vss        1.7f                                          $ 1 x 10 um M2 x 0.169 = 1.7 fF
Cw_leg0o   leg0_odd   vss        0.3f                                          $ 1 x 3 um M1 x 0.085 = 0.3 fF
Cw_phase   phase      vss        0.7f                                          $ 16 x 0.48 um M1 x 0.085 = 0.7 fF
Cw_out     out        vss        1.0f                                          $ 1 x 6 um M2 x 0.169 = 1.0 fF
Cw_ack     ack        vss        3.4f
Cw_tap8_n  tap8_n     vss        1.5f                                          $ 3 x 2.9 um M2 x 0.169 = 1.5 fF
Cw_tap8_b  tap8_b     vss        1.5f                                          $ 3 x 2.9 um M2 x 0.169 = 1.5 fF
Cw_force   force_b    vss        0.8f                                          $ 1 x 5 um M2 x 0.169 = 0.8 fF                                          $ 7 x 2.9 um M2 x 0.169 = 3.4 fF

.ends interpolator
