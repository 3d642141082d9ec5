import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ricbo import deck, spice, waveform  # noqa: E402
import sense_offset as offset  # noqa: E402

AMPLIFIERS = offset.GROUP                # on one read path, as in the macro
# The read of sense_margin at tt, at every corner, as in the mismatch population
READ = offset.READ_TT

# SEARCH
# The first slot fires the 16 amplifiers at 16 differentials spread evenly over +/-30 mV, ends
# included. The two neighbours whose latches took opposite sides give the switching point by
# interpolating their latch differences while both are still small. The next slot fires half
# the amplifiers GUARD_MV below that estimate and half above it, so no firing lands on the
# switching point itself. Should that pair not straddle it, the following slot spreads 16
# firings over what is left of the bracket.
SEARCH_MV = 30.0
BRACKET_MV = 0.1
GUARD_MV = 0.045
EARLY_V = 0.05                           # latch difference for the estimate
MAX_SLOTS = 5
SBL_LOAD_FF = 0.1                        # added to SBL in the schematic's sensitivity run

# FIRINGS
# The measured firing gets a longer span than the conditioning one. Near its switching
# point a latch regenerates fast only for a short while after SAE: over every slot at the
# five corners, latches still under 0.9 VDD apart had a local time constant under 50 ps
# only up to 0.30 ns after SAE (ff; 0.16 ns at ss). Later they grow more slowly, with local
# time constants of at least 51 ps after 0.4 ns and 106 ps after 1 ns (ss, the last swing of
# a latch 2.3 ns after SAE), and at ss latches 0.045 mV from the switching point were only
# 1.4 V apart about 4 ns after SAE. The decision therefore waits 6.5 ns.
# Steps are bounded in three spans after SAE: 5 ps from a comb over the fast phase, 25 ps
# from a coarser comb to 1.05 ns, and 50 ps from the transient's own limit after that.
# Every step after the fast phase is also checked against the local time constant of each
# latch that is still regenerating, from the run's own time points.
CONDITION_WINDOW_NS = offset.WINDOW_NS
WINDOW_NS = (-0.1, 0.45)                 # 5 ps comb about SAE
FIRING_NS = (-0.05, 0.40)                # checked at 5 ps
MIDDLE_WINDOW_NS = (0.45, 1.05)
MIDDLE_NS = (0.40, 1.0)                  # checked at MIDDLE_STEP_PS
MIDDLE_STEP_PS = 25.0
SLOW_NS = (1.0, 6.55)                    # checked at SLOW_STEP_PS
SLOW_STEP_PS = 50.0                      # the transient's largest step
END_NS = 6.6                             # the slot ends this long after SAE
GROWTH_LIMIT = math.exp(0.5)             # one step at most half the local time constant
GROWTH_FLOOR_V = 1e-4                    # below this a latch difference is not followed
DECISION_NS = 6.5
RESOLVE_LEVEL = 0.9                      # of VDD, for the resolve time


def spice_number(text):
    """A SPICE value with an optional scale suffix (1.2e-16, 0.5f, 3p)."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise ValueError("not a SPICE value: %r" % text)
    return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)


def net_capacitance_ff(text, net, cell="ricbo_senseamp"):
    """Sum of the capacitors with a terminal on net inside the cell's subcircuit, in fF."""
    inside = False
    found = False
    total = 0.0
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, found = True, True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("c"):
            if len(fields) < 4:
                raise ValueError("capacitor line with no value: %r" % line)
            if net.lower() in (fields[1].lower(), fields[2].lower()):
                total += spice_number(fields[3])
    if not found:
        raise ValueError("the netlist has no subcircuit %s" % cell)
    return total * 1e15


def with_sbl_load(text, load_ff=SBL_LOAD_FF):
    """The amplifier's schematic, without comments, with a capacitor from SBL to VSS."""
    lines = [line.split(";")[0].split(" $ ")[0].rstrip() for line in text.splitlines()
             if not line.lstrip().startswith("*")]
    lines = [line for line in lines if line]
    ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(ends) != 1:
        raise ValueError("the schematic has %d .ends lines, not one" % len(ends))
    lines.insert(ends[0], "CSBL_LOAD SBL VSS %gf" % load_ff)
    return "\n".join(lines) + "\n"


def differentials(low, high):
    return np.linspace(low, high, AMPLIFIERS)


