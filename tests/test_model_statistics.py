import numpy as np
import pytest
from scipy import integrate, stats

from model import statistics
from model.statistics import SamplingError

R = 0.9
WEAK = 5.0
DETECT = -4.0


def pair(points):
    """Correlated pair (X, Y) with correlation R from independent standard normals."""
    return points[:, 0], R * points[:, 0] + np.sqrt(1 - R * R) * points[:, 1]


def closed_form():
    """P(Y < DETECT | X < -WEAK) for the standard bivariate normal with correlation R."""
    def joint(x):
        return stats.norm.pdf(x) * stats.norm.cdf((DETECT - R * x) / np.sqrt(1 - R * R))
    value, _ = integrate.quad(joint, -np.inf, -WEAK, epsabs=0, epsrel=1e-10)
    return value / stats.norm.cdf(-WEAK)


# MOST PROBABLE POINT

def test_point_of_a_tilted_plane():
    normal = np.array([0.6, -0.8])
    point = statistics.most_probable_point(lambda z: WEAK - z @ normal, 2)
    assert point == pytest.approx(WEAK * normal, abs=1e-6)


def test_point_needs_a_safe_origin_and_a_slope():
    with pytest.raises(SamplingError):
        statistics.most_probable_point(lambda z: np.full(len(z), 1.0), 2)


# DETECTION BY LINE SAMPLING

def test_bivariate_detection_against_closed_form():
    limit = lambda z: z[:, 0] + WEAK
    point = statistics.most_probable_point(limit, 2)
    samples, weak, log_weights = statistics.line_samples(limit, point, 20000, np.random.default_rng(7), 0.5)
    x, y = pair(samples)
    assert np.all(x < -WEAK)
    result = statistics.estimate(weak, y < DETECT, log_weights)
    assert result.fraction == pytest.approx(closed_form(), rel=0.01)
    assert result.low95 < result.fraction
    assert result.effective > 1000


def test_both_lobes_in_either_order():
    expected = closed_form()
    limits = (lambda z: z[:, 0] + WEAK, lambda z: WEAK - z[:, 0])
    for order in ((0, 1), (1, 0)):
        rng = np.random.default_rng(11)
        parts = []
        for lobe in order:
            limit = limits[lobe]
            point = statistics.most_probable_point(limit, 2)
            parts.append(statistics.line_samples(limit, point, 10000, rng, 0.5))
        samples, weak, log_weights = (np.concatenate(values) for values in zip(*parts))
        x, y = pair(samples)
        detected = np.where(x < 0, y < DETECT, y > -DETECT)
        assert statistics.estimate(weak, detected, log_weights).fraction == pytest.approx(expected, rel=0.01)


def test_curved_surface_probability():
    # weak when X < -5 + 0.05 Y^2: the surface bends towards the origin, so the tail widens
    limit = lambda z: z[:, 0] + WEAK - 0.05 * z[:, 1] ** 2
    point = statistics.most_probable_point(limit, 2)
    _, slope, _, precisions = statistics.tail_frame(limit, point, 0.5)
    assert slope == pytest.approx(1.0, rel=1e-6)
    assert precisions == pytest.approx([1.0 - WEAK * 0.1], rel=1e-3)
    _, weak, log_weights = statistics.line_samples(limit, point, 4000, np.random.default_rng(3), 0.5)
    expected, _ = integrate.quad(lambda y: stats.norm.pdf(y) * stats.norm.cdf(-WEAK + 0.05 * y * y), -30, 30)
    assert np.mean(np.exp(log_weights) * weak) == pytest.approx(expected, rel=0.01)


def test_population_without_weak_cells_fails():
    safe = lambda z: np.full(len(z), 0.2) + 0.01 * z[:, 0] ** 2
    with pytest.raises(SamplingError):
        point = statistics.most_probable_point(safe, 2)
        statistics.line_samples(safe, point, 100, np.random.default_rng(1), 0.5)
    with pytest.raises(SamplingError):
        statistics.estimate(np.zeros(5, dtype=bool), np.ones(5, dtype=bool), np.zeros(5))


def test_line_that_misses_the_surface_is_not_weak():
    # the surface stops at |Y| = 1: lines offset beyond it never meet it
    limit = lambda z: np.where(np.abs(z[:, 1]) < 1.0, z[:, 0] + WEAK, 1.0)
    point = statistics.most_probable_point(limit, 2, step=1e-3)
    samples, weak, _ = statistics.line_samples(limit, point, 2000, np.random.default_rng(2), 1e-3)
    assert np.any(~weak) and np.any(weak)
    assert np.all(np.abs(samples[~weak, 1]) >= 1.0)


def test_tail_draws_far_out():
    rng = np.random.default_rng(5)
    for edge in (0.5, 40.0):
        draws = statistics.tail_beyond(np.full(40000, edge), rng)
        assert np.all(draws > edge)
        excess = stats.norm.pdf(edge) / stats.norm.sf(edge) - edge if edge < 5 else 1 / edge - 2 / edge ** 3
        assert draws.mean() - edge == pytest.approx(excess, rel=0.02)


# BOUNDS

def test_wilson_bound():
    assert statistics.wilson_low(1.0, 1000) == pytest.approx(1000 / (1000 + 1.6448536 ** 2), rel=1e-9)
    assert statistics.wilson_low(0.5, 100) == pytest.approx(0.4189, abs=1e-3)


def test_unequal_weights_lower_the_effective_count():
    weak = np.ones(4, dtype=bool)
    even = statistics.estimate(weak, np.array([1, 1, 0, 0], dtype=bool), np.zeros(4))
    skewed = statistics.estimate(weak, np.array([1, 1, 0, 0], dtype=bool), np.log([3.0, 1.0, 1.0, 1.0]))
    assert even.fraction == pytest.approx(0.5)
    assert even.effective == pytest.approx(4)
    assert skewed.fraction == pytest.approx(4 / 6)
    assert skewed.effective == pytest.approx(36 / 12)


def test_overkill_counts_only_good_cells():
    rejected = np.array([1, 1, 0, 0, 0], dtype=bool)
    weak = np.array([1, 0, 0, 0, 0], dtype=bool)
    fraction, upper = statistics.overkill(rejected, weak)
    assert fraction == pytest.approx(0.25)
    assert upper > fraction
    fraction, upper = statistics.overkill(np.zeros(1000, dtype=bool), np.zeros(1000, dtype=bool))
    assert fraction == 0
    assert upper == pytest.approx(1 - 0.05 ** (1 / 1000), rel=1e-6)
    with pytest.raises(SamplingError):
        statistics.overkill(np.ones(3, dtype=bool), np.ones(3, dtype=bool))
