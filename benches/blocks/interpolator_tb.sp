* ==============================================================================
* interpolator_tb.sp : positions, running steps and gate at 600 MHz
* ==============================================================================
.include corner.spice
.include cells.spice

.param period = {1/600meg}
.param edge   = 80p

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vsupply  vdd      0      {vdd}
Vinterp  vdd      vddi   0
Vbuffer  vdd      vddb   0

* ------------------------------------------------------------------------------
* Taps, T/8 apart, tap8 on the tap0 edge
* ------------------------------------------------------------------------------
Vtap8    tap8_s   0      pulse(0 {vdd} {0*period/8} {edge} {edge} {period/2-edge} {period})
Vtap7    tap7_s   0      pulse(0 {vdd} {7*period/8} {edge} {edge} {period/2-edge} {period})
Vtap6    tap6_s   0      pulse(0 {vdd} {6*period/8} {edge} {edge} {period/2-edge} {period})
Vtap5    tap5_s   0      pulse(0 {vdd} {5*period/8} {edge} {edge} {period/2-edge} {period})
Vtap4    tap4_s   0      pulse(0 {vdd} {4*period/8} {edge} {edge} {period/2-edge} {period})
Vtap3    tap3_s   0      pulse(0 {vdd} {3*period/8} {edge} {edge} {period/2-edge} {period})
Vtap2    tap2_s   0      pulse(0 {vdd} {2*period/8} {edge} {edge} {period/2-edge} {period})
Vtap1    tap1_s   0      pulse(0 {vdd} {1*period/8} {edge} {edge} {period/2-edge} {period})
Rtap8    tap8_s   tap8   100
Rtap7    tap7_s   tap7   100
Rtap6    tap6_s   tap6   100
Rtap5    tap5_s   tap5   100
Rtap4    tap4_s   tap4   100
Rtap3    tap3_s   tap3   100
Rtap2    tap2_s   tap2   100
Rtap1    tap1_s   tap1   100

* ------------------------------------------------------------------------------
* Codes and enable, set from the control section
* ------------------------------------------------------------------------------
Veven3   even3_s  0      0
Veven2   even2_s  0      0
Veven1   even1_s  0      0
Veven0   even0_s  0      0
Vodd3    odd3_s   0      0
Vodd2    odd2_s   0      0
Vodd1    odd1_s   0      0
Vodd0    odd0_s   0      0
Vleg7    leg7_s   0      0
Vleg6    leg6_s   0      0
Vleg5    leg5_s   0      0
Vleg4    leg4_s   0      0
Vleg3    leg3_s   0      0
Vleg2    leg2_s   0      0
Vleg1    leg1_s   0      0
Vleg0    leg0_s   0      0
Venable  enable_s 0      {vdd}
Vreq     req_s    0      0
Reven3   even3_s  even3  100
Reven2   even2_s  even2  100
Reven1   even1_s  even1  100
Reven0   even0_s  even0  100
Rodd3    odd3_s   odd3   100
Rodd2    odd2_s   odd2   100
Rodd1    odd1_s   odd1   100
Rodd0    odd0_s   odd0   100
Rleg7    leg7_s   leg7   100
Rleg6    leg6_s   leg6   100
Rleg5    leg5_s   leg5   100
Rleg4    leg4_s   leg4   100
Rleg3    leg3_s   leg3   100
Rleg2    leg2_s   leg2   100
Rleg1    leg1_s   leg1   100
Rleg0    leg0_s   leg0   100
Renable  enable_s enable 100
Rreq     req_s    req    100
Cack     ack      0      29f                      $ route and the synchroniser flop

* ------------------------------------------------------------------------------
* Interpolator, buffer and strobe load
* ------------------------------------------------------------------------------
Xinterp  tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1
+        even3 even2 even1 even0 odd3 odd2 odd1 odd0
+        leg7 leg6 leg5 leg4 leg3 leg2 leg1 leg0 req enable phase ack vddi 0 interpolator
Xbuffer  phase    out    vddb 0  output_buffer
Cload    out      0      150f                              $ strobe pin and route