def check_decisions(levels, vdd):
    """Every latch must be at least VDD/2 apart at the decision instant."""
    levels = np.asarray(levels, dtype=float)
    if not np.all(np.isfinite(levels)):
        raise waveform.MeasureError("a latch difference at the decision instant is not finite")
    weak = np.nonzero(np.abs(levels) < vdd / 2)[0]
    if len(weak):
        raise waveform.MeasureError("latches %s were only %s V apart at the decision instant, under VDD/2"
                                    % (weak.tolist(), np.round(levels[weak], 3).tolist()))


def transition(levels):
    """Index k where the latches go from BLB's side (level below 0) to BL's (above) between
    firing k and k + 1; the firings are in ascending differential."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)) or np.any(levels == 0):
        raise ValueError("decisions %s are not one signed level a firing" % (levels,))
    high = levels > 0
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) == 0:
        side = "BL's" if high[0] else "BLB's"
        raise ValueError("every latch took %s side: the switching point is outside the bracket" % side)
    if len(changes) > 1 or high[0]:
        raise ValueError("decisions %s do not change once from BLB's side to BL's" % np.sign(levels).astype(int).tolist())
    return int(changes[0])


def bound(bracket):
    """Largest magnitude in a bracket (mV)."""
    low, high = bracket
    if not low < high:
        raise ValueError("bracket %.4f to %.4f mV is empty or reversed" % (low, high))
    return max(abs(low), abs(high))


def sources(vdd, read, sae):
    """RBL, precharge and a pair of current-control sources for each amplifier, as in the
    population's search."""
    fall = vdd / read.replica_slew
    rbl = [(0.0, vdd), (offset.RBL_START, vdd), (offset.RBL_START + fall, 0.0), (offset.RESTORE, 0.0),
           (offset.RESTORE + offset.EDGE, vdd), (offset.PERIOD + offset.RBL_START, vdd),
           (offset.PERIOD + offset.RBL_START + fall, 0.0)]
    conditioning = min(begin for begin, _ in offset.ramps(read, sae, offset.CONDITION_MV * 1e-3).values())
    first = min(begin for begin, _ in offset.ramps(read, sae, SEARCH_MV * 1e-3).values())
    if min(first, conditioning) - 2 * offset.EDGE <= 0 or sae + CONDITION_WINDOW_NS[1] * 1e-9 >= offset.RESTORE:
        raise ValueError("SAE at %.3f ns leaves no room for the precharge before it or the restore after it"
                         % (sae * 1e9))
    precharge = [(0.0, 0.0), (conditioning - 2 * offset.EDGE, 0.0), (conditioning - offset.EDGE, vdd),
                 (offset.RESTORE, vdd), (offset.RESTORE + offset.EDGE, 0.0),
                 (offset.PERIOD + first - 2 * offset.EDGE, 0.0), (offset.PERIOD + first - offset.EDGE, vdd)]
    lines = ["VDD VDD 0 %g" % vdd, "VRBL RBL 0 " + offset.pwl(rbl), "VPRE PRE_N 0 " + offset.pwl(precharge)]
    currents = offset.currents(read, sae, 0.0)
    for n in range(AMPLIFIERS):
        lines += ["VIBL%d IBL%d 0 PWL(%s)" % (n, n, offset.numbers(currents["BL"])),
                  "VIBLB%d IBLB%d 0 PWL(%s)" % (n, n, offset.numbers(currents["BLB"]))]
    return "\n".join(lines)


def comb(fast, middle, scale):
    """One PWL source with corners every deck.TOOTH_PER_STEP fine steps over the fast windows
    and every TOOTH_PER_STEP middle steps over the middle ones."""
    corners = set(deck.teeth(fast, deck.SENSE_STEP_PS, scale)) | set(deck.teeth(middle, MIDDLE_STEP_PS, scale))
    return "\n".join(deck.comb_source("COMB", sorted(corners)))


def fastest_growth(time, apart, start, stop, vdd):
    """Largest growth of any latch difference over one time step between start and stop
    (s), with the step and the instant where it happened. Only latches still regenerating
    count: both ends of the step under 0.9 VDD in magnitude and the larger over
    GROWTH_FLOOR_V. A step across a change of sign counts as unbounded."""
    worst = (1.0, 0.0, 0.0)
    inside = np.nonzero((time[1:] > start) & (time[:-1] < stop))[0]
    if not len(inside):
        raise waveform.MeasureError("no time step between %.3f and %.3f ns" % (start * 1e9, stop * 1e9))
    before, after = apart[inside], apart[inside + 1]
    live = ((np.abs(before) < 0.9 * vdd) & (np.abs(after) < 0.9 * vdd)
            & (np.maximum(np.abs(before), np.abs(after)) > GROWTH_FLOOR_V))
    with np.errstate(divide="ignore", invalid="ignore"):
        growth = np.where(before * after > 0, np.abs(after) / np.abs(before), np.inf)
    growth = np.where(live, growth, 1.0)
    row, column = np.unravel_index(np.argmax(growth), growth.shape)
    if growth[row, column] > worst[0]:
        k = inside[row]
        worst = (float(growth[row, column]), float(time[k + 1] - time[k]), float(time[k]))
    return worst


