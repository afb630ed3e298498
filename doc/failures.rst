.. ==============================================================================
.. failures.rst : design failures met, with cause and fix
.. ==============================================================================

Design failures
===============

Each note gives what failed, its cause and the fix. Runs are at
``typ_1p20V_25C`` unless a note says otherwise.

1. Delay line
-------------

1.1 Stage four times too slow
   The first stage, with varactor units of 0.3 um and 29 units on its output
   node, took 610 ps a stage at the highest vctrl. The varactors alone put
   about 70 fF on the node while the starvers carried under 100 uA. The unit
   was cut to minimum width, the band groups to three units a node, and the
   starving mirrors were raised to 5 : 1.

1.2 No control at the top of the range
   With a 0.5 um PMOS diode in ``line_bias`` the stage delay stopped moving
   above vctrl = 0.6 V. The diode's gate fell to about 0.2 V, so the vctrl
   device left saturation. The diode was widened to 2 um and the stage
   starvers scaled with it.

1.3 Line stalls at the slow end
   With the fixed share of the bias current cut to a 0.15 um device, a stage
   took 2.4 ns at vctrl = 0.3 V in a high band and the line no longer swung
   fully at 600 MHz. The fixed device was restored to 0.45/2 um.

1.4 Band bank short of its target ratio
   Even with the varactors dominating a node, one NAND2 or NOR2 unit changes
   its swing-averaged capacitance by only about 1.5 : 1, so the whole band bank
   gives about 1.3 : 1 of stage delay, not the 1.5 : 1 of node capacitance that
   the plan asked for. The shortfall is taken by a wider vctrl range. It stays
   open until the line bench is built.

1.5 No band for 400 MHz at the first preset voltage
   The line sweep gave 2.30 ns for band 7 at vctrl = 0.5 V, so with vpreset at
   0.55 V no band reached 2.5 ns and the search would fail at 400 MHz. vpreset
   was moved to 0.45 V and the window's low threshold to 0.35 V.

2. Closing the loop
-------------------

The loop of ``benches/dev/loop_dev.sp`` (reference buffer, line, detector,
pump and capacitor) was closed on behavioural blocks and the blocks were then
swapped for transistors one at a time with ``benches/dev/swap.py``, at 600 MHz
from vctrl = 0.45 V. The table gives each step.

.. list-table::
   :header-rows: 1

   * - Step
     - On transistors
     - Lock (ns)
     - Static error (ps)
   * - models
     - reference buffer input only
     - 76
     - 0.0
   * - line
     - line and line bias
     - 31
     - 0.4
   * - detector
     - and the phase detector
     - 28
     - 8.5
   * - pump
     - and the charge pump
     - 58
     - 23.9

2.1 Behavioural detector locked on the wrong pair
   With enable taken on a rising tap 0 edge, a line slower than one period let
   tap 8 of the previous cycle through first. The detector then paired it with
   the next tap 0, pumped down and vctrl ran to its rail. enable is now taken on
   the falling tap 0 edge, which lies between tap8(n-1) and tap8(n) for any delay
   within half a period of T.

2.2 Static error grew with the transistor pump
   The transistor pump left 23.9 ps of static error where the ideal pump left
   8.5 ps. The steering switches store charge on the source nodes during the
   break-before-make gap, and the detector's edges are slower than the 40 ps
   of the pump's own bench. It is inside the 30 ps limit and stays open for the
   corners.

3. The whole core
-----------------

3.1 No operating point for dll_core
   After the latches of ``vctrl_monitor`` were reordered, the operating point of
   the whole core failed in gmin and source stepping, with a NaN in the bias
   mirror. The loop run now starts with ``uic``. The nodes of the bias mirror,
   the pump and the line bias start at the operating point of those blocks
   alone, which converges, and everything else starts from zero.

3.2 vctrl preset lost through the capacitor's series resistor
   ``.ic`` on vctrl alone left the capacitor's inner plate at 0 V, and the
   55 mohm series resistor of cap_cmim pulled vctrl to about 0.1 V, where the
   line no longer toggled. The inner plate is now preset too.

3.3 Pump bias took 150 ns to start under uic
   With ``.ic`` on the bias nodes and ``uic``, the pump's input node still
   started near 0.1 V and reached its 0.45 V operating point only after about
   150 ns. That node is loaded only by the gates of the pump's wide mirrors,
   and ``.ic`` did not hold it. The unsettled pump drove vctrl to 1.02 V and
   tap 8 to 88 ps early. The loop run now holds every bias node at its own
   operating point through a testbench switch for the first 3 ns, and with
   that the loop settled at every point where the line covers the period.

3.4 Slow settling tail at 600 MHz
   At ``typ_1p20V_25C`` and 600 MHz the error crossed zero 66 ns after arming
   and then drifted to -17 ps with a time constant of about 40 ns, so it was
   within 5 ps of its final value only 101 ns after arming and a 200 ns run
   was too short for the 100 ns that must follow. The run was lengthened to
   270 ns. The cause of the tail has not been traced.

4. Line coverage over corners
-----------------------------

