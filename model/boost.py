import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from ricbo import waveform, wlcore_boost
from ricbo.spice import SimulationError, read_table

# CHARGE STEP
# A current ramp puts a known charge on the floating VDDWL where the kick would come, with
# the kick node held at VSS. It lifts VDDWL by about the boost, so the junctions sit where
# they sit in a test read.
STEP_START = 23.7e-9
STEP_END = 24.0e-9
STEP_CHARGE = 0.18e-12
RELEASE_MARGIN = 0.3e-9      # MP_TEST must be off this long before the step
BEFORE_STEP = 0.1e-9
SETTLE = 0.5e-9              # as the core bench's stress window
KICK_THRESHOLD = 0.1
WINDOW_END = 29.8e-9
STOP = 30e-9
PROBE_RAMP = (0.5e-9, 1.5e-9)
SIGNALS = ("v(vddwl)", "v(wl0)", "v(xdut.release)", "i(vcprobe)")

Terms = namedtuple("Terms", "vdd cc ctot q_release c_wordline v1 droop")


def boost(terms):
    """Word-line lift above VDD by charge conservation on VDDWL, V."""
    t = terms
    return (t.vdd * t.cc + t.q_release - t.c_wordline * (t.vdd - t.v1)) / t.ctot - t.droop


# COUPLING CAPACITOR FROM THE NETLIST

def coupling(netlist):
    """Cc as the bench's netlist draws it: MIM units and plain capacitors between VDDWL and kick.

    Returns (units, unit_size, extra): the number of cap_mim_m3_1 units, their (w, l) in um,
    and the farads of other capacitors across the same two nets (the extracted wiring).
    """
    text = Path(netlist).read_text()
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+ricbo_wlcore\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SimulationError("%s holds no ricbo_wlcore" % netlist)
    pair = {"vddwl", "kick"}
    units, sizes, extra = 0, set(), 0.0
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) < 4 or {fields[1].lower(), fields[2].lower()} != pair:
            continue
        if fields[0][0] in "xX" and fields[3].lower() == "sky130_fd_pr__cap_mim_m3_1":
            width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line)
            length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line)
            if not (width and length) or re.search(r"\bm\s*=", line):
                raise SimulationError("MIM unit without w and l, or with m: %s" % line.strip())
            units += 1
            sizes.add((float(width.group(1)), float(length.group(1))))
        elif fields[0][0] in "cC":
            extra += parse_value(fields[3])
    if units == 0:
        raise SimulationError("no cap_mim_m3_1 unit between VDDWL and kick in ricbo_wlcore")
    if len(sizes) != 1:
        raise SimulationError("the Cc units are not of one size: %s" % sorted(sizes))
    return units, sizes.pop(), extra


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def parse_value(token):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?\d+)?)([fpnum]?)[fF]?", token)
    if not match:
        raise SimulationError("capacitor value %r is not a number" % token)
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


# BLOCK RUNS

def deck(header, netlist, vdd, temp, unit_size):
    """The core bench's circuit, kick held low, charge step on VDDWL, two runs.

    The first run selects row 0 and the second leaves it unselected while the dummy word
    line still fires, so the difference of their capacitances is the selected row's load.
    """
    circuit = wlcore_boost.circuit()
    for old, new in ((".param rhold=1e12", ".param rhold=1"),
                     ("XSEL0 sel wlb0 ", "XSEL0 rowsel wlb0 ")):
        if circuit.count(old) != 1:
            raise SimulationError("the core bench does not hold '%s' once" % old.strip())
        circuit = circuit.replace(old, new)
    current = STEP_CHARGE / (STEP_END - STEP_START)
    width, length = unit_size
    lines = wlcore_boost.head("* model: booster terms at %g V and %g C" % (vdd, temp), header, netlist, vdd, temp,
                              circuit) + [
        "",
        "* ROW SELECT SWITCH, CHARGE STEP, MIM UNIT PROBE",
        ".param rowgain=1",
        "EROW rowsel 0 sel 0 {rowgain}",
        "IINJ 0 vddwl PWL(0 0 %g 0 %g %g %g %g %g 0)" % (STEP_START - 0.05e-9, STEP_START, current,
                                                      STEP_END - 0.05e-9, current, STEP_END),
        "XCPROBE cprobe 0 sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (width, length),
        "VCPROBE cprobe 0 PWL(0 0 %g 0 %g %g)" % (PROBE_RAMP[0], PROBE_RAMP[1], vdd),
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(SIGNALS),
        "tran 10p %g" % STOP,
        "wrdata boost_selected.txt " + " ".join(SIGNALS),
        "alterparam rowgain=0",
        "reset",
        "save " + " ".join(SIGNALS),
        "tran 10p %g" % STOP,
        "wrdata boost_unselected.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def _step(time, vddwl, release, vdd):
    """VDDWL just before the charge step, its lift by the step, and the release time."""
    released = waveform.crossing(time, release, 0.1 * vdd, True, after=21e-9)
    if released > STEP_START - RELEASE_MARGIN:
        raise SimulationError("MP_TEST is released at %.3g s, too close to the charge step" % released)
    before, after = waveform.sample(time, vddwl, [STEP_START - BEFORE_STEP, STEP_END + SETTLE])
    lift = after - before
    if lift < 0.05:
        raise SimulationError("the charge step lifted VDDWL by %.1f mV only" % (1e3 * lift))
    return before, lift, released


def terms(folder, vdd, units, unit_size, extra):
    """Charge-conservation terms from the two block runs."""
    folder = Path(folder)
    time, selected = read_table(folder / "boost_selected.txt", len(SIGNALS))
    other_time, unselected = read_table(folder / "boost_unselected.txt", len(SIGNALS))
    for record in (selected, unselected):
        if not np.all(np.isfinite(record)):
            raise SimulationError("a booster run holds a value that is not finite")

    # MIM unit from its probe ramp
    start, end = PROBE_RAMP
    probe = -selected[:, 3]
    span = (time >= start - 0.2e-9) & (time <= end + 0.2e-9)
    unit = float(np.trapezoid(probe[span], time[span])) / vdd
    if not 1e-15 < unit < 1e-13:
        raise SimulationError("the MIM probe reads %.3g F" % unit)
    cc = units * unit + extra

    # selected row: Ctot, V1, droop
    vddwl, wordline, release = selected[:, 0], selected[:, 1], selected[:, 2]
    _, lift, released = _step(time, vddwl, release, vdd)
    ctot = STEP_CHARGE / lift
    v1 = float(waveform.sample(time, wordline, released)[0])
    opened = waveform.crossing(time, vddwl, vdd + KICK_THRESHOLD, True, after=STEP_START) + SETTLE
    window = (time >= opened) & (time <= WINDOW_END)
    if np.count_nonzero(window) < 10:
        raise SimulationError("the stress window after the charge step holds too few points")
    level = float(waveform.sample(time, wordline, opened)[0])
    droop = level - float(wordline[window].min())

    # unselected row: release charge and the capacitance without the row
    before, lift_other, _ = _step(other_time, unselected[:, 0], unselected[:, 2], vdd)
    ctot_other = STEP_CHARGE / lift_other
    idle = float(waveform.sample(other_time, unselected[:, 0], 20.5e-9)[0])
    q_release = ctot_other * (before - idle)

    return Terms(vdd=vdd, cc=cc, ctot=ctot, q_release=q_release, c_wordline=ctot - ctot_other,
                 v1=v1, droop=droop), unit
