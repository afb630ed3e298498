# paddock-strobe

paddock-strobe is a multiphase analog delay-locked loop for DRAM clock and
strobe timing on IHP SG13G2, built on sg13_lv devices at 1.2 V ± 5 % over
−40 to 125 °C. From a 400 to 600 MHz controller clock of 48 to 52 % duty it
delivers eight taps 45° apart and two interpolated outputs, the command clock
and the write strobe, each placed in 64 steps per period into 150 fF.

The line has eight current-starved inverter-pair stages, each node loaded by
NAND2 varactors whose input capacitance depends on their control input. A
thermometer code sets the band, a 4-bit code per stage trims the spacing,
and the loop moves the starving bias until tap 8 lags tap 0 by exactly one
period. Control logic in SystemVerilog on a 25 MHz housekeeping clock powers
the loop up, searches the band, arms the detector from the tap sampler's
pattern, holds the codes when the reference is lost, trims the spacing and
steps the outputs. A host reaches it through APB4 registers generated from
one SystemRDL file (`regs/dll.rdl`), and `sw/` holds a C bring-up library on
the generated header.

The delay stage is drawn, and its capacitance extraction runs in all eight
line positions and in the reference buffer's replica stage. Every other block
is a schematic with estimated wire loads. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating
conditions, the sequencing, the register map and every figure with its
source and run.

A newcomer needs two commands. `make loop` builds what it uses (the Python
environment, the drawn stage and its extraction) and runs the closed loop on
transistors at the typical corner and 600 MHz, from the point where the
control logic arms it, drawing `doc/lock_typical.png`. `make check` runs the
tests and the sign-off, as CI does.

## Block diagram

The figure shows the analog blocks of `dll_core` and the control logic that
closes their loops. `build/venv/bin/python doc/block_diagram.py` draws it.

![Blocks of paddock-strobe](doc/block_diagram.png)

## Results

Every figure in this section is from the sign-off run of 2026-12-23 that
`.ci/run` made on a clean clone of commit 11fe2c4 with an empty HOME
(`signoff run signoff/dll.toml` and `signoff run signoff/delay_stage.toml`,
reports under `build/signoff/`, not committed), unless a table says
otherwise. CI took 66 minutes and ended green. The drawn stage's run ended
`SIGNOFF PASS`, and the DLL's run `SIGNOFF OPEN` with one row missed,
`spacing_trimmed`, which is on the pending list. Its planted faults were all
caught (4 of 4, and the layout fault in `delay_stage.toml`). Only a last line
of `SIGNOFF PASS` from `signoff` is signed off.

The design changed after that run: taps 1 to 7 carry gate capacitors, the
tap 8 dummy is 0.68 of a stage input, the spacing detector swaps its legs,
and the logic has `trim_saturated` and `por_n`. A `.ci/run` on a clean clone
of d639e9d ended its DLL run with `SIGNOFF FAIL`: seven spacing samples ran
past the bench's 15-minute time-out (now 40 minutes, commit 0cdd17e), and
`model_agreement` read 59.36 % at slow, 600 MHz, which is listed. In that run
the six loop points locked in 17.63 to 116.68 ns with static errors of 0.88
to 22.43 ps, the four planted faults were caught, and the drawn stage ended
`SIGNOFF PASS`. The run took 68 minutes and 306 CPU-minutes of user time. No CI run was made on
0cdd17e or later. The loop rows below are from the earlier run.

The latest `.ci/run` was made on a clean clone of 3b02ef7 (the interpolator
with minimum-gate slave keepers) with an empty HOME. It took 85 minutes and
535 CPU-minutes of user time, 630 tests passed, the drawn stage ended
`SIGNOFF PASS`, and the DLL's run ended `SIGNOFF OPEN` with 27 of 28 rows
met and one missed, `model_agreement` at 58.89 % (slow, 600 MHz), which is
listed. The four planted faults were caught. In that run the loop points
locked in 17.63 to 116.68 ns with static errors of 1.02 to 22.3 ps, power at
typical 600 MHz was 3.909 mW, the shortest output pulse 44.20 %, both
power-ups gave four output edges at every point with no latch unsettled or
wrong, and the idle bench acknowledged all 176 steps at each corner with a
shortest pulse of 48.70 %. No CI run was made on 55e9a66 (the held start
taken from `interp.initial_nodes`) or later; `signoff sim interp` on
55e9a66 read the same rows at all six points. The tables below keep their
own runs.