4.1 No band at slow 600 MHz and fast 400 MHz
   In the loop bench, band 0 took 2110 ps at vctrl = vdd - 0.3 V at
   ``slow_1p14V_125C``, and band 7 took 1793 ps at vpreset at
   ``fast_1p26V_m40C``. The first-cut line covers 1.48 to 3.29 ns at typical,
   2.2 : 1, where the corners need about 3.3 : 1 at each corner. It stays open
   with the line bench.

5. Line over corners
--------------------

5.1 Line start-up overshoot after bias_enable
   With the line at band 0, vctrl at vpreset and 600 MHz, the tap 0 to tap 8
   delay rose to 3.73 ns (2.24 T) about 12 ns after ``bias_enable`` at
   ``typ_1p20V_25C`` and 3.84 ns at ``slow_1p14V_125C``, and was still falling
   30 ns later. The beta multiplier of ``line_bias`` (5 uA, 2 um mirrors) took
   over 30 ns to start, so the fixed share of the starving current lagged the
   vctrl share. It now runs at 12 uA with 0.5 um mirrors and a 1 : 1 copy.
   The peak is 2742 ps (1.65 T) at typical, 2983 ps (1.79 T) at slow and
   2268 ps (no overshoot) at fast, from line transients with the equivalent
   tap loads. The slow tail left comes from vbp, whose PMOS diode is small
   against the starver gates. It is not fixed.

5.2 Equivalent tap loads read fast
   To cut the line bench's CPU time, each block that reads a tap is replaced by
   copies of its devices on the taps. A first cut that copied only the devices
   gated by a tap left the spacing detector's sources floating, and the line
   read 1.1 % fast with the tap 8 duty 1.6 % off. The copies now follow each
   channel path through every device whose gate is on a rail, a line net or a
   held input. The residual at typical is 0.5 % of delay and 0.1 % of duty.

5.3 Short windows lost the tap 0 high time
   Windows of one period and one stage delay hold no whole high pulse of tap 0,
   and the bench fell back to three-period windows. The high time is now the
   period less a whole low pulse when no high pulse fits.

5.4 A fault that crashed the bench
   The first planted line fault cut vctrl from the bias and slowed the line so
   far that the bench crashed at typical and slow, which proves nothing. The
   fault is now the beta multiplier's resistor entered 3.7 um long for 37 um.
   At typical the bench runs to its end with a longest delay of 1601 ps, so
   ``band_reaches_400mhz`` fails while the other line rows hold.

5.5 Crossing corners
   At ss, -40 C and 1.14 V the line crawls at vlow (longest delay 10 ns, tap 0
   swing at vctrl = 0 V of 0.68 V), because the fixed share falls to 7.4 uA.
   At ff, 125 C and 1.14 V the longest delay is 1842 ps and 400 MHz is missed,
   because the fixed share rises to 18.6 uA. The cause of that spread has not
   been traced, and both crossings are listed as open.

6. Spacing detector and bench
-----------------------------

6.1 Trim made the spacing worse
   At typical, seed 1, the untrimmed rising error was 3.4 ps, and the trim
   drove stage 3 to code 0 and stage 6 to code 1 before ``trim_failed``
   restored the codes. The XOR read the mean of the rising and falling gaps,
   and the line's rise and fall mismatch reached 10 ps within one stage, far
   above the 3 ps budget. The detector now passes the XOR pulse only while
   tap k is high, so it reads the rising gap that the row judges. The feedback
   current was halved to keep the count near 512 at T/8.

6.2 Follower offset
   The follower that holds the dump node sat 70 to 80 mV below the integrator,
   because it ran from about 8 uA and had to source the XOR current. Its tail
   was raised to about 32 uA, with 600 fF on the dump node.

6.3 Select settling at the slow corner
   The detector alone read up to 2.8 ps off a planted gap in the first half
   period after a select change at ``slow_1p14V_125C``. The select decoder was
   minimum size. At four times minimum the residual is 0.47 ps.

6.4 Detector offsets under mismatch
   On ideal taps at typical, the worst pair residual over seeds 1 to 4 was 3.9,
   3.3, 7.6 and 1.6 ps, set by the tree legs and the tap gates. Legs twice as
   wide or half as wide made it worse. Doubling the leg PMOS alone brought the
   rms of the worst pair over nine seeds from 4.2 to 3.2 ps. No further fix
   was found.

6.5 Coarser steps moved the reading
   A 20 ps largest time step saved a third of the CPU time but moved the
   detector's nominal residual from 0.46 to 2.3 ps, and dropping the select
   settle gave 3.0 ps. Both were kept as they were.

6.6 Operating point refused under sign-off
   With KLU, ngspice warns of a singular matrix at a node that changes from
   run to run before gmin stepping converges, and the bench took every such
   warning as a failure. The warning is now excused only when the same output
   reports that gmin stepping completed.

