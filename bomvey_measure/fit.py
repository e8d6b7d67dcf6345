"""Fits of the conveyor model's parameters to simulated responses."""

import numpy as np
from scipy.optimize import least_squares


class FitError(Exception):
    """The data cannot give the asked-for parameters."""


def _arrays(freq, values, count, where):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise FitError(f"{where}: frequency and response differ in shape")
    if freq.size < count:
        raise FitError(f"{where}: {freq.size} points for {count} parameters")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{where}: non-finite values")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError(f"{where}: frequencies must be positive and rising")
    return freq, values


def _band(freq, values, f_max):
    if f_max is None:
        return freq, values
    keep = freq <= f_max
    return freq[keep], values[keep]


def _positive(name, value, where):
    if not np.isfinite(value) or value <= 0:
        raise FitError(f"{where}: fitted {name} is {value:.4g}, not positive")
    return float(value)


def transfer_polynomial(current_in, current_out, bias):
    """Static transfer i_out = i_x0 + beta*i*(1 + k2*i/IB + k3*(i/IB)^2).

    Returns beta, k2, k3 and the offset current i_x0.
    """
    current_in = np.asarray(current_in, dtype=float)
    current_out = np.asarray(current_out, dtype=float)
    if current_in.ndim != 1 or current_out.shape != current_in.shape:
        raise FitError("transfer: input and output differ in shape")
    if current_in.size < 4:
        raise FitError(f"transfer: {current_in.size} points for 4 parameters")
    if not (np.all(np.isfinite(current_in)) and np.all(np.isfinite(current_out))):
        raise FitError("transfer: non-finite values")
    if bias <= 0:
        raise FitError("transfer: bias current must be positive")
    ratio = current_in/bias
    if np.ptp(ratio) == 0:
        raise FitError("transfer: the input current does not move")
    columns = np.vstack([np.ones_like(ratio), ratio, ratio**2, ratio**3]).T
    coef, *_ = np.linalg.lstsq(columns, current_out/bias, rcond=None)
    beta = coef[1]
    if beta == 0:
        raise FitError("transfer: no gain")
    return {"beta": float(beta), "k2": float(coef[2]/beta),
            "k3": float(coef[3]/beta), "offset": float(coef[0]*bias)}


def first_order(freq, response, f_max=None):
    """Gain and pole of g/(1 + jf/fp), g real of either sign."""
    freq, response = _arrays(freq, response, 2, "first order")
    freq, response = _band(freq, response, f_max)
    if freq.size < 2:
        raise FitError("first order: fewer than two points in the band")

    # h = g - j(f/fp)h is linear in g and 1/fp
    top = freq[-1]
    scaled = freq/top
    weight = 1/np.abs(response)
    rows = np.vstack([
        np.column_stack([np.ones_like(freq), scaled*response.imag])*weight[:, None],
        np.column_stack([np.zeros_like(freq), -scaled*response.real])*weight[:, None]])
    rhs = np.concatenate([response.real, response.imag])*np.concatenate([weight, weight])
    (gain, inverse), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    inverse /= top
    pole = _positive("pole", 1/inverse if inverse != 0 else np.inf, "first order")

    def error(p):
        model = p[0]/(1 + 1j*freq/np.exp(p[1]))
        return _complex_residual(model, response)

    result = least_squares(error, [gain, np.log(pole)])
    return float(result.x[0]), float(np.exp(result.x[1]))


def two_pole(freq, response, f_max=None):
    """Gain a, zero tz and poles t1, t2 of a(1 + s*tz)/(1 + s*t1 + s^2*t1*t2),
    with a the real part at the lowest frequency; the poles are complex
    where t2 < t1/4."""
    freq, response = _arrays(freq, response, 4, "two pole")
    freq, response = _band(freq, response, f_max)
    if freq.size < 4:
        raise FitError("two pole: fewer than four points in the band")
    s = 2j*np.pi*freq
    gain = response[0].real

    # h - a = -s*t1*h - s^2*b2*h + s*a*tz is linear in t1, b2 and tz; s is
    # scaled to the top of the band to keep the columns comparable, and an
    # unphysical guess starts from a plain pole instead
    top = 2*np.pi*freq[-1]
    scaled = s/top
    weight = 1/np.abs(response)
    terms = np.column_stack([-scaled*response, -scaled**2*response, scaled*gain])
    rows = np.vstack([terms.real, terms.imag])*np.concatenate([weight, weight])[:, None]
    difference = response - gain
    rhs = np.concatenate([difference.real, difference.imag])*np.concatenate([weight, weight])
    (t1, b2, tz), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    t1, b2, tz = t1/top, b2/top**2, tz/top
    if t1 <= 0:
        t1 = 1/top
    t2 = b2/t1 if b2 > 0 else t1/100
    tz = tz if tz > 0 else t1/100

    def error(p):
        t1, t2, tz = np.exp(p)
        model = gain*(1 + s*tz)/(1 + s*t1 + s*s*t1*t2)
        return _complex_residual(model, response)

    result = least_squares(error, np.log([t1, t2, tz]))
    if not result.success:
        raise FitError(f"two pole: {result.message}")
    t1, t2, tz = np.exp(result.x)
    return float(gain), float(t1), float(t2), float(tz)