`signoff` labels the DLL's
rows "on the schematic", though the netlist it gives the benches holds the
merged extraction of the stage beside the other blocks' schematics.

The table below gives each row of the specification with its worst figure
and where it comes from. "Extracted stage" means the drawn stage's extraction
in every position with the other blocks as schematics.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Delay per band covers 400 to 600 MHz: shortest line delay | at most 1666 ps | 1332 ps | slow | extracted stage, `line` |
| Delay per band covers 400 to 600 MHz: longest line delay | at least 2500 ps | 2973 ps | fast | extracted stage, `line` |
| Adjacent bands overlap | at least 10 % | 73.75 % | slow | extracted stage, `line` |
| Cold lock with band search | at most 6 us | 5.0 us | fast, 400 MHz | model, `model` |
| Relock after 2 us without reference | at most 1 us | 0.76 us | every corner | model, `model` |
| Static phase error, untrimmed | at most 30 ps | 21.56 ps | slow, 600 MHz | extracted stage, `loop` |
| Tap spacing error after trim, mismatch | at most 10 ps | 5.19 ps, all eight samples | typ, sample 1 | extracted stage, `spacing`, `signoff sim` of 2026-12-23 on 0cdd17e |
| Shortest output pulse | at least 40 % | 44.20 % | slow, 400 MHz | extracted stage, `interp`, `signoff sim` on 55e9a66 |
| Output edges after a power-up (own row) | at least 1 | 4 | every point | extracted stage, `interp`, `signoff sim` on 55e9a66 |
| Output edges after a power-up with every latch held at 1 (own row) | at least 1 | 4 | every point | extracted stage, `interp`, `signoff sim` on 55e9a66 |
| Latches not settled at the pins' code 200 ps after the first tap 8 pulse, held start (own row) | 0 | 0 of 16 | every point | extracted stage, `interp`, `signoff sim` on 55e9a66 |
| Latches not at the pins' code when the gate opens, held start (own row) | 0 | 0 of 16 | every point | extracted stage, `interp`, `signoff sim` on 55e9a66 |
| Idle-mux steps not acknowledged (own row) | 0 | 0 of 176 | every corner, 600 MHz | extracted stage, `idle`, `signoff sim` on e14f891 |
| Added random jitter at the strobe | at most 3 ps rms | 2.566 ps | fast | model, estimate from `.noise` and kicks on the extracted line |
| Power at 600 MHz, typical | at most 6 mW | 3.823 mW | typ | extracted stage, `loop` |
| Lock on transistors, typical | at most 200 ns | 48.37 ns | typ, 600 MHz | extracted stage, `loop` |
| Lock on transistors, every corner | at most 200 ns | 121.69 ns | slow, 600 MHz | extracted stage, `loop` |
| Model against transistors on a phase step | at most 20 % | 16.61 % | fast, 600 MHz | model and extracted stage, `loop` |
| Bandwidth over reference | at most 0.1 | 0.0818 | fast | model, `model` |
| Logic bench failures | 0 | 0 of 24 | | RTL around the model, `logic` |
| Unknown outputs after reset | 0 | 0 | | RTL, `logic` |
| Setup slack, slow and fast, 5 % derate | at least 0 ns | 20.76 ns | | routed logic, `flow` |
| Hold slack, slow and fast, 5 % derate | at least 0 ns | 0.111 ns | | routed logic, `flow` |
| Routing violations | 0 | 0 | | routed logic, `flow` |
| Stage delay, fastest setting | at most 175 ps | 161.2 ps | slow | layout, `stage` |
| Stage delay, slowest setting | at least 343.75 ps | 357.7 ps | fast | layout, `stage` |
| DRC and LVS of the drawn stage | 0 errors, match | 0 errors, match | | layout, `delay_stage.toml` |

### Drawn delay stage

The stage is 358.6 um² and carries 133.9 fF of extracted wiring. Its delay,
alone in a line between the reference buffer and a loading stage, is given
below (`stage` bench of `delay_stage.toml`). The planted layout fault, a
metal2 jog of out drawn on the mid track, is caught by LVS.

