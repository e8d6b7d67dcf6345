"""The worst of several results of one figure (corners, ranges, samples)."""

import math


def worst(values, sense, limits=None):
    """The worst of `values` for a figure limited in the way `sense` says.

    sense "max": the figure has an upper limit (THD, error); the largest is
        worst.
    sense "min": the figure has a lower limit (phase margin, bandwidth); the
        smallest is worst.
    sense "both": the figure has limits = (lower, upper); the value farthest
        from (lower + upper) / 2 is worst, returned with its sign.  Of two
        values equally far on either side, the larger is returned, so the
        answer never depends on the order of `values`.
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
    if sense == "both":
        if limits is None or len(limits) != 2 or not limits[0] < limits[1]:
            raise ValueError("sense 'both' needs limits (lower, upper) "
                             "with lower < upper")
        middle = (limits[0] + limits[1]) / 2
        return max(values, key=lambda v: (abs(v - middle), v))
    raise ValueError(f"sense must be 'max', 'min' or 'both', not {sense!r}")
