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

```
ref_in ─► ref_buffer ─ tap0 ─► stage 1 ─ tap1 ─► … ─► stage 8 ─ tap8
          (inverter +    │         ▲ vbn, vbp, band[6:0], trim[3:0]
           replica stage)│   line_bias ◄── vctrl ◄── loop_filter (cap_cmim)
                         │      │ vbp (copy)      ▲         └─► vctrl_monitor
          tap0, tap8 ─► phase_detector ─► charge_pump ◄── bias_mirror (rppd)
                                                 preset_switch ◄── vpreset
          tap1..8 ─► tap_sampler (on tap0) ─► sample[8:1]
          tap0..8 ─► spacing_detector (sigma-delta on hk_clk) ─► det
          tap0 ─► ref_divider (÷64) ─► ref_div
          tap1..8 ─► interpolator ×2 ─► output_buffer ×2 ─► cmd_clk, wr_strobe
          all of the above ◄──► dll_ctrl (rtl/, hk_clk)
```

## Results

Every transistor figure is from schematic netlists with estimated wire loads,
simulated in ngspice. Model figures come from the phase-domain model in
`model/`, fitted at each corner from schematic block runs inside the bench
that prints them. Nothing comes from an extracted layout yet. Unless a table
says otherwise, its figures are from the sign-off run of 2026-12-22, which
`.ci/run` made on a clean clone of the repository (`signoff run
signoff/dll.toml`, report under `build/signoff/dll/`, not committed). That run
ended `SIGNOFF OPEN`: everything that failed is on the pending list. Only a
last line of `SIGNOFF PASS` is signed off.

### Line

| Figure | Limit | fast | typ | slow |
|---|---|---|---|---|
| Shortest line delay (ps) | at most 1666 | 808 | 1046 | 1348 |
| Longest line delay (ps) | at least 2500 | 3047 | 3612 | 3397 |
| Least band overlap (%) | at least 10 | 101.6 | 96.2 | 73.2 |
| Own row: shortest delay at slow (ps) | at most 1400 | | | 1348 |
| Own row: longest delay at fast (ps) | at least 2750 | 3047 | | |
| Tap 8 high time at vlow and vhigh (% of T) | | 49.2, 50.5 | 50.6, 49.2 | 50.5, 49.3 |
| Delay step of one NAND2, one NOR2 varactor (ps) | stretch | 1.08, 1.71 | 1.11, 1.81 | 0.85, 1.62 |
| Step prediction error, K·ΔC against the line (%) | stretch, 20 | 26.3 | 27.3 | 56.0 |
| CPU (s) | | 120 | 115 | 100 |

`doc/tuning.png` was drawn by the standalone line bench run `build/line/final2`
on the same circuits, whose delays agree with these within 5 ps.

### Closed loop on transistors

`dll_core` whole, from power-up, in the band the search keeps; then, once
locked, a step of the reference period by 4 % of T (66.7 ps at 600 MHz,
100 ps at 400 MHz), against the model fitted inside the same bench.

| Corner, MHz | Band | Lock (ns) | Static error (ps) | Power (mW) | Model error (%) | Overshoot (%) | CPU (s) |
|---|---|---|---|---|---|---|---|
| Limit | | 200 | 30 (stretch 12) | 6 at typ, 600 | 20 | | |
| typ, 600 | 0 | 45.3 | 6.2 | 3.83 | 16.8 | 0.0 | 697 |
| typ, 400 | 0 | 37.9 | 0.0 | 2.63 | 7.3 | 5.3 | 669 |
| slow, 600 | 0 | 83.6 | 16.1 | 3.44 | 18.1 | 0.0 | 864 |
| slow, 400 | 0 | 57.9 | 10.9 | 2.31 | 3.6 | 0.0 | 742 |
| fast, 600 | 0 | 25.3 | 0.5 | 4.41 | 12.9 | 0.0 | 642 |
| fast, 400 | 4 | 35.4 | 3.7 | 3.41 | 7.6 | 9.8 | 770 |

The model error compares the times to 10 % of the step. At fast 400 MHz the
transistor loop overshoots by 9.8 %, just inside that 10 % band; a detector
that overshot by 12 % there read 101 % (failure note 7.16).

