* ==============================================================================
* preset_switch.sp : low-leakage transmission gate from vpreset to vctrl
* ==============================================================================
.subckt preset_switch vctrl vpreset preset vdd vss

* ------------------------------------------------------------------------------
* Gate drive
* ------------------------------------------------------------------------------
XMip   presetb preset  vdd     vdd  sg13_lv_pmos w=0.5u  l=0.13u
XMin   presetb preset  vss     vss  sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Transmission gate
* ------------------------------------------------------------------------------
* Off-state leakage at 125 C is set by the PMOS drain junction to its n-well,
* which grows with width and not with length. The PMOS is kept narrow and the
* NMOS carries the on current. The ladder tap and code mux behind vpreset are
* 21 to 39 kohm, which set the settling of vctrl into the loop capacitor, so a
* wider switch would not shorten it.
XMn    vctrl   preset  vpreset vss  sg13_lv_nmos w=6u    l=0.13u  $ well under the ladder's 32 kohm
XMp    vctrl   presetb vpreset vdd  sg13_lv_pmos w=0.3u  l=0.13u  $ narrow for n-well junction leakage

* ------------------------------------------------------------------------------
* Release charge dummy
* ------------------------------------------------------------------------------
* Half-width NMOS with drain and source on vctrl takes back the channel charge
* that XMn releases onto vctrl when preset falls. Its gate tunnelling is the
* largest off-state leakage at the fast corner (about 70 pA at vctrl = 0.3 V).
XMd    vctrl   presetb vctrl   vss  sg13_lv_nmos w=3u    l=0.13u  $ half of XMn

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
Cw_vp  vpreset vss   6.9f                         $ metal3 30 um from the bias mirror's ladder x 0.23
Cw_pb  presetb vss   1.3f                         $ metal2 5 um to both gates

.ends preset_switch
