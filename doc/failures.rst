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
