# paddock-strobe

paddock-strobe is a multiphase analog delay-locked loop for DRAM clock and strobe
timing on IHP SG13G2, built on sg13_lv devices at 1.2 V ± 5 % over −40 to 125 °C.
A 400 to 600 MHz controller clock enters a line of eight current-starved
inverter-pair stages, each node loaded by NAND2 varactors whose input capacitance
depends on their control input. A thermometer code sets the band, a 4-bit code
per stage trims the spacing, and the loop moves the starving bias until tap 8
lags tap 0 by exactly one period. Two phase interpolators place the command
clock and the write strobe in 64 steps per period. Control logic in
SystemVerilog on a 25 MHz housekeeping clock powers the loop up, searches the
band, watches the reference and trims the spacing.

A newcomer needs two commands. `make loop` builds what it uses (the Python
environment, the drawn stage and its extraction) and runs the closed loop on
transistors at the typical corner and 600 MHz, from the point where the
control logic arms it, drawing `doc/lock_typical.png`. `make check` runs the
tests and the sign-off, as CI does.

```
ref_in ─► ref_buffer ─ tap0 ─► stage 1 ─ tap1 ─► … ─► stage 8 ─ tap8
          (inverter +    │         ▲ vbn, vbp, band[6:0], trim[3:0]
           replica stage)│   line_bias ◄── vctrl ◄── loop_filter (cap_cmim)
                         │      │ vbp (copy)      ▲         └─► vctrl_monitor
          tap0, tap8 ─► phase_detector ─► charge_pump ◄── bias_mirror (rppd)
                                                 preset_switch ◄── vpreset (code 0 to 7)
          tap1..8 ─► tap_sampler (on tap0) ─► sample[8:1]
          tap0..8 ─► spacing_detector (sigma-delta on hk_clk) ─► det
          tap0 ─► ref_divider (÷64) ─► ref_div
          tap1..8 ─► interpolator ×2 ─► output_buffer ×2 ─► cmd_clk, wr_strobe
          all of the above ◄──► dll_ctrl (rtl/, hk_clk)
```

## Results

The delay stage is drawn (`layout/delay_stage.py`) and every transistor bench
simulates its extraction, capacitance only, in all eight positions of the line
and in the replica stage of `ref_buffer`. The other blocks are schematic
netlists with estimated wire loads. Model figures come from the phase-domain
model in `model/`, fitted at each corner from block runs (on the same netlists)
inside the bench that prints them. The jitter is an estimate from `.noise` and
simulated impulse sensitivities through the model: ngspice's devices are silent
in transient, so no transient run gives random jitter. The loop's start was
redesigned since the last sign-off run (preset codes, detector retiming and the
sequencer's arm procedure). The rows and sections that this touched (cold lock,
relock, the closed loop, the loop model and the control logic) give figures
from standalone runs of the new design, named in each section. The other
figures are from the sign-off run of 2026-12-22 that `.ci/run`
made on a clean clone of commit 90c1062 (`signoff run signoff/dll.toml` and
`signoff run signoff/delay_stage.toml`, reports under `build/signoff/`, not
committed). `signoff` labels the DLL's rows "on the schematic", though the
netlist it gives the benches holds the merged extraction of the stage beside
the other blocks' schematics (`build/signoff/dll/netlists/`). The DLL's run ended `SIGNOFF OPEN`
(everything that failed is on the pending list) and the drawn stage's run
`SIGNOFF PASS`. Only a last line of `SIGNOFF PASS` is signed off.

The table below gives each row of the specification with its worst figure and
where it comes from.

