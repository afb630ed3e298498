.. ==============================================================================
.. design_review.rst : review findings, fixes and covering runs
.. ==============================================================================

Design review
=============

1. Findings on the plan
-----------------------

The plan was reviewed before design by reviewers who had only the requirements
and the plan. Each finding below was shown with a failing case. The table gives
the case, its severity, the fix and the test or run that covers it. Where that
test is not built yet, its key on the pending list is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Narrow bands searched at a mid-range preset keep a band whose shortest
       delay is above T, the pump rails and the tap pattern still reports lock.
     - Blocks the design
     - Bands of at least 1.8 : 1 by vctrl with 25 % design overlap, vpreset
       near the slow end of each band, and a vctrl window monitor that is part
       of lock and steps the band.
     - ``line_bench`` (delay at each preset code), ``model_bench`` (cold
       start over 400 to 600 MHz), ``logic_bench`` (window cases). The
       single preset level was replaced by preset codes (M2 in section 5),
       and the loop bench starts where the RTL's arm procedure leaves it.
   * - DR2
     - 600 MHz is 24 times 25 MHz, so a sampled spacing detector sees one phase
       and trims to the ends.
     - Misses ``spacing_trimmed``
     - First-order sigma-delta duty meter (``spacing_detector``), count over
       1024 cycles, mean-of-eight trim rule. The meter reads only the rising
       gap of the selected pair, because the line's rise and fall mismatch
       reached 10 ps within one stage under mismatch and a reading of the mean
       gap trimmed the rising spacing the wrong way.
     - ``spacing_bench``, ``logic_bench`` (clock ratios 1 : 24 and 5 : 82).
   * - DR3
     - After the last reference edge the unpaired tap 8 edge pumps at full
       current until the hold, which rails vctrl.
     - Misses ``relock`` and ``shortest_pulse``
     - One-shot in ``phase_detector`` limits each pulse to T/4 at 600 MHz and
       keeps the latch state; relock checks pattern and window and falls back
       to band search.
     - ``phase_detector_tb`` (stopped reference), ``make stop_return``
       (section 4), ``model_bench``.
   * - DR4
     - A detector of kit flip-flops overlaps up and down for 290 to 390 ps, so
       pump mismatch costs 15 to 21 ps.
     - Misses ``static_phase_error``
     - Latch detector with 80 to 150 ps overlap, pump currents matched within
       3 % over the control range. The overlap is 112 to 155 ps at fast and
       typical but 169 to 189 ps at slow, and the match is within 4 % from
       0.3 to 0.8 V and within 6.6 % at vdd - 0.3 V.
     - ``phase_detector_tb`` and ``charge_pump_tb`` at three corners,
       ``pfd_pump_bench`` (net charge at three vctrl values), loop bench.
   * - DR5
     - A fixed two-inverter tap 0 cannot match the starved edge of tap 8,
       8 to 20 ps of error.
     - Misses ``static_phase_error``
     - ``ref_buffer`` is an input inverter and a replica ``delay_stage`` on the
       line's biases and band code, with equal tap loads.
     - Loop bench static error; ``edge_match_bench`` at 400 and 600 MHz.
   * - DR6
     - A reset in operation jumps the codes and cuts a runt pulse, and a
       disabled line freezes an edge mid-swing.
     - Weakens the pulse requirement
     - Output gate that moves only while the output is low, codes restored
       before the gate opens, ``line_bias`` disabled drives every stage to full
       drive.
     - ``interp_bench`` (reset at 16 phases).
   * - DR7
     - The transistor loop needs 30 to 85 minutes for 600 ns.
     - Blocks CI
     - The loop runs to 100 ns past settling, its CPU time is measured on a
       20 ns slice first and printed as ``cpu_s``.
     - ``loop.cpu_s`` at every point.
   * - DR8
     - The spread of line gain over band, frequency and passives can push the
       bandwidth above f_ref/10.
     - Misses the bandwidth ceiling
     - Locked row ``bandwidth_ceiling`` on the model. The pump's reference is
       a copy of the line's starving current, so the loop gain follows the
       line's delay over current rather than the band code. The model gives
       0.051 at typical, 0.037 at slow and 0.078 at fast.
     - ``model_bench``.

