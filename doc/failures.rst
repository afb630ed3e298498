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