6.7 Stage 8 uses the whole trim range
   Stage 8 read +8.7 to +12.6 ps untrimmed in several samples, more than the
   trim can take off, so ``trim_failed`` was set and the codes returned to 8.
   With tap 8's dummy load in ``phase_detector`` scaled from 0.93 to 0.60 of a
   stage input, the same sample read +5.85 ps and trimmed to 6.06 ps. The
   dummy is not changed yet, and ``spacing_trimmed`` stays open. A later
   reading of each sample at its final codes showed that the trim range was
   enough and that the detector read tap 8's slower edge (16.1).

6.8 Pair 6 reads slow in the line
   In two samples the detector read stage 7 about 6 to 7.5 ps slower than its
   rising edges show, while the detector alone on equal tap edges reads
   within 0.7 ps. The cause has not been found. The two runs did not share
   a mismatch draw, because ngspice draws in deck order and the detector
   then came after the line (16.2).

6.9 Equivalent loads missed the tap 8 dummy
   With every receiving block replaced by equivalent loads, stage 8 read
   3.7 ps faster than with the blocks placed whole. The ninth-stage dummy in
   ``phase_detector`` loads its node with two MOS capacitors whose gates sit
   on that internal node, and the copies follow channels only, so they were
   left out. The spacing bench places ``phase_detector`` whole and the other
   blocks as equivalent loads, within 0.33 ps of the whole-block deck at the
   same CPU time.

6.10 Stage 8 slow without mismatch
   At typical without mismatch stage 8 is 5.1 ps slow and the trim fails.
   Taps 1 to 7 carry a stage input, the interpolators and the sampler, while
   tap 8 carries the detector's own input, its ninth-stage dummy at 0.93 of a
   stage input and the same sampler, about 6 um more gate in all. Tap 8
   rises in 131 ps and taps 1 to 7 in 113 to 116 ps. The dummy was sized to
   match tap 0 for the static error, so both aims cannot be met with the
   dummy alone. It stays open with ``spacing_trimmed``.

7. Tracking pump and detector
-----------------------------

7.1 Bandwidth above the ceiling
   With a fixed 20 uA pump, the model gave ``bandwidth_to_ref`` of 0.14 at
   typical and 0.5 at fast (400 MHz, band 0), where the kept band locks at
   low vctrl and the line's gain is steep. The pump's reference is now a copy
   of the line's whole starving current with one PMOS on ``vbp``, so K times I
   follows the delay over the current and stays nearly flat over bands,
   process and temperature. The first cut gave a factor of 0.39 to 0.57 per
   cycle over bands and frequencies at typical, flat as intended but too high
   for a 0.46 pF capacitor, which was raised to 1.33 pF.

7.2 Mirrors in triode at low current
   The tracking current spans about 6 : 1 over vctrl. At 11 uA the
   resistor-biased cascodes left the bottom mirror devices at 40 to 60 mV, and
   at 65 uA the PMOS switch, cascode and source shared 0.3 V. Up and down
   parted by +13 % and -19 % at the ends of the range. The bottom devices were
   resized against their cascodes, and the match is now within 4 % from 0.3 to
   0.8 V at all corners.

7.3 Pump at full current with the bias off
   ``line_bias`` pulls vbp to vss while disabled, so the copy drove 99 uA into
   vctrl until enable rose. A series PMOS gated from ``ibias_amp``, which
   carries current only while ``bias_mirror`` runs, now cuts the copy to a
   few nA.

7.4 Switches at the cascode sources
   Moving the steering switches to the cascode sources gave +2.1 to +4.8 fC
   of net charge a cycle at zero offset (-55 to -254 ps). The out-side PMOS
   cascode, in weak inversion, kept conducting from its source node after each
   pulse. The switches went back to the drain side with the dummy held at
   vctrl. Complementary switches were tried as well and moved the error to
   +71 to +99 ps at 0.3 V, so they were backed out.

7.5 Up current trailed the down current
   After a vctrl step of 0.1 V the up current trailed the down current by 21 %
   at 4 ns and 13 % at 9 ns, because it passes one more mirror and the PMOS
   reference carried 240 um2 of gate. With a tracking reference this lag turns
   into net charge whenever vctrl moves. The PMOS bottom devices were cut to
   30/1 um, and the lag is now 13 % at 4 ns and 2 % at 9 ns.

7.6 Detector armed on the launch before
   With the search keeping a band with T < D < 2 T, the detector armed both
   latches at a tap 0 falling edge, so above about 1.5 T the first tap 8 edge
   belonged to the launch before. The detector pumped down and the loop ran to
   two periods. The down latch now has its own reset, held until the first
   tap 0 rising edge after the retimed enable.

7.7 Detector slips near two periods
   After a correct first pair at D = 1.65 T, the reset and re-arm of both
   latches took about 540 ps at typical, longer than the 0.35 T to the next
   tap 0 edge, so the detector settled on the wrong pair. The ramps were then
   emptied as the latch cleared and the reset devices widened. The right
   pairing held at 1.65 T at typical and fast, but at slow only to 1.55 T,
   while band 0 at vpreset is 1.66 T at 600 MHz there. A redesign of the
   reset (7.10) was tried and taken back (7.16), so this is listed as open.