| Row | Limit | Worst | Where | Source | Run |
|---|---|---|---|---|---|
| Delay per band covers 400 to 600 MHz: shortest line delay | at most 1666 ps | 1329 ps | slow | extracted line | sign-off, `line` |
| Delay per band covers 400 to 600 MHz: longest line delay | at least 2500 ps | 2915 ps | fast | extracted line | sign-off, `line` |
| Adjacent bands overlap | at least 10 % | 73.2 % | slow | extracted line | sign-off, `line` |
| Cold lock with band search | at most 6 us | 4.8 us | fast | model | `signoff sim`, `model`, fast |
| Relock after 2 us without reference | at most 1 us | 1.0 us (at its limit, listed) | fast, 400 to 413 MHz | model | `signoff sim`, `model`, fast |
| Static phase error, untrimmed | at most 30 ps | 22.41 ps | slow, 600 MHz | extracted line | standalone `loop` |
| Tap spacing error after trim, mismatch | at most 10 ps | 12.18 ps (missed, listed) | typ, sample 6 | extracted line | sign-off, `spacing` |
| Shortest output pulse | at least 40 % | 43.53 % | fast, 400 MHz | extracted line | sign-off, `interp` |
| Added random jitter at the strobe | at most 3 ps rms | 2.57 ps | fast | model, estimate from `.noise` and kicks on the extracted line | `signoff sim`, `model`, fast |
| Power at 600 MHz, typical | at most 6 mW | 3.82 mW | typ | extracted line | standalone `loop` |
| Lock on transistors | at most 200 ns | no lock at fast 400 MHz (missed, listed); 116.7 ns elsewhere | fast, 400 MHz | extracted line | standalone `loop` |
| Model against transistors on a phase step | at most 20 % | no step at fast 400 MHz (missed, listed); 16.87 % elsewhere | fast | model and extracted line | standalone `loop` |
| Bandwidth over reference | at most 0.1 | 0.082 | fast | model | `signoff sim`, `model`, fast |
| Logic bench failures | 0 | 1 (missed, listed) | | model and RTL | standalone `logic` |
| Unknown outputs after reset | 0 | 0 | | RTL | sign-off, `logic` |
| Stage delay, fastest setting | at most 175 ps | 160.6 ps | slow | extracted stage | sign-off, `stage` |
| Stage delay, slowest setting | at least 343.75 ps | 347.9 ps | fast | extracted stage | sign-off, `stage` |
| DRC and LVS of the drawn stage | 0 errors, match | 0 errors, 80 devices and 17 ports match | | layout | sign-off of `delay_stage.toml` |
| Setup and hold slack, routing violations | | not measured (flow not built, listed) | | | |

### Drawn delay stage

The stage is 358.6 um² and carries 133.9 fF of extracted wiring. Its delay,
alone in a line between the reference buffer and a loading stage, is given
below with the same bench on the schematic with its former wire estimates.
The extracted stage is 2 to 5 % faster than the estimate, because the
estimated mid spine and straps were heavier than drawn.

| Corner | Fastest (ps) | Slowest (ps) | Extracted over estimated, fastest, slowest | CPU (s) |
|---|---|---|---|---|
| Limit | at most 175 | at least 343.75 | | |
| typ | 123.5 | 426.4 | 0.976, 0.960 | 5.0 |
| slow | 160.6 | 405.1 | 0.981, 0.975 | 4.9 |
| fast | 93.42 | 347.9 | 0.962, 0.946 | 5.5 |

The schematic figures are from a standalone run of the same bench with the
estimates (`build/layout_work/schematic`). The planted layout fault, a metal2
jog of out drawn on the mid track, is caught by LVS.

### Line

| Figure | Limit | fast | typ | slow |
|---|---|---|---|---|
| Shortest line delay (ps) | at most 1666 | 785.4 | 1021 | 1329 |
| Longest line delay (ps) | at least 2500 | 2915 | 3458 | 3300 |
| Least band overlap (%) | at least 10 | 100.1 | 95.8 | 73.2 |
| Own row: shortest delay at slow (ps) | at most 1400 | | | 1329 |
| Own row: longest delay at fast (ps) | at least 2750 | 2915 | | |
| Tap 8 high time at vhigh and vlow (% of T) | | 48.9, 47.6 | 48.7, 48.8 | 49.1, 48.9 |
| Delay step of one NAND2, one NOR2 varactor (ps) | stretch | 0.92, 1.61 | 1.01, 1.50 | 0.80, 1.41 |
| Step prediction error, K·ΔC against the line (%) | stretch, 20 | 46.7 | 40.2 | 66.7 |
| CPU (s) | | 122 | 110 | 101 |

The own rows were set with a margin for the layout's speed ratio, and the
extracted line still holds them. `doc/tuning.png` was drawn from the schematic
line before the stage was drawn and has not been redrawn.

### Closed loop on transistors

`dll_core` whole, from power-up, started where the control logic arms it: the
RTL's cold start runs around the model fitted inside the same bench, and the
band and preset code at its arm are applied to the transistors. preset holds
vctrl at the code's level and is released on a housekeeping edge, and the
detector is enabled one housekeeping cycle later. Once locked, the reference
period steps by 4 % of T (66.7 ps at 600 MHz, 100 ps at 400 MHz), against the
model. `start_delay_t` is the line delay of the first compared pair, traced on
the transistor waveforms. The first-pair range comes from `benches/pairing.py`
inside the fit. The figures are from standalone runs of the bench
(`benches/loop.py --corner C --fref F`) on the committed design, three at a
time on a loaded machine, whose CPU times are inflated by that load.

