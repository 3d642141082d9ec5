import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape[0] != time.size:
        raise MeasureError("waveform has %d time points and %s values" % (time.size, values.shape))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not ascending")
    return time, values


def sample(time, values, at):
    """Values at the given instants, linearly interpolated; every instant must lie in the record."""
    time, values = _check(time, values)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasureError("sample at %g..%g s outside the record %g..%g s" % (at.min(), at.max(), time[0], time[-1]))
    if values.ndim == 1:
        return np.interp(at, time, values)
    return np.column_stack([np.interp(at, time, column) for column in values.T])


def logic(levels, vdd, low=0.3, high=0.7):
    """1 above high*vdd, 0 below low*vdd, -1 (undecided) between."""
    levels = np.asarray(levels, dtype=float)
    bits = np.full(levels.shape, -1, dtype=int)
    bits[levels >= high * vdd] = 1
    bits[levels <= low * vdd] = 0
    return bits


def crossing(time, values, level, rising, after=None, before=None):
    """First time the waveform crosses level in the given direction within (after, before)."""
    time, values = _check(time, values)
    if values.ndim != 1:
        raise MeasureError("crossing takes one waveform")
    start = 0 if after is None else np.searchsorted(time, after)
    stop = time.size if before is None else np.searchsorted(time, before, side="right")
    t = time[start:stop]
    v = values[start:stop] - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    if hits.size == 0:
        raise MeasureError("no %s crossing of %g V between %s and %s" % ("rising" if rising else "falling", level, after, before))
    k = hits[0]
    return t[k] + (t[k + 1] - t[k]) * (0 - v[k]) / (v[k + 1] - v[k])


def crossings(time, values, level, rising):
    """Every time the waveform crosses level in the given direction."""
    time, values = _check(time, values)
    if values.ndim != 1:
        raise MeasureError("crossings takes one waveform")
    v = values - level
    if rising:
        hits = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        hits = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    return time[hits] + (time[hits + 1] - time[hits]) * (0 - v[hits]) / (v[hits + 1] - v[hits])
