# ==============================================================================
# loop.py : per-cycle equations of the DLL loop
# ==============================================================================
"""Phase-domain equations of the DLL, one reference cycle at a time.

The error e is the tap 8 edge minus the reference edge it is compared with
(positive when the line is too long). In a cycle the detector turns e into
up and down pulses, the pump turns them into charge on the capacitor, and
the line turns the new vctrl into a new delay:

    w_up - w_dn = g * e + offset                 (near lock, |e| < knee)
    dv          = (I_up(v) * w_up - I_dn(v) * w_dn + I_leak(v) * T) / C
    dD          = -K(v, band) * dv,   K = -dD/dv

so near lock e falls by the factor a = K * I * g / C each cycle, and the
loop is a discrete first-order loop with its pole at 1 - a.
"""

import functools
import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model.params import BANDS, STAGES, TRIM_START

WINDOW_FREQUENCIES = np.arange(400e6, 600e6 + 1, 1e6)
PAIRING_DUTY = 0.5         # reference duty of the first-pair runs


# ------------------------------------------------------------------------------
# Line
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=64)
def _line_curves(line):
    return [PchipInterpolator(line.vctrl_v, row, extrapolate=False) for row in line.delay_s]


def _band_delay(line, row, vctrl):
    """Delay of one measured band, for a vctrl or an array of them. Outside the
    grid the end slope is carried on, and the delay never falls below half its
    value at the top of the grid."""
    curve = _line_curves(line)[row]
    slope = curve.derivative()
    low, high = line.vctrl_v[0], line.vctrl_v[-1]
    vctrl = np.asarray(vctrl, dtype=float)
    inside = curve(np.clip(vctrl, low, high))
    below = curve(low) + slope(low) * (vctrl - low)
    above = np.maximum(0.5 * curve(high), curve(high) + slope(high) * (vctrl - high))
    return np.where(vctrl < low, below, np.where(vctrl > high, above, inside))


def band_count(code):
    """Band of a thermometer code. Each one adds an equal varactor group, so a
    code that is not a thermometer code counts its ones."""
    return bin(int(code) & 0x7F).count("1")


def line_delay(params, vctrl, band):
    """Tap 0 to tap 8 delay at vctrl (a value or an array) and band (0 to 7, may
    be fractional), trims at mid code. Between measured bands the delay is
    linear in the band count, as the band groups add equal capacitance."""
    line = params.line
    band = float(band)
    if not line.bands[0] <= band <= line.bands[-1]:
        raise ValueError(f"band {band} lies outside the measured bands {line.bands}")
    upper = int(np.searchsorted(line.bands, band, side="left"))
    if line.bands[upper] == band:
        delay = _band_delay(line, upper, vctrl)
    else:
        lower = upper - 1
        share = (band - line.bands[lower]) / (line.bands[upper] - line.bands[lower])
        delay = (1 - share) * _band_delay(line, lower, vctrl) + share * _band_delay(line, upper, vctrl)
    return float(delay) if np.ndim(delay) == 0 else delay


def line_gain(params, vctrl, band, step=1e-3):
    """K = -dD/dvctrl in s/V, positive since a higher vctrl gives a shorter delay."""
    return (line_delay(params, vctrl - step, band) - line_delay(params, vctrl + step, band)) / (2 * step)


def stage_delays(params, vctrl, band, trims=None, offsets=None):
    """Delay of each of the eight stages. A trim LSB moves its stage by trim_step
    of the stage delay; offsets are added mismatch in seconds."""
    stage = line_delay(params, vctrl, band) / STAGES
    trims = np.full(STAGES, TRIM_START) if trims is None else np.asarray(trims, dtype=float)
    delays = stage * (1 + params.line.trim_step * (trims - TRIM_START))
    if offsets is not None:
        delays = delays + np.asarray(offsets, dtype=float)
    return delays


def lock_vctrl(params, band, period):
    """vctrl at which the band's delay is one period, inside the line's measured
    range, or None where the band does not reach the period there."""
    low, high = params.line.vctrl_v[0], params.line.vctrl_v[-1]
    slow, fast = line_delay(params, low, band) - period, line_delay(params, high, band) - period
    if slow < 0 or fast > 0:
        return None
    if slow == 0:
        return low
    if fast == 0:
        return high
    return brentq(lambda v: line_delay(params, v, band) - period, low, high, xtol=1e-7)


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------
# Beyond the measured range each source loses its headroom linearly towards
# the rail it works against: up towards vdd, down towards ground.