| Corner, MHz | Band, code | First pair (T) | First-pair range (T) | Lock (ns) | Static error (ps) | Power (mW) | Model error (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| Limit | | | | 200 | 30 (stretch 12) | 6 at typ, 600 | 20 | |
| typ, 600 | 0, 2 | 0.838 | 0.628 to 1.650 | 48.4 | 7.99 | 3.82 | 15.2 | 1285 |
| typ, 400 | 0, 6 | 0.878 | 0.595 to 1.638 | 30.2 | 0.59 | 2.63 | 1.2 | 1499 |
| slow, 600 | 0, 0 | 0.821 | 0.683 to 1.538 | 116.7 | 22.41 | 3.46 | 6.4 | 1605 |
| slow, 400 | 0, 4 | 0.810 | 0.628 to 1.675 | 75.1 | 12.12 | 2.33 | 9.8 | 1689 |
| fast, 600 | 0, 4 | 0.842 | 0.595 to 1.638 | 26.7 | 1.85 | 4.37 | 16.9 | 1266 |
| fast, 400 | 0, 7 | 0.809 | 0.573 to 1.600 | no lock | 4.27 | 3.08 | no step | 2215 |

Every first pair was tap0(n+1) against tap8(n) and pumped the line longer, and
every start lies at least 0.13 T inside the first-pair range. At fast 400 MHz
the loop settles at one period with vctrl at 0.341 V, just under the window's
low threshold, where the logic would step the band. The bench holds the band,
so it counts no lock, and the row is listed. A bench source holds vctrl at the
code's level until 1 ns before the preset is released (design review, L8),
and that too is listed.

### Loop model

The plant arms both detector latches on a falling tap 0 edge, with the two
ends of the first-pair range fitted from `benches/pairing.py` at the corner,
steps vctrl toward the selected preset code's level while preset is high, and
presents the monitor's flags with the latency of its clocked comparators. The
typical column is from a standalone run of the model bench before the relock
change of failure note 15.6, and the fast column from `signoff sim` of the
model bench on the committed design. The slow corner was not run.

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Bandwidth over reference, worst | at most 0.1 | 0.052 | not run | 0.082 |
| Bandwidth at 600 MHz (MHz) | stretch, 10 to 20 | 14.5 | not run | 24.3 |
| Cold lock, worst over 400 to 600 MHz (us) | at most 6 | 2.6 | not run | 4.8 |
| Relock after 2 us, worst (us) | at most 1 | 1.0 | not run | 1.0 |
| First-pair range at 600 MHz (T) | | 0.628 to 1.650 | 0.683 to 1.538 | 0.595 to 1.638 |
| Jitter at the strobe, estimate (ps rms) | at most 3 | 2.59 | not run | 2.57 |
| CPU (s) | | 742 | not run | 674 |

Cold lock grew from 1.96 us because the search now steps the preset codes
from the shortest delay. At fast, relock reaches 1.0 us from 400 to 413 MHz
only, where the hold parks vctrl at code 7 (listed); elsewhere it takes 17 to
19 cycles. `model/sets.json` holds the parameter sets that the logic bench
uses, refitted with the preset codes and the first-pair range: full fits at
nominal, typical and fast, and the reduced fit at slow (listed). The slow
range is from the pairing bench's runs at that corner.

### Jitter

The noise runs of the model bench kick 20 charges a node over one cycle on
stage 1's mid and out, read the edge shift at tap 2, take each node's noise
current from `.noise` with the node held at its voltage at each kick's phase,
and fit flicker and thermal parts. The bias chain's noise on vbn and vbp moves
all nine stages together. The loop's discrete transfer functions high-pass
the line and bias noise at tap 8 and shape the pump's, and the strobe is taken
at the worst of its 64 positions (tap 8 at every corner). The table gives each
source's share at that position, in ps rms from 10 kHz to 300 MHz, from
standalone runs of the model bench (`build/lead/model_*`, the same code as the
sign-off run). Those runs read 0.04 to 0.29 ps higher than the sign-off run,
which has not been traced.

| Source | typ | slow | fast |
|---|---|---|---|
| Line, thermal | 0.39 | 0.40 | 0.41 |
| Line, flicker | 0.06 | 0.06 | 0.06 |
| Bias chain (vbn, vbp) | 2.21 | 1.44 | 2.72 |
| Pump and vctrl | 0.25 | 0.17 | 0.26 |
| Reference buffer | 0.16 | 0.16 | 0.17 |
| Interpolator and buffer | 1.11 | 1.91 | 0.60 |
| Total, standalone | 2.52 | 2.44 | 2.83 |
| Total, sign-off run | 2.28 | 2.39 | 2.54 |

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
change behind closed gates.

| Corner, MHz | Shortest pulse (% of T) | DNL (LSB) | CPU (s) |
|---|---|---|---|
| Limit | at least 40 | stretch, 0.5 | |
| typ, 600 | 46.63 | 0.237 | 176 |
| typ, 400 | 44.99 | 0.379 | 205 |
| slow, 600 | 46.35 | 0.268 | 158 |
| slow, 400 | 44.37 | 0.196 | 179 |
| fast, 600 | 45.58 | 0.337 | 202 |
| fast, 400 | 43.53 | 0.808 | 230 |

### Spacing

The spacing bench places the line and the spacing detector on transistors
with the kit's mismatch models, reads each pair from the transistor detector,
and trims by the logic's rule. It simulates the detector for a few cycles a
pair and derives the 1024-cycle count from the charge of a one, and it
predicts the passes that move codes from the first reading and reads the last
pass on transistors. Typical corner, 600 MHz, eight fixed-seed samples.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Untrimmed error (ps) | 10.46 | 7.41 | 10.96 | 6.95 | 9.98 | 12.18 | 10.55 | 8.89 |
| Trimmed error (ps), limit 10 | 10.46 | 7.41 | 10.96 | 6.95 | 9.98 | 12.18 | 10.55 | 8.89 |
| Worst stage after trim | 8 | 8 | 8 | 4 | 8 | 8 | 8 | 5 |

In every sample the trim ends with `trim_failed` and the codes left where
they were. Stage 8 is the worst in six samples, because tap 8 carries about
6 um more gate than taps 1 to 7 (the detector's ninth-stage dummy on tap 8
matches tap 0's load rather than the other taps'). `spacing_trimmed` is
missed and listed.

### Control logic

The logic bench closes the RTL's loops around the model in cocotb on Icarus,
at each of the four sets fitted on the extracted line. A standalone run
(`benches/logic.py`) passed 23 of 24 cases with no unknown output after reset
(134 CPU-s). Every cold start armed in band 0 between 0.80 and 0.89 periods,
inside the plant's first-pair range by more than 0.1 T, and a 2 us loss
relocked through the arm procedure in 17 to 18 cycles. The miss is
`loss_2us_relock` at fast 400 MHz, where the loop locks 2.4 mV above the
window's low threshold and the stopping reference's unpaired edge pulls vctrl
out of the window, so the hold parks vctrl at the arm code and the relock
starts from the preset. Of the two planted logic faults, the reset fault is
caught; the trim fault aims at the row that already misses and is listed.

### CPU time of CI

The CPU time of CI has grown past the 200 CPU-minutes that a two-core machine
can run inside CI's 120 minutes, and this is listed (`ci_cpu_time`). From the
standalone runs of the new design, the loop bench takes 1266 to 2215 s a
point (9559 s for six, against 4769 s before), because the arm now comes 35 ns
later in the transistor run and the loop settles from 0.8 T, and the model
bench about 700 s a corner (about 370 s before), with the preset codes in the
line table and the first-pair runs in its fit. The fit's line table was moved
to the line bench's equivalent tap loads, which cut it from 293 to 104 CPU-s
at typical. With the other benches and the faults as before, one CI run comes
to about 300 CPU-minutes. The table gives the last sign-off run's figures
beside the standalone estimates.

| Bench | Points | CPU (s), sign-off of 2026-12-22 | CPU (s), new design, standalone runs |
|---|---|---|---|
| line | 3 | 333 | about 570 (190 at typical) |
| loop | 6 | 4769 | 9559 |
| interp | 6 | 1148 | not run |
| model (with the noise runs) | 3 | 1135 | about 2100 (742 typical, 674 fast) |
| spacing | 8 | 2245 | not run |
| logic | 1 | 71 | 134 |
| faults (line, two logic, model) | 3 + 1 + 1 + 3 | 1296 | about 2900 |
| stage (`delay_stage.toml`) | 3 | 15 | not run |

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
supply). From band 0 and code 0 the sequencer steps the code, and past code 7
the band, until the tap sampler reads tap 5 high and taps 1 to 3 low, which
holds only for a line of 0.8 to 1.33 periods. It then releases the preset
and, one housekeeping cycle later, enables the detector. Both of the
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

The project needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, a Python with KLayout's module (`$PYTHON_EXE`) for the layout
picture, and the `signoff` command, which judges what the project builds and
extracts the drawn stage. Only a last line of `SIGNOFF PASS` from `signoff` is
signed off. NumPy, SciPy, matplotlib, pytest, cocotb and gdstk are installed
from PyPI into the environment.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `delay_line.sp` and `dll_core.sp` connect them |
| `layout/` | the gdstk script of the delay stage and the finger merge of its extraction |
| `rtl/` | the control logic in SystemVerilog |
| `model/` | the phase-domain loop model, its fits and the fitted parameter sets |
| `benches/` | the command benches, the waveform measurements, block benches in `blocks/`, the logic bench in `logic/`, design tools in `dev/` |
| `signoff/` | the sign-off configurations (`dll.toml` for the DLL, `delay_stage.toml` for the drawn stage), the locked limits and the pending list |
| `tests/` | tests of the benches and the model, inputs in `cases/`, planted faults in `faults/` |
| `doc/` | design review, design failure notes, plots |
