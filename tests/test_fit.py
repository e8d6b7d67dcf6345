import numpy as np
import pytest

from bomvey_measure import fit

FREQ = np.logspace(4, 8, 4*10 + 1)
S = 2j*np.pi*FREQ


def test_first_order_recovers_gain_and_pole():
    response = -1.02/(1 + 1j*FREQ/4.3e6)
    gain, pole = fit.first_order(FREQ, response, f_max=3e6)
    assert gain == pytest.approx(-1.02, rel=1e-6)
    assert pole == pytest.approx(4.3e6, rel=1e-6)


def test_first_order_ignores_a_far_pole_outside_the_band():
    response = 1/(1 + 1j*FREQ/4e6)/(1 + 1j*FREQ/400e6)
    gain, pole = fit.first_order(FREQ, response, f_max=3e6)
    assert pole == pytest.approx(4e6, rel=0.02)


def test_transfer_polynomial_recovers_both_terms():
    bias = 15e-6
    current = np.linspace(-5e-6, 5e-6, 41)
    ratio = current/bias
    out = 2e-8 + 0.98*current*(1 + 0.03*ratio - 0.05*ratio**2)
    result = fit.transfer_polynomial(current, out, bias)
    assert result["beta"] == pytest.approx(0.98, rel=1e-9)
    assert result["k2"] == pytest.approx(0.03, rel=1e-6)
    assert result["k3"] == pytest.approx(-0.05, rel=1e-6)
    assert result["offset"] == pytest.approx(2e-8, rel=1e-6)


def test_transfer_polynomial_keeps_the_sign_of_the_quadratic():
    current = np.linspace(-5e-6, 5e-6, 41)
    up = fit.transfer_polynomial(current, current + 1e4*current**2, 15e-6)
    down = fit.transfer_polynomial(current, current - 1e4*current**2, 15e-6)
    assert up["k2"] == pytest.approx(-down["k2"])
    assert up["k2"] > 0


def test_noise_corner_recovers_white_level_and_corner():
    freq = np.logspace(3, 6, 31)
    density = 25e-24*(1 + 20e3/freq)
    white, corner = fit.noise_corner(freq, density, 1e3, 300e3)
    assert white == pytest.approx(25e-24, rel=1e-6)
    assert corner == pytest.approx(20e3, rel=1e-6)


def test_noise_corner_from_two_frequencies():
    freq = np.array([10e3, 100e3])
    density = 30e-24*(1 + 5e3/freq)
    assert fit.noise_corner(freq, density) == pytest.approx((30e-24, 5e3), rel=1e-9)


def test_y_port_recovers_its_four_elements():
    r, l, rp, c = 8.0, 100e-6, 2.8e3, 0.4e-12
    impedance = 1/(1/(r + S*l) + 1/rp + S*c)
    fitted = fit.y_port(FREQ, impedance, f_max=30e6)
    assert fitted == pytest.approx((r, l, rp, c), rel=1e-4)


def test_two_pole_recovers_complex_poles_and_zero():
    a, t1, t2, tz = 0.9977, 20e-9, 2e-9, 9e-9
    response = a*(1 + S*tz)/(1 + S*t1 + S*S*t1*t2)
    fitted = fit.two_pole(FREQ, response, f_max=30e6)
    assert fitted == pytest.approx((a, t1, t2, tz), rel=1e-4)


def test_two_pole_with_real_poles():
    response = 1/((1 + S*10e-9)*(1 + S*1e-9))
    gain, t1, t2, tz = fit.two_pole(FREQ, response, f_max=30e6)
    assert t1 == pytest.approx(11e-9, rel=1e-3)
    assert t1*t2 == pytest.approx(10e-18, rel=1e-3)


def test_shunt_and_lossy_series():
    conductance, capacitance = fit.shunt(FREQ, 1/17e6 + S*0.45e-12, f_max=10e6)
    assert 1/conductance == pytest.approx(17e6, rel=1e-9)
    assert capacitance == pytest.approx(0.45e-12, rel=1e-9)
    impedance = 734 + 1/(1/(S*31e-6) + 1/2.5e3)
    fitted = fit.lossy_series(FREQ, impedance, f_max=30e6)
    assert fitted == pytest.approx((734, 31e-6, 2.5e3), rel=1e-4)


def test_power_law_and_linear_shift():
    share = np.array([1.27, 1.0, 0.73])
    v0, n = fit.power_law(share, 100e-6*share**-0.85)
    assert (v0, n) == pytest.approx((100e-6, 0.85), rel=1e-9)
    v0, k = fit.linear_shift(share - 1, 4.2e6*(1 - 0.45*(share - 1)))
    assert (v0, k) == pytest.approx((4.2e6, -0.45), rel=1e-9)