2. Findings of the second review
--------------------------------

A second reading of the plan and the specification gave five more cases. No
simulation was part of that reading. Each case was checked against the first
cut, and its state is given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - State
   * - R1
     - After a long reference loss at 125 °C the held vctrl leaks. Towards the
       slow rail the replica stage in ``ref_buffer`` can stop, ``ref_div``
       never toggles, and the logic never sees the reference return.
     - Relock hangs until reset
     - ``line_bias`` keeps a fixed share of the starving current that does not
       depend on vctrl, so the line never stops. In a run at
       ``slow_1p14V_125C``, band 7, 600 MHz and vctrl = 0 V, tap 0 still swung
       from 0.06 to 0.87 V. The logic closes ``preset`` with the band held once
       ``vctrl_low`` or ``vctrl_high`` is asserted during a loss, and opens it
       before the detector is re-armed. ``ref_divider`` is dynamic, and its
       floating nodes drift up to 94 mV/us at the slow corner with tap 0
       stopped, so the logic must see two ``ref_div`` toggles before it takes
       the reference as returned.
     - Logic case ``long_loss_leaks_to_rail`` and ``single_glitch_is_no_return``
       of the ``logic`` bench.
   * - R2
     - Retiming flops that take no code while ``enable`` is low open the gate
       on the old code and then jump to the restored one, up to 31 % of T.
     - Misses ``shortest_pulse``
     - The interpolator's retiming flops load codes whenever the taps run,
       also while the gate is closed. The gate alone protects the output.
     - Circuit fixed. The ``interp`` bench releases a reset onto a different
       code at every point.
   * - R3
     - A fallback to band search jumps the band while the outputs run, and
       the line delay falls by up to a third under a travelling edge.
     - Misses ``shortest_pulse``
     - The logic closes both output gates, and waits until they have closed,
       before a band search or a band change of more than one step, and
       reopens them after lock.
     - Logic case ``band_fallback_closes_gates`` of the ``logic`` bench, and
       the ``interp`` bench's band change with the gates closed.
   * - R4
     - Code steps issued after the reference stops but before the loss is
       seen are applied together when the taps return.
     - Misses ``shortest_pulse``
     - An acknowledge from the retiming flops, so the logic issues the next
       step only after the last one was applied.
     - The interpolator's ``ack`` output, the ``interp`` bench's stop during
       a sweep, and logic case ``strobe_sweep_with_stop``.
   * - R5
     - A schematic line of 2.7 : 1 cannot cover 1.667 to 2.5 ns once
       extracted at 0.45 to 0.8 of its speed.
     - Layout forces a redesign
     - Absolute schematic targets at every corner, shortest delay at most
       750 ps and longest at least 2500 ps, as the project's own line rows.
     - Recast by item L3 of the next table, with the rows
       ``line_margin_slow`` and ``line_margin_fast``. The 750 ps target of
       this first fix was dropped with it, because the varactor gates, not
       the wires, dominate the stage's load.

3. Review of the first loop
---------------------------

