# ==============================================================================
# __init__.py : phase-domain loop model of the DLL
# ==============================================================================
"""Phase-domain model of the DLL loop, fitted per corner from block runs.

    from model.params import load_sets          # {name: Params} from model/sets.json
    from model.plant import Plant               # the analog side, stepped on hk_clk
    from model import loop                      # the per-cycle equations
    from model import fit                       # block runs at a corner

For a phase-step comparison at an operating point of a transistor run:

    part   = fit.near_lock(point, band, vctrl)                # about 1.5 CPU-minutes
    errors = loop.phase_step(part, fref_hz, band, vctrl, step_s, cycles)
    t10    = loop.time_to_fraction(errors, 1 / fref_hz)       # to 10 % of the first error

phase_step takes kind="period" (default: the reference period shortens by
step_s, so the detector first reads step_s, as after a vctrl preset) or
kind="reference" (the reference edge moves step_s later: one pair reads
-step_s and the line then carries the one correction it made).
"""
