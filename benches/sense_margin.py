import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ricbo import spice, stimulus, waveform  # noqa: E402
from ricbo.deck import Windows, macro  # noqa: E402
import sense_offset  # noqa: E402


# SPLIT AT SAE IN THE MACRO

def split_deck(env, table, scale=1.0):
    sequence = stimulus.sense()
    windows = Windows(sequence, scale=scale)
    bitlines = " ".join("v(xdut.bl%d) v(xdut.blb%d)" % (column, column) for column in range(stimulus.BITS))
    lines = ["* sense_margin: bitline split at SAE in reads of the far row and row 0",
             ".include %s" % env["header"], ".include %s" % env["netlist"],
             macro(sequence, str(ROOT / "cells" / "ricbo.spice")), windows.comb(),
             ".control", "set num_threads=1"]
    lines += windows.control(len(sequence) * stimulus.PERIOD_NS, "v(xdut.sae) " + bitlines, print_ns=0.05)
    lines += ["wrdata %s v(xdut.sae) %s" % (table, bitlines), ".endc", ".end", ""]
    return "\n".join(lines)


def splits(time, sae, bitlines, vdd, sequence):
    """|BL - BLB| of every column at each SAE rising edge, one row per read."""
    rows = []
    for index, cycle in enumerate(sequence):
        if not cycle.read:
            continue
        rise = stimulus.rise_ns(index) * 1e-9
        fire = waveform.crossing(time, sae, vdd / 2, True, after=rise, before=rise + stimulus.PERIOD_NS * 0.5e-9)
        level = waveform.sample(time, bitlines, fire)[0]
        rows.append(np.abs(level[0::2] - level[1::2]))
    if not rows:
        raise waveform.MeasureError("no read in the sequence")
    return np.array(rows)


def bitline_minimum(time, bitlines, sequence):
    """Lowest level of any bitline during the reads, from each rising edge to the next cycle."""
    lows = []
    for index, cycle in enumerate(sequence):
        if not cycle.read:
            continue
        rise = stimulus.rise_ns(index) * 1e-9
        during = (time >= rise) & (time < rise + stimulus.PERIOD_NS * 1e-9)
        if np.count_nonzero(during) < 2:
            raise waveform.MeasureError("the record does not cover the read of cycle %d" % index)
        lows.append(bitlines[during].min())
    if not lows:
        raise waveform.MeasureError("no read in the sequence")
    return float(min(lows))


def main():
    env = spice.environment()
    table = "sense_split.txt"
    spice.run(split_deck(env, table), env["dir"], "sense_split")
    time, columns = spice.read_table(Path(env["dir"]) / table, 1 + 2 * stimulus.BITS)
    _, firing = Windows(stimulus.sense()).check_sense(time, columns[:, 0], env["vdd"])
    print("firing_step_ps = %.3f" % firing)
    split = 1e3 * splits(time, columns[:, 0], columns[:, 1:], env["vdd"], stimulus.sense()).min()
    lowest = bitline_minimum(time, columns[:, 1:], stimulus.sense())

    sigma = sense_offset.offset_sigma_mv(env)
    print("split_mv = %.2f" % split)
    print("bitline_min_v = %.4f" % lowest)
    print("offset_sigma_mv = %.3f" % sigma)
    print("split_sigmas = %.3f" % (split / sigma))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("sense_margin: %s" % error, file=sys.stderr)
        sys.exit(1)
