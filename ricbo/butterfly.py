import numpy as np

ROOT2 = np.sqrt(2.0)


def _check(sweep, left, right):
    sweep = np.asarray(sweep, dtype=float)
    left = np.atleast_2d(np.asarray(left, dtype=float))
    right = np.atleast_2d(np.asarray(right, dtype=float))
    if sweep.ndim != 1 or sweep.size < 3:
        raise ValueError("the sweep needs at least three points")
    if left.shape != right.shape or left.shape[1] != sweep.size or left.shape[0] == 0:
        raise ValueError("curves of shape %s and %s do not fit a sweep of %d points"
                         % (left.shape, right.shape, sweep.size))
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(left)) and np.all(np.isfinite(right))):
        raise ValueError("a curve holds a value that is not finite")
    if np.any(np.diff(sweep) <= 0):
        raise ValueError("the sweep must rise strictly")
    return sweep, left, right


def _interp_rows(x, y, grid):
    """Linear interpolation of every row of y(x) on one grid, NaN outside each row's x range.

    Rows are moved apart by more than their span so that one searchsorted serves them all.
    """
    rows, points = x.shape
    origin = min(float(x.min()), float(grid[0]))
    span = max(float(x.max()), float(grid[-1])) - origin + 1.0
    offset = span * np.arange(rows)[:, None]
    flat = (x - origin + offset).ravel()
    query = grid[None, :] - origin + offset
    index = np.searchsorted(flat, query.ravel()).reshape(query.shape)
    index = np.clip(index - points * np.arange(rows)[:, None], 1, points - 1)

    x0 = np.take_along_axis(x, index - 1, axis=1)
    x1 = np.take_along_axis(x, index, axis=1)
    y0 = np.take_along_axis(y, index - 1, axis=1)
    y1 = np.take_along_axis(y, index, axis=1)
    value = y0 + (y1 - y0) * (grid[None, :] - x0) / (x1 - x0)
    value[(grid[None, :] < x[:, :1]) | (grid[None, :] > x[:, -1:])] = np.nan
    return value


def lobes(sweep, left, right, points=4001):
    """Signed side of the largest square in each lobe, one row per cell.

    The left half-cell drives q from qb and the right half-cell drives qb from q, and both
    were swept over the same input voltages. Column 0 is the lobe that holds q low and
    column 1 the lobe that holds q high. Axes are rotated by 45 degrees (u along the
    diagonal q = qb, v across it), and a lobe's side is its largest v separation over root 2.
    Once a lobe has gone the curves cross over in its half, and the same separation is
    negative: the square that would have to be added to reopen the lobe.
    """
    sweep, left, right = _check(sweep, left, right)
    cells = left.shape[0]

    # CURVES IN ROTATED AXES
    # curve A: (q, qb) = (sweep, right), curve B: (q, qb) = (left, sweep)
    u_a = (sweep[None, :] - right) / ROOT2
    v_a = (sweep[None, :] + right) / ROOT2
    u_b = (left - sweep[None, :]) / ROOT2
    v_b = (left + sweep[None, :]) / ROOT2

    # u must rise along each curve, so reverse B, which is traced from high u to low u
    u_b, v_b = u_b[:, ::-1], v_b[:, ::-1]
    if np.any(np.diff(u_a, axis=1) <= 0) or np.any(np.diff(u_b, axis=1) <= 0):
        raise ValueError("a transfer curve is not falling: not a half-cell curve")

    reach = (sweep[-1] - sweep[0]) / ROOT2
    grid = np.linspace(-reach, reach, points)
    gap = _interp_rows(u_a, v_a, grid) - _interp_rows(u_b, v_b, grid)

    # LOBES
    # The diagonal q = qb splits the two lobes: each lobe's square lies on its own side.
    low = grid < 0
    high = grid > 0
    result = np.empty((cells, 2))
    for column, side, sign in ((0, low, 1.0), (1, high, -1.0)):
        part = sign * gap[:, side]
        if np.any(np.all(np.isnan(part), axis=1)):
            raise ValueError("the curves share no range on one side of the diagonal")
        result[:, column] = np.nanmax(part, axis=1) / ROOT2
    return result


def margin(sweep, left, right, points=4001):
    """Signed read SNM of each cell: its smaller lobe."""
    return lobes(sweep, left, right, points).min(axis=1)