| Corner | Fastest (ps) | Slowest (ps) | CPU (s) |
|---|---|---|---|
| Limit | at most 175 | at least 343.75 | |
| typ | 123.8 | 435.8 | 15.9 |
| slow | 161.2 | 410.2 | 14.9 |
| fast | 93.62 | 357.7 | 14.8 |

### Line

| Figure | Limit | fast | typ | slow |
|---|---|---|---|---|
| Shortest line delay (ps) | at most 1666 | 783.5 | 1023 | 1332 |
| Longest line delay (ps) | at least 2500 | 2973 | 3527 | 3335 |
| Least band overlap (%) | at least 10 | 101.9 | 96.91 | 73.75 |
| Own row: shortest delay at slow (ps) | at most 1400 | | | 1332 |
| Own row: longest delay at fast (ps) | at least 2750 | 2973 | | |
| Delay step of one NAND2, one NOR2 varactor (ps) | stretch | 0.50, 0.70 | 0.96, 1.14 | 0.75, 1.16 |
| Step prediction error, K·ΔC against the line (%) | stretch, 20 | 116.5 | 48.5 | 72.7 |
| CPU (s) | | 437 | 382 | 352 |

The line bench also prints the delay at each of the eight preset codes.
`doc/tuning.png` was drawn from the schematic line before the stage was
drawn and has not been redrawn (listed).

### Closed loop on transistors

`dll_core` whole, from power-up, started where the control logic arms it: the
RTL's cold start runs around the model fitted inside the same bench, and the
band and preset code at its arm are applied to the transistors. preset holds
vctrl at the code's level and is released on a housekeeping edge at 20 ns,
with the detector and pump enabled on the same edge. Once locked, the
reference period steps by 4 % of T (66.7 ps at 600 MHz, 100 ps at 400 MHz),
against the model. `start_delay_t` is the line delay of the first compared
pair, traced on the transistor waveforms, and the first-pair range comes from
`benches/pairing.py` inside the fit.

| Corner, MHz | Band, code | First pair (T) | First-pair range (T) | Lock (ns) | Static error (ps) | Power (mW) | Model error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| Limit | | | | 200 | 30 (stretch 12) | 6 at typ, 600 | 20 | |
| typ, 600 | 0, 2 | 0.836 | 0.628 to 1.650 | 48.37 | 8.14 | 3.823 | 15.72 | 1677 |
| typ, 400 | 0, 6 | 0.871 | 0.595 to 1.638 | 35.15 | 0.73 | 2.632 | 1.04 | 1476 |
| slow, 600 | 0, 0 | 0.821 | 0.683 to 1.538 | 121.69 | 21.56 | 3.461 | 2.22 | 1786 |
| slow, 400 | 0, 4 | 0.806 | 0.628 to 1.675 | 77.63 | 11.83 | 2.329 | 10.49 | 1788 |
| fast, 600 | 0, 4 | 0.839 | 0.595 to 1.638 | 26.71 | 1.83 | 4.376 | 16.61 | 1275 |
| fast, 400 | 7, 7 | 0.953 | 0.573 to 1.600 | 27.65 | 2.01 | 3.665 | 8.31 | 1432 |

Every first pair was tap0(n+1) against tap8(n), and every start lies at
least 0.13 T inside the first-pair range. At fast 400 MHz the line at code 7
of band 0 is 0.80 T, under one period, so the sequencer moved to band 7
(failure note 15.8), and the loop locked at 0.377 V, 34 mV above the window's
low threshold. A bench source holds vctrl at the code's level until 1 ns
before the preset is released (design review, L8), and that is listed.

### Loop model

The plant arms both detector latches on a falling tap 0 edge, with the two
ends of the first-pair range fitted from `benches/pairing.py` at the corner,
steps vctrl toward the selected preset code's level while preset is high, and
presents the monitor's flags with the latency of its clocked comparators.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Bandwidth over reference, worst | at most 0.1 | 0.0524 | 0.0377 | 0.0818 |
| Bandwidth at 600 MHz (MHz) | stretch, 10 to 20 | 14.5 | 9.05 | 24.3 |
| Cold lock, worst over 400 to 600 MHz (us) | at most 6 | 4.36 | 3.48 | 5.00 |
| Relock after 2 us, worst (us) | at most 1 | 0.76 | 0.76 | 0.76 |
| First-pair range at 600 MHz (T) | | 0.628 to 1.650 | 0.683 to 1.538 | 0.595 to 1.638 |
| Jitter at the strobe, estimate (ps rms) | at most 3 | 2.386 | 2.405 | 2.566 |
| CPU (s) | | 878 | 867 | 931 |