def pump_up(params, vctrl):
    pump = params.pump
    top = pump.vctrl_v[-1]
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.interp(vctrl, pump.vctrl_v, pump.up_a)
    fading = pump.up_a[-1] * np.clip(params.vdd_v - vctrl, 0.0, None) / (params.vdd_v - top)
    current = np.where(vctrl > top, fading, inside)
    return float(current) if current.ndim == 0 else current


def pump_down(params, vctrl):
    pump = params.pump
    bottom = pump.vctrl_v[0]
    vctrl = np.asarray(vctrl, dtype=float)
    inside = np.interp(vctrl, pump.vctrl_v, pump.down_a)
    fading = pump.down_a[0] * np.clip(vctrl, 0.0, None) / bottom
    current = np.where(vctrl < bottom, fading, inside)
    return float(current) if current.ndim == 0 else current


def pump_leak(params, vctrl, hold):
    pump = params.pump
    current = np.interp(vctrl, pump.vctrl_v, pump.hold_leak_a if hold else pump.idle_leak_a)
    return float(current) if np.ndim(current) == 0 else current


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def detector_net(params, error):
    """Net up minus down pulse time for a paired input offset (error > 0: tap 8
    late). Gain g up to the knee, one for one beyond it, plus the offset."""
    detector = params.detector
    size = abs(error)
    if size <= detector.knee_s:
        net = detector.gain * size
    else:
        net = detector.gain * detector.knee_s + (size - detector.knee_s)
    return math.copysign(net, error) + detector.offset_s


def detector_pulses(params, error):
    """Up and down pulse widths of a paired comparison: the later side is on for
    the overlap, the earlier side for the overlap plus the net, each limited
    by the one-shot."""
    detector = params.detector
    net = detector_net(params, error)
    up = detector.overlap_s + max(net, 0.0)
    down = detector.overlap_s + max(-net, 0.0)
    return min(up, detector.pulse_limit_s), min(down, detector.pulse_limit_s)


def pairing_release(params):
    """Times after the tap 0 falling edge that arms the detector from which the
    down latch takes a tap 8 edge: (own, earlier) for an edge launched at or
    after the tap 0 rising edge before that fall, and for one launched
    earlier. They are held fixed in seconds, as latch delays, so that

        low  = duty T + own,   high = (1 + duty) T + earlier

    give the first-pair range at any period T and input duty. With a range
    exactly one period wide the two times are one release of the latch."""
    detector = params.detector
    period = 1 / detector.pairing_fref_hz
    own = (detector.pairing_low_t - PAIRING_DUTY) * period
    earlier = (detector.pairing_high_t - 1 - PAIRING_DUTY) * period
    return own, earlier


def pairing_range(params, fref_hz, duty=0.5):
    """Shortest and longest line delay (s) whose first pair after arming is
    tap0(n + 1) against tap8(n), at fref_hz and input duty."""
    own, earlier = pairing_release(params)
    period = 1 / fref_hz
    return duty * period + own, (1 + duty) * period + earlier


def pulse_charge(params, vctrl, up, down):
    """Charge into vctrl of one up and one down pulse."""
    return pump_up(params, vctrl) * up - pump_down(params, vctrl) * down


# ------------------------------------------------------------------------------
# Loop factor and bandwidth
# ------------------------------------------------------------------------------

def loop_factor(params, vctrl, band):
    """Per-cycle factor a = K * I * g / C near lock, with the larger of the two
    pump currents, since the error falls by I_up for a late tap 8 and by I_dn
    for an early one."""
    current = max(pump_up(params, vctrl), pump_down(params, vctrl))
    return line_gain(params, vctrl, band) * current * params.detector.gain / params.capacitor_f


