import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ricbo import spice, stimulus, waveform  # noqa: E402
from ricbo.deck import (DEVELOP_CHECKED_NS, DEVELOP_STEP_PS, FIRING_NS, Windows, check_span,  # noqa: E402
                        check_step, longest_step_ps, macro)
import sense_offset  # noqa: E402


# SPLIT AT SAE IN THE MACRO

def split_deck(env, table, scale=1.0):
    sequence = stimulus.sense()
    windows = Windows(sequence, scale=scale, develop=True)
    vectors = ["v(xdut.sae)", "v(xdut.rbl)"]
    vectors += ["v(xdut.bl%d) v(xdut.blb%d)" % (column, column) for column in range(stimulus.BITS)]
    vectors += ["v(xdut.xsense%d.sbl) v(xdut.xsense%d.sblb)" % (column, column) for column in range(stimulus.BITS)]
    lines = ["* sense_margin: bitline split at SAE in reads of the far row and row 0",
             ".include %s" % env["header"], ".include %s" % env["netlist"],
             macro(sequence, str(ROOT / "cells" / "ricbo.spice")), windows.comb(),
             ".control", "set num_threads=1"]
    lines += windows.control(len(sequence) * stimulus.PERIOD_NS, " ".join(vectors), print_ns=0.05)
    lines += ["wrdata %s %s" % (table, " ".join(vectors)), ".endc", ".end", ""]
    return "\n".join(lines)


