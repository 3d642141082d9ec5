import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ricbo import stimulus, waveform  # noqa: E402
from ricbo.deck import Windows  # noqa: E402
from ricbo.spice import read_table  # noqa: E402

# WORD-LINE TURN-OFF
# The selected word line must be below 10 % of VDD this soon after SAE at ss and -40 C, so
# that a read swings its lower bitline little more than it senses.
WL_OFF_LIMIT_PS = 150.0
WL_OFF_CORNER = ("ss", -40.0)


def access_times(time, clk, q, vdd, reads):
    """Clock edge to Q crossing VDD/2 for every bit that must toggle, split by Q direction."""
    rise, fall = [], []
    previous = None
    for index, word in reads:
        if previous is not None:
            edge = waveform.crossing(time, clk, vdd / 2, True, after=(stimulus.rise_ns(index) - 1) * 1e-9)
            for bit in range(stimulus.BITS):
                new = word >> bit & 1
                if new == previous >> bit & 1:
                    continue
                limit = edge + stimulus.PERIOD_NS * 1e-9
                arrival = waveform.crossing(time, q[:, bit], vdd / 2, bool(new), after=edge, before=limit)
                (rise if new else fall).append(arrival - edge)
        previous = word
    if not rise or not fall:
        raise waveform.MeasureError("Q did not toggle both ways")
    return max(rise), max(fall)


def word_line_off(time, sae, word_lines, vdd, cycles):
    """SAE at VDD/2 to the selected word line below 10 % of VDD, for every firing, in s.

    word_lines maps a row to its waveform. The word line is taken from the cycle's rising
    edge, so one that fell before SAE gives a negative figure."""
    delays = []
    for index, cycle in enumerate(cycles):
        if not cycle.fires:
            continue
        edge = stimulus.rise_ns(index) * 1e-9
        limit = edge + stimulus.PERIOD_NS * 1e-9
        fired = waveform.crossing(time, sae, vdd / 2, True, after=edge, before=limit)
        low = waveform.crossing(time, word_lines[cycle.address], 0.1 * vdd, False, after=edge, before=limit)
        delays.append(low - fired)
    if not delays:
        raise waveform.MeasureError("no read fired")
    return delays


def main(scale=1.0):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    rows = stimulus.ACCESS_ROWS
    time, columns = read_table(folder / "access_q.txt", 2 + stimulus.BITS + len(rows))
    _, longest = Windows(stimulus.access(), scale).check_sense(time, columns[:, 1], vdd)
    print("firing_step_ps = %.3f" % longest)
    reads = stimulus.expected_reads(stimulus.access())
    q = columns[:, 2:2 + stimulus.BITS]
    rise, fall = access_times(time, columns[:, 0], q, vdd, reads)
    print("access_rise_ns = %.4f" % (rise * 1e9))
    print("access_fall_ns = %.4f" % (fall * 1e9))
    print("access_ns = %.4f" % (max(rise, fall) * 1e9))

    # Largest over every firing, the probe read included
    word_lines = {row: columns[:, 2 + stimulus.BITS + k] for k, row in enumerate(rows)}
    delays = word_line_off(time, columns[:, 1], word_lines, vdd, stimulus.access())
    print("wl_off_after_sae_ps = %.1f" % (max(delays) * 1e12))
    check_word_line_off(max(delays) * 1e12, os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP"))


def check_word_line_off(delay_ps, process, temp):
    """The turn-off bound holds at its own corner; elsewhere the figure is only printed."""
    if process is None or temp is None:
        raise waveform.MeasureError("the run gives no process or temperature")
    if (process, float(temp)) == WL_OFF_CORNER and delay_ps > WL_OFF_LIMIT_PS:
        raise waveform.MeasureError("the word line fell below 10 %% of VDD %.1f ps after SAE at %s and %g C, "
                                    "against %g ps" % (delay_ps, process, float(temp), WL_OFF_LIMIT_PS))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", type=float, default=1.0,
                        help="the deck's step scale, whose steps the firings must have had")
    main(parser.parse_args().scale)