7.8 Static error above the stretch aim
   At zero input offset the detector and pump gave 13.7 ps at typical,
   -23.3 ps at slow and 18.6 ps at fast at the ends of the vctrl range, over
   three mismatch seeds. Switch and compensator sweeps and the fixed share of
   the pump current did not bring these under 12 ps. With the reset of 7.10
   and the pulse-end PMOS of 7.15 they were +12.0, -18.4 and +13.1 ps
   (schematic, ``build/detector/pfd_pump_final_*``), but that detector was
   taken back (7.16).

7.9 Overlap at the slow corner
   The detector's up and down overlap was 169 to 189 ps at slow, above the
   150 ps of the error budget, with the ramp resistor already at the kit's
   minimum length. With the reset of 7.10 the overlap was the time from the
   later set to the clear: 162 to 170 ps at slow, 117 to 123 ps at typical
   and 84 to 88 ps at fast (same runs). A faster clear or a stronger set
   pull-down shortened it, but the up latch then re-armed too late and the
   pairing slipped at 1.75 T (``build/detector/probe_slow_1p14V_125C_n4`` to
   ``_n6``). With 7.10 taken back, the overlap is again 169 to 189 ps at
   slow, and it stays listed.

7.10 Re-arm time at the slow corner
   The resets waited for an rhigh ramp and a NAND of both ramps with 23 um of
   gate on a 3 um stack, and the release waited for both sets to fall. The
   re-arm took 570 ps at slow (88 ps to set, 145 ps to both set, 76 ps reset,
   138 ps clear, 121 ps release), so the pairing held only to 1.55 T. The
   resets are now taken from the hold nodes, either hold node rising ends
   them, and each pulse ends as its latch clears. The re-arm is 305, 225 and
   172 ps at slow, typical and fast, and the pairing holds to 1.75, 1.80 and
   1.85 T at 600 MHz (schematic, ``build/detector/fitfinal_*`` and
   ``probe_final3*``). The model bench printed cold lock 1.28, 1.24 and
   1.80 us and relock 0.68 us at slow, typical and fast (model,
   ``build/detector/model_slow_final``, ``build/lead/model_*``). Taken back
   (7.16).

7.11 Separate kill ramp after the fast reset
   The first cut kept the rhigh ramp NAND to end the pulses. With its light
   load it ended them within 100 ps, up never crossed half supply at zero
   offset, and the detector gain read 3.7 at slow with a 58 ps offset. The
   pump bench gave -60 ps at slow. Larger ramp capacitors left the gain above
   1.9, because the earlier ramp's level moved the kill with the offset. The
   ramps were removed.

7.12 Pulse limit closed at the next edge (7.10)
   The limit ramp drained through 19 kohm, so at 1.75 T the up pulse after a
   clear was cut to about 140 ps and the net charge turned down. An NMOS on
   each hold node now empties the ramp as the latch clears
   (``build/detector/probe_v20`` against ``probe_v24``).

7.13 Precharge too slow for 1.75 T (7.10)
   arm_up precharged 80 to 130 ps after the reset through 2 um series PMOS,
   and at 1.75 T the next ref edge came first. XMu2 and XMd2 were widened to
   4 um and XMu1 and XMd1 to 6 um, so ref and fb each carry 2 um more gate
   (``build/detector/probe_pA`` to ``probe_pC``).

7.14 Clear through a NOR at the set inverter
   Clearing set directly from the reset added a series PMOS to set's pull-up
   and 8 um of gate to each reset net. Set was 25 to 37 ps later and the
   re-arm grew to 530 to 630 ps, so this was not adopted
   (``build/detector/probe_v2``, ``v3``, ``v10``, ``v11``). Upsizing alone gave
   565 ps (``probe_v1``, ``v8``).

7.15 Static error and the pulse-end PMOS (7.10)
   With both pulse-end PMOS at 2.5 um the typical worst error was 16.0 ps.
   With 2.0 um on the up side it was -11.1 ps, but slow fell to -23.5 ps.
   2.2 um against 2.5 um evens the corners (``build/detector/pfd_pump_n3*``,
   ``pfd_pump_pE_*``).

7.16 Faster detector taken back for the model agreement
   With the detector of 7.10 the whole CI run locked at all six points, but
   at fast 400 MHz the loop kept band 4 with vctrl at 0.373 V, near the steep
   end of the line's curve, and the transistor step response overshot by
   12 % with almost no correction in the first cycle after the step (-100.5,
   -93.7, -66.1, -36.0 ps). The model, which has no lag between the pump and
   the line, reached 10 % in 9.6 ns against 19.4 ns on transistors, and
   ``model_agreement`` read 101 % against its 20 % (first sign-off run of
   2026-12-22 on a clean clone). The row had been met with the first
   detector, so that detector was taken back, and the slow cold start and
   relock stay listed. With the first detector the loop overshoots by 9.8 %
   at that point, just inside the 10 % band that the figure times, and the
   model error is 7.6 % (second sign-off run), so the agreement there is
   fragile. The next attempt needs the bias path's lag in the model, fitted
   from a block run, or a lower loop gain near vlow, together with the
   faster detector.

