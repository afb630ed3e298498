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
     - ``line_bench`` (preset margins), ``model_bench`` (cold start over
       400 to 600 MHz), ``logic_bench`` (window rejects the first band).
       The loop bench picks its band by the search rule at vpreset.
   * - DR2
     - 600 MHz is 24 times 25 MHz, so a sampled spacing detector sees one phase
       and trims to the ends.
     - Misses ``spacing_trimmed``
     - First-order sigma-delta duty meter (``spacing_detector``), count over
       1024 cycles, mean-of-eight trim rule, rise and fall mismatch budgeted.
     - ``spacing_bench``, ``logic_bench`` (clock ratios 1 : 24 and 5 : 82).
   * - DR3
     - After the last reference edge the unpaired tap 8 edge pumps at full
       current until the hold, which rails vctrl.
     - Misses ``relock`` and ``shortest_pulse``
     - One-shot in ``phase_detector`` limits each pulse to T/4 at 600 MHz and
       keeps the latch state; relock checks pattern and window and falls back
       to band search.
     - ``phase_detector_tb`` (stopped reference), ``stop_return_run``,
       ``model_bench``.
   * - DR4
     - A detector of kit flip-flops overlaps up and down for 290 to 390 ps, so
       pump mismatch costs 15 to 21 ps.
     - Misses ``static_phase_error``
     - Latch detector with 80 to 150 ps overlap, pump currents matched within
       3 % over the control range.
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
     - Locked row ``bandwidth_ceiling`` on the model, pump current to follow
       the band code if the row is missed.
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
     - Logic not built yet: ``review_long_loss``.
   * - R2
     - Retiming flops that take no code while ``enable`` is low open the gate
       on the old code and then jump to the restored one, up to 31 % of T.
     - Misses ``shortest_pulse``
     - The interpolator's retiming flops load codes whenever the taps run,
       also while the gate is closed. The gate alone protects the output.
     - Circuit fixed. The bench case (release onto a different code) is not
       built yet: ``review_release_code``.
   * - R3
     - A fallback to band search jumps the band while the outputs run, and
       the line delay falls by up to a third under a travelling edge.
     - Misses ``shortest_pulse``
     - The logic closes both output gates, and waits until they have closed,
       before a band search or a band change of more than one step, and
       reopens them after lock.
     - Logic not built yet: ``review_band_fallback``.
   * - R4
     - Code steps issued after the reference stops but before the loss is
       seen are applied together when the taps return.
     - Misses ``shortest_pulse``
     - An acknowledge from the retiming flops, so the logic issues the next
       step only after the last one was applied.
     - Interpolator acknowledge and logic not built yet:
       ``review_stacked_steps``.
   * - R5
     - A schematic line of 2.7 : 1 cannot cover 1.667 to 2.5 ns once
       extracted at 0.45 to 0.8 of its speed.
     - Layout forces a redesign
     - Absolute schematic targets at every corner, shortest delay at most
       750 ps and longest at least 2500 ps, as the project's own line rows.
     - Line bench not built yet: ``review_line_coverage``. The first-cut line
       does not meet the 750 ps target.
