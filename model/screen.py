import numpy as np

WEAK_FIELD_SNM = 0.030        # field-worst read SNM below which a cell is weak, V


def flip_threshold(margins, flipped):
    """Boosted SNM between the last cell that keeps its data and the first that flips, V.

    Cells are ordered by boosted SNM. Every cell below the threshold must flip and every cell
    above it must keep its data, and both kinds must be there, or the run decided nothing.
    """
    margins = np.asarray(margins, dtype=float)
    flipped = np.asarray(flipped, dtype=bool)
    if margins.shape != flipped.shape or margins.ndim != 1:
        raise ValueError("margins and flips differ in shape")
    if not np.all(np.isfinite(margins)):
        raise ValueError("a boosted SNM is not finite")
    if not np.any(flipped):
        raise ValueError("no cell flipped down to %.1f mV" % (1e3 * margins.min()))
    if np.all(flipped):
        raise ValueError("every cell flipped, up to %.1f mV" % (1e3 * margins.max()))
    lowest_kept = margins[~flipped].min()
    highest_flipped = margins[flipped].max()
    if highest_flipped >= lowest_kept:
        raise ValueError("a cell at %.1f mV flipped above one at %.1f mV that kept its data"
                         % (1e3 * highest_flipped, 1e3 * lowest_kept))
    return float((lowest_kept + highest_flipped) / 2)


def targets(scales, margins, wanted):
    """Scales along one direction at which a falling margin takes the wanted values."""
    scales = np.asarray(scales, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if np.any(np.diff(margins) >= 0):
        raise ValueError("the boosted SNM does not fall steadily along the weak direction")
    wanted = np.asarray(wanted, dtype=float)
    if wanted.max() > margins[0] or wanted.min() < margins[-1]:
        raise ValueError("the wanted SNM %.1f..%.1f mV lies outside %.1f..%.1f mV"
                         % (1e3 * wanted.min(), 1e3 * wanted.max(), 1e3 * margins[-1], 1e3 * margins[0]))
    return np.interp(wanted, margins[::-1], scales[::-1])
