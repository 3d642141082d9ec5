import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ricbo import stimulus, waveform  # noqa: E402
from ricbo.deck import KICK_THRESHOLD_V, Windows  # noqa: E402
from ricbo.spice import read_table  # noqa: E402

SETTLE_NS = 0.5            # kick edge to the start of the stress window
END_MARGIN_NS = 0.2        # window ends this long before the falling edge
BEFORE_KICK_NS = 0.3       # VDDWL is read this long before the kick crosses its threshold


def window_current(time, supply, start, stop):
    """Mean and peak of the current drawn from the supply between two instants, in mA.

    The supply source's current is negative while it delivers charge."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise waveform.MeasureError("the window holds %d points" % np.count_nonzero(inside))
    drawn = -supply[inside]
    mean = np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])
    return 1e3 * mean, 1e3 * drawn.max()


def boost_figures(time, clk, wordline, vddwl, vdd, test_cycle, supply=None):
    rise = waveform.crossing(time, clk, vdd / 2, True, after=(stimulus.rise_ns(test_cycle) - 1) * 1e-9)
    fall = waveform.crossing(time, clk, vdd / 2, False, after=rise)
    kick = waveform.crossing(time, vddwl, vdd + KICK_THRESHOLD_V, True, after=rise, before=fall)
    before = float(waveform.sample(time, vddwl, kick - BEFORE_KICK_NS * 1e-9)[0])
    window = (time >= kick + SETTLE_NS * 1e-9) & (time <= fall - END_MARGIN_NS * 1e-9)
    if np.count_nonzero(window) < 10:
        raise waveform.MeasureError("the stress window holds %d points" % np.count_nonzero(window))
    lift = wordline[window] - vdd
    figures = {
        "boost_low_mv": 1e3 * lift.min(),
        "boost_high_mv": 1e3 * lift.max(),
        "wl_peak_v": float(wordline.max()),
        "vddwl_before_kick_mv": 1e3 * (before - vdd),
        "window_ns": 1e9 * (fall - END_MARGIN_NS * 1e-9 - kick - SETTLE_NS * 1e-9),
    }
    if supply is not None:
        mean, peak = window_current(time, supply, kick + SETTLE_NS * 1e-9, fall - END_MARGIN_NS * 1e-9)
        figures["stress_idd_mean_ma"] = mean
        figures["stress_idd_peak_ma"] = peak
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, columns = read_table(folder / "boost_wl.txt", 7)
    windows = Windows(stimulus.boost())
    _, firing = windows.check_sense(time, columns[:, 5], vdd)
    _, opening = windows.check_stress(time, columns[:, 2], vdd)
    print("firing_step_ps = %.3f" % firing)
    print("opening_step_ps = %.3f" % opening)
    test_cycle = [index for index, cycle in enumerate(stimulus.boost()) if cycle.test][0]
    figures = boost_figures(time, columns[:, 0], columns[:, 1], columns[:, 2], vdd, test_cycle, columns[:, 6])
    for name, value in figures.items():
        print("%s = %.4f" % (name, value))


if __name__ == "__main__":
    main()
