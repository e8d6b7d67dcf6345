
import numpy as np
import pytest
from scipy.optimize import brentq

from bomvey_measure.loop import crossover, gain_db_at, tian_loop_gain
from bomvey_measure.rawfile import read_raw

from simulate import run_ngspice
A0, P1 = 1000.0, 1e3          # the loop decks: T = A0 / ((1 + jf/P1)(1 + jf/p2))


def two_pole(f, p2, sign=1):
    return sign * A0 / ((1 + 1j * f / P1) * (1 + 1j * f / p2))


def analytic(p2):
    """Crossover in Hz and phase margin in degrees of the two-pole loop."""
    fc = brentq(lambda f: abs(two_pole(f, p2)) - 1, P1, 100 * p2)
    return fc, 180 - np.degrees(np.arctan(fc / P1) + np.arctan(fc / p2))


def loop_gains(deck, tmp_path):
    """T(f) of each case of a deck whose raw file holds run 1, run 2, ..."""
    run_ngspice(deck, tmp_path)
    plots = read_raw(tmp_path / deck.replace(".cir", ".raw"))
    cases = []
    for run1, run2 in zip(plots[::2], plots[1::2]):
        t = tian_loop_gain(run1.vector("v(x)"), run1.vector("i(vi)"),
                           run2.vector("v(x)"), run2.vector("i(vi)"))
        cases.append((run1.scale.real, t))
    return cases


@pytest.fixture(scope="module")
def negative(tmp_path_factory):
    return loop_gains("loop_negative.cir", tmp_path_factory.mktemp("neg"))


@pytest.mark.parametrize("case, p2", [(0, 1e6), (1, 3e6)])
def test_negative_feedback_loop(negative, case, p2):
    freq, t = negative[case]
    assert np.allclose(t, two_pole(freq, p2), rtol=1e-6)
    fc, margin = analytic(p2)
    figures = crossover(freq, t)
    assert figures.crossover_hz == pytest.approx(fc, rel=0.002)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.1)
    level = 20 * np.log10(abs(two_pole(3e5, p2)))
    assert gain_db_at(freq, t, 3e5) == pytest.approx(level, abs=0.01)


def test_injection_at_either_end_of_the_wire(tmp_path):
    (freq, t), = loop_gains("loop_inject_input.cir", tmp_path)
    assert np.allclose(t, two_pole(freq, 1e6), rtol=1e-6)


def test_positive_feedback_loop_has_no_margin(tmp_path):
    (freq, t), = loop_gains("loop_positive.cir", tmp_path)
    assert np.allclose(t, two_pole(freq, 1e6, sign=-1), rtol=1e-6)
    fc, margin = analytic(1e6)
    figures = crossover(freq, t)
    assert figures.crossover_hz == pytest.approx(fc, rel=0.002)
    assert figures.phase_margin_deg == pytest.approx(margin - 180, abs=0.1)


def test_reversed_probe_is_not_the_loop_gain(tmp_path):
    # Vi turned round: the formula no longer gives T, here |T| < 1 at DC.
    (freq, t), = loop_gains("loop_reversed.cir", tmp_path)
    assert abs(t[0]) < 1
    with pytest.raises(ValueError, match="starts"):
        crossover(freq, t)


def test_crossover_is_the_first_fall_through_0_db():
    # |T| falls through 1 near 0.8 MHz, climbs above 1 at a 5 MHz resonance
    # and falls again: the crossover is the first fall.
    def loop_gain(f):
        s = 1j * f / 5e6
        return two_pole(f, 1e6) / (1 + s / 100 + s * s)
    freq = np.logspace(1, 9, 8 * 40 + 1)
    t = loop_gain(freq)
    assert abs(loop_gain(5e6)) > 1
    fc = brentq(lambda f: abs(loop_gain(f)) - 1, 1e5, 3e6)
    margin = 180 + np.degrees(np.angle(loop_gain(fc)))
    figures = crossover(freq, t)
    assert figures.crossover_hz == pytest.approx(fc, rel=0.002)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.1)


def test_loop_that_never_starts_above_one_raises():
    freq = np.logspace(1, 9, 321)
    # rises through 1 at about 1 MHz and falls again: no valid crossover
    t = 2 * (1j * freq / 1e6) / (1 + 1j * freq / 1e6) / (1 + 1j * freq / 1e7)
    with pytest.raises(ValueError, match="starts"):
        crossover(freq, t)


def test_loop_that_never_crosses_raises():
    freq = np.logspace(1, 5, 161)
    with pytest.raises(ValueError, match="never falls"):
        crossover(freq, two_pole(freq, 1e6))
