# ==============================================================================
# noise.py : random jitter of the taps and the strobe
# ==============================================================================
"""Timing noise of the DLL, one reference cycle at a time.

Every edge time below is a deviation from its ideal place, in seconds, and a
spectrum S(f) is the one-sided density of such a sequence sampled once a
reference cycle (s^2/Hz from 0 to f_ref / 2).

A node with impulse sensitivity G(t) (edge shift per charge into the node)
and a short-circuit noise current of density B(t) + A(t) / f at the bias
point of phase t adds to the edge it moves

    S(f) = T * integral B(t) G(t)^2 dt + (integral sqrt(A(t)) G(t) dt)^2 / f

where the flicker part takes the noise of a device as one slow process whose
size follows its bias over the cycle. Stage i of the line adds x_i, the
reference buffer x_0, and the loop moves every stage by U / 8 with

    e(n)     = t_8(n) - t_0(n + 1)
    U(n + 1) = U(n) - a * e(n) + N_v(n),   N_v = -(K / C) * Q_n

so with z = exp(j 2 pi f T) and H = a / (z - 1 + a)

    U   = -H * (S + (1 - z) * X_0) + N_v / (z - 1 + a),   S = sum x_i
    t_k = x_0 + sum_{i <= k} x_i + (k / 8) * U.

Bias noise on vbn and vbp moves all nine stages (the reference buffer's
replica too) by the same b. A strobe at position p = 8 k + m lies between
taps k + 1 and k + 2 with weight m / 8 on the second (tap 9 is tap 1 of the
next cycle), and its own path adds its noise directly.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
STAGES = 8
POSITIONS = 64


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _array(values, label):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{label} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


def _positive(value, label):
    value = float(value)
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{label} must be positive and finite, not {value}")
    return value


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def fit_flicker(frequency, density):
    """A and B of density = A / f + B, a least-squares fit on the relative
    error, from a power density (A^2/Hz) at two or more frequencies. Neither
    term comes out negative."""
    frequency = _array(frequency, "frequency")
    density = _array(density, "density")
    if frequency.size != density.size or frequency.size < 2:
        raise ValueError("frequency and density must hold the same two or more points")
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise ValueError("frequency and density must be positive")
    basis = np.column_stack([1 / frequency, np.ones_like(frequency)]) / density[:, None]
    flicker, white = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)[0]
    if flicker < 0:
        return 0.0, float(np.mean(density))
    if white < 0:
        return float(np.mean(density * frequency)), 0.0
    return float(flicker), float(white)


# ------------------------------------------------------------------------------
# Sensitivity and node noise
# ------------------------------------------------------------------------------

def _trapezoid(times, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def node_spectrum(times, sensitivity, white, flicker, period):
    """White level (s^2/Hz) and flicker coefficient (s^2) that one node adds
    to the edge its sensitivity is read on. times are the kick times over one
    cycle, sensitivity the edge shift per charge (s/C), white and flicker the
    node's B (A^2/Hz) and A (A^2) at those times. The sensitivity is taken as
    zero outside the kicked span."""
    times = _array(times, "times")
    sensitivity, white, flicker = (_array(values, label) for values, label in
                                   ((sensitivity, "sensitivity"), (white, "white"), (flicker, "flicker")))
    if not (times.size == sensitivity.size == white.size == flicker.size) or times.size < 2:
        raise ValueError("times, sensitivity, white and flicker must hold the same two or more points")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("noise densities cannot be negative")
    period = _positive(period, "period")
    level = period * _trapezoid(times, white * sensitivity ** 2)
    coefficient = _trapezoid(times, np.sqrt(flicker) * sensitivity) ** 2
    return level, coefficient


def bias_sensitivity(times, sensitivity, transconductance):
    """Edge shift per volt of a bias node, from the sensitivity of a node
    (s/C) and the change of the current into it per volt of the bias (A/V)
    at the same times."""
    times = _array(times, "times")
    sensitivity = _array(sensitivity, "sensitivity")
    transconductance = _array(transconductance, "transconductance")
    if not (times.size == sensitivity.size == transconductance.size) or times.size < 2:
        raise ValueError("times, sensitivity and transconductance must hold the same two or more points")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must increase")
    return _trapezoid(times, sensitivity * transconductance)


def folded(frequency, density, sample_rate, at):
    """One-sided density of a continuous noise sampled at sample_rate, at the
    frequencies at (below half the rate): the sum of density(|f + m f_s|) over
    every m that the spectrum reaches. The density is interpolated in log-log
    and taken as zero beyond its last frequency."""
    frequency, density = _array(frequency, "frequency"), _array(density, "density")
    if frequency.size != density.size or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing, one density a frequency")
    if np.any(density < 0):
        raise ValueError("density cannot be negative")
    sample_rate = _positive(sample_rate, "sample rate")
    at = _array(at, "frequencies")
    log_f, log_d = np.log(frequency), np.log(np.maximum(density, 1e-300))

    def value(f):
        inside = (f >= frequency[0]) & (f <= frequency[-1])
        result = np.zeros_like(f)
        result[inside] = np.exp(np.interp(np.log(f[inside]), log_f, log_d))
        below = f < frequency[0]
        result[below] = density[0]
        return result

    total = value(at)
    images = int(math.ceil(frequency[-1] / sample_rate)) + 1
    for m in range(1, images + 1):
        total = total + value(m * sample_rate - at) + value(m * sample_rate + at)
    return total


def pump_current(white_on, flicker_on, white_off, flicker_off, duty):
    """Noise current into vctrl averaged over a cycle in which the pump's
    switches are on for the share duty: white densities add by share, and a
    device's flicker by its amplitude, since its slow noise is the same
    process on and off. Returns (B, A) of the cycle's mean current."""
    if not 0 <= duty <= 1:
        raise ValueError(f"duty must lie between 0 and 1, not {duty}")
    for value, label in ((white_on, "white_on"), (flicker_on, "flicker_on"),
                         (white_off, "white_off"), (flicker_off, "flicker_off")):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{label} must be finite and not negative, not {value}")
    white = duty * white_on + (1 - duty) * white_off
    flicker = (duty * math.sqrt(flicker_on) + (1 - duty) * math.sqrt(flicker_off)) ** 2
    return white, flicker


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def closed_loop(frequency, factor, period):
    """H = a / (z - 1 + a) and the pole term 1 / (z - 1 + a) at each frequency."""
    frequency = _array(frequency, "frequency")
    if not 0 < factor < 2:
        raise ValueError(f"loop factor {factor} gives no stable loop")
    z = np.exp(2j * math.pi * frequency * _positive(period, "period"))
    pole = 1 / (z - 1 + factor)
    return factor * pole, pole, z