`model/sets.json` holds the parameter sets that the logic bench uses: full
fits at nominal, typical and fast, and the reduced fit at slow (listed).

### Jitter

The noise runs of the model bench kick 20 charges a node over one cycle on
stage 1's mid and out, read the edge shift at tap 2, take each node's noise
current from `.noise` with the node held at its voltage at each kick's phase,
and fit flicker and thermal parts. The bias chain's noise on vbn and vbp moves
all nine stages together. The loop's discrete transfer functions high-pass
the line and bias noise at tap 8 and shape the pump's, and the strobe is taken
at the worst of its 64 positions (tap 8 at every corner). The table gives each
source's share at that position, in ps rms from 10 kHz to 300 MHz, from
standalone runs of the model bench (`build/lead/model_*`) on the design
before the arm procedure. Their totals read 0.03 to 0.26 ps higher than the
sign-off run of 2026-12-23, which has not been traced.

| Source | typ | slow | fast |
|---|---|---|---|
| Line, thermal | 0.39 | 0.40 | 0.41 |
| Line, flicker | 0.06 | 0.06 | 0.06 |
| Bias chain (vbn, vbp) | 2.21 | 1.44 | 2.72 |
| Pump and vctrl | 0.25 | 0.17 | 0.26 |
| Reference buffer | 0.16 | 0.16 | 0.17 |
| Interpolator and buffer | 1.11 | 1.91 | 0.60 |
| Total, standalone | 2.52 | 2.44 | 2.83 |
| Total, sign-off run of 2026-12-23 | 2.39 | 2.41 | 2.57 |

The bias chain, not the line's flicker noise, sets the jitter. Its share is
above the 1.2 ps that the plan gave the vctrl path with its bias, and the
total keeps 0.17 ps of margin at fast in the standalone run. The interpolator,
its buffer and the reference buffer's input inverter were not kicked; their
shares come from each node's slew, scaled by the kicked-to-slew ratio of the
line's nodes, and are meant to overestimate. `doc/phase_noise.png` shows the
phase noise by source at typical 600 MHz (`make noise`, 2.54 ps).

### Interpolator

The interpolator bench feeds the taps at the line's measured edge rates
through a source impedance and steps all 64 positions both ways, with a stop
and return, resets at 16 phases, a release onto a different code and a band
change behind closed gates. It also powers the interpolator up from a supply
ramp with every node at 0 V, in the logic's order, and counts the output
edges after the gate opens. A second power-up steps the supply with every
select and leg latch, master and slave, held at 1 and the gate flop closed; it counts the
output edges in the same way, the latches more than 20 % of the supply from
the pins' code 200 ps after the first tap 8 latch pulse, and those not at
the code when the gate opens. The `idle` bench walks the idle multiplexer
across a tap interval and back with each code step at 44 instants of the
period, and counts the steps that ack does not answer within three periods.
The figures are from `signoff sim` of `interp` at each corner on 55e9a66, and of
`idle` on e14f891.

| Corner, MHz | Shortest pulse (% of T) | DNL (LSB) | Edges after a ramp | Edges after a held start | Latches unsettled or wrong | CPU (s) |
|---|---|---|---|---|---|---|
| Limit | at least 40 | stretch, 0.5 | at least 1 | at least 1 | 0 | |
| typ, 600 | 46.06 | 0.269 | 4 | 4 | 0 | 516 |
| typ, 400 | 44.63 | 0.433 | 4 | 4 | 0 | 570 |
| slow, 600 | 45.04 | 0.290 | 4 | 4 | 0 | 457 |
| slow, 400 | 44.20 | 0.205 | 4 | 4 | 0 | 520 |
| fast, 600 | 45.58 | 0.317 | 4 | 4 | 0 | 558 |
| fast, 400 | 45.11 | 0.747 | 4 | 4 | 0 | 622 |

