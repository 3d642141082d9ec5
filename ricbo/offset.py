import math


def _sign(decision):
    if isinstance(decision, bool):
        return 1.0 if decision else -1.0
    value = float(decision)
    if not math.isfinite(value) or value == 0:
        raise ValueError("decision %r is neither positive nor negative" % (decision,))
    return value


def switching_point(pairs):
    """Differential where the decision changes sign, interpolated between its two neighbours.

    A decision is a bool or a signed number (a sign alone, or a resolved output less its midpoint).
    The pairs may come in either order of the sweep. The decision must change exactly once.
    """
    points = []
    for pair in pairs:
        differential, decision = pair
        differential = float(differential)
        if not math.isfinite(differential):
            raise ValueError("differential %r is not finite" % (differential,))
        points.append((differential, _sign(decision)))

    if len(points) < 2:
        raise ValueError("at least two firings are needed, got %d" % len(points))
    points.sort()
    for (low, _), (high, _) in zip(points, points[1:]):
        if low == high:
            raise ValueError("differential %g appears twice" % low)

    changes = [index for index in range(len(points) - 1)
               if (points[index][1] > 0) != (points[index + 1][1] > 0)]
    if not changes:
        raise ValueError("the decision never changes between %g and %g" % (points[0][0], points[-1][0]))
    if len(changes) > 1:
        where = ", ".join("%g" % points[index][0] for index in changes)
        raise ValueError("the decision changes %d times (after %s)" % (len(changes), where))

    (x0, y0), (x1, y1) = points[changes[0]], points[changes[0] + 1]
    return x0 + (x1 - x0) * y0 / (y0 - y1)
