"""The worst of several results of one figure (corners, ranges, samples)."""

import math


def worst(values, sense):
    """The worst of `values` for a figure limited in the way `sense` says.

    sense "max": the figure has an upper limit (THD, error); the largest is
        worst.
    sense "min": the figure has a lower limit (phase margin, bandwidth); the
        smallest is worst.
    """
    values = [float(v) for v in values]
    if not values:
        raise ValueError("no results to choose the worst from")
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"non-finite result among {values}")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