At 600 MHz the `idle` bench acknowledged all 176 steps at each corner, with
shortest pulses of 49.29, 48.70 and 48.70 % (typ, slow, fast) and 343, 336
and 396 CPU-s (`signoff sim` on e14f891). On the design before the repair (0a0c5ce with the bench's
coverage check of 73cf29a) the power-up gave no output edge at typical
600 MHz, and the idle bench left 46 of 88 steps unacknowledged there. The
gate is now closed on the third tap 8 rise with enable low if no output fall
has closed it, and the idle multiplexer takes its new tap before it lets the
old one go. The slave keepers load the latch outputs with minimum gates
only, so a tap 8 pulse writes a latch whichever level it holds; on the
design before that change the held start left 14 latches unsettled at fast
400 MHz (`doc/failures.rst`, section 17).

### Spacing

The spacing bench places the line and the spacing detector on transistors
with the kit's mismatch models, reads each pair from the transistor detector,
and trims by the logic's rule. It simulates the detector for a few cycles a
pair and derives the 1024-cycle count from the charge of a one, and it
predicts the passes that move codes from the first reading and reads the last
pass on transistors. Typical corner, 600 MHz, eight fixed-seed samples.

The table is from `signoff sim signoff/dll.toml spacing` on commit 0cdd17e
(samples 1 to 5) and on d639e9d (sample 6, whose code differs only in the
check of the transient's end), with taps 1 to 7 loaded like taps 0 and 8 and
the detector's legs swapped on alternate hk_clk cycles. Samples 5, 7 and 8
(0cdd17e) trimmed to 2.72, 3.53 and 3.60 ps; their other figures are not
copied here.

| Sample | 1 | 2 | 3 | 4 | 6 |
|---|---|---|---|---|---|
| Untrimmed error (ps) | 2.14 | 4.30 | 6.34 | 6.30 | 4.87 |
| Trimmed error (ps), limit 10 | 5.19 | 2.46 | 4.80 | 2.51 | 5.10 |
| Detector's own worst pair offset (ps) | 3.83 | 2.35 | 4.04 | 2.22 | 3.69 |
| CPU (s), four samples at once | 874 | 1375 | 1160 | 1077 | 819 |

No trim failed or saturated. The detector's own offsets on equal tap edges,
left from the mismatch of its tap gates, now bound the trimmed error, and in
sample 1 the trim followed them from 2.14 to 5.19 ps. Offsets above a third
of the limit are listed as `detector_offset_tap_gates`.

### Control logic

The logic bench closes the RTL's loops around the model in cocotb on Icarus,
at each of the four fitted sets. It passed 24 of 24 cases with no unknown
output after reset (192 CPU-s). After that run the logic gained
`trim_saturated` and the power-on reset `por_n`, and a `signoff sim` of the
logic bench on d639e9d passed 27 of 27 cases with no unknown output
(232.7 CPU-s). Both planted logic faults are caught: the
reset fault by `reset_unknowns`, and the trim-direction slip by
`logic_failures` (three trim cases fail with it).

The logic's top, `rtl/dll_top.sv`, adds the APB4 register block that
PeakRDL-regblock writes from `regs/dll.rdl`, the band and trim override for
bring-up, and the hardware strobe sweep. `make regs` writes the block, the C
header (PeakRDL-cheader) and `doc/registers.md` (PeakRDL-markdown) afresh, and
the sign-off's `rebuilt` check found all four equal to the committed files.
Icarus refuses the block's unpacked structs, so the tests simulate `dll_top`
as plain Verilog written by Yosys (`regs/generate.py --flat`).

The C library in `sw/` drives the registers through two functions that the
platform supplies. `tests/test_c_library.py` builds it with `cc` and loads it
through a ctypes shim inside cocotb, whose callbacks make each access an APB4
transfer on the simulated `dll_top` while the harness closes the loop around
the model. Its five cases (power-up to lock, a cold start with the band held
wrong and released, a loss-of-reference interrupt and relock, a sweep over
all 64 strobe positions, and bad input with a stalled bus) pass.

The flow script (`flow/run.sh`) takes `dll_top` through the stock OpenROAD
flow on ihp-sg13g2 with the slow and fast Liberty and a 5 % derate. The
`flow` bench times the routed database at each corner in its own OpenSTA
session: 4809 cells, worst setup slack 20.76 ns, worst hold slack 0.111 ns,
no routing violation (610 CPU-s). Both corners read the one nominal
extraction, which is listed.

### CPU time of CI

`.ci/run` took 535 CPU-minutes of user time (`time` of the whole run) on a
clean clone of 3b02ef7, against the 200 CPU-minutes that a two-core machine
can run inside CI's 120 minutes, so `ci_cpu_time` stays listed. The run ran
up to eight benches at once on eight cores. Earlier runs showed benches whose
decks had not changed taking 2.5 to 2.8 times their CPU of a less loaded run,
which suggests, as a guess not measured, that load inflates these figures.
How much of that a two-core machine would see was not measured. The run
cache keys each ngspice run by everything it reads, and leaves out a
`.param` line that nothing in the run uses, so the model and loop benches
share their block runs at a corner. The table gives each bench's summed
`cpu_s`.

| Bench | Points | CPU (s) |
|---|---|---|
| line | 3 | 971 |
| spacing | 8 | 10166 |
| interp | 6 | 3224 |
| idle | 3 | 1358 |
| model (with the noise runs) | 3 | 2299 |
| loop | 6 | 10058 |
| logic | 1 | 288 |
| flow | 1 | 756 |
| faults (line 3, logic 1 + 1, model 3) | 8 | 2432 |
| stage (`delay_stage.toml`) | 3 | 47 |
| Total of `cpu_s` | | 31600 (527 min) |

The spacing bench's eight samples alone take 169 CPU-minutes. Against the
run on f44bf97 (462 CPU-minutes, summed `cpu_s` 27304 s) the loop bench,
whose decks did not change but for the interpolator's keepers, rose from
7691 to 10058 s; the interpolator's held power-up alone took 30 to 40 CPU-s a
point when run from a scratch script.

### Runs outside CI

`doc/design_review.rst` gives the review findings with the runs that cover
them, among them the stop and return of the reference (section 4),
`doc/failures.rst` the design failures met, `doc/crossings.rst` the blocks at
the crossings of the corner ranges, and `doc/tuning.png` and
`doc/lock_typical.png` the tuning curves and a lock transient. Every row still
missed, and every part not built yet, is listed in `signoff/pending` with its
reason.

## Design notes

The varactor is the NAND2 (`dcv_nand2`), with the stage node on the input next
to the output. On the line bench one NOR2 varactor moves the delay by about
1.6 times as much as one NAND2, but the NAND2 was kept because its off state
loads the node less, so the band bank spans more of the delay for the same
shortest delay, and its step is predicted better by K·ΔC from the varactor's
capacitance sweep (Chen, Chung and Lee, section 2). A thermometer of ones adds
capacitance and so delay.

`line_bias` sums a fixed share of the starving current, from a beta
multiplier, and a share set by vctrl across an rppd resistor, in one PMOS
diode. The vctrl share follows the passives rather than the threshold, so the
bands and vctrl keep a balanced share of the range at every corner. The
charge pump's reference is a copy of the whole starving current, taken from
`vbp`, so the loop gain K·I/C follows the line's delay over its current and
stays nearly flat over bands, frequency, process and temperature.

The loop is armed where the logic measures it, not at a fixed voltage. The
bias mirror's rppd ladder offers eight preset levels (code 0 at 0.80 V, the
shortest delay, to code 7 at 0.37 V, at 1.2 V and in proportion to the
supply). From band 0 and code 0 the sequencer steps the code until the tap
sampler reads tap 5 high and taps 1 to 3 low, which holds only for a line of
0.8 to 1.33 periods. At code 7 it also needs tap 4 high, a line of one period
or more, or it moves to the top band with the code kept, because below one
period the lock point of a low band lies within a few mV of the window's low
threshold (failure note 15.8). It then releases the preset and enables the
detector on the same housekeeping edge. Both of the
detector's latches are released on the same falling edge of tap 0, so the
first pair is tap0(n+1) against tap8(n) for a line from about 0.6 to 1.5
periods, centred on one period (`benches/pairing.py`). A relock after a loss
runs the same procedure from the held codes, with its first read on the held
vctrl, and a hold whose vctrl leaves the window parks it at the stored code.