@pytest.mark.parametrize("freq, values", [
    (FREQ, np.full(FREQ.shape, np.nan)),
    (FREQ[:-1], 1/(1 + S)),
    (FREQ[::-1], 1/(1 + S)),
    (FREQ[:1], 1/(1 + S[:1])),
    (np.array([]), np.array([])),
])
def test_garbled_responses_fail(freq, values):
    with pytest.raises(fit.FitError):
        fit.first_order(freq, values)
    with pytest.raises(fit.FitError):
        fit.two_pole(freq, values)
    with pytest.raises(fit.FitError):
        fit.y_port(freq, values)


def test_a_band_that_holds_too_few_points_fails():
    with pytest.raises(fit.FitError):
        fit.first_order(FREQ, 1/(1 + S*1e-7), f_max=1e4)


def test_garbled_noise_and_transfer_fail():
    with pytest.raises(fit.FitError):
        fit.noise_corner(FREQ, -np.ones(FREQ.shape))
    with pytest.raises(fit.FitError):
        fit.noise_corner(FREQ, np.full(FREQ.shape, np.inf))
    with pytest.raises(fit.FitError):
        fit.transfer_polynomial(np.zeros(10), np.zeros(10), 15e-6)
    with pytest.raises(fit.FitError):
        fit.transfer_polynomial(np.arange(10.0), np.arange(9.0), 15e-6)
    with pytest.raises(fit.FitError):
        fit.power_law([1.0, 1.0], [2.0, 3.0])


def triangle(rise, fall, low=-0.5, high=0.5, count=2001):
    """Time and level of a sweep from low up to high in rise seconds and back in fall."""
    time = np.concatenate([np.linspace(0, rise, count),
                           rise + np.linspace(0, fall, count)[1:]])
    level = np.where(time <= rise, low + (high - low)*time/rise,
                     high - (high - low)*(time - rise)/fall)
    return time, level


GRID = np.linspace(-0.4, 0.4, 17)


@pytest.mark.parametrize("rise, fall", [(5e-6, 5e-6), (5e-6, 2e-6), (2e-6, 5e-6)])
def test_ramp_capacitance_recovers_charge_and_dc_current(rise, fall):
    time, level = triangle(rise, fall)
    rate = np.gradient(level, time)
    capacitance = 0.5e-12*(1 + 0.3*level + 0.8*level**2)
    dc = 1e-6*level + 2e-7*level**3
    fitted, leak = fit.ramp_capacitance(time, level, dc + capacitance*rate, GRID)
    assert fitted == pytest.approx(0.5e-12*(1 + 0.3*GRID + 0.8*GRID**2), rel=1e-3)
    assert leak == pytest.approx(1e-6*GRID + 2e-7*GRID**3, rel=1e-3, abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(5e-6, 5e-6), (5e-6, 2e-6), (2e-6, 5e-6)])
def test_ramp_conductance_removes_the_displacement_current(rise, fall):
    time, level = triangle(rise, fall)
    rate = np.gradient(level, time)
    across = 5e-3*(1 + 0.2*level)
    conductance = 1e-3*(1 + level + 2*level**2)
    current = conductance*across + 0.3e-12*(1 - level)*rate
    fitted = fit.ramp_conductance(time, level, across, current, GRID)
    assert fitted == pytest.approx(1e-3*(1 + GRID + 2*GRID**2), rel=1e-3)


def test_ramp_fits_need_a_sweep_that_rises_falls_and_spans_the_grid():
    time, level = triangle(5e-6, 5e-6)
    current = np.ones(time.shape)*1e-9
    with pytest.raises(fit.FitError):
        fit.ramp_capacitance(time, level, current, np.linspace(-0.6, 0.4, 11))
    rising = time <= 5e-6
    with pytest.raises(fit.FitError):
        fit.ramp_capacitance(time[rising], level[rising], current[rising], GRID)
    with pytest.raises(fit.FitError):
        fit.ramp_capacitance(time, -level, current, GRID)
    with pytest.raises(fit.FitError):
        fit.ramp_capacitance(time, level, current[:-1], GRID)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(fit.FitError):
        fit.ramp_conductance(time, level, np.full(time.shape, 5e-3), garbled, GRID)
    with pytest.raises(fit.FitError):
        fit.ramp_conductance(time, level, np.zeros(time.shape), current, GRID)


def test_capacitance_from_the_imaginary_part():
    assert fit.capacitance(FREQ, 1e-9 + S*4.07e-12, f_max=10e6) == pytest.approx(4.07e-12, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.capacitance(FREQ, -S*4.07e-12)
    with pytest.raises(fit.FitError):
        fit.capacitance(FREQ, S*4.07e-12, f_max=1e3)
