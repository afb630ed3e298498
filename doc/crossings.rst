Crossings run
=============

The specification asks for each block's shortest bench once, outside CI, at
the crossings that its ranges allow: slow and cold, fast and hot at low supply,
and the passives against the transistors. ``make crossings`` runs them; this
page records the run of 2026-12-22 on the schematic netlists with estimated
wire loads. The block decks of ``benches/blocks/`` ran as they are; the line
and interpolator benches ran in their standalone modes, the interpolator at
600 MHz only. Logs and ``summary.txt`` are under ``build/crossings/CORNER/``
(not committed). The interpolator and spacing detector decks were run again
after a fix to the decks themselves (below); their figures are from the
second run.

============================  ===========  ===========  ==========  =======
Crossing                      transistors  resistors,   supply (V)  temp.
                                           capacitors                (°C)
============================  ===========  ===========  ==========  =======
``cross_ss_1p14V_m40C``       ss           wcs          1.14        -40
``cross_ff_1p14V_125C``       ff           bcs          1.14        125
``cross_ss_bcs_1p14V_125C``   ss           bcs          1.14        125
``cross_ff_wcs_1p26V_m40C``   ff           wcs          1.26        -40
============================  ===========  ===========  ==========  =======

Line
----

From the standalone line bench at each crossing.

===============================  ======  ======  ======  ======
Figure                           ss -40  ff 125  ss bcs  ff wcs
===============================  ======  ======  ======  ======
Shortest delay (ps)              1443    925     1303    863
Longest delay (ps)               10040   1842    3035    3452
Band 0 at vpreset (ps)           8332    1493    2478    2568
Least band overlap (%)           141.9   49.1    66.5    105.9
Kept band at 400, 500, 600 MHz   0 0 0   none,   1 0 0   0 0 0
                                         none, 5
Tap 8 high time, vlow/vhigh (%)  50.6,   50.3,   50.3,   50.6,
                                 48.9    49.7    49.3    50.4
Tap 0 swing at vctrl 0 V (V)     0.68    1.16    1.12    0.86
===============================  ======  ======  ======  ======

- ff, 125 °C, 1.14 V: the longest delay is 1842 ps, so 400 and 500 MHz are not
  covered. At that crossing the rppd beta multiplier's fixed share (about
  19 µA) alone makes the line too fast. Listed as
  ``crossings_line_ff_1p14V_125C``.
- ss, -40 °C, 1.14 V: the line still covers the band, but band 0 at vpreset is
  8.3 ns, five periods at 600 MHz, because the fixed share falls to about
  7 µA, and tap 0 swings only 0.68 V at vctrl = 0 V. The search cannot start
  from vpreset there. Listed as ``crossings_line_ss_1p14V_m40C``.
- ss with bcs passives and ff with wcs passives cover 400 to 600 MHz.

Interpolator
------------

===============================  ======  ======  ======  ======
Figure                           ss -40  ff 125  ss bcs  ff wcs
===============================  ======  ======  ======  ======
Bench: shortest pulse (% of T)   failed  45.86   45.83   44.78
Bench: DNL (LSB)                 failed  0.293   0.271   0.292
Deck: climb, least low (%)       45.96   46.92   44.12   44.17
Deck: wrap, least low (%)        47.69   47.16   44.22   46.71
Deck: gate case                  ran     ran     ran     no edges
===============================  ======  ======  ======  ======

- ss, -40 °C: the interpolator bench found no tap edge, because the line it
  drives from is the slow cold line above. Covered by the line's listing.
- ff with wcs passives: in the interpolator deck's static case at position 8
  the operating point did not converge (the gate node came out as NaN), and in
  the position 40 and gate cases the output made no edge. The interpolator
  bench itself ran at that crossing. Listed as ``crossings_interp_deck_ff_wcs``.

Phase detector and pump
-----------------------

From ``phase_detector_tb``: the overlap (both pulses at zero offset) and the
pulse limit at 600 MHz.

===============================  ======  ======  ======  ======
Figure                           ss -40  ff 125  ss bcs  ff wcs
===============================  ======  ======  ======  ======
Overlap (ps)                     169.8   104.7   118.2   125.7
Up minus down at 0 ps (ps)       5.6     9.5     27.0    0.9
Pulse limit (ps)                 515.6   265.3   312.9   429.8
===============================  ======  ======  ======  ======

- ss -40 °C: the pulse limit is 516 ps, 0.31 T at 600 MHz against the T/4 of
  the design review, and the overlap is 170 ps, above the static error
  budget's 150 ps, as at the slow corner (listed there as
  ``detector_overlap_slow``).
- ss with bcs passives: the first down pulse after enable is 39 ps wide
  (81 to 164 ps at the other crossings), and the complement ``dnb`` did not
  cross half supply in the deck's window, so the deck's skew measures failed. The pump's down switch may see a
  runt there. Listed as ``crossings_detector_ss_bcs``.

Other blocks
------------

- ``bias_mirror_tb``: ran at every crossing. vpreset settled at 0.333 V
  (1.14 V) and 0.369 V (1.26 V), ratio-set by the ladder; enable to 98 % in
  60 to 66 ns.
- ``tap_sampler_tb``: no pattern failure at any crossing; clock to sample
  327 ps (ff 125 °C) to 530 ps (ss -40 °C).
- ``ref_divider_tb``: divides by 64 at every crossing. With the reference
  stopped, the dynamic divider's nodes drift by 7 to 94 mV/µs except at ff,
  125 °C, where they drift by 2.1 V/µs and ``ref_div`` swings rail to rail
  within the stop. A long stop there can look like reference edges to the
  loss-of-reference counter. Listed as ``crossings_divider_ff_125C``.
- ``charge_pump_tb``, ``preset_switch_tb`` and ``vctrl_monitor_tb`` ran at
  every crossing; their decks print measures only, and they were not compared
  against the corners here.
- ``spacing_detector_tb`` ran at every crossing. Its comparator counted 12 or
  13 ones in 24 coherent cycles at every crossing and at typical. The deck's
  own feedback check, which expects one set cycle and then clear cycles after
  the taps stop, reads two set cycles at every crossing and at typical, so
  the count that it derives from the cycle charge is not valid, and no
  crossing figure is taken from it. Listed as ``crossings_block_decks``.

Deck fixes made for this run
----------------------------

- ``interpolator_tb``: its edge loops measured past the last edge of the run
  and printed an out-of-interval error on every run, which the runner takes as
  a failure. The loops now stop at the last edge found with ``rise=last`` and
  ``fall=last``.
- ``spacing_detector_tb``: its half-supply level read ``v(vdd)``, which the
  deck did not save. It is saved now.