8. Loop bench
-------------

8.1 No operating point for the whole core
   A plain operating point of ``dll_core`` failed in every stepping method,
   with a singular matrix at floating stack nodes of the varactors and the
   interpolator's clock node. The loop bench now powers the core up from zero
   with the loop capacitor charged and ``bias_enable`` sequenced as the logic
   does it, with no switch or source on an IP node. It fails if the bias
   mirror's reference still moves by more than 3 mV before the detector arms.

8.2 Pump charge outweighed its current
   On the first cut of the tracking pump, vctrl fell for ten or more cycles
   while tap 8 was 150 to 450 ps late, and at 400 MHz the loop settled 195 ps
   early. The detector's pulses were right and the leakage was a few pA, so
   the pump's switching charge outweighed its current near the bottom of the
   vctrl range. This was fixed in the pump (7.4).

8.3 Preset settling
   vctrl reaches vpreset within 1 mV only after 203 ns at typical, 241 ns at
   slow and 165 ns at fast. vpreset is a ladder tap of about 32 kohm, and the
   loop capacitor grew from 0.46 to 1.33 pF. No circuit change was made.

8.4 Coarser time step moved the delay
   A largest time step of T/60 instead of 20 ps cut the CPU time by 20 % but
   moved the tap 8 error by 7 to 11 ps with vctrl unchanged. The bench keeps
   20 ps.

9. Loop model
-------------

9.1 Line gain read low between vpreset and mid-window
   The model's line table had vlow and vpreset 20 mV apart and nothing between
   vpreset and the middle of the window, where the lock points lie and the
   delay bends most, so ``bandwidth_to_ref`` read 0.138 where a dense table
   gave 0.164. The grid is now vlow, an eighth and a half of the way from
   vpreset to vhigh, and vhigh, within 5 % of dense sweeps at typical and fast.

9.2 Slow fits take long windows
   At vlow in band 7 the slow line's stage delay exceeds the line bench's
   window allowance, so its sweep falls back to windows three times longer and
   the model bench's CPU time at slow rose from 176 to 473 s.

9.3 Relock at slow near 600 MHz
   At ``slow_1p14V_125C`` relock takes 35 to 36 cycles (1.44 us) from 581 to
   600 MHz. The lock there sits 22 ps short of T, and the stop's unpaired
   tap 8 pulse leaves the line still short. The detector's down latch needs a
   line longer than one period when it arms (7.6), so the detector pairs the
   wrong edges, the line runs short and the sequencer falls back to a band
   search. It is listed as open. With the detector of 7.10 the model bench
   at slow relocked within 0.68 us (7.16 says why it was taken back).

