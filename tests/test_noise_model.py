# ==============================================================================
# test_noise_model.py : jitter equations of the noise model
# ==============================================================================
import math

import numpy as np
import pytest

from model import noise

T = 1 / 600e6


# ------------------------------------------------------------------------------
# Device noise
# ------------------------------------------------------------------------------

def test_fit_recovers_flicker_and_white():
    frequency = np.logspace(4, 9, 11)
    flicker, white = noise.fit_flicker(frequency, 2e-20 / frequency + 3e-24)
    assert flicker == pytest.approx(2e-20, rel=1e-6)
    assert white == pytest.approx(3e-24, rel=1e-6)


def test_fit_of_white_noise_has_no_flicker():
    frequency = np.logspace(4, 9, 11)
    flicker, white = noise.fit_flicker(frequency, np.full(11, 5e-24))
    assert flicker == pytest.approx(0, abs=1e-30)
    assert white == pytest.approx(5e-24, rel=1e-6)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1e-24]),
    ([0.0, 1e5], [1e-24, 1e-24]),
    ([1e4, 1e5], [1e-24, float("nan")]),
    ([1e4], [1e-24]),
])
def test_fit_refuses_garbled_input(frequency, density):
    with pytest.raises(ValueError):
        noise.fit_flicker(frequency, density)


# ------------------------------------------------------------------------------
# Sensitivity and node noise
# ------------------------------------------------------------------------------

def test_node_spectrum_of_a_square_sensitivity():
    times = np.linspace(0, 100e-12, 101)
    sensitivity = np.full(101, 1500.0)
    level, coefficient = noise.node_spectrum(times, sensitivity, np.full(101, 4e-23), np.full(101, 1e-15), T)
    assert level == pytest.approx(T * 4e-23 * 1500 ** 2 * 100e-12, rel=1e-9)
    assert coefficient == pytest.approx((math.sqrt(1e-15) * 1500 * 100e-12) ** 2, rel=1e-9)


def test_flicker_adds_with_the_sign_of_the_sensitivity():
    times = np.linspace(0, 100e-12, 101)
    sensitivity = np.where(times < 50e-12, 1000.0, -1000.0)
    sensitivity[50] = 0.0
    _, coefficient = noise.node_spectrum(times, sensitivity, np.zeros(101), np.full(101, 1e-15), T)
    assert coefficient == pytest.approx(0.0, abs=1e-40)


def test_node_spectrum_refuses_falling_times_and_negative_noise():
    with pytest.raises(ValueError):
        noise.node_spectrum([1e-12, 0.0], [1.0, 1.0], [1e-23, 1e-23], [0.0, 0.0], T)
    with pytest.raises(ValueError):
        noise.node_spectrum([0.0, 1e-12], [1.0, 1.0], [-1e-23, 1e-23], [0.0, 0.0], T)


def test_bias_sensitivity_keeps_its_sign():
    times = np.linspace(0, 50e-12, 51)
    assert noise.bias_sensitivity(times, np.full(51, 2000.0), np.full(51, -3e-4)) == pytest.approx(
        2000 * -3e-4 * 50e-12, rel=1e-9)


def test_slope_spectrum_known_answer():
    times = np.linspace(0, 80e-12, 9)
    capacitance, slope, temperature = 50e-15, 1e10, 300.0
    level, coefficient = noise.slope_spectrum(times, np.full(9, 2e-23), np.full(9, 4e-16), capacitance, slope, T,
                                              temperature)
    gain = 1 / (capacitance * slope)
    held = noise.BOLTZMANN * temperature / capacitance / slope ** 2
    assert level == pytest.approx(T * (gain ** 2 * 2e-23 * 80e-12 + 2 * held), rel=1e-9)
    assert coefficient == pytest.approx((gain * 2e-8 * 80e-12) ** 2, rel=1e-9)


def test_folding_counts_every_image():
    # a flat density to 5.5 f_s folds eleven times into the first band
    frequency = np.linspace(1.0, 5.5 / T, 20001)
    folded = noise.folded(frequency, np.full(frequency.size, 1e-30), 1 / T, [0.1 / T, 0.3 / T])
    assert folded == pytest.approx([11e-30, 11e-30], rel=1e-6)


