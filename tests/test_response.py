import numpy as np
import pytest
from scipy.optimize import brentq

from bomvey_measure.response import bandwidth

FREQ = np.logspace(3, 9, 6 * 40 + 1)     # 40 points per decade


def one_pole(f, fp, gain=1.0):
    return gain / (1 + 1j * f / fp)


def resonance(f, f0, q):
    """1 at DC, q at f0."""
    s = 1j * f / f0
    return 1 / (1 + s / q + s * s)


def test_one_pole_bandwidth():
    assert bandwidth(FREQ, one_pole(FREQ, 2e6)) == pytest.approx(2e6, rel=1e-3)


def test_bandwidth_is_relative_to_the_lowest_frequency():
    h = one_pole(FREQ, 2e6, gain=10) * one_pole(FREQ, 1e7)
    expected = brentq(lambda f: abs(one_pole(f, 2e6) * one_pole(f, 1e7))
                      - 2 ** -0.5, 1e5, 1e8)
    assert bandwidth(FREQ, h) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_takes_the_first_fall():
    # Falls 3 dB near 1 MHz, climbs back above the -3 dB line at the 8 MHz
    # peak, and falls for good near 10 MHz: the bandwidth is the first fall.
    def h(f):
        return one_pole(f, 1e6) * resonance(f, 8e6, 20)
    assert abs(h(8e6)) > 2 ** -0.5
    expected = brentq(lambda f: abs(h(f)) - 2 ** -0.5, 1e5, 4e6)
    assert bandwidth(FREQ, h(FREQ)) == pytest.approx(expected, rel=1e-3)


def test_rising_response_does_not_count_as_a_fall():
    # A response that first rises 6 dB must fall 3 dB below its starting
    # value, not below its peak.
    def h(f):
        return (1 + 1j * f / 1e5) / (1 + 1j * f / 2e5) * one_pole(f, 5e6)
    expected = brentq(lambda f: abs(h(f)) - 2 ** -0.5, 1e6, 1e8)
    assert bandwidth(FREQ, h(FREQ)) == pytest.approx(expected, rel=1e-3)


def test_bandwidth_raises_without_a_fall():
    with pytest.raises(ValueError, match="3 dB"):
        bandwidth(FREQ, one_pole(FREQ, 1e10))