def tap_gains(frequency, factor, period):
    """Gain of each source onto taps 0 to 9 (tap 9 is tap 1 a cycle later), as
    complex arrays [tap, frequency]: 'stage' i for i = 1..8, 'reference',
    'bias' (the same b on all nine stages) and 'pump' (N_v)."""
    h, pole, z = closed_loop(frequency, factor, period)
    share = np.arange(STAGES + 1)[:, None] / STAGES
    gains = {}
    for stage in range(1, STAGES + 1):
        gains[f"stage{stage}"] = (np.arange(STAGES + 1)[:, None] >= stage) - share * h
    gains["reference"] = 1 - share * h * (1 - z)
    gains["bias"] = (1 + np.arange(STAGES + 1)[:, None]) - share * h * (STAGES + 1 - z)
    gains["pump"] = share * pole
    for name, gain in gains.items():
        gain = np.broadcast_to(gain, (STAGES + 1, z.size)).astype(complex)
        gains[name] = np.vstack([gain, z * gain[1]])
    return gains


def position_gain(gain, position):
    """Gain onto the strobe at position 0 to 63 from a source's tap gains."""
    if isinstance(position, bool) or int(position) != position or not 0 <= position < POSITIONS:
        raise ValueError(f"position must be a whole number from 0 to 63, not {position}")
    k, m = divmod(int(position), STAGES)
    return (1 - m / STAGES) * gain[k + 1] + m / STAGES * gain[k + 2]


