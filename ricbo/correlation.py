from collections import namedtuple

import numpy as np

Fit = namedtuple("Fit", "r slope intercept")


def fit(x, y):
    """Pearson r of y against x, and the least-squares line y = slope x + intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise ValueError("x and y must be flat sequences")
    if x.size != y.size:
        raise ValueError("x has %d values and y has %d" % (x.size, y.size))
    if x.size < 2:
        raise ValueError("a fit needs two points at least, not %d" % x.size)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds a value that is not finite")

    dx = x - x.mean()
    dy = y - y.mean()
    sxx = np.dot(dx, dx)
    syy = np.dot(dy, dy)
    if sxx == 0 or syy == 0:
        raise ValueError("x or y is constant, so r is undefined")

    slope = np.dot(dx, dy) / sxx
    r = np.dot(dx, dy) / np.sqrt(sxx * syy)
    return Fit(float(r), float(slope), float(y.mean() - slope * x.mean()))