def firings(rises_ns, sequence):
    """(cycle index, SAE's rise in s) of each read, from the rises that check_sense found."""
    fires = []
    for rise in rises_ns:
        index = int((rise - stimulus.rise_ns(0)) // stimulus.PERIOD_NS)
        if sequence[index].read:
            fires.append((index, rise * 1e-9))
    if not fires:
        raise waveform.MeasureError("no read in the sequence")
    return fires


def splits(time, bitlines, fires):
    """|BL - BLB| of every column at each SAE rising edge, one row per read."""
    rows = []
    for _, fire in fires:
        level = waveform.sample(time, bitlines, fire)[0]
        rows.append(np.abs(level[0::2] - level[1::2]))
    return np.array(rows)


def latch_splits(time, bitlines, sense_nodes, fires):
    """SBL - SBLB of every column as SAE (the amplifiers' FIRE) rises, signed so that it is
    positive when it has the sign of BL - BLB; one row per read."""
    rows = []
    for _, fire in fires:
        lines = waveform.sample(time, bitlines, fire)[0]
        nodes = waveform.sample(time, sense_nodes, fire)[0]
        sign = np.sign(lines[0::2] - lines[1::2])
        if np.any(sign == 0):
            raise waveform.MeasureError("a column has no bitline split at SAE")
        rows.append(sign * (nodes[0::2] - nodes[1::2]))
    return np.array(rows)


def regeneration(time, sae, sense_nodes, vdd, fires):
    """Span of the latches' regeneration about SAE's rise (s): from SAE crossing a quarter of
    VDD, the earliest over the reads, until |SBL - SBLB| has passed 90 % of VDD, the latest
    over the reads and columns."""
    start, end = 0.0, 0.0
    for index, fire in fires:
        rise = stimulus.rise_ns(index) * 1e-9
        quarter = waveform.crossing(time, sae, vdd / 4, True, after=rise, before=fire)
        start = min(start, quarter - fire)
        for column in range(sense_nodes.shape[1] // 2):
            difference = np.abs(sense_nodes[:, 2 * column] - sense_nodes[:, 2 * column + 1])
            resolved = waveform.crossing(time, difference, 0.9 * vdd, True, after=quarter,
                                         before=rise + stimulus.PERIOD_NS * 0.5e-9)
            end = max(end, resolved - fire)
    return start, end


def read_conditions(time, rbl, bitlines, vdd, fires, before=50e-12):
    """The read with the smallest split at SAE, as the offset bench repeats it: the lower
    bitline's slew over the last 50 ps before SAE, RBL's slew from 80 to 40 % of VDD, the
    split, and the lower bitline's fall from the rising edge to its lowest point."""
    worst = None
    for index, fire in fires:
        rise = stimulus.rise_ns(index) * 1e-9
        end = rise + stimulus.PERIOD_NS * 0.5e-9
        level = waveform.sample(time, bitlines, fire)[0]
        split = np.abs(level[0::2] - level[1::2])
        column = int(np.argmin(split))
        pair = bitlines[:, 2 * column:2 * column + 2]
        lower = pair[:, int(np.argmin(level[2 * column:2 * column + 2]))]
        earlier = waveform.sample(time, lower, fire - before)[0]
        slew = (earlier - waveform.sample(time, lower, fire)[0]) / before
        high = waveform.crossing(time, rbl, 0.8 * vdd, False, after=rise, before=end)
        low = waveform.crossing(time, rbl, 0.4 * vdd, False, after=rise, before=end)
        during = (time >= rise) & (time < end)
        drop = waveform.sample(time, lower, rise)[0] - lower[during].min()
        read = sense_offset.Read(slew=float(slew), replica_slew=float(0.4 * vdd / (low - high)),
                                 split=float(split[column]), drop=float(drop))
        if worst is None or read.split < worst.split:
            worst = read
    if worst is None:
        raise waveform.MeasureError("no read in the sequence")
    if not (worst.slew > 0 and worst.split > 0 and worst.drop >= worst.split):
        raise waveform.MeasureError("the read is not a read: %r" % (worst,))
    return worst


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


def main(scale=1.0):
    env = spice.environment()
    table = "sense_split.txt"
    sequence = stimulus.sense()
    spice.run(split_deck(env, table, scale), env["dir"], "sense_split")
    time, columns = spice.read_table(Path(env["dir"]) / table, 2 + 4 * stimulus.BITS)
    sae, rbl = columns[:, 0], columns[:, 1]
    bitlines = columns[:, 2:2 + 2 * stimulus.BITS]
    sense_nodes = columns[:, 2 + 2 * stimulus.BITS:]
    rises, firing = Windows(sequence, scale).check_sense(time, sae, env["vdd"])
    developing = longest_step_ps(time, rises, DEVELOP_CHECKED_NS)
    check_step("a read's bitline development", developing, DEVELOP_STEP_PS * scale)
    print("firing_step_ps = %.3f" % firing)
    print("develop_step_ps = %.3f" % developing)
    fires = firings(rises, sequence)
    split = 1e3 * splits(time, bitlines, fires).min()
    latch = 1e3 * latch_splits(time, bitlines, sense_nodes, fires).min()
    lowest = bitline_minimum(time, bitlines, sequence)
    read = read_conditions(time, rbl, bitlines, env["vdd"], fires)

    # Every firing of the macro's benches is checked for fine steps over FIRING_NS about
    # SAE, so the regeneration must lie inside that span at every corner.
    start, end = regeneration(time, sae, sense_nodes, env["vdd"], fires)
    print("regeneration_start_ps = %.1f" % (start * 1e12))
    print("regeneration_end_ps = %.1f" % (end * 1e12))
    check_span("the latches regenerated about SAE", (start, end), FIRING_NS)

    sigma = sense_offset.offset_sigma_mv(env, read, scale)
    print("split_mv = %.2f" % split)
    print("latch_split_mv = %.2f" % latch)
    print("bitline_min_v = %.4f" % lowest)
    print("bitline_slew_v_per_ns = %.3f" % (read.slew * 1e-9))
    print("replica_slew_v_per_ns = %.3f" % (read.replica_slew * 1e-9))
    print("offset_sigma_mv = %.3f" % sigma)
    print("split_sigmas = %.3f" % (split / sigma))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", type=float, default=1.0,
                        help="fine and loose time steps times this (0.5 for the convergence rerun)")
    arguments = parser.parse_args()
    try:
        main(arguments.scale)
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("sense_margin: %s" % error, file=sys.stderr)
        sys.exit(1)