The first closed loop on transistors locked at the typical corner only. Its
review gave ten items, each repaired in the blocks or the benches. The table
gives each item, the repair and the run or test that shows it. Figures are
from schematic netlists with estimated wire loads. The line figures come from
the standalone line bench run ``build/line/final2``, the loop figures from the
loop bench points named, and the model figures from the model bench runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 36 30

   * - Item
     - Finding
     - Repair
     - Shown by
   * - L1
     - The line's delay spread 2.6 : 1 from fast to slow at a fixed band and
       vctrl, so slow 600 MHz and fast 400 MHz could not lock.
     - ``line_bias`` sums a fixed share from a beta multiplier and a
       (vctrl - Vth) share set by an rppd resistor in one PMOS diode, so the
       vctrl share follows the passives. The line covers 807 to 3043 ps at
       fast, 1044 to 3607 ps at typical and 1346 to 3392 ps at slow, with
       at least 73 % band overlap.
     - ``line`` bench rows ``band_reaches_600mhz``, ``band_reaches_400mhz``
       and ``band_overlap`` at three corners; the ``loop`` bench at all six
       corner and frequency points.
   * - L2
     - Wire loads of 1 and 3 fF were light for nodes that run past 21 to 36
       varactor gates.
     - Every block carries labelled wire capacitors estimated from a
       floorplan sketch, length times 0.25 fF/um (metal2) or 0.23 fF/um
       (metal3), the figures of the kit's extraction rules. The sum is given
       beside each capacitor.
     - Every bench simulates the blocks with these loads, and the delay stage
       drawn and extracted. The extracted stage's delay is 0.946 to 0.981 of
       the estimated one (stage bench at three corners), so the estimates
       were on the heavy side.
   * - L3
     - Review case R5 took a speed factor of rings where wires dominate.
     - R5 is kept with its own rows. The schematic line's shortest delay at
       the slow corner is 1346 ps against at most 1400 ps, and its longest at
       the fast corner 3043 ps against at least 2750 ps. With the drawn
       stage extracted in all nine places the rows are judged again at the
       line bench, and the drawn stage alone meets 175 ps (160.6 ps at slow)
       and 343.75 ps (347.9 ps at fast).
     - Own rows ``line_margin_slow`` and ``line_margin_fast`` of the ``line``
       bench, rows ``stage_fastest`` and ``stage_slowest`` of
       ``signoff/delay_stage.toml``.
   * - L4
     - The loop bench's line runs loaded taps 0 and 8 only.
     - Every line deck loads each tap as ``dll_core`` does, with equivalent
       copies of the receiving devices (0.5 % of delay and 0.1 % of duty from
       the whole blocks at typical). The pump's copy on vbp is included.
     - ``line`` bench, ``tests/test_line.py`` (load lists from
       ``dll_core``).
   * - L5
     - A run printed a lock time while vctrl sat at its rail.
     - ``lock_ns`` counts only a state settled under the static-error limit
       with vctrl inside the monitor's window, read from ``vctrl_low`` and
       ``vctrl_high``. Otherwise the bench prints no lock and fails.
     - ``tests/test_loop.py`` on the recorded railed case in
       ``tests/cases/``.
   * - L6
     - A slow tail of about 40 ns followed the zero crossing.
     - With the tracking pump the tail is no longer seen. Its cause in the
       first loop was not traced. The period-step response has one time
       constant, with at most 0.8 %
       overshoot at slow 400 MHz and none at typical 600 MHz. A residue
       of about 4 ns on vbp remains, and 8.6 % overshoot at fast 400 MHz.
     - ``loop`` bench ``step_overshoot_pct`` and ``model_error_pct``.
   * - L7
     - Static error of 17.6 ps at typical 600 MHz, pump error of 13 ps at the
       ends of the vctrl range.
     - Drain-side steering with the dummy held at vctrl, switch sizes set on
       mismatch samples, and a tap 0 trim load. The loop's static error is
       6.4 ps at typical 600 MHz, 11.2 ps at slow 400 MHz and 1.7 ps at fast
       400 MHz.
     - ``make pfd_pump`` (three seeds a corner) and the ``loop`` bench
       ``static_error_ps``.
   * - L8
     - Ideal switches held the bias nodes for 3 ns because the core's
       operating point did not converge.
     - The loop bench powers the core up from zero with the loop capacitor
       charged and ``bias_enable`` sequenced as the logic does it, and fails
       if the bias mirror's reference still moves by more than 3 mV before
       the detector arms. Since the start moved to the logic's arm, a bench
       source holds vctrl at the preset code's level through 100 ohm until
       1 ns before the preset is released, because under ``uic`` the start-up
       drew 32 mV out of vctrl within 5 ns and the preset path alone needed
       about 95 ns more to return it within 5 mV. The release itself is the
       design's preset switch alone. This source is listed as open.
     - ``loop`` bench at every point.
   * - L9
     - The NMOS starvers carried 1.27 to 1.35 times the PMOS current, and
       tap 8 was high for 40.4 % of T.
     - Each bias diode of ``line_bias`` has the source condition of its
       copies. Tap 8 is high for 49.1 to 50.6 % of T at both ends of vctrl
       at three corners.
     - ``line`` bench ``tap8_duty_low_pct`` and ``tap8_duty_high_pct``.
   * - L10
     - Tap 0 drove 12.8 um of gate and tap 8 8.0 um.
     - A ninth-stage dummy inverter on tap 8 in ``phase_detector`` and a trim
       load on tap 0 in ``ref_buffer``. The detector's offset at lock is
       +2.4 ps at typical, -4.6 ps at slow and +4.3 ps at fast, at 400 MHz.
     - ``make edge_match``.