* The latches hold a valid code of adjacent taps at the start, as a running
* interpolator does.
.ic v(xinterp.even3_s)=0 v(xinterp.even3_q)={vdd} v(xinterp.odd0_s)=0 v(xinterp.odd0_q)={vdd}
+ v(xinterp.even2_s)={vdd} v(xinterp.even2_q)=0
+ v(xinterp.even1_s)={vdd} v(xinterp.even1_q)=0
+ v(xinterp.even0_s)={vdd} v(xinterp.even0_q)=0
+ v(xinterp.odd3_s)={vdd} v(xinterp.odd3_q)=0
+ v(xinterp.odd2_s)={vdd} v(xinterp.odd2_q)=0
+ v(xinterp.odd1_s)={vdd} v(xinterp.odd1_q)=0
+ v(xinterp.req_s)={vdd} v(xinterp.req_q)=0
+ v(xinterp.leg0_s)={vdd} v(xinterp.leg0_even)=0
+ v(xinterp.leg1_s)={vdd} v(xinterp.leg1_even)=0
+ v(xinterp.leg2_s)={vdd} v(xinterp.leg2_even)=0
+ v(xinterp.leg3_s)={vdd} v(xinterp.leg3_even)=0
+ v(xinterp.leg4_s)={vdd} v(xinterp.leg4_even)=0
+ v(xinterp.leg5_s)={vdd} v(xinterp.leg5_even)=0
+ v(xinterp.leg6_s)={vdd} v(xinterp.leg6_even)=0
+ v(xinterp.leg7_s)={vdd} v(xinterp.leg7_even)=0
+ v(xinterp.enable_s)=0 v(xinterp.enable_q)={vdd} v(xinterp.gate)={vdd} v(xinterp.gateb)=0

.control
set noaskquit
let vsup     = @vsupply[dc]
let half     = vsup/2
let period   = 1/600e6
let lsb      = period/64
let codeedge = 100e-12
let settle   = 3*period

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* A position p = 8k + m is written as its interval k and step m. A leg bit is
* high on the even mux. Even k has its even tap on tap k (tap8 for k = 0) and
* m legs low, on the odd tap. Odd k has m legs high, on the even tap k+1. Legs
* move from leg0 up in both cases, so one step changes one wire, and (k, 8) to
* (k+1, 0) only reselects the idle mux. req toggles with every code written.
* Cases 0 to 8 hold one position, 9 and 10 step by one while running, with 16
* updates spaced 17T/16 so that they land at 16 phases of the period, and 11
* gates the output while the code jumps. The gate case places enable from plist
* entries 3 (p = 8) and 7 (p = 40).
compose plist   values 0 1 7 8 9 31 32 40 63
compose climbk  values 0 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0 0
compose climbm  values 4 5 6 7 8 0 1 2 3 2 1 0 8 7 6 5 4
compose wrapk   values 7 7 7 7 7 0 0 0 0 0 0 0 7 7 7 7 7
compose wrapm   values 4 5 6 7 8 0 1 2 3 2 1 0 8 7 6 5 4
let npos   = length(plist)
let delay  = vector(npos)
let width  = vector(npos)
let phup   = vector(npos)
let phdown = vector(npos)
let rises  = vector(40)
let falls  = vector(40)

* Scalars set between runs are made here, in the constant plot, so that each
* new transient plot still sees them.
let tfirst = 0
let tgap   = 0
let tstop  = 0
let toff1  = 0
let ton1   = 0
let toff2  = 0
let ton2   = 0

