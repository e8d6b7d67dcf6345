"""Loop gain by Tian's method, and its crossover and phase margin.

The bench breaks the loop wire between nodes x and y with a 0 V source and
injects at x with a 0 A source:

    Vi x y 0 AC {1 in run 1, 0 in run 2}
    Ii 0 x 0 AC {0 in run 1, 1 in run 2}

V is v(x) and I is i(vi) in each run.  x may be either end of the wire.

Convention: T is the return ratio, positive at low frequency for a
negative-feedback loop, and

    phase margin = 180 deg + phase(T(fc))

with the phase unwrapped from the lowest frequency, where it is taken in
(-270, 90] deg.  A positive-feedback loop (T negative at low frequency)
starts near -180 deg and so gets a margin near or below 0 deg.
"""

from dataclasses import dataclass

import numpy as np

from .response import at_frequency, check_frequency, db, falling_crossing


def tian_loop_gain(v1, i1, v2, i2):
    """T(f) from run 1 (AC on Vi) and run 2 (AC on Ii)."""
    # Vi's + terminal at x, I = current into Vi's + terminal, Ii pushes into x.
    v1, i1, v2, i2 = (np.asarray(a, dtype=complex) for a in (v1, i1, v2, i2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_phase_deg(t):
    """Phase of T in degrees, unwrapped from the lowest frequency, where it
    is taken in (-270, 90]."""
    phase = np.degrees(np.unwrap(np.angle(t)))
    turns = np.ceil((phase[0] - 90) / 360)
    return phase - 360 * turns


@dataclass(frozen=True)
class LoopFigures:
    crossover_hz: float
    phase_margin_deg: float


def crossover(freq, t):
    """Crossover (first frequency where |T| falls through 1) and phase
    margin of the loop gain T(freq)."""
    freq = check_frequency(freq)
    t = np.asarray(t, dtype=complex)
    if t.shape != freq.shape or not np.all(np.isfinite(t)):
        raise ValueError("loop gain must be finite and match the sweep")
    level = db(t)
    if not level[0] > 0:
        raise ValueError(f"|T| starts at {level[0]:.3g} dB, not above 0 dB, "
                         f"at {freq[0]:.4g} Hz")
    fc = falling_crossing(freq, level, 0.0)
    if fc is None:
        raise ValueError(f"|T| never falls to 0 dB below {freq[-1]:.4g} Hz")
    margin = 180 + at_frequency(freq, loop_phase_deg(t), fc)
    return LoopFigures(crossover_hz=fc, phase_margin_deg=margin)


def gain_db_at(freq, t, f):
    """|T| in dB at frequency `f`."""
    return at_frequency(freq, db(t), f)
