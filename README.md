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

The table gives each figure with the run that made it. All figures are from
schematic netlists with estimated wire loads; nothing here comes from an
extracted layout or from the loop model yet.

| Figure | Value | Source | Run |
|---|---|---|---|
| Lock time, 600 MHz, typical | see below | schematic | `signoff run signoff/dll.toml`, bench `loop` |
| Static phase error, 600 MHz, typical | see below | schematic | same |
| Power, 600 MHz, typical, both outputs toggling | see below | schematic | same |
| CPU time of the loop bench point | see below | schematic | same |

Every other row of the specification is open and listed in `signoff/pending`.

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
