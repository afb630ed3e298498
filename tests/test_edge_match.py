# ==============================================================================
# test_edge_match.py : edge and detector offset measurements
# ==============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import edge_match  # noqa: E402

VDD = 1.2
PERIOD = 1.6667e-9


def ramps(rise, fall, cycles=4):
    """A square wave with linear edges of the given 0 to 100 % times."""
    time = np.arange(0, cycles * PERIOD, 0.5e-12)
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - 0.1e-9) / rise, 0, 1)
    down = np.clip((phase - 0.1e-9 - PERIOD / 2) / fall, 0, 1)
    return time, VDD * (up - down)


def test_twenty_to_eighty_of_a_linear_edge_is_sixty_percent():
    time, v = ramps(200e-12, 100e-12)
    assert edge_match.edge_time(time, v, VDD, 0, time[-1], True) == pytest.approx(120e-12, rel=1e-3)
    assert edge_match.edge_time(time, v, VDD, 0, time[-1], False) == pytest.approx(60e-12, rel=1e-3)


def test_no_edge_in_the_window_fails():
    time, v = ramps(200e-12, 100e-12)
    with pytest.raises(ValueError):
        edge_match.edge_time(time, v * 0 + VDD, VDD, 0, time[-1], True)


def test_crossing_width_of_complementary_pulses():
    time = np.arange(0, 4 * PERIOD, 0.5e-12)
    phase = np.mod(time, PERIOD)
    # signal rises over 500 to 540 ps and falls over 630 to 670 ps; its
    # complement falls over 520 to 560 ps and rises over 610 to 650 ps, so they
    # cross at 530 and 640 ps
    signal = np.interp(phase, [0, 0.50e-9, 0.54e-9, 0.63e-9, 0.67e-9, PERIOD], [0, 0, 1, 1, 0, 0])
    complement = np.interp(phase, [0, 0.52e-9, 0.56e-9, 0.61e-9, 0.65e-9, PERIOD], [1, 1, 0, 0, 1, 1])
    width = edge_match.crossing_widths(time, VDD * signal, VDD * complement, 0, time[-1])
    assert width == pytest.approx(110e-12, abs=0.5e-12)
    assert edge_match.crossing_widths(time, VDD * (1 - complement), VDD * (1 - signal), 0, time[-1]) == \
        pytest.approx(110e-12, abs=0.5e-12)


def test_offset_where_the_width_difference_vanishes():
    # the difference grows 1 ps per ps of error and is zero at an error of 3 ps
    errors, differences = [-10e-12, 20e-12], [-13e-12, 17e-12]
    assert edge_match.offset_at_balance(errors, differences) == pytest.approx(3e-12)
    assert edge_match.offset_at_balance(errors[::-1], differences[::-1]) == pytest.approx(3e-12)
    # a detector of twice the gain gives the same balance point
    assert edge_match.offset_at_balance(errors, [-26e-12, 34e-12]) == pytest.approx(3e-12)
    assert edge_match.offset_at_balance(errors, [13e-12, -17e-12]) == pytest.approx(3e-12)


def test_offset_needs_two_different_differences():
    with pytest.raises(ValueError):
        edge_match.offset_at_balance([-10e-12, 20e-12], [5e-12, 5e-12])


def test_balance_between_the_windows_that_bracket_it():
    # difference = 1.2 * (error + 26 ps), bent beyond 100 ps of error
    errors = np.array([-260e-12, -80e-12, 20e-12, 140e-12])
    differences = 1.2 * (errors + 26e-12) + np.where(np.abs(errors) > 100e-12, 40e-12, 0.0)
    offset, index = edge_match.balance(errors, differences)
    assert offset == pytest.approx(-26e-12, abs=1e-15)
    assert index == 1
    shuffled = [3, 0, 2, 1]
    assert edge_match.balance(errors[shuffled], differences[shuffled])[0] == pytest.approx(-26e-12, abs=1e-15)
    # a straight line through the outer two would be off by tens of ps
    assert abs(edge_match.offset_at_balance(errors[[0, 3]], differences[[0, 3]]) + 26e-12) > 10e-12


@pytest.mark.parametrize("differences", [[5e-12, 9e-12, 14e-12], [-5e-12, -9e-12, -14e-12],
                                         [5e-12, np.nan, -14e-12], [5e-12]])
def test_balance_refuses_no_sign_change_or_garbled_points(differences):
    errors = [-20e-12, 0.0, 20e-12][:len(differences)]
    with pytest.raises(ValueError):
        edge_match.balance(errors, differences)
