from itertools import permutations

import pytest

from bomvey_measure.worst import worst


def all_orders(values, *args):
    return {worst(list(order), *args) for order in permutations(values)}


def test_upper_limit_takes_the_largest_in_any_order():
    assert all_orders([-52.3, -41.0, -60.2], "max") == {-41.0}


def test_lower_limit_takes_the_smallest_in_any_order():
    assert all_orders([61.0, 47.5, 80.2], "min") == {47.5}


@pytest.mark.parametrize("values", [[], [1.0, float("nan")],
                                    [float("inf"), 1.0]])
@pytest.mark.parametrize("sense", ["max", "min"])
def test_empty_or_non_finite_raises(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def test_bad_sense_raises():
    with pytest.raises(ValueError):
        worst([1.0], "upper")
    with pytest.raises(ValueError):
        worst([1.0], "both")