9.4 Old parameter sets stopped loading
   Once the detector's re-arm time became a required field of a parameter
   set, the sets written before it no longer loaded, and the logic bench
   stopped on the set file. The sets were fitted again on the final circuits
   (nominal, typical and fast in full, slow by the model bench's reduced fit).
   A set without the field is refused with the missing field named.

9.5 Slow spacing reading does not follow the pair width
   The full fit at ``slow_1p14V_125C`` stopped at the spacing detector
   reading, whose gain came out at -0.011 against about 2 at typical: the
   reading barely moved with the pair width. The charge of the rise gate is
   lost before the integrator at that corner, and ``steer_x`` swings only
   0.24 to 0.49 V (run ``build/model2/spacing_slow``). The slow set takes the
   typical spacing gain, offset and trim step in its place, says so in its
   source, and the set file stays listed until the slow reading is mended.

10. Control logic
-----------------

10.1 Restart arm with the bias off
   Arming the detector with the bias off and then enabling the bias passed in
   the model, which treats the bias start-up as a dead time. On transistors
   the line's delay overshot as ``line_bias`` started, to 1.995 T at typical
   and 2.24 T at slow, and the loop ran to two periods. The sequence was taken
   out of the RTL, and the detector's arm was changed instead (7.6).

10.2 Trim fault hidden behind a missed row
   The planted trim-direction slip aims at ``logic_failures``. With cases of
   that row missing, it fails without the fault, so the sign-off's fault
   check refused it: a fault can only show on a row that passes without it.
   The slip stays in and is listed, and a second planted slip, the search
   flag left out of the reset branch, is caught by the reset test's
   unknown-output row. On sets fitted with the detector of 7.10 three cases
   missed (run ``build/lead/logic_sets5``), and six on the committed sets.

11. Interpolator
----------------

11.1 First edge late after a stop
   With the tap devices of the pseudo-NMOS mux at the pick node, the first
   edge after taps stopped high came 35 ps late from charge left in the
   unselected stacks. The tap devices now sit at the rail and the select
   devices at the pick node.

11.2 Half-changed codes during a jump
   A code caught half changed during a jump can select taps that never give a
   window, so the retiming latches would never load the next code. While the
   gate is closed, tap 8 now clocks the latches.

11.3 DNL at fast 400 MHz
   The DNL reaches 0.79 LSB at ``fast_1p26V_m40C`` and 400 MHz, against the
   stretch row's 0.5 LSB. Ramp capacitors of 50 fF and 20 fF on the common
   node were tried and reverted.

12. Stop and return run
-----------------------

12.1 Detector gated after the return
   With four ``ref_div`` samples and the two-flop synchroniser, the logic
   gates the detector 7 housekeeping cycles plus up to one more after the
   last ``ref_div`` toggle, 280 to 320 ns. A 300 ns stop that begins just
   after a toggle therefore ends about 19 ns before the gate, and the
   detector pairs the returned edges for that time. The design review
   assumed 120 to 240 ns. The run passes, because the pulse limit bounds the
   charge, so nothing was changed (runs ``build/stop_return/*``).

12.2 Step in vctrl at the gate
   vctrl rises 2.0 to 2.4 mV when ``pd_enable`` falls and ``cp_hold`` rises
   on the same edge, so the held error was -17 ps at typical 600 MHz and
   -28 ps at slow 400 MHz. The step is the
   same whether the gate comes before or after the return. The two signals
   switch together in the logic, so their shares were not separated.

12.3 Logic timing started at the last toggle
   The first version of the run's timing of the logic started 12
   housekeeping edges before the last ``ref_div`` toggle. At 600 MHz typical
   the loop locked by 155 ns, before the divider toggled regularly, and the
   timing saw a loss at the toggle itself. It now starts at the first edge
   after the last toggle, with the counters as they stand just after a
   toggle.

13. Drawn delay stage
---------------------

13.1 Contacts merged into bars
   Two varactor rows that contact one shared backbone at different pitches
   put contacts side by side, which the DRC deck read as bars (Cnt.b and the
   CntB rules). Every contact row now sits on one 0.34 um lattice.

13.2 Tap contacts and tap implant
   Tap contacts flush with the activ edge failed Cnt.c, Cnt.g1 and Cnt.g2, and
   a 0.5 um P+ tap was under the implant's least area (pSD.k). The contacts
   are inset by 0.07 um and the P+ taps are 0.7 um long.

13.3 Activ step beside a wide finger
   The step between the 5 um and 4 um PMOS fingers sat in the middle of the
   S/D row and left the wide finger 0.19 um of S/D (Act.c). The step is now
   0.11 um from the narrower finger's gate.

13.4 Stage bench read its own netlist
   The stage bench wrote its cell netlist as ``cells.spice``, the name of
   the netlist that signoff writes into the same folder, so the deck
   included itself. It is now ``stage_cells.spice``.

13.5 Unmerged extraction tripled the CPU time
   Magic writes every finger as a device, 256 in the stage against 80 in the
   schematic, and the line bench took 342 CPU-s at typical against 115 s.
   Merging the fingers into ``ng`` devices moved the stage delay by 12 %,
   because the kit's model treats ``nf`` fingers differently from separate
   ones. Fingers that share every terminal and size are now merged into one
   device with ``m`` (``layout/merge_fingers.py``), each node keeping the sum
   of its junction areas and perimeters. ``m`` on the kit's device gave the
   same current and capacitance as three separate devices, and the stage
   delay moved by 0.3 to 0.9 ps. The line bench is back to 116 CPU-s.

13.6 Code straps kicked the biases
   In the first drawn stage the band0 strap ran 0.48 um from the vbp strap
   and trim0 beside vbn, each with 4.8 fF of coupling a stage. A band step
   kicked vbp by about 0.1 V over nine stages, and the line bench read band 1
   at vlow 280 ps longer than band 2 (3375 against 3095 ps at typical),
   because its windows follow a band step by less than vbp needs to settle.
   A trim step kicks vbn in operation in the same way. A vdd strap now lies
   between band0 and vbp and a vss strap between trim0 and vbn, the coupling
   from any code strap to a bias is under 0.1 fF, and the bands step evenly
   again (2958 to 3458 ps at vlow).

14. Noise and jitter
--------------------

14.1 Kick baseline drift
   Each stage's edge drifts by about 0.04 ps over the first 20 cycles after
   the operating point, as the varactors' floating stack nodes settle. With a
   straight-line baseline a doubled kick read 2.39 times the single one.
   Every sixth cycle is now left free of kicks and the baseline is
   interpolated through those cycles (ratio 1.98).

14.2 Kicks sharing a cycle
   A reference buffer kick in the same cycle as a stage kick mixed the tap 0
   readings, and stage 1's kicks seemed to move tap 0. The run now places
   one kick a cycle.

14.3 Kicks in the wrong cycle
   The kicks were first placed three cycles early, because their times were
   counted from another cycle than the one where each node's edge was read.
   They are now counted from cycle 1 of the kick-free run.

14.4 Noise plots read by number
   An ac analysis between two noise analyses shifted ngspice's plot numbers.
   The bench reads the noise plot with ``setplot previous``.

14.5 Slow operating point of the whole line
   The whole line at rest needs about 660 iterations to its operating point,
   so the bias noise deck runs its one analysis alone.

15. The start of the loop
-------------------------

15.1 Release through the run latch
   With both latches released through the run latch, the down reset ended
   230 ps after the falling reference edge at the typical corner, and the
   first pair was right only above 0.70 T at 600 MHz (0.78 T at slow). The
   inverted reference now ends the down reset directly, and the run latch
   only holds it released through later highs of the reference.

15.2 Enable taken during the reference's high
   At the slow corner, 600 MHz, an enable rising 0.44 to 0.455 T after a
   reference edge armed the retiming during the fall and released late, and a
   first pair at 0.70 T took tap8(n+1). A rising enable is now taken only
   while the reference is low, half a period before the releasing edge.

15.3 Preset codes read before they settled
   With three cycles after a code step and four after the first preset, the
   logic bench's fast set at 400 MHz read code 7 as short and armed one band
   up, and two built cases armed one code late or on a half-settled level.
   The fitted preset time constants are 36 to 72 ns. The sequencer now waits
   nine cycles after a code step, twelve after the first preset and three
   after a band step, which leaves vctrl where it is.

15.4 Band step stretched the edges in the line
   In the model fit's line sweep at typical, a step from band 0 to band 7 at
   0.368 V spaced tap 5's falls 2.33 ns apart against a 2 ns input, no edge
   pair fell inside the window, and the whole sweep ran again with three
   times longer windows. The sweep now runs the slowest band first at each
   vctrl.

15.5 Band step during a stopping reference
   Logic bench, fast set at 400 MHz: the loop locked in band 0 2.4 mV above
   the window's low threshold, the stopping reference's unpaired tap 8 edge
   pulled vctrl 7.1 mV below it, and the drift path stepped the band two
   cycles before the loss was seen, so the codes changed in the loss. The
   band now steps in lock only in a cycle that saw ``ref_div`` toggle.

15.6 Relock at its limit
   With the window check blanked for six cycles after every arm, relock took
   23 to 25 cycles against 25. An arm on the held vctrl now keeps the check
   and its history, and relock takes 17 to 18 cycles in the logic bench.

15.7 Preset deck window
   With eight preset taps the deck's ladder case steps vctrl from 0.3 V to
   code 1 (0.62 V at slow) through 39 kohm, which settled to 1 mV in 325 ns,
   after the deck's 300 ns preset pulse ended. The pulse is now 500 ns.

15.8 Arm at the last code below one period
   At fast 400 MHz the search armed band 0 at code 7 (0.386 V) with the line
   at 0.80 T, and the loop bench settled at one period with vctrl at
   0.341 V, under the window's low threshold (0.342 V), so no lock was
   counted. The bands step the delay by only about 2.5 % each, so the lock
   point of any low band lay within a few mV of that threshold. At code 7
   of a lower band the sequencer now also needs tap 4 high (the line at
   one period or more), and otherwise moves to the top band with the code
   kept. The loop bench then armed band 7 at 0.95 T and locked at 0.377 V
   in 35 ns.

15.9 CI over its CPU time
   After the arm procedure, the loop bench took 1266 to 2215 CPU-s a point
   in standalone runs, and one CI run came to about 300 CPU-minutes against
   200. Two causes were found. Preset opened one hk_clk cycle before the
   detector, so each run simulated 40 ns of a floating vctrl before arming,
   and the model bench and the loop bench at 400 and 600 MHz each made the
   same block runs of the fit at a corner, as the planted faults did again.
   Preset now opens on the edge that enables the detector, the bench arms
   at 20 ns instead of 50 ns, and ngspice runs are kept in a run cache
   keyed by everything they read. In the sign-off run of 2026-12-23 the
   cache served 33 decks of the model fault, but none between the model and
   loop benches, because signoff's corner header carries a ``.param
   fref_mhz`` line at the loop's points only. That run still took 416
   CPU-minutes on a loaded machine, and the item stays open.

16. The spacing trim
--------------------

16.1 Pair 7 read the tap 8 edge
   In every mismatch sample the trim drove stage 8 to code 0, still read it
   slow, set ``trim_failed`` and restored every code, although the line's
   worst error at the final codes was 2.19 to 5.39 ps (seeds 2, 4 and 5).
   The detector read pair 7 5.6 to 7.7 ps long and pair 0 3.4 to 6.2 ps
   short. Tap 0 and tap 8 each carry a phase detector input and tap 8 the
   ninth-stage dummy at 0.93 of a stage input, 6.9 um of gate more than taps
   1 to 7, and tap 8 rose in 131 ps against 113 to 116 ps. Taps 1 to 7 now
   carry a gate capacitor pair of 5/6 of the detector input (the full input
   put the slow corner's shortest delay at 1405 ps, above its 1400 ps row),
   and the dummy is 0.68 of a stage input. With the blocks placed whole all
   nine taps rise within 3.3 ps of each other at the three corners, and the
   tap 0 to tap 8 residue of ``edge_match`` is -2.46 to +0.64 ps.

16.2 Detector draws followed the line
   ngspice draws the kit's mismatch in deck order, not by instance name, so a
   change in the line changed the detector's draws and the detector alone
   never drew what it drew in a sample. The detector is now the first
   instance of the sample deck, and its equal-edge run checks three of its
   devices' threshold shifts against the sample's before it is used.

16.3 Leg offsets
   On equal tap edges the detector's own pair offsets reached 4.25 and
   4.74 ps (seeds 1 and 3). Each pair's two taps now swap legs on alternate
   hk_clk cycles, taken when both taps are high, so the legs' offsets cancel
   in the count. At seed 2 the two states read 4.20 and 2.07 ps worst and
   their mean 2.35 ps. Seeds 1 and 3 still read 3.84 and 4.04 ps, because
   mismatch on the tap gates alone gives up to 2.2 ps, and the swap, placed
   behind those gates, cannot cancel it. The equal-edge and two-state reads
   raised a sample's CPU time by 1.6 to 2.2 times (loaded runs).

16.4 One saturated stage threw the trim away
   A stage that had to pass an end code failed the whole trim. A stage at an
   end code that still reads out of the window is now held there and flagged
   with ``trim_saturated``, the others go on, and ``trim_failed`` is kept for
   a trim whose last pass reads a worse spread than its first.

16.5 Reset moved open interpolator codes
   ``rst_n`` set the interpolator codes to position 0 in one step, with the
   gates open in lock (finding M6), and a flop that holds its code through
   ``rst_n`` starts unknown at power-up. The logic has a power-on reset
   ``por_n`` that alone sets the codes. ``rst_n`` closes the gates at once,
   and the codes hold until the handshake shows the gate closed and then walk
   one wire a step.

16.6 Model agreement at slow 600 MHz
   With the new tap loads the CI run of 2026-12-23 read ``model_agreement``
   at 59.36 % at slow, 600 MHz (transistors 68.61 ns to 10 % of the period
   step, model 43.05 ns), against 2.22 % before. The other five points read
   1.59 to 14.96 %. The cause is not traced, and the row is listed.

16.7 Spacing samples past the bench's time-out
   The two-state reads made a sample take 14 to 19 minutes on a loaded
   machine, and seven of eight samples passed the bench's 15 minutes in CI.
   The time-out is now 40 minutes. The transient's end was also read back
   through ``print``, whose seven digits can fall short of the stop time,
   which stopped one sample. The check now allows for the printed digits.


17. Interpolator latch clock
----------------------------

17.1 Dead outputs after power-up
   With the output gate open, the retiming latches are clocked only by the
   window, which needs a tap on both multiplexers, and the gate flop changes
   only on a fall of phase. A supply ramp with every node at 0 V left the
   interpolator with empty selects and the gate flop open, so nothing clocked
   it again. The power-up run of the interpolator bench on the design before
   the repair made no output edge after the gate was opened at typical
   600 MHz and fast 400 MHz, and a scratch deck of the same start did the same
   at fast 400 and 600 MHz, slow 400 MHz and typical 600 MHz. Three flops on tap 8, cleared while
   enable is high, now close the gate from outside on the third tap 8 rise
   with enable low, and tap 8 then loads every latch. The same run then gave
   four output edges in six periods at every corner at 400 and 600 MHz.

17.2 Idle multiplexer caught empty
   The move from the last leg of one tap interval to the next reselected the
   idle multiplexer in one code step, two wires at once (odd 0001 to 0010).
   A step that reached the pins as the master latches closed was latched as
   0000, and the window, and with it the latch clock, never came again. The
   idle bench on the design before the repair (typical 600 MHz, each kind of
   step at 44 instants a period) acknowledged every step up to the up move
   at 0.49 T after the tap 0 edge and none after it, 46 of 88 steps. The
   stepper now passes through a state in which the idle multiplexer holds the
   old and the new tap, so every code step changes one wire and no latched
   select can be empty.

17.3 Slave latches left at 1 after power-up
   A chip may power up with every select latch at 1 and the gate closed. With
   all taps selected phase never falls, so only tap 8 clocks the latches, and
   at the fast corner its pulse did not write them. Each slave keeper was a
   pair of 0.15/2 um devices, 0.6 um2 of gate on the latch output. Writing a
   1 on the slave node, the PMOS pass gate was on for
   about 110 ps, the node reached about 1.1 V, and the output was still near
   mid-rail when the pulse ended; the keeper then pulled the node back in
   some pulses and let it go on in others. A whole-core scratch deck at fast
   400 MHz (band 7, vctrl 0.385 V, supply step with every node at 0 V) left
   the selects at 1 through the first two tap 8 pulses and loaded them at the
   third. The interpolator bench now also starts from a supply step with
   every select and leg latch at 1 and the gate flop closed. On the design
   before the repair it left 14 latches at fast 400 MHz (``signoff sim``
   ``interp``) and 6 at fast 600 MHz (the same run from a scratch script)
   more than 20 % of the supply from their code 200 ps after the first
   tap 8 pulse, still resolving. Each keeper is now a minimum device in
   series with a 0.15/2 um device whose gate is on the rail, so it is as weak
   as before while the output drives only minimum gates. The same run then
   left no latch unsettled at any corner at 400 and 600 MHz, each written
   within its pulse, and the whole-core deck loaded every latch at the first
   tap 8 pulse.
