import re
from pathlib import Path

import numpy as np

from model.cell import COLUMNS
from ricbo import butterfly, waveform
from ricbo.spice import SimulationError, read_table

STEP = 0.005                   # input sweep step, V, as snm_mismatch
KINDS = {"xpu": "pfet", "xpd": "nfet", "xpg": "nfet"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# TEST-READ STRESS OF THE FLIP RUN
# The word line rises at 1 ns and is lifted by the boost at 3.5 ns, and falls at 10 ns,
# as in the core's test read (select at 21 ns, kick about 2.5 ns later, falling edge at 30 ns).
WORD_RISE = 1e-9
KICK = 3.5e-9
WORD_FALL = 10e-9
EDGE = 0.15e-9
READ_AT = 11.5e-9


def device_path(instance, column):
    """ngspice path of one cell device's kit model, for a half-cell pair or a bitcell."""
    side, device = column.split("_")
    return "@m.%s.%s.msky130_fd_pr__%s_01v8[delvto]" % (instance[side], device, KINDS[device])


def echo_lines(name, path):
    return ["let probe = %s" % path, 'echo "%s = $&probe"' % name]


def add_lines(path, offset):
    """Adds to the device's own delvto, which holds its corner shift and mismatch draw."""
    return ["let before = %s" % path, "let after = before + %.6g" % offset, "alter %s = after" % path]


def read_echoes(log, names):
    """Values echoed as 'name = number', one for each name; a missing or garbled one fails."""
    found = dict(re.findall(r"^(\w+) = (%s)\s*$" % NUMBER, log, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("%d echoed values missing or garbled, first %s" % (len(missing), missing[0]))
    return np.array([float(found[name]) for name in names])


def check_temperature(log, temp, name):
    ran_at = re.findall(r"Doing analysis at TEMP = (%s)" % NUMBER, log)
    if not ran_at or any(abs(float(value) - temp) > 1e-6 for value in ran_at):
        raise SimulationError("%s ran at TEMP %s, not %g" % (name, ran_at, temp))


def seed_line(header):
    # ngspice keeps the first seed that it reads, so ours goes in only if the header has none.
    if re.search(r"^\.options?\b.*\bseed\s*=\s*\d+", Path(header).read_text(), re.IGNORECASE | re.MULTILINE):
        return None
    return ".option seed=1"


# FIELD POPULATION AS HALF-CELL PAIRS

def pair_names(cell):
    return {"left": "xhalf%d" % (2 * cell), "right": "xhalf%d" % (2 * cell + 1)}


def field_deck(header, netlist, vdd, temp, cells, table, offsets=None):
    """Cells as half-cell pairs on one swept input, mismatch on, every device's delvto printed.

    offsets (one row of six a cell, V) are added to the first cells' delvto before the sweep.
    """
    offsets = np.zeros((0, len(COLUMNS))) if offsets is None else np.atleast_2d(offsets)
    halves = 2 * cells
    outputs = " ".join("v(out%d)" % half for half in range(halves))
    lines = ["* model: %d cells as half-cell pairs, mismatch on" % cells,
             ".include %s" % Path(header).resolve(),
             ".param MC_MM_SWITCH=1",
             seed_line(header),
             ".temp %g" % temp,
             ".include %s" % Path(netlist).resolve(),
             "",
             "* SUPPLY, CLAMPED BITLINE, WORD LINE AT VDD, SWEPT INPUT",
             "vdd vdd 0 %g" % vdd, "vbl bl 0 %g" % vdd, "vwl wl 0 %g" % vdd, "vin in 0 0", ""]
    lines += ["xhalf%d in out%d bl wl vdd 0 ricbo_halfcell" % (half, half) for half in range(halves)]
    lines += ["", ".control", "set num_threads=1"]
    for cell, row in enumerate(offsets):
        for column, offset in zip(COLUMNS, row):
            lines += add_lines(device_path(pair_names(cell), column), offset)
    for cell in range(cells):
        for column in COLUMNS:
            lines += echo_lines("delvto_%d_%s" % (cell, column), device_path(pair_names(cell), column))
    lines += ["save " + outputs,
              "dc vin 0 %.6g %g" % (vdd + STEP / 2, STEP),
              "wrdata %s %s" % (table, outputs), ".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def field_results(folder, log, table, cells, vdd, temp):
    """Signed field SNM (V) and the delvto of every device, one row a cell."""
    check_temperature(log, temp, "the population")
    sweep, outputs = read_table(Path(folder) / table, 2 * cells)
    points = int(round(vdd / STEP)) + 1
    if sweep.size != points or abs(sweep[-1] - vdd) > 1e-6:
        raise SimulationError("the population sweep stopped short (%d of %d points)" % (sweep.size, points))
    margin = butterfly.margin(sweep, outputs.T[0::2], outputs.T[1::2])
    names = ["delvto_%d_%s" % (cell, column) for cell in range(cells) for column in COLUMNS]
    return margin, read_echoes(log, names).reshape(cells, len(COLUMNS))


# FLIP RUN AT THE TEST CONDITION

def bit_names(name):
    return {"left": "%s.xleft" % name, "right": "%s.xright" % name}


def flip_deck(header, netlist, vdd, temp, boost, skews, fixed, states, table):
    """Bitcells with clamped bitlines through one test-read stress, mismatch off.

    skews (one row of six a cell) are added to each device's delvto, and fixed rows set it
    outright (the shifted cells take exactly the delvto that they had in the field run).
    states holds the stored q of every cell, skewed cells first.
    """
    skews, fixed = np.atleast_2d(skews), np.atleast_2d(fixed)
    names = ["xskew%d" % index for index in range(len(skews))] + ["xshift%d" % index for index in range(len(fixed))]
    if len(states) != len(names):
        raise SimulationError("%d stored states for %d cells" % (len(states), len(names)))
    wordline = "PWL(0 0 %g 0 %g %g %g %g %g %g %g %g %g 0)" % (
        WORD_RISE, WORD_RISE + EDGE, vdd, KICK, vdd, KICK + EDGE, vdd + boost,
        WORD_FALL, vdd + boost, WORD_FALL + EDGE)
    outputs = " ".join("v(%s.q)" % name for name in names)
    lines = ["* model: flip run of skewed and shifted bitcells at %g C" % temp,
             ".include %s" % Path(header).resolve(),
             ".temp %g" % temp,
             ".include %s" % Path(netlist).resolve(),
             "",
             "* SUPPLY, BITLINES HELD AT VDD, WORD LINE THROUGH THE DRIVER'S RESISTANCE",
             "vdd vdd 0 %g" % vdd, "vbl bl 0 %g" % vdd,
             "vwl wlsource 0 %s" % wordline, "rwl wlsource wl 1k", ""]
    lines += ["%s bl bl wl vdd 0 ricbo_bitcell" % name for name in names]
    lines += [".ic " + " ".join("v(%s.q)=%g v(%s.qb)=%g" % (name, vdd * state, name, vdd * (1 - state))
                                for name, state in zip(names, states))]
    # No device bypass here: at tt it moved the tail check's flip threshold from 10.1 to
    # 6.1 mV and one of its 24 calls, and saved no time.
    lines += ["", ".control", "set num_threads=1"]
    for index, row in enumerate(skews):
        for column, offset in zip(COLUMNS, row):
            lines += add_lines(device_path(bit_names(names[index]), column), offset)
    for index, row in enumerate(fixed):
        for column, value in zip(COLUMNS, row):
            lines.append("alter %s = %.6g" % (device_path(bit_names(names[len(skews) + index]), column), value))
    for name in names:
        for column in COLUMNS:
            lines += echo_lines("delvto_%s_%s" % (name, column), device_path(bit_names(name), column))
    lines += ["save " + outputs, "tran 20p %g" % READ_AT,
              "wrdata %s %s" % (table, outputs), ".endc", ".end", ""]
    return "\n".join(lines), names


def flip_results(folder, log, table, names, states, vdd):
    """Which cells lost their stored state, and every device's delvto after the skews."""
    time, q = read_table(Path(folder) / table, len(names))
    if time[-1] < READ_AT * 0.999:
        raise SimulationError("the flip run stopped at %.3g s" % time[-1])
    held = waveform.sample(time, q, [1e-9 * 0.5])[0]
    start = waveform.logic(held, vdd)
    if np.any(start != np.asarray(states)):
        raise SimulationError("a cell did not start in its stored state")
    final = waveform.logic(q[-1], vdd)
    if np.any(final < 0):
        raise SimulationError("a cell is undecided at the end of the flip run")
    echoed = ["delvto_%s_%s" % (name, column) for name in names for column in COLUMNS]
    return final != np.asarray(states), read_echoes(log, echoed).reshape(len(names), len(COLUMNS))