### Loop model

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Bandwidth over reference, worst | at most 0.1 | 0.051 | 0.037 | 0.078 |
| Bandwidth at 600 MHz (MHz) | stretch, 10 to 20 | 14.6 | 7.6 | 18.9 |
| Cold lock, worst over 400 to 600 MHz (us) | at most 6 | 1.28 | no lock at 590 to 600 MHz (16 printed) | 1.80 |
| Relock after 2 us, worst (us) | at most 1 | 0.68 | no lock at 590 to 600 MHz (4 printed) | 0.68 |
| CPU (s) | | 189 | 400 | 250 |

`model/sets.json` holds the parameter sets that the logic bench uses: full
fits on the final circuits at nominal, typical and fast, and at slow the
model bench's reduced fit, in which the typical set's spacing gain, offset and
trim step stand in, because the slow spacing reading does not follow the pair
width (listed).

### Interpolator

The interpolator bench feeds the taps at the line's measured edge rates
through a source impedance and steps all 64 positions both ways, with a stop
and return, resets at 16 phases, a release onto a different code and a band
change behind closed gates.

| Corner, MHz | Shortest pulse (% of T) | DNL (LSB) | CPU (s) |
|---|---|---|---|
| Limit | at least 40 | stretch, 0.5 | |
| typ, 600 | 46.46 | 0.234 | 170 |
| typ, 400 | 45.10 | 0.381 | 192 |
| slow, 600 | 46.29 | 0.266 | 156 |
| slow, 400 | 44.33 | 0.195 | 168 |
| fast, 600 | 45.75 | 0.320 | 197 |
| fast, 400 | 45.25 | 0.780 | 219 |

### Spacing

The spacing bench places the line and the spacing detector on transistors
with the kit's mismatch models, reads each pair from the transistor detector,
and trims by the logic's rule. It simulates the detector for a few cycles a
pair and derives the 1024-cycle count from the charge of a one, and it
predicts the passes that move codes from the first reading and reads the last
pass on transistors. Typical corner, 600 MHz, eight fixed-seed samples.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Untrimmed error (ps) | 12.71 | 4.48 | 6.09 | 4.53 | 4.09 | 8.72 | 10.30 | 6.48 |
| Trimmed error (ps), limit 10 | 12.71 | 5.29 | 6.09 | 4.53 | 4.09 | 8.72 | 10.30 | 6.48 |
| Worst stage after trim | 8 | 8 | 6 | 6 | 8 | 5 | 8 | 5 |
| CPU (s) | 207 | 378 | 240 | 258 | 210 | 204 | 233 | 241 |

Stage 8 is 5.1 ps slow without mismatch, because tap 8 carries about 6 um
more gate than taps 1 to 7: the detector's ninth-stage dummy on tap 8 was
sized to match tap 0's load rather than the other taps'. In seven of the
eight samples the trim ends with `trim_failed` and the codes left where they
were; in sample 2 it finished and left 5.29 ps. In a standalone sample
(`build/lead/spacing_prof`, seed 4) the detector read pair offsets of up to
about 6 ps that the line did not have. `spacing_trimmed` is missed and
listed.

### Control logic

The logic bench closes the RTL's loops around the model in cocotb on Icarus,
at each of the four sets. It passed 18 of 24 cases with no unknown output
after reset (58.9 CPU-s). Four cases lose the detector's pairing: the cold
start, the 2 us loss and the long loss at 600 MHz slow, and a line that starts
1.9 periods long. Two window cases find no set in which the kept band and the
band below both settle 4 mV clear of `vpreset`. All six stay in as listed
misses. Of the two planted logic faults, the reset fault is caught; the trim
fault aims at the row that already misses and is listed.

### CPU time of CI

The sign-off run's benches printed 8690 CPU-s, and its four planted faults
1489 CPU-s, 10179 CPU-s in all, 169.7 CPU-minutes. The Python environment and
the tests add about 31 CPU-s (measured apart from the run). The run took
38 minutes of wall time on 8 cores; on two cores it needs at least
85 minutes.

| Bench | Points | CPU (s) |
|---|---|---|
| line | 3 | 336 |
| loop | 6 | 4383 |
| interp | 6 | 1102 |
| model | 3 | 839 |
| spacing | 8 | 1971 |
| logic | 1 | 59 |
| faults (line, two logic, model) | 3 + 1 + 1 + 3 | 1489 |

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
| `make loop` | the closed loop at `CORNER` and `FREF`, and `doc/lock_typical.png` |
| `make tuning` | the line bench at three corners, and `doc/tuning.png` |
| `make pfd_pump` | detector and pump at zero offset, with mismatch samples |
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
