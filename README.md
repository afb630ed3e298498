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
`model/`, fitted at each corner from schematic block runs. Nothing comes from
an extracted layout yet. Each table names the runs that made its figures; the
standalone runs use the same benches as `signoff run`, in their standalone
mode, and `signoff sim` runs are named as such. The sign-off figures of a
release are those of `signoff run signoff/dll.toml`, whose report is written
under `build/signoff/dll/`.

The line figures below are from the standalone line bench run `build/line/final2`
(the run that drew `doc/tuning.png`). `signoff sim` at typical and slow gave
the same delays within 1 ps.

| Figure | Limit | fast | typ | slow |
|---|---|---|---|---|
| Shortest line delay (ps) | at most 1666 | 807 | 1044 | 1346 |
| Longest line delay (ps) | at least 2500 | 3043 | 3607 | 3392 |
| Least band overlap (%) | at least 10 | 101.6 | 96.1 | 73.3 |
| Own row: shortest delay at slow (ps) | at most 1400 | | | 1346 |
| Own row: longest delay at fast (ps) | at least 2750 | 3043 | | |
| Tap 8 high time at vlow and vhigh (% of T) | | 49.1, 50.6 | 50.6, 49.1 | 50.5, 49.3 |
| Delay step of one NAND2, one NOR2 varactor (ps) | stretch | 1.10, 1.64 | 1.17, 1.87 | 0.89, 1.75 |
| Step prediction error, K·ΔC against the line (%) | stretch, 20 | 25.6 | 21.5 | 49.3 |

The closed loop on transistors was run standalone at every corner and
frequency. The runs are under `build/loop/` with the names given, all on the
final pump. `signoff sim` at typical and 600 MHz gave a lock of 50.3 ns, a
static error of 7.1 ps, 3.83 mW and a model error of 14.9 %.

| Corner, MHz | Lock (ns) | Static error (ps) | Power (mW) | Model error (%) | Run |
|---|---|---|---|---|---|
| Limit | 200 | 30 (stretch 12) | 6 at typ, 600 | 20 | |
| typ, 600 | 46.9 | 6.4 | 3.83 | 17.4 | `g_typ_1p20V_25C_600` |
| typ, 400 | 37.9 | 0.1 | 2.63 | 7.3 | `g_typ_1p20V_25C_400` |
| slow, 600 | 86.9 | 17.6 | 3.44 | 9.1 | `f_slow_1p14V_125C_600` |
| slow, 400 | 57.9 | 10.9 | 2.31 | not printed | `g_slow_1p14V_125C_400` |
| fast, 600 | 25.3 | 0.5 | 4.41 | 13.2 | `f_fast_1p26V_m40C_600` |
| fast, 400 | 32.8 | 1.7 | 3.41 | 3.7 | `f_fast_1p26V_m40C_400` |

The slow 400 MHz run stopped in the model fit, whose detector field was being
added at the time, so its figures were read from the run's record and it
printed no model error. Those runs settled for 50 cycles before the step; the
bench now uses 30 to save CPU time.

The loop model was fitted at each corner from schematic block runs by the
model bench, standalone, with the detector's re-arm time included (runs under
`build/model2/bench/`, and `build/model/final3` for the bandwidth).

| Figure | Limit | typ | slow | fast |
|---|---|---|---|---|
| Bandwidth over reference, worst | at most 0.1 | 0.051 | 0.037 | 0.078 |
| Bandwidth at 600 MHz (MHz) | stretch, 10 to 20 | 14.6 | 7.6 | 18.9 |
| Cold lock, worst over 400 to 600 MHz (us) | at most 6 | 1.28 | no lock at 590 to 600 MHz | 1.80 |
| Relock after 2 us, worst (us) | at most 1 | 0.68 | no lock at 590 to 600 MHz | 0.68 |

`model/sets.json` holds the parameter sets that the logic bench uses: full
fits on the final circuits at nominal, typical and fast, and at slow the
model bench's reduced fit, in which the typical set's spacing gain, offset and
trim step stand in, because the slow spacing reading does not follow the pair
width (listed).