4. Reference stop and return
----------------------------

``make stop_return`` locks ``dll_core`` on transistors as the loop bench does,
holds the reference high or low for 300 ns and returns it. ``cp_hold`` and the
detector gate follow the control logic with the longest detection latency its
counts allow: the stop begins just after a ``ref_div`` toggle and the
housekeeping edge just misses that toggle, so the gate comes 320 ns after the
toggle, 18 to 20 ns after the return. The detector is re-armed at the fifth
housekeeping edge after the second ``ref_div`` toggle of the returned
reference. Both interpolators run at fixed codes (command clock at 16, strobe
at 40) into 150 fF. The figures are from the schematic netlist, runs
``build/stop_return/CORNER_FREF_LEVEL``.

.. list-table::
   :header-rows: 1

   * - Point
     - Held
     - vctrl excursion (mV)
     - Shortest pulse after return (% of T)
     - Re-arm after return (ns)
     - Relock after return (ns)
     - Final error (ps)
     - CPU (s)
   * - typical, 600 MHz
     - high
     - 11.0
     - 49.1
     - 298
     - 324
     - 6.9
     - 2040
   * - typical, 600 MHz
     - low
     - 11.1
     - 49.1
     - 299
     - 325
     - 7.0
     - 2214
   * - slow, 400 MHz
     - high
     - 8.9
     - 47.4
     - 340
     - 376
     - 10.8
     - 2183
   * - slow, 400 MHz
     - low
     - 8.8
     - 47.5
     - 339
     - 375
     - 10.8
     - 2206

No output pulse is narrower than 47 % of T around the stop or after the
return, ``vctrl`` moves by at most 11.1 mV, and the loop relocks from the held
codes. The review expected the gate 120 to 240 ns after the stop; the logic's
counts give 280 to 320 ns after the last ``ref_div`` toggle, so the detector
still pairs returned edges for about 19 ns after a 300 ns stop, and the pulse
limit bounds what it pumps then. No window flag rose, so the preset path of
the hold state was not exercised. The fast corner and other stop lengths were
not run. The same four cases on the detector of failure note 7.10, since
taken back, gave 8.8 to 11.3 mV, 47.4 to 49.1 % and relock in 326 to 378 ns
(``build/stop_return2``).

5. Findings on the drawn line
-----------------------------