def bandwidth_to_ref(factor):
    """-3 dB bandwidth over f_ref of the discrete first-order loop a / (z - 1 + a).

    |H| falls to 1/sqrt(2) where cos(w T) = (2 - 2a - a^2) / (2 (1 - a)). From
    a = 2 sqrt(2) - 2 upward |H| stays above that up to half the reference, so
    the bandwidth is f_ref / 2 there. A loop with a >= 2 or a < 0 is unstable,
    and its bandwidth is returned as infinite."""
    if factor == 0:
        return 0.0
    if factor < 0 or factor >= 2:
        return math.inf
    if factor >= 2 * math.sqrt(2) - 2:
        return 0.5
    cosine = (2 - 2 * factor - factor ** 2) / (2 * (1 - factor))
    return math.acos(min(1.0, cosine)) / (2 * math.pi)


def window(params):
    """vctrl window of the monitor as the logic sees it, offsets included."""
    return params.vlow_v + params.low_offset_v, params.vhigh_v + params.high_offset_v


def worst_bandwidth(params, frequencies=WINDOW_FREQUENCIES):
    """Worst bandwidth over f_ref of every band and frequency at which the band
    holds the period inside the monitor's window. Returns (ratio, band, f_ref,
    vctrl), or None when no band holds any of the periods inside the window."""
    low, high = window(params)
    worst = None
    for band in range(BANDS):
        for fref in frequencies:
            vctrl = lock_vctrl(params, band, 1 / fref)
            if vctrl is None or not low <= vctrl <= high:
                continue
            ratio = bandwidth_to_ref(loop_factor(params, vctrl, band))
            if worst is None or ratio > worst[0]:
                worst = (ratio, band, float(fref), vctrl)
    return worst


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def static_error(params, vctrl, period):
    """Error at which a cycle's pulses and leakage leave vctrl where it is."""
    def net(error):
        return pulse_charge(params, vctrl, *detector_pulses(params, error)) + pump_leak(params, vctrl, False) * period

    bound = 0.25 * period
    if net(-bound) > 0 or net(bound) < 0:
        raise ValueError(f"no static error within a quarter period at vctrl {vctrl:.3f} V")
    return brentq(net, -bound, bound, xtol=1e-16)


def phase_step(params, fref_hz, band, vctrl, step_s, cycles, kind="period"):
    """Error at the detector in each of `cycles` reference cycles after a step,
    from the loop at rest at (band, vctrl) with its static error.

    kind "period": the reference period shortens by step_s, so every pair
    reads step_s later than before and the loop settles to a new vctrl (the
    same first error as a line preset step_s long). kind "reference": the
    reference edge moves step_s later, so the first pair reads step_s earlier
    and later pairs read the delay change that this one correction left."""
    if kind not in ("period", "reference"):
        raise ValueError(f"kind must be 'period' or 'reference', not {kind!r}")
    if cycles < 1 or int(cycles) != cycles:
        raise ValueError(f"cycles must be a whole number of at least 1, not {cycles}")
    reference_period = 1 / fref_hz
    rest = static_error(params, vctrl, reference_period)
    period = line_delay(params, vctrl, band) - rest
    if kind == "period":
        period -= step_s
    errors = []
    for cycle in range(int(cycles)):
        error = line_delay(params, vctrl, band) - period
        if kind == "reference" and cycle == 0:
            error = rest - step_s
        errors.append(error)
        up, down = detector_pulses(params, error)
        charge = pulse_charge(params, vctrl, up, down) + pump_leak(params, vctrl, False) * reference_period
        vctrl = vctrl + charge / params.capacitor_f
    return np.array(errors)


def time_to_fraction(errors, period, fraction=0.1, final=None):
    """Time after the first error until the error stays within fraction of its
    first distance from the final value, linear between cycles. The final
    value is the mean of the last tenth of the errors (at least three) unless
    given. Fails when the errors never get there."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be at least two finite values")
    if not 0 < fraction < 1 or not period > 0:
        raise ValueError("fraction must lie between 0 and 1 and the period must be positive")
    if final is None:
        final = float(np.mean(errors[-max(3, errors.size // 10):]))
    size = np.abs(errors - final)
    bound = fraction * size[0]
    if bound == 0:
        raise ValueError("the first error is the final value")
    outside = np.flatnonzero(size > bound)
    last = outside[-1]
    if last == size.size - 1:
        raise ValueError(f"the error is still beyond {fraction:.0%} of the first distance at the last cycle")
    share = (size[last] - bound) / (size[last] - size[last + 1])
    return (last + share) * period