def test_pump_current_by_share_and_amplitude():
    white, flicker = noise.pump_current(4e-22, 9e-18, 1e-24, 1e-20, 0.1)
    assert white == pytest.approx(0.1 * 4e-22 + 0.9 * 1e-24)
    assert flicker == pytest.approx((0.1 * 3e-9 + 0.9 * 1e-10) ** 2)
    with pytest.raises(ValueError):
        noise.pump_current(4e-22, 9e-18, 1e-24, 1e-20, 1.5)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def test_tap_gains_well_inside_the_loop_bandwidth():
    gains = noise.tap_gains([1.0], 0.15, T)
    assert abs(gains["stage1"][8, 0]) < 1e-6          # tap 8 is held to the reference
    assert gains["stage1"][4, 0].real == pytest.approx(0.5, abs=1e-6)
    assert gains["stage5"][4, 0].real == pytest.approx(-0.5, abs=1e-6)
    assert gains["reference"][5, 0].real == pytest.approx(1.0, abs=1e-6)
    assert gains["bias"][6, 0].real == pytest.approx(1.0, abs=1e-6)
    assert gains["pump"][4, 0].real == pytest.approx(0.5 / 0.15, rel=1e-5)


def test_tap_gains_at_half_the_reference():
    a = 0.15
    gains = noise.tap_gains([0.5 / T], a, T)
    assert gains["stage1"][8, 0] == pytest.approx(1 - a / (a - 2), rel=1e-9)
    assert gains["stage3"][2, 0] == pytest.approx(-0.25 * a / (a - 2), rel=1e-9)
    # tap 9 is tap 1 a cycle later
    assert gains["stage1"][9, 0] == pytest.approx(-gains["stage1"][1, 0], rel=1e-9)


def test_closed_loop_refuses_an_unstable_factor():
    with pytest.raises(ValueError):
        noise.closed_loop([1e6], 2.1, T)


def test_position_gain_interpolates_between_taps():
    gain = np.arange(10.0)[:, None] * np.ones((1, 3))
    assert noise.position_gain(gain, 4)[0] == pytest.approx(1.5)
    assert noise.position_gain(gain, 8)[0] == pytest.approx(2.0)
    assert noise.position_gain(gain, 63)[0] == pytest.approx(8 + 7 / 8)
    for position in (64, -1, True, 2.5):
        with pytest.raises(ValueError):
            noise.position_gain(gain, position)


def test_position_spectra_of_the_strobe_and_the_line():
    frequency = np.array([1e4, 1e5])
    spectra = noise.position_spectra(frequency, 0.15, T, {"path": ("strobe", [1e-30, 2e-30]),
                                                         "stages": ("line", [1e-30, 1e-30])})
    assert spectra["path"][20] == pytest.approx([1e-30, 2e-30])
    # well inside the bandwidth tap 4 carries half of each stage: 8 x 0.25
    assert spectra["stages"][24, 0] == pytest.approx(2e-30, rel=1e-3)
    assert spectra["stages"][56, 0] < 1e-33
    with pytest.raises(ValueError):
        noise.position_spectra(frequency, 0.15, T, {"x": ("nothing", [1e-30, 1e-30])})


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_integrate_flicker_and_flat():
    frequency = np.logspace(3, 9, 61)
    assert noise.integrate(frequency, 1e-24 / frequency, 1e4, 3e8) == pytest.approx(
        1e-24 * math.log(3e4), rel=1e-4)
    assert noise.integrate(frequency, np.full(61, 1e-30), 1e4, 3e8) == pytest.approx(1e-30 * (3e8 - 1e4), rel=1e-4)


def test_integrate_refuses_a_short_grid():
    with pytest.raises(ValueError):
        noise.integrate(np.logspace(5, 9, 5), np.ones(5), 1e4, 3e8)


def test_phase_noise_of_a_timing_density():
    assert noise.phase_noise_dbc(1e-30, 600e6) == pytest.approx(
        10 * math.log10((2 * math.pi * 600e6) ** 2 * 1e-30 / 2))


@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_worst_position_in_any_order(values, expected):
    assert noise.worst_position(values) == expected
