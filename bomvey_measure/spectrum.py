"""Harmonic distortion of a settled transient.

The last `periods` whole periods of the record are resampled onto a uniform
grid of N samples per period (cubic spline through the simulator's uneven
time points), the mean is removed, and an unwindowed FFT is taken.  The
window holds an integer number of periods, so the fundamental falls on bin
`periods` and harmonic k on bin k * periods with no leakage:

    A_k = 2 |X[k * periods]| / (N * periods)
    THD = 10 log10( sum_{k=2}^{harmonics+1} A_k^2 / A_1^2 )   [dBc]

N is 64 for up to 15 harmonics, and the resampling filters nothing, so the
record must hold no content above N/2 = 32 times the fundamental.  Content at
m f0 with 32 < m < 64 folds onto bin (64 - m) periods and reads as harmonic
64 - m (a spur at 61 f0 reads as the third harmonic).  The transient benches
drive a sine into a circuit whose bandwidth ends far below 32 f0.
"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline


@dataclass(frozen=True)
class Harmonics:
    """Peak amplitudes of the fundamental and of harmonics 2, 3, ... ."""

    f0: float
    fundamental: float
    amplitudes: np.ndarray

    @property
    def orders(self):
        return np.arange(2, len(self.amplitudes) + 2)

    @property
    def dbc(self):
        """Each harmonic relative to the fundamental, in dBc."""
        return 20 * np.log10(self.amplitudes / self.fundamental)

    @property
    def thd_dbc(self):
        return 10 * np.log10(np.sum(self.amplitudes ** 2)
                             / self.fundamental ** 2)


def harmonic_analysis(time, signal, f0, periods, harmonics=10):
    """Fundamental and harmonics 2 .. harmonics+1 of the last `periods`
    periods of `signal(time)`."""
    t = np.asarray(time, dtype=float)
    y = np.asarray(signal, dtype=float)
    if t.shape != y.shape or t.ndim != 1:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if f0 <= 0 or int(periods) != periods or periods < 1 or harmonics < 1:
        raise ValueError("need f0 > 0, a whole number of periods >= 1, "
                         "and at least one harmonic")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not monotonic")
    periods = int(periods)
    span = periods / f0
    t_start = t[-1] - span
    if t_start < t[0] - 1e-9 * span:
        raise ValueError(
            f"record of {t[-1] - t[0]:.4g} s is shorter than "
            f"{periods} periods of {f0:.4g} Hz ({span:.4g} s)")

    # Simulator points covering the window, plus one more before it for the
    # spline; repeated time points (breakpoints) are kept once.
    keep = np.concatenate(([True], np.diff(t) > 0))
    t, y = t[keep], y[keep]
    inside = max(np.searchsorted(t, t_start, side="right") - 1, 0)
    top = harmonics + 1
    max_step = np.max(np.diff(t[inside:]), initial=0.0)
    if len(t) - inside < 4 or max_step >= 1 / (2 * top * f0):
        raise ValueError(
            f"time steps up to {max_step:.4g} s cannot resolve harmonic "
            f"{top} of {f0:.4g} Hz (need < {1 / (2 * top * f0):.4g} s)")
    t, y = t[max(inside - 1, 0):], y[max(inside - 1, 0):]

    per_period = max(64, 1 << int(np.ceil(np.log2(4 * top))))
    count = per_period * periods
    grid = t_start + np.arange(count) * (span / count)
    samples = CubicSpline(t, y)(grid)
    spectrum = np.fft.rfft(samples - samples.mean())
    amplitude = 2 * np.abs(spectrum) / count
    fundamental = amplitude[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental in the window")
    orders = np.arange(2, top + 1)
    return Harmonics(f0=float(f0), fundamental=float(fundamental),
                     amplitudes=amplitude[orders * periods])


def thd_dbc(time, signal, f0, periods, harmonics=10):
    """THD in dBc of the last `periods` periods, harmonics 2 .. harmonics+1."""
    return harmonic_analysis(time, signal, f0, periods, harmonics).thd_dbc