def recorded():
    return "v(sae0) " + " ".join("v(bl%d) v(blb%d) v(xsa%d.sbl) v(xsa%d.sblb)" % ((n,) * 4) for n in range(AMPLIFIERS))


def search_deck(environment, read, sae, scale, amplifier=None):
    """Sixteen nominal amplifiers on one read path, each on a bitline pair with sources of its
    own: the extracted netlist, or the schematic file given as amplifier."""
    vdd = environment["vdd"]
    if amplifier is None:
        title = "ricbo_senseamp systematic offset, extracted, nominal devices"
        head = offset.header(environment, title, mismatch=False)
    else:
        head = "\n".join(["* ricbo_senseamp offset, schematic with %g fF on SBL" % SBL_LOAD_FF,
                          ".include %s" % environment["header"], ".include %s" % amplifier,
                          offset.read_path(offset.CONTROL.read_text()), offset.BITLINE])
    windows = [(sae * 1e9 + CONDITION_WINDOW_NS[0], sae * 1e9 + CONDITION_WINDOW_NS[1]),
               ((offset.PERIOD + sae) * 1e9 + WINDOW_NS[0], (offset.PERIOD + sae) * 1e9 + WINDOW_NS[1])]
    middle = [((offset.PERIOD + sae) * 1e9 + MIDDLE_WINDOW_NS[0], (offset.PERIOD + sae) * 1e9 + MIDDLE_WINDOW_NS[1])]
    return "\n".join([
        head,
        sources(vdd, read, sae),
        "\n".join(offset.group(0, range(AMPLIFIERS), own_sources=True)),
        comb(windows, middle, scale),
        "\n".join(".ic v(xsa%d.hold)=0" % n for n in range(AMPLIFIERS)),
        ".control",
        "set num_threads=1",
        "save " + recorded(),
        ".endc",
        ".end",
        "",
    ])


def slot_lines(read, sae, points_mv, table, scale):
    stop = offset.PERIOD + sae + END_NS * 1e-9
    return offset.alter_lines(read, sae, points_mv) + [
        "tran %g %g 0 %g" % (offset.GRID, stop, SLOW_STEP_PS * 1e-12 * scale),
        "wrdata %s %s" % (table, recorded()),
    ]


def firing(time, table, vdd, scale):
    """One slot's record: SAE's rise in the measured read (s), BL - BLB at it (mV) and
    SBL - SBLB at the decision instant (V) for each amplifier, and its steps: the longest
    over either fast phase, over the middle span and over the slow span (ps), and the
    largest growth of a latch difference in one step after the fast phase. The slot must start idle,
    SAE must rise once in each read, and every step must have kept its bound."""
    sae = table[:, 0]
    nodes = table[:, 1:]
    if nodes.shape[1] != 4 * AMPLIFIERS:
        raise spice.SimulationError("a slot recorded %d node columns, not %d" % (nodes.shape[1], 4 * AMPLIFIERS))
    if sae[0] > offset.IDLE * vdd or np.min(nodes[0]) < (1 - offset.IDLE) * vdd:
        raise waveform.MeasureError("the slot starts from SAE at %.3f V and a node at %.3f V, not idle"
                                    % (sae[0], np.min(nodes[0])))
    rises = waveform.crossings(time, sae, vdd / 2, True)
    if len(rises) != 2 or rises[0] >= offset.PERIOD or rises[1] < offset.PERIOD:
        raise waveform.MeasureError("SAE rose at %s ns, not once in each read" % np.round(rises * 1e9, 3).tolist())
    decision = rises[1] + DECISION_NS * 1e-9
    if time[-1] < rises[1] + FIRING_NS[1] * 1e-9:
        raise waveform.MeasureError("the slot ends %.1f ps after SAE, before the end of its firing"
                                    % ((time[-1] - rises[1]) * 1e12))
    longest = max(deck.longest_step_ps(time, [rises[0] * 1e9], offset.FIRING_NS),
                  deck.longest_step_ps(time, [rises[1] * 1e9], FIRING_NS))
    if longest > deck.SENSE_STEP_PS * scale * 1.001:
        raise waveform.MeasureError("a firing had a %.2f ps step, against %g ps" % (longest, deck.SENSE_STEP_PS * scale))
    middle = deck.longest_step_ps(time, [rises[1] * 1e9], MIDDLE_NS)
    if middle > MIDDLE_STEP_PS * scale * 1.001:
        raise waveform.MeasureError("the middle span had a %.2f ps step, against %g ps" % (middle, MIDDLE_STEP_PS * scale))
    slow = deck.longest_step_ps(time, [rises[1] * 1e9], SLOW_NS)
    if slow > SLOW_STEP_PS * scale * 1.001:
        raise waveform.MeasureError("the slow span had a %.2f ps step, against %g ps" % (slow, SLOW_STEP_PS * scale))
    growth, step, at = fastest_growth(time, nodes[:, 2::4] - nodes[:, 3::4], rises[1] + MIDDLE_NS[0] * 1e-9,
                                      rises[1] + SLOW_NS[1] * 1e-9, vdd)
    if growth > GROWTH_LIMIT:
        raise waveform.MeasureError("a latch difference grew %.3g times in the %.2f ps step %.1f ps after SAE, "
                                    "a step over half its time constant" % (growth, step * 1e12, (at - rises[1]) * 1e12))
    at_sae = waveform.sample(time, nodes[:, 0::4] - nodes[:, 1::4], rises[1])[0] * 1e3
    levels = waveform.sample(time, nodes[:, 2::4] - nodes[:, 3::4], decision)[0]
    return rises[1], at_sae, levels, (longest, middle, slow, growth)


