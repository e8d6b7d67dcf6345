import numpy as np
import pytest

from bomvey_measure.spectrum import harmonic_analysis, thd_dbc

F0 = 100e3
PERIODS = 20


def uneven_time(periods, per_period, seed):
    """A time grid like a simulator's: steps from 0.2 to 1.8 times the mean."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, periods * per_period) / (per_period * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods / F0) / time[-1]


def tone(time, amplitudes, phases=None, dc=0.0):
    """dc + sum_k amplitudes[k-1] sin(2 pi k F0 t + phases[k-1])."""
    phases = np.zeros(len(amplitudes)) if phases is None else phases
    return dc + sum(a * np.sin(2 * np.pi * k * F0 * time + p)
                    for k, (a, p) in enumerate(zip(amplitudes, phases), 1))


@pytest.mark.parametrize("grid", ["uniform", "uneven"])
def test_one_percent_third_harmonic_is_minus_40_dbc(grid):
    if grid == "uniform":
        time = np.linspace(0, 30 / F0, 30 * 200 + 1)
    else:
        time = uneven_time(30, 200, seed=1)
    signal = tone(time, [0.8, 0, 0.008], phases=[0.3, 0, 1.1], dc=0.9)
    assert thd_dbc(time, signal, F0, PERIODS) == pytest.approx(-40, abs=0.1)


def test_harmonic_amplitudes():
    time = uneven_time(30, 200, seed=2)
    # 2nd at 1e-3 (-60 dBc), 3rd at 1e-2 (-40 dBc), 11th at 1e-2 (-40 dBc),
    # and a tone at 2.5 F0, between harmonic bins, that must not count.
    amplitudes = np.zeros(11)
    amplitudes[[0, 1, 2, 10]] = [0.5, 0.5e-3, 0.5e-2, 0.5e-2]
    signal = tone(time, amplitudes) + 0.01 * np.sin(2 * np.pi * 2.5 * F0 * time)
    result = harmonic_analysis(time, signal, F0, PERIODS)
    assert result.fundamental == pytest.approx(0.5, rel=1e-4)
    assert list(result.orders) == list(range(2, 12))
    assert result.dbc[0] == pytest.approx(-60, abs=0.1)
    assert result.dbc[1] == pytest.approx(-40, abs=0.05)
    assert result.dbc[9] == pytest.approx(-40, abs=0.05)
    assert np.all(result.dbc[2:9] < -80)
    expected = 10 * np.log10(1e-6 + 1e-4 + 1e-4)
    assert result.thd_dbc == pytest.approx(expected, abs=0.05)


def test_only_the_last_periods_count():
    time = np.linspace(0, 40 / F0, 40 * 200 + 1)
    signal = tone(time, [1.0, 0, 0.01])
    early = time < 20 / F0
    signal[early] += 0.2 * np.sin(2 * np.pi * 2 * F0 * time[early])
    assert thd_dbc(time, signal, F0, PERIODS) == pytest.approx(-40, abs=0.1)


def test_short_record_raises():
    time = np.linspace(0, 19.5 / F0, 19 * 200)
    with pytest.raises(ValueError, match="shorter"):
        thd_dbc(time, tone(time, [1.0]), F0, PERIODS)


def test_coarse_time_steps_raise():
    time = np.linspace(0, 30 / F0, 30 * 20 + 1)     # 20 points per period
    with pytest.raises(ValueError, match="resolve"):
        thd_dbc(time, tone(time, [1.0]), F0, PERIODS)


def test_content_above_32_f0_folds_onto_a_harmonic():
    # a -40 dBc spur at 61 F0, above the grid's 32 F0, reads as harmonic 3
    time = np.linspace(0, 30 / F0, 30 * 4096 + 1)
    signal = tone(time, [0.5] + [0.0] * 59 + [0.005])
    result = harmonic_analysis(time, signal, F0, PERIODS)
    assert result.dbc[1] == pytest.approx(-40, abs=0.2)
    assert np.delete(result.dbc, 1).max() < -80
