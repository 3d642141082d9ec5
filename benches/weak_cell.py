import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ricbo import butterfly, spice, stimulus, waveform  # noqa: E402
from ricbo.deck import OPENING_NS, Windows, check_span, macro  # noqa: E402

ROW, COLUMN = 5, 6          # an inner cell, with neighbours on every side
FIELD_TEMP = 125.0
TARGET_MV = (10.0, 25.0)
SKEWS = np.linspace(0.0, 0.6, 61)
STEP = 0.005
DEVICE = "@m.%s.%s.msky130_fd_pr__nfet_01v8[delvto]"


# SKEW SEARCH AT THE FIELD CONDITION

def skew_lines(half, skew):
    """Weaker pull-down and stronger pass gate on one half-cell, added to the kit's own delvto."""
    lines = []
    for device, sign in (("xpd", 1.0), ("xpg", -1.0)):
        name = DEVICE % (half, device)
        lines += ["let before = %s" % name,
                  "let after = before + %.6g" % (sign * skew),
                  "alter %s = after" % name,
                  "let check = %s" % name,
                  'echo "delvto_%s_%s_before = $&before"' % (half.replace(".", "_"), device),
                  'echo "delvto_%s_%s_after = $&check"' % (half.replace(".", "_"), device)]
    return lines


def butterfly_deck(env, skews, table):
    lines = ["* weak_cell: skewed half-cell pairs at the field condition",
             ".include %s" % env["header"], ".temp %g" % FIELD_TEMP, ".include %s" % env["netlist"],
             ".csparam vddc={vdd}", "vdd vdd 0 {vdd}", "vin in 0 0", ""]
    for index in range(len(skews)):
        lines.append("xl%d in outl%d vdd vdd vdd 0 ricbo_halfcell" % (index, index))
        lines.append("xr%d in outr%d vdd vdd vdd 0 ricbo_halfcell" % (index, index))
    lines += ["", ".control", "set num_threads=1"]
    for index, skew in enumerate(skews):
        lines += skew_lines("xl%d" % index, skew)
    outputs = " ".join("v(outl%d) v(outr%d)" % (index, index) for index in range(len(skews)))
    lines += ["save " + outputs, "dc vin 0 $&vddc %g" % STEP, "wrdata %s %s" % (table, outputs), ".endc", ".end", ""]
    return "\n".join(lines)


def field_margins(env, skews, name):
    log = spice.run(butterfly_deck(env, skews, name + ".txt"), env["dir"], name)
    ran_at = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]
    if not ran_at or any(abs(value - FIELD_TEMP) > 1e-6 for value in ran_at):
        raise spice.SimulationError("%s did not run at %g C" % (name, FIELD_TEMP))
    sweep, curves = spice.read_table(Path(env["dir"]) / (name + ".txt"), 2 * len(skews))
    return 1e3 * butterfly.margin(sweep, curves[:, 0::2].T, curves[:, 1::2].T), log


def find_skew(env):
    margins, _ = field_margins(env, SKEWS, "weak_search")
    target = sum(TARGET_MV) / 2
    if not (margins[0] > target > margins[-1]) or np.any(np.diff(margins) >= 0):
        raise spice.SimulationError("field SNM over the skew range %s does not fall through %g mV"
                                    % (np.round(margins, 1), target))
    skew = float(np.interp(target, margins[::-1], SKEWS[::-1]))
    checked, log = field_margins(env, [skew], "weak_check")
    return skew, float(checked[0]), float(margins[0])


# WHOLE MACRO AT THE TEST CONDITION

def cycles():
    """Checkerboard and its inverse in the weak row, each test-read and then read (both stored states)."""
    rows = (ROW - 1, ROW, ROW + 1)
    sequence = [stimulus.PROBE] + [stimulus.Cycle(True, row, stimulus.checkerboard(row)) for row in rows]
    sequence += [stimulus.Cycle(False, ROW, test=True)] + [stimulus.Cycle(False, row) for row in rows]
    sequence += [stimulus.Cycle(True, ROW, stimulus.checkerboard(ROW, inverse=True)),
                 stimulus.Cycle(False, ROW, test=True), stimulus.Cycle(False, ROW)]
    return sequence


def macro_deck(env, skew, table, half="left", scale=1.0):
    sequence = cycles()
    windows = Windows(sequence, scale=scale)
    cell = "xdut.xarray.xc%d_%d" % (ROW, COLUMN)
    signals = "v(clk) v(xdut.sae) v(xdut.vddwl) v(%s.q) v(%s.qb) " % (cell, cell)
    signals += " ".join("v(q%d)" % bit for bit in range(stimulus.BITS))
    lines = ["* weak_cell: whole macro with one skewed cell",
             ".include %s" % env["header"], ".include %s" % env["netlist"],
             macro(sequence, str(ROOT / "cells" / "ricbo.spice")), windows.comb(),
             ".control", "set num_threads=1"]
    lines += windows.control(len(sequence) * stimulus.PERIOD_NS, signals,
                             setup=skew_lines("xdut.xarray.xc%d_%d.x%s" % (ROW, COLUMN, half), skew))
    lines += ["wrdata %s %s" % (table, signals), ".endc", ".end", ""]
    return "\n".join(lines)