The line bench replaces each block that reads a tap by copies of the devices
it hangs on the taps, the biases and their channel paths. Against the whole
blocks these read 0.5 % of delay short and agree within 0.1 % of duty at
typical. The other benches place the blocks whole.

Device junction areas are left to the kit's model cards, which compute them
from the width and the finger count. Wire loads are labelled capacitors beside
the devices they load, each estimated from a floorplan sketch of the block.
The delay stage is the exception: it is drawn, and its extraction replaces
the schematic in every bench.

The drawn stage (`layout/delay_stage.py`, `doc/delay_stage_layout.png`) is
30.4 by 11.1 um. Its two starved inverters sit at the ends, and three rows of
varactor units (the trims on mid, the bands on out, the bands on mid) lie
between them. `in` and `out` share one metal3 track at the two edges, and the
biases, band codes and supplies run through as straps, so eight stages abut
into the line. The trim straps stop inside the stage and are reached from
metal4 above. A vdd strap separates vbp from the band straps and a vss strap
separates vbn from the trim straps, because a code step otherwise kicked the
biases of all nine stages (failure note 13.6). Magic's extraction
(capacitance only) is simulated with each stack of equal fingers merged into
one kit device with `m`, each node keeping its junction areas, which brings
the device count back to the schematic's 80 and the CPU time with it.