def y_port(freq, impedance, f_max=None):
    """R, L, R_P and C of R + sL in parallel with R_P and with C."""
    freq, impedance = _arrays(freq, impedance, 4, "port")
    freq, impedance = _band(freq, impedance, f_max)
    if freq.size < 4:
        raise FitError("port: fewer than four points in the band")
    if np.any(impedance == 0):
        raise FitError("port: zero impedance")
    omega = 2*np.pi*freq

    # R and L from the lowest point, R_P from the loss where |sL| meets |Z|,
    # C from the top
    resistance = max(impedance.real[0], 1e-3)
    inductance = max(impedance.imag[0]/omega[0], 1e-12)
    reactance = omega*inductance
    middle = np.argmin(np.abs(np.log(reactance/np.abs(impedance))))
    loss = max(impedance.real[middle] - resistance, 1e-3*reactance[middle])
    parallel = reactance[middle]**2/loss
    admittance = 1/impedance[-1]
    capacitance = max(admittance.imag/omega[-1], 1e-16)

    def model(p):
        r, l, rp, c = np.exp(p)
        return 1/(1/(r + 1j*omega*l) + 1/rp + 1j*omega*c)

    def error(p):
        return _complex_residual(model(p), impedance)

    result = least_squares(
        error, np.log([resistance, inductance, parallel, capacitance]))
    if not result.success:
        raise FitError(f"port: {result.message}")
    r, l, rp, c = np.exp(result.x)
    return float(r), float(l), float(rp), float(c)


def shunt(freq, admittance, f_max=None):
    """G and C of an admittance G + sC.  G comes from the lowest decade of
    the sweep, where the capacitance has not yet buried it."""
    freq, admittance = _arrays(freq, admittance, 2, "shunt")
    freq, admittance = _band(freq, admittance, f_max)
    if freq.size < 2:
        raise FitError("shunt: fewer than two points in the band")
    omega = 2*np.pi*freq
    conductance = float(np.mean(admittance.real[freq <= 10*freq[0]]))
    capacitance = float(np.sum(omega*admittance.imag)/np.sum(omega**2))
    return (_positive("conductance", conductance, "shunt"),
            _positive("capacitance", capacitance, "shunt"))


def lossy_series(freq, impedance, f_max=None):
    """R, L and R_P of R + (sL parallel R_P)."""
    freq, impedance = _arrays(freq, impedance, 3, "series")
    freq, impedance = _band(freq, impedance, f_max)
    if freq.size < 3:
        raise FitError("series: fewer than three points in the band")
    omega = 2*np.pi*freq

    # R from the lowest point, L from the low end of the band, R_P from the
    # loss at the top
    resistance = _positive("resistance", impedance.real[0], "series")
    inductance = max(impedance.imag[0]/omega[0], 1e-15)
    loss = max(impedance.real[-1] - resistance, 1e-3*omega[-1]*inductance)
    parallel = (omega[-1]*inductance)**2/loss

    def error(p):
        r, l, rp = np.exp(p)
        model = r + 1/(1/(1j*omega*l) + 1/rp)
        return _complex_residual(model, impedance)

    result = least_squares(error, np.log([resistance, inductance, parallel]))
    if not result.success:
        raise FitError(f"series: {result.message}")
    r, l, rp = np.exp(result.x)
    return float(r), float(l), float(rp)


def noise_corner(freq, density, f_min=None, f_max=None):
    """White level S_w and corner f_c of S(f) = S_w(1 + f_c/f), from a power
    spectral density."""
    freq, density = _arrays(freq, density, 2, "noise")
    keep = np.ones(freq.shape, dtype=bool)
    if f_min is not None:
        keep &= freq >= f_min
    if f_max is not None:
        keep &= freq <= f_max
    freq, density = freq[keep], density[keep].real
    if freq.size < 2:
        raise FitError("noise: fewer than two points in the band")
    if np.any(density <= 0):
        raise FitError("noise: a density is not positive")

    # S = a + b/f, each point weighted by its own level
    rows = np.column_stack([np.ones_like(freq), 1/freq])/density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    white = _positive("white level", white, "noise")
    if flicker < 0:
        raise FitError("noise: the density falls towards low frequency")
    return white, float(flicker/white)


