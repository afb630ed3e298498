* ==============================================================================
* phase_detector.sp : behavioural reset-type detector for loop development
* ==============================================================================
.subckt phase_detector ref fb enable up upb dn dnb vbn vbp vdd vss

* enable is taken on a falling reference edge, half a period after tap0(n),
* which lies between tap8(n-1) and tap8(n) for any delay within T/2 of T. The
* first pair is then tap0(n+1) and tap8(n).
Ain    [ref fb enable] [dref dfb den] sense
Aone   one pullup
Afall  dref drefb invert
Aarm   den  drefb null null darm darmb flop
Aup    one dref null reset dup dupb flop
Adn    one dfb  null reset ddn ddnb flop
Aboth  [dup ddn] both delayed
Aoff   darm denb invert
Areset [both denb] reset either
Aout   [dup dupb ddn ddnb] [up upb dn dnb] drive

.model sense   adc_bridge(in_low=0.59 in_high=0.61 rise_delay=1p fall_delay=1p)
.model pullup  d_pullup
.model flop    d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p)
.model delayed d_and(rise_delay=100p fall_delay=20p)
.model invert  d_inverter(rise_delay=1p fall_delay=1p)
.model either  d_or(rise_delay=1p fall_delay=1p)
.model drive   dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

.ends phase_detector
