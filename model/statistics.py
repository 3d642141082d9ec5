from collections import namedtuple

import numpy as np
from scipy.special import log_ndtr
from scipy.stats import beta as beta_distribution

Estimate = namedtuple("Estimate", "fraction low95 effective")
ONE_SIDED_95 = 1.6448536


class SamplingError(ValueError):
    pass


# MOST PROBABLE POINT

def most_probable_point(limit, dimension, iterations=40, step=0.05, tolerance=1e-3):
    """Point of limit(z) = 0 nearest the origin of standard normal space (HL-RF iteration).

    limit takes an array of points, one a row, and must be positive at the origin. The
    gradient is taken by forward differences in one call with the point itself.
    """
    point = np.zeros(dimension)
    for _ in range(iterations):
        probes = np.vstack([point, point + step * np.eye(dimension)])
        values = np.asarray(limit(probes), dtype=float)
        if not np.all(np.isfinite(values)):
            raise SamplingError("the limit function is not finite near %s" % np.round(point, 2))
        value, gradient = values[0], (values[1:] - values[0]) / step
        norm = np.dot(gradient, gradient)
        if norm == 0:
            raise SamplingError("the limit function is flat at %s" % np.round(point, 2))
        following = (np.dot(gradient, point) - value) / norm * gradient
        moved = np.linalg.norm(following - point)
        point = following
        if moved < tolerance * max(1.0, np.linalg.norm(point)):
            return point
    raise SamplingError("no most probable point after %d iterations" % iterations)


def derivatives(limit, point, step):
    """Value, gradient and Hessian of limit at point by central differences, in one call."""
    dimension = point.size
    unit = np.eye(dimension)
    probes = [point]
    for i in range(dimension):
        probes += [point + step * unit[i], point - step * unit[i]]
    pairs = [(i, j) for i in range(dimension) for j in range(i + 1, dimension)]
    for i, j in pairs:
        probes += [point + step * (unit[i] + unit[j]), point + step * (unit[i] - unit[j]),
                   point - step * (unit[i] - unit[j]), point - step * (unit[i] + unit[j])]
    values = np.asarray(limit(np.array(probes)), dtype=float)
    if not np.all(np.isfinite(values)):
        raise SamplingError("the limit function is not finite near the most probable point")
    centre = values[0]
    plus, minus = values[1:1 + 2 * dimension:2], values[2:2 + 2 * dimension:2]
    gradient = (plus - minus) / (2 * step)
    hessian = np.diag((plus - 2 * centre + minus) / step ** 2)
    corners = values[1 + 2 * dimension:].reshape(-1, 4)
    for (i, j), (pp, pm, mp, mm) in zip(pairs, corners):
        hessian[i, j] = hessian[j, i] = (pp - pm - mp + mm) / (4 * step * step)
    return centre, gradient, hessian


# IMPORTANCE SAMPLING ALONG LINES

def tail_frame(limit, point, step):
    """Direction u of the weak tail, the limit's outward slope along it, and the axes and
    precisions of a normal for the offsets across it.

    Across u the second-order expansion of the limit surface gives the tail a precision
    I + beta P H P / slope (P projects across u): a surface that bends away from the origin
    narrows the tail, one that bends towards it widens it. Precisions are held at 1/4 or
    more, so no offset is drawn more than twice as wide as the plain normal.
    """
    point = np.asarray(point, dtype=float)
    beta = float(np.linalg.norm(point))
    if beta < 1.0:
        raise SamplingError("the most probable point lies inside one sigma")
    direction = point / beta
    _, gradient, hessian = derivatives(limit, point, step)
    slope = -float(np.dot(gradient, direction))
    if slope <= 0:
        raise SamplingError("the limit does not fall outward at the most probable point")
    across = np.eye(point.size) - np.outer(direction, direction)
    precision = across @ (np.eye(point.size) + beta * hessian / slope) @ across
    precision += np.outer(direction, direction)
    values, vectors = np.linalg.eigh((precision + precision.T) / 2)
    keep = np.abs(vectors.T @ direction) < 0.5
    if np.count_nonzero(keep) != point.size - 1:
        raise SamplingError("the tail direction is not an axis of the curvature")
    return direction, slope, vectors[:, keep], np.maximum(values[keep], 0.25)