The design with the drawn stage was rerun from a clean clone and run at points
outside its benches. The table gives the findings on the loop's start and
on the spacing trim, each with its fix and the run that covers it. The other
findings of that review (M3, M4, M5 and M7) are open and stand on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M2
     - Slow 600 MHz: band 0 at the single preset level is 2720 ps (1.63 T),
       beyond the 1.55 T up to which the detector paired the right edges,
       and the loop bench started every point at 1.2 T instead of the
       sequencer's own arm.
     - Blocks the design
     - The preset level is chosen by the logic from eight rppd ladder taps
       (``bias_mirror``, code 0 at 0.80 V to code 7 at 0.37 V at 1.2 V),
       and the sequencer arms only where the tap sampler reads the line
       between 0.8 and 1.33 periods. At code 7 it also needs tap 4 high
       (the line at one period or more), or it moves to the top band, so
       that the lock point lies above the window's low threshold. Preset
       opens on the edge that enables the detector. Every arm goes through
       this procedure.
     - ``loop`` bench from the sequencer's arm at six points
       (``start_delay_t``, ``pairing_low_t``, ``pairing_high_t``),
       ``model`` bench (cold start 400 to 600 MHz with the plant's arming),
       ``logic`` bench cold starts from each corner's set.
   * - M9
     - A line shorter than T paired each tap 0 edge with the tap 8 edge it
       launched, because the down latch was armed by tap0(n+1) itself.
     - Blocks the design
     - Both latches are released on the tap 0 falling edge, so the first
       pair is tap0(n+1) against tap8(n) from about duty times T to
       (1 + duty) times T. The down reset ends on the inverted reference
       directly, and a rising enable is taken while the reference is low.
     - ``benches/pairing.py`` (``make pairing``) at every corner and
       crossing, 400 and 600 MHz, and inside the fits of the ``model`` and
       ``loop`` benches.
   * - M10
     - An arm at the short end of band 0 lay above ``vhigh``, and the first
       acquire cycle still held the monitor's pre-arm decisions.
     - Misses ``cold_lock``
     - The preset codes lie inside the window by about three sigma of the
       comparators' offset. After an arm from a preset, the window check is
       blanked for six cycles and its history cleared. An arm on the held
       vctrl keeps it, since vctrl has not moved.
     - ``logic`` cases ``arm_at_window_top`` and ``arm_at_window_bottom``.
   * - M11
     - After a 2 us loss the first pair missed tap8(n) and gave one full
       limited pulse, and a loss long enough to leak vctrl out of the window
       re-armed from the fixed preset level, the M2 start.
     - Misses ``relock``
     - Relock runs the arm procedure from the held codes with the first read
       on the held vctrl. A hold that sees a window flag parks vctrl at the
       stored arm code. A re-arm from lock gives a first pair no larger than
       the pairs after it (``rearm_charge_fc``).
     - ``logic`` cases ``loss_2us_relock`` and ``long_loss_leaks_to_rail``,
       ``benches/pairing.py`` re-arm at T plus and minus 20 ps, ``model``
       bench ``relock_us``.
   * - M1
     - In every mismatch sample the trim drove stage 8 to code 0 and failed,
       restoring every code, because the detector read pair 7 5.6 to 7.7 ps
       long from tap 8's heavier load, and leg offsets reached 4.7 ps.
     - Misses ``spacing_trimmed``
     - Taps 1 to 7 carry a gate capacitor pair and the tap 8 dummy is 0.68
       of a stage input, so every tap rises within 3.3 ps of the others. The
       detector swaps each pair's legs on alternate hk_clk cycles. A stage
       at an end code is held and flagged with ``trim_saturated`` while the
       others are trimmed.
     - ``spacing`` at its eight samples (``detector_offset_pair*_ps``,
       ``trim_saturated``, final codes), ``line`` (``tap*_edge_ps``),
       ``benches/edge_match.py``, ``logic`` case ``trim_saturates_stage``.
   * - M6
     - A reset returned the interpolator codes to position 0 in one step,
       with the gates open in lock.
     - Weakens the no-runt requirement
     - A power-on reset ``por_n`` alone sets the codes. ``rst_n`` closes the
       gates at once, and the codes hold until the gate is shown closed and
       then walk back one wire a step.
     - ``logic`` cases ``reset_during_search`` and ``reset_during_lock``,
       ``reset_unknowns`` with ``por_n`` at power-up.
   * - M8
     - Three logic cases missed: a 1.9 T line lost the pairing, and two
       window cases found no fitted set that produces their condition.
     - Misses ``logic_failures``
     - The arm procedure of M2 for the first. The window cases move the
       monitor's thresholds of the set they choose and say so, with the
       checks unchanged.
     - ``logic`` with no failures, and the planted trim-direction fault
       caught by ``logic_failures``.

6. Findings on the interpolator
-------------------------------

Runs of the landed interpolator from power-up and with code steps at every
instant of a period found the faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - Latches never clocked again after power-up, or after a two-wire idle
       reselect latched as empty.
     - Blocks the design
     - Gate closed on the third tap 8 rise with enable low, make-before-break
       idle move.
     - ``powerup_output_edges``, ``idle_moves_unacknowledged``
   * - I2
     - Select latches powered up at 1 not rewritten by tap 8 at the fast
       corner, so the outputs stayed dead.
     - Blocks the design
     - Slave keepers with minimum gates, weak through a long device gated by
       the rail.
     - ``powerup_held_latches_unsettled``, ``powerup_held_output_edges``
