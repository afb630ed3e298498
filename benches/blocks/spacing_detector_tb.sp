* ==============================================================================
* spacing_detector_tb.sp : full count with 600 MHz taps on a 25 MHz clock
* ==============================================================================
.include corner.spice
.include cells.spice

.param period   = {1/600meg}
.param late     = 10p
.param taps_on  = 180n

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
Vdd    vdd      0  {vdd}
Ven    en_src   0  pulse(0 {vdd} 2n 100p 100p 1 2)
Ren    en_src   enable   1k
* Pair 5 (tap5 to tap6) is counted.
Vs2    s2_src   0  {vdd}
Vs1    s1_src   0  0
Vs0    s0_src   0  {vdd}
Rs2    s2_src   select2  1k
Rs1    s1_src   select1  1k
Rs0    s0_src   select0  1k

* ------------------------------------------------------------------------------
* Taps
* ------------------------------------------------------------------------------
* T/8 apart with the line's edge rates through the tap load, held low until
* taps_on. tap6 is late by `late`, so pair 5 reads a gap of T/8 + late.
Vt0    t0_src   0  pulse(0 {vdd} {taps_on + 0*period/8}        200p 150p {period/2 - 175p} {period})
Vt1    t1_src   0  pulse(0 {vdd} {taps_on + 1*period/8}        200p 150p {period/2 - 175p} {period})
Vt2    t2_src   0  pulse(0 {vdd} {taps_on + 2*period/8}        200p 150p {period/2 - 175p} {period})
Vt3    t3_src   0  pulse(0 {vdd} {taps_on + 3*period/8}        200p 150p {period/2 - 175p} {period})
Vt4    t4_src   0  pulse(0 {vdd} {taps_on + 4*period/8}        200p 150p {period/2 - 175p} {period})
Vt5    t5_src   0  pulse(0 {vdd} {taps_on + 5*period/8}        200p 150p {period/2 - 175p} {period})
Vt6    t6_src   0  pulse(0 {vdd} {taps_on + 6*period/8 + late} 200p 150p {period/2 - 175p} {period})
Vt7    t7_src   0  pulse(0 {vdd} {taps_on + 7*period/8}        200p 150p {period/2 - 175p} {period})
Vt8    t8_src   0  pulse(0 {vdd} {taps_on + 8*period/8}        200p 150p {period/2 - 175p} {period})
Rt0    t0_src   tap0     100
Rt1    t1_src   tap1     100
Rt2    t2_src   tap2     100
Rt3    t3_src   tap3     100
Rt4    t4_src   tap4     100
Rt5    t5_src   tap5     100
Rt6    t6_src   tap6     100
Rt7    t7_src   tap7     100
Rt8    t8_src   tap8     100
Ct0    tap0     0  30f
Ct1    tap1     0  30f
Ct2    tap2     0  30f
Ct3    tap3     0  30f
Ct4    tap4     0  30f
Ct5    tap5     0  30f
Ct6    tap6     0  30f
Ct7    tap7     0  30f
Ct8    tap8     0  30f

* ------------------------------------------------------------------------------
* Housekeeping clock
* ------------------------------------------------------------------------------
* Exactly 24 tap periods, so every hk_clk edge meets the taps at one phase.
* The edges before taps_on give the feedback charge with the taps stopped.
Vhk    hk_src   0  pulse(0 {vdd} 15n 100p 100p 19.9n 40n)
Rhk    hk_src   hk_clk   100

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
Xdut   tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 select2 select1 select0
+      hk_clk enable det vdd 0 spacing_detector
Cdet   det      0  5f                                  $ synchroniser input and wire

* Start below the threshold, so the first clock edge gives a one.
.ic v(xdut.vint)=0.50 v(det)=0

.options method=trap rshunt=1e9
.control
set noaskquit
save v(vdd) v(det) v(xdut.vint) @r.xdut.xci.r1[i] v(hk_clk) v(xdut.xor) @n.xdut.xmi6.nsg13_lv_pmos[ids]
tran 10p 1.2u
let hk     = 40e-9
let guard  = 2e-9
let half   = 0.5*v(vdd)[0]

* feedback cycles with the taps stopped: a one, then zeros
let first = 15e-9
let n = 0
while n lt 4
  let t_a = first + n*hk - guard
  let t_b = t_a + hk
  let t_d = first + n*hk + hk/4
  meas tran q_cycle integ @r.xdut.xci.r1[i] from=$&t_a to=$&t_b
  meas tran d_cycle find v(det) at=$&t_d
  if n = 0
    let q0 = q_cycle
    let d0 = d_cycle
  end
  if n = 1
    let q1 = q_cycle
    let d1 = d_cycle
  end
  if n = 2
    let q2 = q_cycle
    let d2 = d_cycle
  end
  let n = n + 1
end
let pattern_ok = (d0 gt half) & (d1 lt half) & (d2 lt half)
let kick = q2
let one  = q0 + q1 - 2*q2

* the spacing bench takes a one as the feedback current for a whole cycle
meas tran i_feedback avg @n.xdut.xmi6.nsg13_lv_pmos[ids] from=215e-9 to=1.175e-6
let one_current = abs(i_feedback)*hk

* XOR charge of one tap period, between hk_clk's falling edge at 195 ns and
* its next rising edge
let t_x = 196e-9
let t_y = t_x + 11/600e6
meas tran q_xor integ @r.xdut.xci.r1[i] from=$&t_x to=$&t_y
let q_ref = q_xor/11

* full count over the coherent cycles from 215 ns
let cycles = 24
let ones   = 0
let n = 0
while n lt cycles
  let t_d = 215e-9 + n*hk + hk/4
  meas tran d_cycle find v(det) at=$&t_d
  if d_cycle gt half
    let ones = ones + 1
  end
  let n = n + 1
end
let expected = -cycles*(24*q_ref + kick)/one
let per_1024 = expected*1024/cycles
meas tran vint_min min v(xdut.vint) from=215e-9 to=1.175e-6
meas tran vint_max max v(xdut.vint) from=215e-9 to=1.175e-6
echo "feedback_pattern_ok = $&pattern_ok"
let one_fc  = one*1e15
let kick_fc = kick*1e15
let xor_fc  = q_ref*1e15
echo "feedback_one_fc = $&one_fc"
echo "kickback_fc = $&kick_fc"
let one_current_fc = one_current*1e15
echo "one_from_current_fc = $&one_current_fc"
echo "xor_charge_per_period_fc = $&xor_fc"
echo "ones_counted = $&ones"
echo "ones_from_charge = $&expected"
let diff = ones - expected
echo "count_difference = $&diff"
echo "count_per_1024 = $&per_1024"
echo "vint_range_v = $&vint_min to $&vint_max"
.endc
.end