def tail_beyond(edge, rng, rounds=200):
    """Standard normal draws conditioned to exceed each edge: Marsaglia's tail method above
    1, which stays exact tens of sigma out, and plain rejection below."""
    edge = np.asarray(edge, dtype=float)
    result = np.full(edge.shape, np.nan)
    for _ in range(rounds):
        waiting = np.flatnonzero(np.isnan(result))
        if waiting.size == 0:
            return result
        low = np.maximum(edge[waiting], 1.0)
        tail = np.sqrt(low * low - 2.0 * np.log(rng.random(waiting.size)))
        tail_ok = rng.random(waiting.size) * tail < low
        plain = rng.standard_normal(waiting.size)
        far = edge[waiting] > 1.0
        value = np.where(far, tail, plain)
        accepted = np.where(far, tail_ok, plain > edge[waiting])
        result[waiting[accepted]] = value[accepted]
    raise SamplingError("tail draws did not finish in %d rounds" % rounds)


def line_samples(limit, point, count, rng, curvature_step, iterations=10, tolerance=1e-5):
    """Importance samples of the weak tail beyond a most probable point, with the distance
    along the tail direction integrated exactly (line sampling).

    Each line is offset across the tail direction u by a normal draw fitted to the tail, and
    meets the limit surface at a distance c found by secant steps. Its weight is
    phi(offset)/q(offset) times P(T > c), and its sample point lies at a distance drawn from
    the normal tail beyond c, so every sample is a weak cell in proportion to its weight.

    Returns the points, whether each line met the surface (a line that does not within three
    times the point's distance has no weak part), and the log weights.
    """
    point = np.asarray(point, dtype=float)
    direction, slope, axes, precisions = tail_frame(limit, point, curvature_step)
    beta = float(np.linalg.norm(point))
    normal = rng.standard_normal((count, precisions.size))
    scaled = normal / np.sqrt(precisions)
    offsets = scaled @ axes.T
    log_ratio = 0.5 * np.sum(normal ** 2 - scaled ** 2, axis=1) - 0.5 * np.sum(np.log(precisions))

    # SURFACE ALONG EACH LINE
    def along(distance):
        return np.asarray(limit(offsets + distance[:, None] * direction), dtype=float)

    near = np.full(count, beta)
    near_value = along(near)
    far = near + near_value / slope
    far_value = along(far)
    for _ in range(iterations):
        if np.all(np.abs(far_value) < tolerance):
            break
        change = far_value - near_value
        secant = np.abs(change) > 1e-12
        step = np.where(secant, far_value * (far - near) / np.where(secant, change, 1.0), -far_value / slope)
        near, near_value = far, far_value
        far = np.clip(far - step, 0.0, 3.0 * beta)
        far_value = along(far)
    met = np.abs(far_value) < tolerance

    distance = tail_beyond(np.where(met, far, 0.0), rng)
    points = offsets + distance[:, None] * direction
    return points, met, log_ratio + log_ndtr(-far)


def estimate(weak, detected, log_weights):
    """Weighted fraction of weak samples that are detected, its 95% lower bound (Wilson, on
    the effective count) and the effective number of weak samples."""
    weak = np.asarray(weak, dtype=bool)
    detected = np.asarray(detected, dtype=bool)
    log_weights = np.asarray(log_weights, dtype=float)
    if not (weak.shape == detected.shape == log_weights.shape):
        raise SamplingError("weak, detected and weights differ in length")
    if not np.any(weak):
        raise SamplingError("no weak sample: detection is undefined")
    if not np.all(np.isfinite(log_weights[weak])):
        raise SamplingError("a sample weight is not finite")

    weights = np.exp(log_weights[weak] - log_weights[weak].max())
    fraction = float(np.sum(weights * detected[weak]) / np.sum(weights))
    effective = float(np.sum(weights) ** 2 / np.sum(weights * weights))
    return Estimate(fraction, wilson_low(fraction, effective), effective)


def wilson_low(fraction, count, z=ONE_SIDED_95):
    centre = fraction + z * z / (2 * count)
    spread = z * np.sqrt(fraction * (1 - fraction) / count + z * z / (4 * count * count))
    return float((centre - spread) / (1 + z * z / count))


# PLAIN DRAWS

def overkill(rejected, weak):
    """Fraction of cells that are not weak but rejected, and its 95% upper bound (Clopper-Pearson)."""
    rejected = np.asarray(rejected, dtype=bool)
    weak = np.asarray(weak, dtype=bool)
    if rejected.shape != weak.shape:
        raise SamplingError("rejected and weak differ in length")
    good = np.count_nonzero(~weak)
    if good == 0:
        raise SamplingError("every drawn cell is weak: overkill is undefined")
    hits = np.count_nonzero(rejected & ~weak)
    upper = 1.0 if hits == good else float(beta_distribution.ppf(0.95, hits + 1, good - hits))
    return hits / good, upper