The interpolator bench feeds the taps at the line's measured edge rates
through a source impedance and steps all 64 positions both ways, with a stop
and return, resets at 16 phases, a release onto a different code and a band
change behind closed gates. The figures are from standalone runs under
`build/lead/interp/`, one for each corner and frequency.

| Corner, MHz | Shortest pulse (% of T) | DNL (LSB) | CPU (s) |
|---|---|---|---|
| Limit | at least 40 | stretch, 0.5 | |
| typ, 600 | 46.46 | 0.234 | 206 |
| typ, 400 | 45.10 | 0.381 | 242 |
| slow, 600 | 46.29 | 0.266 | 198 |
| slow, 400 | 44.33 | 0.195 | 216 |
| fast, 600 | 45.75 | 0.320 | 209 |
| fast, 400 | 45.25 | 0.780 | 236 |

The spacing bench places the line and the spacing detector on transistors
with the kit's mismatch models, reads each pair from the transistor detector,
and trims by the logic's rule. It simulates the detector for a few cycles a
pair and derives the 1024-cycle count from the charge of a one, and it
predicts the passes that move codes from the first reading and reads the last
passes on transistors. The figures are from standalone runs at typical and
600 MHz under `build/spacing2/`.

| Seed | Untrimmed error (ps) | Trimmed error (ps) | Trim | CPU (s) |
|---|---|---|---|---|
| Limit | stretch | at most 10 | | |
| none | 5.09 | | failed at stage 8 | 244 |
| 1 | 12.71 | 12.71 | failed at stage 8 | 201 |
| 2 | 4.48 | 5.29 | done | 434 |
| 3 | 6.09 | 6.09 | failed | 286 |

Stage 8 is 5.1 ps slow without mismatch, because tap 8 carries about 6 um
more gate than taps 1 to 7. The detector's ninth-stage dummy on tap 8 was
sized to match tap 0's load rather than the other taps', and the trim's range
of about 9 ps cannot take up the rest under mismatch. `spacing_trimmed` is
missed and listed.

The logic bench closes the RTL's loops around the model in cocotb on Icarus,
at each of the four sets. The standalone run `build/lead/logic_sets4` passed
18 of 24 cases with no unknown output after reset. Four cases lose the
detector's pairing: the cold start, the 2 us loss and the long loss at
600 MHz slow, and a line that starts 1.9 periods long. Two window cases find no
set in which the kept band and the band below both settle 4 mV clear of
`vpreset`. All six stay in as listed misses.

The whole of CI has not been run on these circuits yet. From the standalone
runs above, the benches take about 140 CPU-s a corner for the line, 840 to
1220 CPU-s a point for the loop (with 50 settled cycles), about 220 CPU-s a
point for the interpolator, 250 to 470 CPU-s a corner for the model, 200 to
430 CPU-s a sample for the spacing bench and about 80 CPU-s for the logic
bench, near 200 CPU-minutes with the faults.

Every row still missed, and every part not built yet, is listed in
`signoff/pending` with its reason. `doc/design_review.rst` gives the review
findings with the runs that cover them, `doc/failures.rst` the design failures
met, `doc/crossings.rst` the blocks at the crossings of the corner ranges, and `doc/tuning.png` and `doc/lock_typical.png` the tuning curves and a
lock transient.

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

The project needs ngspice 45, Icarus Verilog, Yosys, the IHP SG13G2 kit under
`$PDK_ROOT`, and the `signoff` command, which judges what the project builds.
Only a last line of `SIGNOFF PASS` from `signoff` is signed off. NumPy, SciPy,
matplotlib, pytest and cocotb are installed from PyPI into the environment.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `delay_line.sp` and `dll_core.sp` connect them |
| `rtl/` | the control logic in SystemVerilog |
| `model/` | the phase-domain loop model, its fits and the fitted parameter sets |
| `benches/` | the command benches, the waveform measurements, block benches in `blocks/`, the logic bench in `logic/`, design tools in `dev/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the benches and the model, inputs in `cases/`, planted faults in `faults/` |
| `doc/` | design review, design failure notes, plots |