def position_spectra(frequency, factor, period, sources):
    """Density at the strobe of each source and position. sources maps a name
    to (kind, density) with kind one of 'line' (each of the eight stages
    alike and independent), 'reference', 'bias', 'pump' or 'strobe' (added
    directly); density is an array over frequency. Returns {name: array
    [position, frequency]}."""
    frequency = _array(frequency, "frequency")
    gains = tap_gains(frequency, factor, period)
    spectra = {}
    for name, (kind, density) in sources.items():
        density = _array(density, f"{name} density")
        if density.size != frequency.size or np.any(density < 0):
            raise ValueError(f"{name}: one density a frequency, none negative")
        rows = []
        for position in range(POSITIONS):
            if kind == "line":
                power = sum(abs(position_gain(gains[f"stage{stage}"], position)) ** 2
                            for stage in range(1, STAGES + 1))
            elif kind == "strobe":
                power = np.ones_like(frequency)
            elif kind in ("reference", "bias", "pump"):
                power = abs(position_gain(gains[kind], position)) ** 2
            else:
                raise ValueError(f"{name}: unknown kind of source {kind!r}")
            rows.append(power * density)
        spectra[name] = np.array(rows)
    return spectra


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrate(frequency, density, low, high):
    """Integral of a density from low to high, trapezoids in log f on the
    log of the density where it is positive. The grid must cover both ends."""
    frequency, density = _array(frequency, "frequency"), _array(density, "density")
    if frequency.size != density.size or frequency.size < 2:
        raise ValueError("frequency and density must hold the same two or more points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequency must be positive and increasing and the density not negative")
    if not 0 < low < high or frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the grid {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not cover {low:.3g} to {high:.3g} Hz")
    grid = np.exp(np.linspace(math.log(low), math.log(high), 4001))
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    values[values <= 1e-299] = 0.0
    return _trapezoid(grid, values)


def phase_noise_dbc(density, carrier):
    """Single-sideband phase noise in dBc/Hz of a timing density (s^2/Hz)."""
    density = np.asarray(density, dtype=float)
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * density / 2, 1e-300))


def worst_position(jitters):
    """Position with the largest jitter, the first of equals."""
    jitters = _array(jitters, "jitters")
    return int(np.argmax(jitters))


# ------------------------------------------------------------------------------
# Nodes read from their slope
# ------------------------------------------------------------------------------

def slope_spectrum(times, white, flicker, capacitance, slope, period, temperature):
    """White level (s^2/Hz) and flicker coefficient (s^2) of a node whose
    sensitivity is taken as 1 / (C s) from the start of its slew (first time)
    to its edge (last time): a charge there moves the edge as the slewing
    current would. Before the slew the node holds kT/C of noise, which moves
    the edge by its voltage over the slope."""
    times = _array(times, "times")
    white, flicker = _array(white, "white"), _array(flicker, "flicker")
    if not (times.size == white.size == flicker.size) or times.size < 2 or np.any(np.diff(times) <= 0):
        raise ValueError("times must increase, one white and flicker term a time")
    capacitance, slope = _positive(capacitance, "capacitance"), _positive(slope, "slope")
    period, temperature = _positive(period, "period"), _positive(temperature, "temperature")
    gain = 1 / (capacitance * slope)
    held = BOLTZMANN * temperature / capacitance / slope ** 2
    level = period * (gain ** 2 * _trapezoid(times, white) + 2 * held)
    coefficient = (gain * _trapezoid(times, np.sqrt(flicker))) ** 2
    return level, coefficient
