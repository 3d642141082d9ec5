import math

import pytest

from ricbo.offset import switching_point


def sweep(offset_mv, low=-60, high=60, step=2):
    return [(d, 1 if d > offset_mv else -1) for d in range(low, high + step, step)]


def test_known_point_rising():
    assert switching_point(sweep(7)) == pytest.approx(7.0)
    assert switching_point(sweep(-13)) == pytest.approx(-13.0)


def test_descending_sweep_gives_same_point():
    assert switching_point(list(reversed(sweep(7)))) == pytest.approx(7.0)
    assert switching_point(list(reversed(sweep(-13)))) == pytest.approx(-13.0)


def test_inverted_polarity():
    pairs = [(d, -decision) for d, decision in sweep(-5)]
    assert switching_point(pairs) == pytest.approx(-5.0)
    assert switching_point(list(reversed(pairs))) == pytest.approx(-5.0)


def test_bool_decisions():
    pairs = [(d, d > 21) for d in range(-60, 62, 2)]
    assert switching_point(pairs) == pytest.approx(21.0)


def test_interpolation_weights_by_magnitude():
    # the crossing lies a quarter of the way from the weaker negative side
    assert switching_point([(0.0, -1.0), (10.0, 3.0)]) == pytest.approx(2.5)
    assert switching_point([(10.0, 3.0), (0.0, -1.0)]) == pytest.approx(2.5)
    assert switching_point([(0.0, 3.0), (10.0, -1.0)]) == pytest.approx(7.5)


def test_never_switching_raises():
    with pytest.raises(ValueError, match="never changes"):
        switching_point([(d, 1) for d in range(-60, 62, 2)])
    with pytest.raises(ValueError, match="never changes"):
        switching_point([(d, False) for d in range(-60, 62, 2)])


def test_two_switchings_raise():
    pairs = sweep(0)
    pairs[-1] = (pairs[-1][0], -1)
    with pytest.raises(ValueError, match="changes 2 times"):
        switching_point(pairs)


@pytest.mark.parametrize("pairs", [
    [],
    [(0.0, 1)],
    [(0.0, -1), (2.0, math.nan)],
    [(0.0, -1), (2.0, 0)],
    [(math.inf, -1), (2.0, 1)],
    [(0.0, -1), (0.0, 1)],
    [(0.0, -1), ("two", 1)],
    [(0.0, -1), (2.0,)],
    [(0.0, -1), (2.0, 1, 3.0)],
])
def test_garbled_input_raises(pairs):
    with pytest.raises((ValueError, TypeError)):
        switching_point(pairs)