def flips(time, q, vdd, sequence):
    """Bits that differ from an ideal memory in the reads that follow each test read."""
    reads = stimulus.expected_reads(sequence)
    at = [stimulus.strobe_ns(index) * 1e-9 for index, _ in reads]
    bits = waveform.logic(waveform.sample(time, q, at), vdd)
    if np.any(bits < 0):
        raise waveform.MeasureError("a Q level is undecided")
    weak = neighbours = 0
    for (index, word), read in zip(reads, bits):
        for bit in range(stimulus.BITS):
            if read[bit] != (word >> bit & 1):
                if sequence[index].address == ROW and bit == COLUMN:
                    weak += 1
                else:
                    neighbours += 1
    return weak, neighbours


def flip_span(time, state, vdd, kicks):
    """Span of the weak cell's flip about the kick of its test read (s): where q - qb crosses
    zero, and where it has passed 90 % of the level that the stressed cell holds the other
    way just before the falling edge. None where no test read flipped it.

    With the word line boosted the pass gate holds the low node up, so the stressed level
    stays well below VDD (about 1.39 V at ss) until the word line falls."""
    spans = []
    for kick in kicks:
        rise = kick - (kick - stimulus.rise_ns(0) * 1e-9) % (stimulus.PERIOD_NS * 1e-9)
        held = rise + (stimulus.PERIOD_NS / 2 - stimulus.STROBE_BEFORE_FALL_NS) * 1e-9
        before, after = waveform.sample(time, state, [rise, held])
        if abs(before) < 0.9 * vdd:
            raise waveform.MeasureError("the weak cell holds no full level before its test read")
        stored = np.sign(before)
        if np.sign(after) == stored:
            continue
        zero = waveform.crossing(time, stored * state, 0.0, False, after=rise, before=held)
        end = waveform.crossing(time, -stored * state, 0.9 * abs(after), True, after=zero, before=held)
        spans.append((zero - kick, end - kick))
    if len(spans) > 1:
        raise waveform.MeasureError("the weak cell flipped in %d test reads" % len(spans))
    return spans[0] if spans else None


def main(half="left", scale=1.0):
    env = spice.environment()
    skew, weak_snm, unskewed_snm = find_skew(env)
    print("skew_mv = %.2f" % (1e3 * skew))
    print("unskewed_field_snm_mv = %.2f" % unskewed_snm)
    print("weak_field_snm_mv = %.2f" % weak_snm)
    if not TARGET_MV[0] <= weak_snm <= TARGET_MV[1]:
        raise spice.SimulationError("the skewed cell's field SNM %.1f mV is outside %s" % (weak_snm, TARGET_MV))

    table = "weak_q.txt"
    log = spice.run(macro_deck(env, skew, table, half, scale), env["dir"], "weak_macro")
    for line in log.splitlines():
        if line.startswith("delvto_"):
            print(line)
    time, columns = spice.read_table(Path(env["dir"]) / table, 5 + stimulus.BITS)
    windows = Windows(cycles(), scale)
    _, firing = windows.check_sense(time, columns[:, 1], env["vdd"])
    kicks, opening = windows.check_stress(time, columns[:, 2], env["vdd"])
    print("firing_step_ps = %.3f" % firing)
    print("opening_step_ps = %.3f" % opening)

    # Every opening of the macro's benches is checked for fine steps over OPENING_NS about
    # the kick, so a flip must lie inside that span.
    span = flip_span(time, columns[:, 3] - columns[:, 4], env["vdd"], kicks * 1e-9)
    if span is not None:
        print("flip_zero_ns = %.3f" % (span[0] * 1e9))
        print("flip_end_ns = %.3f" % (span[1] * 1e9))
        check_span("the weak cell flipped about the kick", span, OPENING_NS)
    weak, neighbours = flips(time, columns[:, 5:], env["vdd"], cycles())
    print("weak_flips = %d" % weak)
    print("neighbour_flips = %d" % neighbours)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    # The skew search runs on a pair of bare half-cells, so its skew holds for either half.
    parser.add_argument("--half", choices=("left", "right"), default="left",
                        help="half-cell of the weak cell that takes the skew")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="fine and loose time steps times this (0.5 for the convergence rerun)")
    arguments = parser.parse_args()
    try:
        main(arguments.half, arguments.scale)
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("weak_cell: %s" % error, file=sys.stderr)
        sys.exit(1)
