# paddock-strobe

paddock-strobe is a multiphase analog delay-locked loop for DRAM clock and strobe
timing on IHP SG13G2, built on sg13_lv devices at 1.2 V ± 5 % over −40 to 125 °C.
A 400 to 600 MHz controller clock enters a line of eight current-starved
inverter-pair stages, each node loaded by NAND2 varactors whose input capacitance
depends on their control input. A thermometer code sets the band, a 4-bit code
per stage trims the spacing, and the loop moves the starving bias until tap 8
lags tap 0 by exactly one period. Two phase interpolators place the command
clock and the write strobe in 64 steps per period.

```
ref_in ─► ref_buffer ─ tap0 ─► stage 1 ─ tap1 ─► … ─► stage 8 ─ tap8
          (inverter +    │         ▲ vbn, vbp, band[6:0], trim[3:0]
           replica stage)│   line_bias ◄── vctrl ◄── loop_filter (cap_cmim)
                         │                   ▲            └─► vctrl_monitor
          tap0, tap8 ─► phase_detector ─► charge_pump ◄── bias_mirror (rppd)
                                                 preset_switch ◄── vpreset
          tap1..8 ─► tap_sampler (on tap0) ─► sample[8:1]
          tap0..8 ─► spacing_detector (sigma-delta on hk_clk) ─► det
          tap0 ─► ref_divider (÷64) ─► ref_div
          tap1..8 ─► interpolator ×2 ─► output_buffer ×2 ─► cmd_clk, wr_strobe
```

## Results

The table gives each figure with the run that made it. Every figure is from
schematic netlists with estimated wire loads, simulated in ngspice with every
block on transistors. Nothing here comes from an extracted layout or from the
loop model yet. Each figure is printed by the `loop` bench of
`signoff run signoff/dll.toml` at the corner and frequency named.

| Figure | Limit | typ, 600 MHz | typ, 400 MHz | fast, 600 MHz | slow, 400 MHz |
|---|---|---|---|---|---|
| Lock from a preset error, timed from arming (ns) | 200 | 107.7 | 49.1 | 27.7 | 39.1 |
| Static phase error, untrimmed (ps) | 30 | 17.6 | 9.7 | 10.0 | 15.6 |
| Power, both outputs toggling (mW) | 6 at typ, 600 MHz | 2.54 | 1.94 | 3.21 | 1.54 |
| Preset error at arming (% of T) | at least 10 | 37.9 | 31.2 | 19.7 | 33.3 |
| CPU time of the bench point (s) | | 686 | 954 | 911 | 695 |

At 600 MHz in the slow corner and 400 MHz in the fast corner the line does not
cover the period, so the loop bench stops there with no figures. Every other
row of the specification is open and listed in `signoff/pending`, with the
reason. `doc/lock_typical.png` shows the lock transient at the typical corner
and 600 MHz, made by `make loop`.

## Design notes

The varactor is the NAND2 (`dcv_nand2`), with the stage node on the input next
to the output. In a development run of three inverters each loaded by ten-unit
varactors at L = 0.26 um, the NAND2 changed the stage delay by 1.47 : 1 between
its control states and the NOR2 by 1.53 : 1 in the opposite sense. The NAND2
was kept because a high control adds capacitance, so a thermometer of ones adds
delay, and the two forms changed the delay by about the same ratio. `dcv_nor2` stays in the library
for the line bench, which is to compare both forms on the line. That
development run is not part of the repository.

Device junction areas are left to the kit's model cards, which compute them
from the width and the finger count when none are given. Wire loads are labelled
capacitors beside the devices they load.

## Use

`make check` is the test command. It builds a Python environment under
`build/venv`, runs the tests in `tests/`, runs `signoff run` whole on every
configuration in `signoff/`, and prints `signoff/pending`. `make loop` runs the
closed loop on transistors at the typical corner and 600 MHz and writes
`doc/lock_typical.png`.

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, and the
`signoff` command, which judges what the project builds. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off. NumPy, SciPy, matplotlib and pytest
are installed from PyPI into the environment.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, `delay_line.sp` and `dll_core.sp` connect them |
| `benches/` | the loop bench, the waveform measurements, block benches in `blocks/`, the model-to-transistor swap deck in `dev/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with inputs in `cases/` |
| `doc/` | design review table, design failure notes, plots |