def worst(first, second):
    return tuple(max(a, b) for a, b in zip(first, second))


def estimate(time, apart, start, low, high):
    """Switching point (mV) between two firings at splits low and high whose latches took
    opposite sides, from their differences apart (rows of SBL - SBLB, V) at the first instant
    after start where the larger reaches EARLY_V. Both latches are then still linear in
    their inputs, so the point is where the interpolated difference is zero."""
    apart = np.asarray(apart, dtype=float)
    time = np.asarray(time, dtype=float)
    if apart.ndim != 2 or apart.shape != (len(time), 2) or not low < high:
        raise ValueError("an estimate takes two records and a split below the other")
    found = np.nonzero((time >= start) & (np.max(np.abs(apart), axis=1) >= EARLY_V))[0]
    if not len(found):
        raise waveform.MeasureError("neither latch reached %g V after SAE" % EARLY_V)
    below, above = apart[found[0]]
    if not below < 0 < above:
        raise waveform.MeasureError("the latches were %.4f and %.4f V apart when the first reached %g V, "
                                    "not on opposite sides" % (below, above, EARLY_V))
    return low + (high - low) * (0 - below) / (above - below)


def guard_points(point, splits, points):
    """Differentials to set so that the splits at SAE land GUARD_MV below and above point,
    half the amplifiers each, from a line through the slot's splits and settings."""
    splits = np.asarray(splits, dtype=float)
    points = np.asarray(points, dtype=float)
    if len(np.unique(np.round(points, 9))) < 2:
        raise ValueError("a line needs two settings")
    slope, offset_mv = np.polyfit(splits, points, 1)
    if not slope > 0:
        raise ValueError("the splits at SAE fall as the settings rise")
    half = AMPLIFIERS // 2
    targets = [point - GUARD_MV] * half + [point + GUARD_MV] * (AMPLIFIERS - half)
    return slope * np.array(targets) + offset_mv


def run_slot(session, folder, name, read, sae, points_mv, vdd, scale):
    table = folder / (name + ".txt")
    if table.exists():
        table.unlink()
    session.send(slot_lines(read, sae, points_mv, table.name, scale))
    time, columns = spice.read_table(table, 1 + 4 * AMPLIFIERS)
    return time, columns


def search(session, folder, name, read, sae, vdd, scale):
    """Switching-point bracket (mV of BL - BLB at SAE), slots used and the slots' worst steps."""
    known = (-SEARCH_MV, SEARCH_MV)
    points = differentials(*known)
    steps = (0.0, 0.0, 0.0, 1.0)
    for slot in range(MAX_SLOTS):
        time, columns = run_slot(session, folder, "%s_slot%d" % (name, slot), read, sae, points, vdd, scale)
        rise, splits, levels, step = firing(time, columns, vdd, scale)
        steps = worst(steps, step)
        check_decisions(levels, vdd)
        if slot > 0 and len(set(np.sign(levels))) == 1:
            # The guard pair missed: keep the side of the bracket that holds the switch
            known = (known[0], points.min()) if levels[0] > 0 else (points.max(), known[1])
            points = differentials(*known)
            continue
        k = transition(levels)
        if not splits[k] < splits[k + 1]:
            raise waveform.MeasureError("splits %.4f and %.4f mV at SAE are not in the order set"
                                        % (splits[k], splits[k + 1]))
        bracket = (float(splits[k]), float(splits[k + 1]))
        if bracket[1] - bracket[0] <= BRACKET_MV:
            return bracket, slot + 1, steps
        known = (points[k], points[k + 1])
        apart = columns[:, 1:][:, [4 * k + 2, 4 * k + 6]] - columns[:, 1:][:, [4 * k + 3, 4 * k + 7]]
        point = estimate(time, apart, rise, *bracket)
        points = guard_points(point, splits, points)
    raise waveform.MeasureError("no bracket of %g mV after %d slots" % (BRACKET_MV, MAX_SLOTS))