def power_law(ratio, values):
    """v0 and n of v = v0*ratio^(-n)."""
    ratio = np.asarray(ratio, dtype=float)
    values = np.asarray(values, dtype=float)
    if ratio.shape != values.shape or ratio.size < 2:
        raise FitError("power law: needs two points or more of equal shape")
    if np.any(ratio <= 0) or np.any(values <= 0) or not np.all(np.isfinite(values)):
        raise FitError("power law: ratios and values must be positive")
    if np.ptp(ratio) == 0:
        raise FitError("power law: the ratio does not move")
    slope, intercept = np.polyfit(np.log(ratio), np.log(values), 1)
    return float(np.exp(intercept)), float(-slope)


def linear_shift(ratio, values):
    """v0 and k of v = v0*(1 + k*ratio)."""
    ratio = np.asarray(ratio, dtype=float)
    values = np.asarray(values, dtype=float)
    if ratio.shape != values.shape or ratio.size < 2:
        raise FitError("linear shift: needs two points or more of equal shape")
    if not np.all(np.isfinite(values)) or np.ptp(ratio) == 0:
        raise FitError("linear shift: values must be finite and the ratio must move")
    slope, intercept = np.polyfit(ratio, values, 1)
    intercept = _positive("value at zero", intercept, "linear shift")
    return intercept, float(slope/intercept)


def _complex_residual(model, measured):
    relative = (model - measured)/np.abs(measured)
    return np.concatenate([relative.real, relative.imag])


def ramp_halves(time, level, grid, *signals):
    """The sweep rate and each signal at the grid levels, on the rising and on the
    falling half of a sweep that rises to one peak and falls back."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    grid = np.asarray(grid, dtype=float)
    if time.ndim != 1 or level.shape != time.shape or any(s.shape != time.shape for s in signals):
        raise FitError("ramp: time, level and signals differ in shape")
    if not all(np.all(np.isfinite(a)) for a in (time, level, grid, *signals)):
        raise FitError("ramp: non-finite values")
    if time.size < 8 or np.any(np.diff(time) < 0):
        raise FitError("ramp: too few points, or time runs backwards")

    # repeated time points (breakpoints) are kept once
    keep = np.concatenate(([True], np.diff(time) > 0))
    time, level, signals = time[keep], level[keep], [s[keep] for s in signals]
    rate = np.gradient(level, time)
    peak = int(np.argmax(level))
    halves = []
    for part in (slice(0, peak + 1), slice(peak, None)):
        swept, slope = level[part], rate[part]
        inner = slice(1, -1)
        order = np.argsort(swept[inner])
        swept_sorted = swept[inner][order]
        if (swept_sorted.size < 4 or grid.min() < swept_sorted[0]
                or grid.max() > swept_sorted[-1]):
            raise FitError("ramp: a half of the sweep does not span the grid")
        if np.any(np.diff(np.sign(slope[inner])) != 0):
            raise FitError("ramp: a half of the sweep is not monotonic")
        halves.append([np.interp(grid, swept_sorted, values[part][inner][order])
                       for values in (rate, *signals)])
    return halves


def ramp_capacitance(time, level, current, grid):
    """C(v) and the dc current at the grid levels from the current into a node
    swept up and back down: i = I(v) + C(v) dv/dt on both halves."""
    (rate_up, up), (rate_down, down) = ramp_halves(time, level, grid, current)
    if np.any(rate_up <= 0) or np.any(rate_down >= 0):
        raise FitError("ramp: the sweep must rise and then fall")
    capacitance = (up - down)/(rate_up - rate_down)
    return capacitance, up - capacitance*rate_up


def ramp_conductance(time, level, across, current, grid):
    """g(v) at the grid levels of an element that carries i = g(v)*across +
    c(v) dv/dt, swept up and back down with a small voltage across it."""
    (rate_up, across_up, up), (rate_down, across_down, down) = ramp_halves(
        time, level, grid, across, current)
    determinant = across_up*rate_down - across_down*rate_up
    if np.any(determinant == 0):
        raise FitError("ramp: the voltage across the element gives no conductance")
    return (up*rate_down - down*rate_up)/determinant


def capacitance(freq, admittance, f_max=None):
    """C of an admittance sC, from its imaginary part alone."""
    freq, admittance = _arrays(freq, admittance, 1, "capacitance")
    freq, admittance = _band(freq, admittance, f_max)
    if freq.size < 1:
        raise FitError("capacitance: no point in the band")
    omega = 2*np.pi*freq
    return _positive("capacitance", float(np.sum(omega*admittance.imag)/np.sum(omega**2)),
                     "capacitance")
