"""Figures of a frequency response.

Between two sweep points a response is interpolated linearly in dB (or in
degrees) against log10(frequency), the way a Bode plot is read.
"""

import numpy as np


def check_frequency(freq):
    """`freq` as a float array, which must be positive and increasing."""
    f = np.real(np.asarray(freq)).astype(float)
    if f.ndim != 1 or len(f) < 2:
        raise ValueError("need a frequency sweep of at least two points")
    if not (np.all(np.isfinite(f)) and f[0] > 0 and np.all(np.diff(f) > 0)):
        raise ValueError("frequency must be positive and increasing")
    return f


def db(h):
    return 20 * np.log10(np.abs(h))


def at_frequency(freq, values, f):
    """`values` interpolated linearly on log10(frequency) at `f`."""
    freq = check_frequency(freq)
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the sweep "
                         f"{freq[0]:.4g} .. {freq[-1]:.4g} Hz")
    return float(np.interp(np.log10(f), np.log10(freq), values))


def falling_crossing(freq, level_db, threshold_db):
    """First frequency where `level_db` falls through `threshold_db`, the
    sweep starting above it; None if it never does."""
    freq = check_frequency(freq)
    below = np.nonzero(level_db <= threshold_db)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    i = below[0]
    x = np.log10(freq[i - 1:i + 1])
    y = level_db[i - 1:i + 1]
    fraction = (y[0] - threshold_db) / (y[0] - y[1])
    return float(10 ** (x[0] + fraction * (x[1] - x[0])))


def bandwidth(freq, h):
    """The -3 dB bandwidth in Hz: the first frequency where |h| falls to
    |h(lowest frequency)| / sqrt(2)."""
    level = db(h)
    if not np.all(np.isfinite(level)):
        raise ValueError("response is zero or non-finite")
    f3 = falling_crossing(freq, level, level[0] - 10 * np.log10(2))
    if f3 is None:
        raise ValueError("response never drops 3 dB below its value at the "
                         "lowest frequency")
    return f3
