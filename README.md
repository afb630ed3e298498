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
in transient, so no transient run gives random jitter. Unless a table says
otherwise, its figures are from the sign-off run of 2026-12-22 that `.ci/run`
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
| Cold lock with band search | at most 6 us | 1.96 us | fast | model | sign-off, `model` |
| Relock after 2 us without reference | at most 1 us | 0.68 us | every corner | model | sign-off, `model` |
| Static phase error, untrimmed | at most 30 ps | 16.88 ps | slow, 600 MHz | extracted line | sign-off, `loop` |
| Tap spacing error after trim, mismatch | at most 10 ps | 12.18 ps (missed, listed) | typ, sample 6 | extracted line | sign-off, `spacing` |
| Shortest output pulse | at least 40 % | 43.53 % | fast, 400 MHz | extracted line | sign-off, `interp` |
| Added random jitter at the strobe | at most 3 ps rms | 2.54 ps | fast | model, estimate from `.noise` and kicks on the extracted line | sign-off, `model` |
| Power at 600 MHz, typical | at most 6 mW | 3.79 mW | typ | extracted line | sign-off, `loop` |
| Lock on transistors | at most 200 ns | 81.9 ns | slow, 600 MHz | extracted line | sign-off, `loop` |
| Model against transistors on a phase step | at most 20 % | 20.12 % (missed, listed) | fast, 600 MHz | model and extracted line | sign-off, `loop` |
| Bandwidth over reference | at most 0.1 | 0.077 | fast | model | sign-off, `model` |
| Logic bench failures | 0 | 3 (missed, listed) | | model and RTL | sign-off, `logic` |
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

`dll_core` whole, from power-up, in the band the search keeps; then, once
locked, a step of the reference period by 4 % of T (66.7 ps at 600 MHz,
100 ps at 400 MHz), against the model fitted inside the same bench.

| Corner, MHz | Band | Lock (ns) | Static error (ps) | Power (mW) | Model error (%) | Overshoot (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| Limit | | 200 | 30 (stretch 12) | 6 at typ, 600 | 20 | | |
| typ, 600 | 0 | 45.3 | 6.85 | 3.79 | 14.0 | 0.0 | 772 |
| typ, 400 | 0 | 37.9 | 0.10 | 2.61 | 4.7 | 4.4 | 738 |
| slow, 600 | 0 | 81.9 | 16.88 | 3.43 | 18.2 | 0.0 | 892 |
| slow, 400 | 0 | 57.8 | 11.94 | 2.31 | 6.2 | 0.0 | 808 |
| fast, 600 | 0 | 25.3 | 1.57 | 4.34 | 20.1 | 5.0 | 696 |
| fast, 400 | 6 | 32.8 | 2.58 | 3.55 | 8.0 | 8.8 | 863 |

The model error compares the times to 10 % of the step. At fast 600 MHz the
transistors reach it in 12.36 ns and the model in 15.47 ns, which misses the
20 % row by 0.12 % and is listed. The model's line gain near lock there reads
24 % under the gain that the noise bench's charge kicks give.

### Loop model

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Bandwidth over reference, worst | at most 0.1 | 0.050 | 0.038 | 0.077 |
| Bandwidth at 600 MHz (MHz) | stretch, 10 to 20 | 14.8 | 8.6 | 20.5 |
| Cold lock, worst over 400 to 600 MHz (us) | at most 6 | 1.24 | 1.28 | 1.96 |
| Relock after 2 us, worst (us) | at most 1 | 0.68 | 0.68 | 0.68 |
| Jitter at the strobe, estimate (ps rms) | at most 3 | 2.28 | 2.39 | 2.54 |
| CPU (s) | | 366 | 368 | 401 |

The model is fitted on the extracted line, and its loop gain gives 14.8 MHz
of bandwidth at typical 600 MHz, so the pump current and the loop capacitor
were kept. With the extracted line the slow corner now locks at 590 to
600 MHz, and cold lock and relock are met at every corner. `model/sets.json`
holds the parameter sets that the logic bench uses, fitted on the extracted
line: full fits at nominal, typical and fast, and the reduced fit at slow
(listed).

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
at each of the four sets fitted on the extracted line. It passed 21 of 24
cases with no unknown output after reset (70.8 CPU-s). A line that starts
1.9 periods long loses the detector's pairing, and two window cases find no
set in which the kept band and the band below both settle 4 mV clear of
`vpreset`. The three stay in as listed misses. Of the two planted logic
faults, the reset fault is caught; the trim fault aims at the row that already
misses and is listed.

### CPU time of CI

The sign-off run's benches printed 9701 CPU-s and its four planted faults of
the DLL 1296 CPU-s, 183.3 CPU-minutes in all; the drawn stage's configuration
adds 15 CPU-s of benches, and its DRC, LVS and extraction take seconds. For
the whole of `.ci/run`, with the environment, the tests, the layout and
signoff's own work, the shell's `time` gave 185.3 minutes of user and
1.0 minutes of system time. The run took 33.5 minutes of wall time on
8 cores; on two cores it needs at least 93 minutes.

| Bench | Points | CPU (s) |
|---|---|---|
| line | 3 | 333 |
| loop | 6 | 4769 |
| interp | 6 | 1148 |
| model (with the noise runs) | 3 | 1135 |
| spacing | 8 | 2245 |
| logic | 1 | 71 |
| faults (line, two logic, model) | 3 + 1 + 1 + 3 | 1296 |
| stage (`delay_stage.toml`) | 3 | 15 |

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