def resolve_ps(session, folder, read, sae, vdd, scale):
    """SAE at VDD/2 to the latch 90 % of VDD apart, at the read's split of either sign: the
    slowest of the amplifiers."""
    split_mv = read.split * 1e3
    points = np.array([split_mv if n % 2 == 0 else -split_mv for n in range(AMPLIFIERS)])
    time, columns = run_slot(session, folder, "resolve", read, sae, points, vdd, scale)
    rise, _, levels, step = firing(time, columns, vdd, scale)
    check_decisions(levels, vdd)
    if np.any(np.sign(levels) != np.sign(points)):
        raise waveform.MeasureError("at +/-%.0f mV some latches took the wrong side: %s"
                                    % (split_mv, np.round(levels, 3).tolist()))
    nodes = columns[:, 1:]
    times = []
    for n in range(AMPLIFIERS):
        apart = np.abs(nodes[:, 4 * n + 2] - nodes[:, 4 * n + 3])
        times.append(waveform.crossing(time, apart, RESOLVE_LEVEL * vdd, True, after=rise) - rise)
    return max(times) * 1e12, step


def main(argv=None):
    parser = argparse.ArgumentParser(description="systematic offset of the extracted sense amplifier")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="fine and loose steps times this (0.5 for the convergence rerun)")
    args = parser.parse_args(argv)
    if not 0 < args.scale <= 1:
        raise ValueError("--scale must be in (0, 1], not %g" % args.scale)
    environment = spice.environment()
    vdd = environment["vdd"]
    folder = Path(environment["dir"])
    netlist = environment["netlist"].read_text()

    # EXTRACTED AMPLIFIER
    sae = offset.sae_instant(environment, READ, folder)
    with spice.Session(search_deck(environment, READ, sae, args.scale), folder, "senseamp_extracted") as session:
        bracket, slots, steps = search(session, folder, "extracted", READ, sae, vdd, args.scale)
        resolve, resolve_steps = resolve_ps(session, folder, READ, sae, vdd, args.scale)

    # SCHEMATIC WITH A LOAD ON SBL
    # The extracted netlist has no gradient term, so this gives the offset per unit of
    # imbalance between the sense nodes. It fires at the extracted read path's SAE instant.
    loaded = folder / "ricbo_senseamp_sbl_load.spice"
    loaded.write_text(with_sbl_load(offset.SENSEAMP.read_text()))
    deck_text = search_deck(environment, READ, sae, args.scale, amplifier=loaded)
    with spice.Session(deck_text, folder, "senseamp_schematic") as session:
        loaded_bracket, loaded_slots, loaded_steps = search(session, folder, "schematic", READ, sae, vdd, args.scale)

    # FIGURES
    figures = {
        "offset_bound_mv": bound(bracket),
        "offset_low_mv": bracket[0],
        "offset_high_mv": bracket[1],
        "bracket_mv": bracket[1] - bracket[0],
        "search_slots": slots,
        "sbl_ff": net_capacitance_ff(netlist, "sbl"),
        "sblb_ff": net_capacitance_ff(netlist, "sblb"),
        "offset_sbl_load_mv": sum(loaded_bracket) / 2,
        "sbl_load_bracket_mv": loaded_bracket[1] - loaded_bracket[0],
        "resolve_ps": resolve,
        "sae_ns": sae * 1e9,
        "firing_step_ps": worst(worst(steps, resolve_steps), loaded_steps)[0],
        "middle_step_ps": worst(worst(steps, resolve_steps), loaded_steps)[1],
        "slow_step_ps": worst(worst(steps, resolve_steps), loaded_steps)[2],
        "slow_growth": worst(worst(steps, resolve_steps), loaded_steps)[3],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise spice.SimulationError("%s is not finite" % name)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("senseamp: %s" % error, file=sys.stderr)
        sys.exit(1)