let case = 0
while case lt npos + 3

  * ----------------------------------------------------------------------------
  * Code sequence and run length
  * ----------------------------------------------------------------------------
  if case lt npos
    let seqk    = vector(2)
    let seqm    = vector(2)
    let seqk[0] = floor(plist[case]/8)
    let seqm[0] = plist[case] - 8*seqk[0]
    let seqk[1] = seqk[0]
    let seqm[1] = seqm[0]
    let tfirst  = period
    let tgap    = period
    let tstop   = 5*period
  end
  if case eq npos
    let seqk  = climbk
    let seqm  = climbm
  end
  if case eq npos + 1
    let seqk  = wrapk
    let seqm  = wrapm
  end
  if case ge npos
    let tgap  = 17*period/16
    let tfirst = settle + 0.2*period
    let tstop = tfirst + 16*tgap + 3*period
  end
  if case eq npos + 2
    compose seqk values 5 1
    compose seqm values 0 0
    let tfirst = 6.3*period
    let tstop  = 18*period
  end

  * ----------------------------------------------------------------------------
  * Code bits into piecewise-linear sources
  * ----------------------------------------------------------------------------
  let ns = length(seqk)
  let s = 0
  while s lt ns
    let k     = seqk[s]
    let m     = seqm[s]
    let kodd  = k - 2*floor(k/2)
    let teven = k + kodd
    let todd  = k + 1 - kodd
    let e3 = vsup*((teven eq 8) + (teven eq 0))
    let e2 = vsup*(teven eq 6)
    let e1 = vsup*(teven eq 4)
    let e0 = vsup*(teven eq 2)
    let o3 = vsup*(todd eq 7)
    let o2 = vsup*(todd eq 5)
    let o1 = vsup*(todd eq 3)
    let o0 = vsup*(todd eq 1)
    let l7 = vsup*(kodd*(7 lt m) + (1-kodd)*(7 ge m))
    let l6 = vsup*(kodd*(6 lt m) + (1-kodd)*(6 ge m))
    let l5 = vsup*(kodd*(5 lt m) + (1-kodd)*(5 ge m))
    let l4 = vsup*(kodd*(4 lt m) + (1-kodd)*(4 ge m))
    let l3 = vsup*(kodd*(3 lt m) + (1-kodd)*(3 ge m))
    let l2 = vsup*(kodd*(2 lt m) + (1-kodd)*(2 ge m))
    let l1 = vsup*(kodd*(1 lt m) + (1-kodd)*(1 ge m))
    let l0 = vsup*(kodd*(0 lt m) + (1-kodd)*(0 ge m))
    if s eq 0
      set we3 = "0 $&e3"
      set we2 = "0 $&e2"
      set we1 = "0 $&e1"
      set we0 = "0 $&e0"
      set wo3 = "0 $&o3"
      set wo2 = "0 $&o2"
      set wo1 = "0 $&o1"
      set wo0 = "0 $&o0"
      set wl7 = "0 $&l7"
      set wl6 = "0 $&l6"
      set wl5 = "0 $&l5"
      set wl4 = "0 $&l4"
      set wl3 = "0 $&l3"
      set wl2 = "0 $&l2"
      set wl1 = "0 $&l1"
      set wl0 = "0 $&l0"
      set wrq = "0 0"
      let prq = 0
    else
      let ta = tfirst + (s-1)*tgap
      let tb = ta + codeedge
      set we3 = "$we3 $&ta $&pe3 $&tb $&e3"
      set we2 = "$we2 $&ta $&pe2 $&tb $&e2"
      set we1 = "$we1 $&ta $&pe1 $&tb $&e1"
      set we0 = "$we0 $&ta $&pe0 $&tb $&e0"
      set wo3 = "$wo3 $&ta $&po3 $&tb $&o3"
      set wo2 = "$wo2 $&ta $&po2 $&tb $&o2"
      set wo1 = "$wo1 $&ta $&po1 $&tb $&o1"
      set wo0 = "$wo0 $&ta $&po0 $&tb $&o0"
      set wl7 = "$wl7 $&ta $&pl7 $&tb $&l7"
      set wl6 = "$wl6 $&ta $&pl6 $&tb $&l6"
      set wl5 = "$wl5 $&ta $&pl5 $&tb $&l5"
      set wl4 = "$wl4 $&ta $&pl4 $&tb $&l4"
      set wl3 = "$wl3 $&ta $&pl3 $&tb $&l3"
      set wl2 = "$wl2 $&ta $&pl2 $&tb $&l2"
      set wl1 = "$wl1 $&ta $&pl1 $&tb $&l1"
      set wl0 = "$wl0 $&ta $&pl0 $&tb $&l0"
      let rq = vsup - prq
      set wrq = "$wrq $&ta $&prq $&tb $&rq"
      let prq = rq
    end
    let pe3 = e3
    let pe2 = e2
    let pe1 = e1
    let pe0 = e0
    let po3 = o3
    let po2 = o2
    let po1 = o1
    let po0 = o0
    let pl7 = l7
    let pl6 = l6
    let pl5 = l5
    let pl4 = l4
    let pl3 = l3
    let pl2 = l2
    let pl1 = l1
    let pl0 = l0
    let s = s + 1
  end
  set we3 = "$we3 1 $&e3"
  set we2 = "$we2 1 $&e2"
  set we1 = "$we1 1 $&e1"
  set we0 = "$we0 1 $&e0"
  set wo3 = "$wo3 1 $&o3"
  set wo2 = "$wo2 1 $&o2"
  set wo1 = "$wo1 1 $&o1"
  set wo0 = "$wo0 1 $&o0"
  set wl7 = "$wl7 1 $&l7"
  set wl6 = "$wl6 1 $&l6"
  set wl5 = "$wl5 1 $&l5"
  set wl4 = "$wl4 1 $&l4"
  set wl3 = "$wl3 1 $&l3"
  set wl2 = "$wl2 1 $&l2"
  set wl1 = "$wl1 1 $&l1"
  set wl0 = "$wl0 1 $&l0"
  set wrq = "$wrq 1 $&prq"
  alter @veven3[pwl] = [ $we3 ]
  alter @veven2[pwl] = [ $we2 ]
  alter @veven1[pwl] = [ $we1 ]
  alter @veven0[pwl] = [ $we0 ]
  alter @vodd3[pwl]  = [ $wo3 ]
  alter @vodd2[pwl]  = [ $wo2 ]
  alter @vodd1[pwl]  = [ $wo1 ]
  alter @vodd0[pwl]  = [ $wo0 ]
  alter @vleg7[pwl]  = [ $wl7 ]
  alter @vleg6[pwl]  = [ $wl6 ]
  alter @vleg5[pwl]  = [ $wl5 ]
  alter @vleg4[pwl]  = [ $wl4 ]
  alter @vleg3[pwl]  = [ $wl3 ]
  alter @vleg2[pwl]  = [ $wl2 ]
  alter @vleg1[pwl]  = [ $wl1 ]
  alter @vleg0[pwl]  = [ $wl0 ]
  alter @vreq[pwl]   = [ $wrq ]

  * ----------------------------------------------------------------------------
  * Enable, placed on the interpolated signal of the static runs
  * ----------------------------------------------------------------------------
  if case eq npos + 2
    let mid40  = phup[7] + (phdown[7] - phup[7])/2
    let mid8h  = phup[3] + (phdown[3] - phup[3])/2
    let mid8l  = phdown[3] + (period - (phdown[3] - phup[3]))/2
    let mid40  = mid40 - period*floor(mid40/period)
    let mid8h  = mid8h - period*floor(mid8h/period)
    let mid8l  = mid8l - period*floor(mid8l/period)
    let toff1  = 4*period + mid40
    let ton1   = 9*period + mid8h
    let toff2  = 12*period + mid8l
    let ton2   = 15*period + mid8l
    let toff1b = toff1 + codeedge
    let ton1b  = ton1 + codeedge
    let toff2b = toff2 + codeedge
    let ton2b  = ton2 + codeedge
    alter @venable[pwl] = [ 0 $&vsup $&toff1 $&vsup $&toff1b 0 $&ton1 0 $&ton1b $&vsup $&toff2 $&vsup $&toff2b 0 $&ton2 0 $&ton2b $&vsup ]
  else
    alter @venable[pwl] = [ 0 $&vsup 1 $&vsup ]
  end

  tran 10p $&tstop

  * ----------------------------------------------------------------------------
  * Static positions
  * ----------------------------------------------------------------------------
  if case lt npos
    let p = plist[case]
    meas tran tref  when v(tap8)=half rise=3
    meas tran tup   when v(out)=half  rise=1 td=tref
    meas tran tdown when v(out)=half  fall=1 td=tup
    meas tran thup  when v(xinterp.phase)=half rise=1 td=tref
    meas tran thdn  when v(xinterp.phase)=half fall=1 td=thup
    let delay[case]  = tup - tref
    let width[case]  = tdown - tup
    let phup[case]   = thup - tref
    let phdown[case] = thdn - tref
    if case eq 0
      meas tran trise20 when v(out)='0.2*vsup' rise=2
      meas tran trise80 when v(out)='0.8*vsup' rise=2
      meas tran tfall80 when v(out)='0.8*vsup' fall=2
      meas tran tfall20 when v(out)='0.2*vsup' fall=2
      meas tran ramp20r when v(xinterp.even_ramp)='0.2*vsup' rise=2
      meas tran ramp80r when v(xinterp.even_ramp)='0.8*vsup' rise=2
      meas tran ramp80f when v(xinterp.even_ramp)='0.8*vsup' fall=2
      meas tran ramp20f when v(xinterp.even_ramp)='0.2*vsup' fall=2
      meas tran iinterp avg i(vinterp) from=tref to='tref+period'
      meas tran ibuffer avg i(vbuffer) from=tref to='tref+period'
      meas tran qtap1 integ i(vtap1) from='tref+period/8-0.1n' to='tref+period/8+0.3n'
      meas tran qtap3 integ i(vtap3) from='tref+3*period/8-0.1n' to='tref+3*period/8+0.3n'
      let out_rise_ps = (trise80 - trise20)*1e12
      let out_fall_ps = (tfall20 - tfall80)*1e12
      let ramp_rise_ps = (ramp80r - ramp20r)*1e12
      let ramp_fall_ps = (ramp20f - ramp80f)*1e12
      let p_interp_uw = iinterp*vsup*1e6
      let p_buffer_uw = ibuffer*vsup*1e6
      let ctap1_ff    = -qtap1/vsup*1e15
      let ctap3_ff    = -qtap3/vsup*1e15
      echo "static p=0 out_rise_20_80_ps = $&out_rise_ps out_fall_80_20_ps = $&out_fall_ps"
      echo "static p=0 ramp_rise_20_80_ps = $&ramp_rise_ps ramp_fall_80_20_ps = $&ramp_fall_ps"
      echo "static p=0 power_interp_uw = $&p_interp_uw power_buffer_uw = $&p_buffer_uw"
      echo "static p=0 tap_load_ff selected = $&ctap1_ff idle = $&ctap3_ff"
    end
    let turns = floor((delay[0] + p*lsb - delay[case])/period + 0.5)
    let delay[case] = delay[case] + turns*period
    let d_ps  = delay[case]*1e12
    let e_lsb = (delay[case] - delay[0] - p*lsb)/lsb
    let w_pct = width[case]/period*100
    echo "static p=$&p delay_ps = $&d_ps error_lsb = $&e_lsb high_pct = $&w_pct"
  end

  * ----------------------------------------------------------------------------
  * Pulses of the running cases
  * ----------------------------------------------------------------------------
  * The edge loops stop at the last edge of the run, found first with
  * rise=last and fall=last, so no measure runs past the end of the run.
  if case ge npos
    let nmax = floor((tstop - settle)/period) - 1
    meas tran tend_r when v(out)=half rise=last
    meas tran tend_f when v(out)=half fall=last
    let nr   = 0
    let i = 1
    while i le nmax
      meas tran tx when v(out)=half rise=$&i td=settle
      let rises[nr] = tx
      let nr = nr + 1
      let i = i + 1
      if tx ge tend_r
        break
      end
    end
    let tfirstrise = rises[0]
    let nf = 0
    let i = 1
    while i le nmax
      meas tran tx when v(out)=half fall=$&i td=tfirstrise
      let falls[nf] = tx
      let nf = nf + 1
      let i = i + 1
      if tx ge tend_f
        break
      end
    end
    let minhigh = period
    let minlow  = period
    let maxjump = 0
    let i = 0
    while i lt nf
      let minhigh = min(minhigh, falls[i] - rises[i])
      if i lt nr - 1
        let minlow  = min(minlow, rises[i+1] - falls[i])
        let maxjump = max(maxjump, abs(rises[i+1] - rises[i] - period))
      end
      let i = i + 1
    end
    let high_pct = minhigh/period*100
    let low_pct  = minlow/period*100
    let jump_lsb = maxjump/lsb
    if case eq npos
      echo "climb p=4..11..4 edges = $&nr min_high_pct = $&high_pct min_low_pct = $&low_pct max_edge_move_lsb = $&jump_lsb"
    end
    if case eq npos + 1
      echo "wrap p=60..67..60 edges = $&nr min_high_pct = $&high_pct min_low_pct = $&low_pct max_edge_move_lsb = $&jump_lsb"
    end
    if case eq npos + 2
      meas tran t8 when v(tap8)=half rise=1
      meas tran topen when v(out)=half rise=1 td=ton1
      let dopen = topen - t8
      let dopen = dopen - period*floor(dopen/period)
      let dstat = delay[3] - period*floor(delay[3]/period)
      let dopen_ps = dopen*1e12
      let dshift_ps = (dopen - dstat)*1e12
      let wait_ps = (topen - ton1)*1e12
      echo "gate p=40 off, jump to p=8, on, off, on edges = $&nr min_high_pct = $&high_pct min_low_pct = $&low_pct"
      echo "gate first edge after enable: delay_ps = $&dopen_ps from static p=8 = $&dshift_ps wait_ps = $&wait_ps"
    end
  end

  let case = case + 1
end
.endc

.end
