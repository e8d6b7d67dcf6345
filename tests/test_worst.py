from itertools import permutations

import pytest

from bomvey_measure.worst import worst


def all_orders(values, *args):
    return {worst(list(order), *args) for order in permutations(values)}


def test_upper_limit_takes_the_largest_in_any_order():
    assert all_orders([-52.3, -41.0, -60.2], "max") == {-41.0}


def test_lower_limit_takes_the_smallest_in_any_order():
    assert all_orders([61.0, 47.5, 80.2], "min") == {47.5}


def test_two_sided_takes_the_farthest_from_the_middle_with_its_sign():
    assert all_orders([0.3, -1.5, 1.2], "both", (-2, 2)) == {-1.5}
    assert all_orders([-0.5, 1.9, -1.0], "both", (-2, 2)) == {1.9}
    # middle of 0 .. 10 is 5: 1 is 4 away, 8 only 3.
    assert all_orders([8.0, 1.0, 5.5], "both", (0, 10)) == {1.0}
    # equally far on both sides: the same one whatever the order
    assert len(all_orders([-1.5, 1.5, 0.2], "both", (-2, 2))) == 1


@pytest.mark.parametrize("values", [[], [1.0, float("nan")],
                                    [float("inf"), 1.0]])
@pytest.mark.parametrize("sense", ["max", "min", "both"])
def test_empty_or_non_finite_raises(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense, (-2, 2))


def test_bad_sense_or_limits_raise():
    with pytest.raises(ValueError):
        worst([1.0], "upper")
    with pytest.raises(ValueError):
        worst([1.0], "both")
    with pytest.raises(ValueError):
        worst([1.0], "both", (2, -2))