## Use

`make check` is the test command. It builds a Python environment under
`build/venv`, runs the tests in `tests/`, runs `signoff run` whole on every
configuration in `signoff/`, and prints `signoff/pending`. The design runs
outside CI are:

| Target | Run |
|---|---|
| `make loop` | the closed loop at `CORNER` and `FREF` from the logic's arm, and `doc/lock_typical.png` |
| `make tuning` | the line bench at three corners, and `doc/tuning.png` |
| `make pfd_pump` | detector and pump at zero offset, with mismatch samples |
| `make pairing` | the detector's first-pair range and its first pair on a re-arm from lock, three corners at 400 and 600 MHz |
| `make edge_match` | tap 0 and tap 8 edges and the detector's offset at lock |
| `make crossings` | each block's shortest bench at the crossings of the corner ranges |
| `make stop_return` | the closed loop with the reference held high and low for 300 ns and returned, 600 MHz typical and 400 MHz slow |
| `make layout` | the delay stage's GDS, `doc/delay_stage_layout.png`, and its extraction with the fingers merged (also part of `make check`) |
| `make noise` | the noise runs at typical 600 MHz and `doc/phase_noise.png` |
| `make regs` | the register block, C header and register table from `regs/dll.rdl` into `build/regs` (`make regs-update` copies them into the tree) |
| `make sw` | the C bring-up library into `build/sw` |
| `make flow` | the control logic through the stock OpenROAD flow, with its slack and violations |

The project needs ngspice 45, Icarus Verilog, Yosys (with `read_slang`),
OpenROAD with the stock flow under `$FLOW_HOME`, a C compiler (`cc`), the IHP
SG13G2 kit under `$PDK_ROOT`, a Python with KLayout's module (`$PYTHON_EXE`)
for the layout picture, and the `signoff` command, which judges what the
project builds and extracts the drawn stage. Only a last line of `SIGNOFF
PASS` from `signoff` is signed off. NumPy, SciPy, matplotlib, pytest, cocotb,
gdstk and the PeakRDL tools are installed from PyPI into the environment.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `delay_line.sp` and `dll_core.sp` connect them |
| `layout/` | the gdstk script of the delay stage and the finger merge of its extraction |
| `rtl/` | the control logic in SystemVerilog, with the register block generated from `regs/` |
| `regs/` | the register map in SystemRDL and its generator script |
| `sw/` | the C bring-up library and the generated register header |
| `flow/` | the script and settings that take the control logic through the stock OpenROAD flow |
| `model/` | the phase-domain loop model, its fits and the fitted parameter sets |
| `benches/` | the command benches, the waveform measurements, block benches in `blocks/`, the logic bench in `logic/`, design tools in `dev/` |
| `signoff/` | the sign-off configurations (`dll.toml` for the DLL, `delay_stage.toml` for the drawn stage), the locked limits and the pending list |
| `tests/` | tests of the benches and the model, inputs in `cases/`, planted faults in `faults/` |
| `doc/` | datasheet, generated register table, design review, design failure notes, plots |
