import numpy as np
import pytest

from ricbo import butterfly

VDD = 1.0
SWEEP = np.linspace(0.0, VDD, 10001)
EDGE = 1e-6


def step(trip, low):
    """Half-cell that reads VDD below its trip point and a read level above it."""
    return np.interp(SWEEP, [0.0, trip - EDGE, trip + EDGE, VDD], [VDD, VDD, low, low])


def linear(gain):
    """Inverter centred on VDD/2 with a straight transition of the given gain."""
    return np.clip(VDD / 2 - gain * (SWEEP - VDD / 2), 0.0, VDD)


# LOBES OF STEP CURVES
# The q-low lobe is the box from the left read level to the right trip point, and from
# the left trip point to VDD; the q-high lobe the box from the right trip point to VDD,
# and from the right read level to the left trip point.

def test_small_lobe_first():
    result = butterfly.lobes(SWEEP, step(0.5, 0.48), step(0.5, 0.1))
    assert result[0] == pytest.approx([0.020, 0.400], abs=2e-4)
    assert butterfly.margin(SWEEP, step(0.5, 0.48), step(0.5, 0.1))[0] == pytest.approx(0.020, abs=2e-4)


def test_small_lobe_second():
    result = butterfly.lobes(SWEEP, step(0.5, 0.1), step(0.5, 0.48))
    assert result[0] == pytest.approx([0.400, 0.020], abs=2e-4)
    assert butterfly.margin(SWEEP, step(0.5, 0.1), step(0.5, 0.48))[0] == pytest.approx(0.020, abs=2e-4)


def test_lost_lobe_first():
    result = butterfly.lobes(SWEEP, step(0.5, 0.52), step(0.5, 0.1))
    assert result[0] == pytest.approx([-0.020, 0.400], abs=2e-4)
    assert butterfly.margin(SWEEP, step(0.5, 0.52), step(0.5, 0.1))[0] == pytest.approx(-0.020, abs=2e-4)


def test_lost_lobe_second():
    result = butterfly.lobes(SWEEP, step(0.5, 0.1), step(0.5, 0.52))
    assert result[0] == pytest.approx([0.400, -0.020], abs=2e-4)
    assert butterfly.margin(SWEEP, step(0.5, 0.1), step(0.5, 0.52))[0] == pytest.approx(-0.020, abs=2e-4)


def test_lobe_limited_by_height():
    # right trip at 0.8 widens the q-low box to 0.7, and left trip at 0.7 caps it at 0.3
    result = butterfly.lobes(SWEEP, step(0.7, 0.1), step(0.8, 0.1))
    assert result[0] == pytest.approx([0.300, 0.200], abs=2e-4)


def test_worst_lobe_in_both_orders():
    left = np.array([step(0.5, 0.2), step(0.5, 0.1), step(0.5, 0.1)])
    right = np.array([step(0.5, 0.1), step(0.5, 0.2), step(0.5, 0.1)])
    assert butterfly.margin(SWEEP, left, right) == pytest.approx([0.300, 0.300, 0.400], abs=2e-4)


def test_margin_continuous_through_zero():
    reads = np.linspace(0.47, 0.53, 7)
    left = np.array([step(0.5, read) for read in reads])
    right = np.array([step(0.5, 0.1)] * reads.size)
    assert butterfly.margin(SWEEP, left, right) == pytest.approx(0.5 - reads, abs=2e-4)


# SYMMETRIC PAIR
# Two equal inverters of gain g give (1 - 1/g) VDD/2 in both lobes.

@pytest.mark.parametrize("gain, side", [(4.0, 0.375), (2.0, 0.25)])
def test_symmetric_pair(gain, side):
    result = butterfly.lobes(SWEEP, linear(gain), linear(gain))
    assert result[0] == pytest.approx([side, side], abs=2e-4)


def test_ideal_inverters_give_half_supply():
    result = butterfly.lobes(SWEEP, step(0.5, 0.0), step(0.5, 0.0))
    assert result[0] == pytest.approx([0.5, 0.5], abs=2e-4)


# GARBLED INPUT

def test_nan_raises():
    curve = step(0.5, 0.1)
    curve[300] = np.nan
    with pytest.raises(ValueError):
        butterfly.margin(SWEEP, curve, step(0.5, 0.1))


def test_wrong_length_raises():
    with pytest.raises(ValueError):
        butterfly.margin(SWEEP, step(0.5, 0.1)[:-1], step(0.5, 0.1)[:-1])


def test_unequal_halves_raise():
    with pytest.raises(ValueError):
        butterfly.margin(SWEEP, np.array([step(0.5, 0.1)] * 2), np.array([step(0.5, 0.1)] * 3))


def test_empty_raises():
    with pytest.raises(ValueError):
        butterfly.margin(np.array([]), np.empty((0, 0)), np.empty((0, 0)))


def test_falling_sweep_raises():
    with pytest.raises(ValueError):
        butterfly.margin(SWEEP[::-1], step(0.5, 0.1), step(0.5, 0.1))


def test_rising_curve_raises():
    with pytest.raises(ValueError):
        butterfly.margin(SWEEP, 2 * SWEEP, step(0.5, 0.1))
