* cells for the gate capacitor test: a tap input with MOS capacitors behind it
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss
XMa    arm    ref    vss    vss  sg13_lv_nmos w=0.3u l=0.13u
XMg    vss    arm    vss    vss  sg13_lv_nmos w=6u   l=0.5u    $ gate capacitor on the path, copied
XMh    vdd    arm    vdd    vdd  sg13_lv_pmos w=6u   l=0.5u    $ gate capacitor on the path, copied
XMi    inner  arm    vss    vss  sg13_lv_nmos w=0.3u l=0.13u   $ drain driven inside, not copied
XMj    vss    inner  vss    vss  sg13_lv_nmos w=6u   l=0.5u    $ gate off the path, not copied
.ends phase_detector
