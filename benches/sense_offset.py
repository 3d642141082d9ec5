import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

from ricbo import deck, spice, waveform  # noqa: E402
from ricbo.offset import switching_point  # noqa: E402
import make_netlists  # noqa: E402

SAMPLES = 100
GROUP = make_netlists.COLUMNS            # amplifiers on one read path, as in the macro

# SEARCH
# Each instance's switching point is bisected: every slot fires each amplifier at the middle
# of its own bracket and keeps the half on the side its latch did not take. An instance at ss
# had its switching point at the edge of a sweep of +/-39 mV (about 3.4 offset sigmas), so
# the brackets start at +/-60 mV.
SEARCH_MV = 60.0
# Six slots leave a bracket of 120 mV / 2**6 = 1.9 mV; taking its middle adds a variance
# of width**2 / 12 = 0.29 mV**2, 0.2 % of sigma squared at tt (11.8 mV), and a seventh slot
# would cost a seventh more time.
SLOTS = 6
RESOLVE_SPLIT_MV = 50
BITLINE_FF = 25                          # 11 fF of wire and the junctions of 16 cells, clamp, precharge and write driver
# What the isolation device, the sense node behind it and the bench precharge add to each
# line: with the current set for 25 fF alone the lines fell at 0.70 of the read's slew.
SENSE_SIDE_FF = 11

# SLOT TIMING (from the start of each firing's slot)
EDGE = 75e-12
RBL_START = 0.2e-9
GRID = 10e-12
# Firings follow each other PERIOD apart: a slot of 3 ns left a few mV of the previous
# firing on the bitlines, so that each decision moved the next slot's split by about 1.4 mV
# (fast_n_slow_p); the restore has 2.2 ns after ISOLATE reopens and a 4 um bench precharge.
PERIOD = 3.5e-9
RESTORE = 1.3e-9
SAMPLE = 2.5e-9
# Each slot of the search is a transient of its own: from the operating point, a read that
# conditions the amplifiers (every instance at CONDITION_MV), its restore, and then the read
# at each instance's own differential PERIOD later. Without it each slot fired from the
# operating point, where the latch's tail stands at 1.375 V against 1.15 V 2.2 ns after a
# restore (tt), and offset sigma came out 4.0 % below the 31-slot sweep's at tt and 2.0 %
# below at ss (measured).
CONDITION_MV = -RESOLVE_SPLIT_MV
# Fine steps over each firing, at most 5 ps (half the latch's regeneration time constant),
# from a comb whose teeth stand deck.TOOTH_PER_STEP steps apart. The window is the bench's
# own, longer than the macro's: slots near a switching point start the latch from under a
# millivolt and need up to 115 ps more at ss than a read from 150 mV. Each latch is read at
# the end of the span that must have had the fine step.
WINDOW_NS = (-0.1, 0.45)                 # comb about SAE's rise in the timing run
FIRING_NS = (-0.05, 0.40)                # about each path's own SAE rise, checked
DECISION_NS = FIRING_NS[1]               # after SAE's rise in the timing run
LOOSE_STEP = 0.25e-9                     # outside the firings the sources are linear ramps
# SOLVER (measured at tt)
# Device bypass in the nominal run, without KLU: with KLU and bypass the mismatch deck's
# operating point came out false after dynamic gmin stepping failed (SAE at 0.96 V, sense
# nodes at 1.07 V), and with KLU alone it took 54 s of gmin stepping. The search runs
# without bypass. Without it, each instance's BL - BLB at SAE less its set differential
# held to 0.01 mV from slot to slot; with it, that error's spread over the instances grew
# from 0.34 mV to up to 0.80 mV in some slots and its largest from 1.15 to 1.9 mV, twice
# the final bracket; offset sigma moved 1.0 %, and 0.9 % more at half the step; and the
# search took as long (166 CPU s either way, before the conditioning read). Each slot
# checks the state it starts from.
SOLVER = [spice.BYPASS]
IDLE = 0.1                               # SAE below, and every line and sense node above 1 - IDLE, of VDD


@dataclass(frozen=True)
class Read:
    """A read in the macro: the lower bitline's slew just before SAE, RBL's slew, the split
    at SAE and the lower bitline's whole fall."""
    slew: float                          # V/s
    replica_slew: float                  # V/s
    split: float                         # V
    drop: float                          # V


# The standalone bench holds no macro, so it takes the read of sense_margin at tt
# (extracted core, 5 ps steps over the firing). sense_margin passes its own at each corner.
READ_TT = Read(slew=1.55e9, replica_slew=5.05e9, split=0.26, drop=0.72)

# READ PATH
# The control's own devices from RBL to SAE, GATE_B and ISOLATE, with the other gates on
# saeb, copied out of the control's netlist at every run. nwrite and clkd are high in a read.
READ_PATH = ["XMN12", "XMP12", "XMN13", "XMP13", "XMN14", "XMP14", "XMN55", "XMP55",
             "XMN27", "XMP27", "XMN28", "XMP28", "XMN29", "XMP29", "XMN40", "XMP40",
             "XMP50", "XMP51", "XMP52", "XMN50", "XMN51", "XMN52",
             "XMN26", "XMP26", "XMN15", "XMP15", "XMN16", "XMP16", "XMN17", "XMP17"]
READ_TIES = {"nwrite": "VDD", "clkd": "VDD"}
CONTROL = ROOT / "cells" / "ricbo_control.spice"


def copy_devices(text, devices, ties=None):
    """Device lines of a netlist, by name, without comments; nets in ties are renamed."""
    ties = ties or {}
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split(";")[0].split()
        if fields and fields[0] in devices:
            if fields[0] in found:
                raise ValueError("%s appears twice" % fields[0])
            found[fields[0]] = [ties.get(field, field) for field in fields]
    missing = [device for device in devices if device not in found]
    if missing:
        raise ValueError("the netlist has no %s" % ", ".join(missing))
    return [" ".join(found[device]) for device in devices]


def read_path(text, devices=READ_PATH, ties=READ_TIES):
    """Subcircuit read_path VDD VSS RBL SAE GATE_B ISOLATE from the control's device lines."""
    lines = [".subckt read_path VDD VSS RBL SAE GATE_B ISOLATE"]
    lines += copy_devices(text, devices, ties)
    wires = {"SAE": make_netlists.ACROSS_COLUMNS_FF, "GATE_B": make_netlists.ACROSS_COLUMNS_FF,
             "ISOLATE": make_netlists.ACROSS_COLUMNS_FF, "WLOFF": make_netlists.ACROSS_ROWS_FF,
             "WLEN": make_netlists.ACROSS_ROWS_FF}
    lines += ["Cw_%s %s VSS %dF" % (net.lower(), net, load) for net, load in wires.items()]
    lines.append(".ends read_path")
    return "\n".join(lines)


# AMPLIFIER FRONT END
# The offset is decided at the sense nodes, so the mismatch run holds each amplifier's
# devices up to the SR latch's input stages (isolation, latch pair, loads, foot, the SET and
# RESET inverters and the inverters behind them, which load those), copied out of the
# amplifier's netlist at every run. The SR latch and Q buffer, 20 of its 42 devices, are
# left out: at 125 ms a time step the whole cells made the run take about 24 minutes at
# fast_n_slow_p. Q's path is checked by the nominal run and by the march at every corner.
FRONT_END = ["XMPIL", "XMPIR", "XMNL1", "XMNL2", "XMNR1", "XMNR2", "XDUM1", "XDUM2", "XDUM3", "XDUM4",
             "XMPL", "XMPR", "XMNF1", "XMNF2", "XMNSET", "XMPSET", "XMNRST", "XMPRST", "XMNSB", "XMPSB",
             "XMNRB", "XMPRB"]
SENSEAMP = ROOT / "cells" / "ricbo_senseamp.spice"
# GATE_B's load that the front ends leave out: four NOR inputs in each of 16 SR latches,
# 0.84 um of NMOS and 3.36 um of PMOS gate, about 7.5 fF an amplifier.
GATE_B_FF = 120


def front_end(text):
    """Subcircuit senseamp_front VDD VSS FIRE ISOLATE BL BLB from the amplifier's lines."""
    lines = [".subckt senseamp_front VDD VSS FIRE ISOLATE BL BLB"]
    lines += copy_devices(text, FRONT_END)
    lines.append(".ends senseamp_front")
    return "\n".join(lines)


# BITLINES
# Each bitline is its capacitance, discharged by a current source at the read's slew and
# precharged by a PMOS, so a kick from the amplifier stays on it as in the macro.
BITLINE = """
.subckt bitline_pair VDD PRE_N IBL IBLB BL BLB
CBL BL 0 %(ff)df
CBLB BLB 0 %(ff)df
GBL BL 0 IBL 0 1
GBLB BLB 0 IBLB 0 1
XPBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bitline_pair
""" % {"ff": BITLINE_FF}


def ramps(read, sae, differential):
    """Start and stop of the BL and BLB discharges for one firing, in s from the slot start.

    Both lines fall at the read's slew and meet SAE at the read's common mode (the lower
    line less half the split), BL - BLB = differential there. Both stop where the read's
    lower line stops falling.
    """
    if read.slew <= 0 or read.split <= 0 or read.drop < read.split:
        raise ValueError("a read needs a positive slew and split and a drop of at least the split: %r" % (read,))
    middle = sae - read.split / (2 * read.slew)
    shift = differential / (2 * read.slew)
    stop = sae + (read.drop - read.split) / read.slew
    return {"BL": (middle + shift, stop), "BLB": (middle - shift, stop)}


def pwl(points):
    return "PWL(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def stimulus(differentials_mv, vdd, read, sae):
    """RBL, precharge and bitline current sources for a run of firings, one slot a firing
    (the nominal run)."""
    current = read.slew * (BITLINE_FF + SENSE_SIDE_FF) * 1e-15
    rbl = [(0.0, vdd)]
    precharge = [(0.0, 0.0)]
    sources = {"BL": [(0.0, 0.0)], "BLB": [(0.0, 0.0)]}
    for slot, differential in enumerate(differentials_mv):
        start = slot * PERIOD
        rbl += [(start + RBL_START, vdd), (start + RBL_START + vdd / read.replica_slew, 0.0),
                (start + RESTORE, 0.0), (start + RESTORE + EDGE, vdd)]
        lines = ramps(read, sae, differential * 1e-3)
        first = min(begin for begin, _ in lines.values())
        precharge += [(start + first - 2 * EDGE, 0.0), (start + first - EDGE, vdd),
                      (start + RESTORE, vdd), (start + RESTORE + EDGE, 0.0)]
        for name, (begin, end) in lines.items():
            sources[name] += [(start + begin, 0.0), (start + begin + 1e-12, current),
                              (start + end, current), (start + end + 1e-12, 0.0)]
    return "\n".join([
        "VDD VDD 0 %g" % vdd,
        "VRBL RBL 0 " + pwl(rbl),
        "VPRE PRE_N 0 " + pwl(precharge),
        "VIBL IBL 0 " + pwl(sources["BL"]),
        "VIBLB IBLB 0 " + pwl(sources["BLB"]),
    ])


def currents(read, sae, differential):
    """PWL values (time, value, time, value and so on) of the BL and BLB current-control
    sources of one slot: the conditioning read, then the read at a differential (V) PERIOD
    later, each with the nominal run's edges. Both lines stop at the same instant, written
    alike in every source. With PULSE sources, whose ends ngspice adds up from delay, rise
    and width, a slot at tt stopped with "timestep too small" where they ended; the same
    slot ran with these."""
    current = read.slew * (BITLINE_FF + SENSE_SIDE_FF) * 1e-15
    first = ramps(read, sae, CONDITION_MV * 1e-3)
    second = ramps(read, sae, differential)
    values = {}
    for name in ("BL", "BLB"):
        points = [(0.0, 0.0)]
        for start, (begin, end) in ((0.0, first[name]), (PERIOD, second[name])):
            points += [(start + begin, 0.0), (start + begin + 1e-12, current),
                       (start + end, current), (start + end + 1e-12, 0.0)]
        values[name] = tuple(value for point in points for value in point)
    return values


def numbers(values):
    return " ".join("%.9g" % value for value in values)


def search_sources(vdd, read, sae):
    """RBL, precharge and a pair of current-control sources for each amplifier, for one
    slot from the start of a transient. For the second read the precharge turns off before
    the earliest line of the widest differential of the search, the same in every slot."""
    fall = vdd / read.replica_slew
    rbl = [(0.0, vdd), (RBL_START, vdd), (RBL_START + fall, 0.0), (RESTORE, 0.0), (RESTORE + EDGE, vdd),
           (PERIOD + RBL_START, vdd), (PERIOD + RBL_START + fall, 0.0)]
    conditioning = min(begin for begin, _ in ramps(read, sae, CONDITION_MV * 1e-3).values())
    first = min(begin for begin, _ in ramps(read, sae, SEARCH_MV * 1e-3).values())
    if min(first, conditioning) - 2 * EDGE <= 0 or sae + WINDOW_NS[1] * 1e-9 >= RESTORE:
        raise ValueError("SAE at %.3f ns leaves no room for the precharge before it or the restore after it"
                         % (sae * 1e9))
    precharge = [(0.0, 0.0), (conditioning - 2 * EDGE, 0.0), (conditioning - EDGE, vdd),
                 (RESTORE, vdd), (RESTORE + EDGE, 0.0),
                 (PERIOD + first - 2 * EDGE, 0.0), (PERIOD + first - EDGE, vdd)]
    lines = ["VDD VDD 0 %g" % vdd,
             "VRBL RBL 0 " + pwl(rbl),
             "VPRE PRE_N 0 " + pwl(precharge)]
    sources = currents(read, sae, 0.0)
    for amplifiers in groups():
        for n in amplifiers:
            lines += ["VIBL%d IBL%d 0 PWL(%s)" % (n, n, numbers(sources["BL"])),
                      "VIBLB%d IBLB%d 0 PWL(%s)" % (n, n, numbers(sources["BLB"]))]
    return "\n".join(lines)


def alter_lines(read, sae, differentials_mv):
    """Control lines that set the sources of instances 0, 1 and so on to their own
    differentials (mV)."""
    lines = []
    for n, differential in enumerate(differentials_mv):
        for name, vector in currents(read, sae, differential * 1e-3).items():
            lines.append("alter @vi%s%d[pwl] = [ %s ]" % (name.lower(), n, numbers(vector)))
    return lines


def comb(windows_ns, scale):
    """The comb's PWL source, with a corner every deck.TOOTH_PER_STEP fine steps over each window."""
    return "\n".join(deck.comb_source("COMB", deck.teeth(windows_ns, deck.SENSE_STEP_PS, scale)))


def header(environment, title, mismatch):
    lines = ["* " + title, ".include %s" % environment["header"]]
    # The header's own .option seed fixes the draw. ngspice keeps the first seed option and
    # ignores any later one, so the deck sets none.
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [".include %s" % environment["netlist"], read_path(CONTROL.read_text()), BITLINE]
    if mismatch:
        lines.append(front_end(SENSEAMP.read_text()))
    return "\n".join(lines)


def group(index, amplifiers, supply="VDD", amplifier_supply="VDD", front=False, own_sources=False):
    """One read path and its amplifiers (whole, or front ends), each on a bitline pair of its
    own, driven by the shared current-control nodes IBL and IBLB or by its own."""
    lines = ["XPATH%d %s 0 RBL SAE%d GATE_B%d ISOLATE%d read_path" % (index, supply, index, index, index)]
    if front:
        lines.append("CGATE%d GATE_B%d 0 %dF" % (index, index, GATE_B_FF))
    for n in amplifiers:
        controls = ("IBL%d IBLB%d" % (n, n)) if own_sources else "IBL IBLB"
        lines.append("XLINES%d VDD PRE_N %s BL%d BLB%d bitline_pair" % (n, controls, n, n))
        if front:
            lines.append("XSA%d %s 0 SAE%d ISOLATE%d BL%d BLB%d senseamp_front"
                         % (n, amplifier_supply, index, index, n, n))
        else:
            lines += ["XSA%d %s 0 SAE%d GATE_B%d ISOLATE%d BL%d BLB%d Q%d ricbo_senseamp"
                      % (n, amplifier_supply, index, index, index, n, n, n),
                      "CQ%d Q%d 0 %dF" % (n, n, make_netlists.Q_WIRE_FF)]
    return lines


def timing_deck(environment, read):
    """One read path with its amplifiers and precharged bitlines: when SAE rises."""
    vdd = environment["vdd"]
    rbl = [(0.0, vdd), (RBL_START, vdd), (RBL_START + vdd / read.replica_slew, 0.0)]
    return "\n".join([
        header(environment, "ricbo_senseamp read path timing, nominal devices", mismatch=False),
        "VDD VDD 0 %g" % vdd,
        "VRBL RBL 0 " + pwl(rbl),
        "VPRE PRE_N 0 0",
        "VIBL IBL 0 0",
        "VIBLB IBLB 0 0",
        "\n".join(group(0, range(GROUP))),
        ".meas tran sae_rise WHEN v(sae0)=%g RISE=1" % (vdd / 2),
        ".control", "set num_threads=1", "save v(sae0)", "tran 1p %g 0 5p" % PERIOD, "quit", ".endc", ".end", ""])


def sae_instant(environment, read, folder):
    """SAE's rise from the slot start, with the read's own RBL slew."""
    text = spice.run(timing_deck(environment, read), folder, "sense_timing")
    return spice.values(text, ["sae_rise"])["sae_rise"]


def nominal_deck(environment, read, sae, scale=1.0):
    """Two firings, at +50 and -50 mV, of nominal whole amplifiers, each with a flop's input
    on Q as in the macro. The amplifiers draw from VSA and their read path from VPATH."""
    vdd = environment["vdd"]
    half = vdd / 2
    sequence = [RESOLVE_SPLIT_MV, -RESOLVE_SPLIT_MV]
    if sae + WINDOW_NS[1] * 1e-9 >= RESTORE:
        raise ValueError("SAE at %.3f ns leaves its fine steps past the restore at %.3f ns"
                         % (sae * 1e9, RESTORE * 1e9))
    windows = [((slot * PERIOD + sae) * 1e9 + WINDOW_NS[0], (slot * PERIOD + sae) * 1e9 + WINDOW_NS[1])
               for slot in range(len(sequence))]
    return "\n".join([
        header(environment, "ricbo_senseamp resolve time and charge, nominal devices", mismatch=False),
        stimulus(sequence, vdd, read, sae),
        "VSA VDD SUPPLY 0",
        "VPATH VDD PATH_SUPPLY 0",
        "\n".join(group(0, range(GROUP), "PATH_SUPPLY", "SUPPLY")),
        "\n".join("XFLOP%d 0 Q%d 0 0 VDD VDD CAPTURED%d sky130_fd_sc_hd__dfxtp_1" % (n, n, n) for n in range(GROUP)),
        comb(windows, scale),
        "\n".join(".ic v(xsa%d.hold)=0" % n for n in range(GROUP)),
        ".meas tran resolve_one TRIG v(sae0) VAL=%g RISE=1 TARG v(xsa0.set) VAL=%g RISE=1" % (half, half),
        ".meas tran resolve_zero TRIG v(sae0) VAL=%g RISE=2 TARG v(xsa0.reset) VAL=%g RISE=1" % (half, half),
        ".meas tran q_one TRIG v(sae0) VAL=%g RISE=1 TARG v(q0) VAL=%g RISE=1" % (half, half),
        ".meas tran q_zero TRIG v(sae0) VAL=%g RISE=2 TARG v(q0) VAL=%g FALL=1" % (half, half),
        ".meas tran sae_edge TRIG v(sae0) VAL=%g RISE=1 TARG v(sae0) VAL=%g RISE=1" % (0.1 * vdd, 0.9 * vdd),
        ".meas tran q_end_one FIND v(q0) AT=%g" % SAMPLE,
        ".meas tran q_end_zero FIND v(q0) AT=%g" % (PERIOD + SAMPLE),
        ".meas tran charge INTEG i(vsa) FROM=0 TO=%g" % (2 * PERIOD),
        ".meas tran path_charge INTEG i(vpath) FROM=0 TO=%g" % (2 * PERIOD),
        ".control",
        "set num_threads=1",
        ] + SOLVER + [
        "save v(sae0) v(q0) v(xsa0.set) v(xsa0.reset) i(vsa) i(vpath)",
        "tran %g %g 0 %g" % (GRID, 2 * PERIOD, LOOSE_STEP * scale),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def groups():
    """Amplifiers of each read path: every path drives GROUP of them as in the macro, and
    the last path's amplifiers past SAMPLES are its load only, at 0 mV in every second read."""
    count = -(-SAMPLES // GROUP)
    return [range(index * GROUP, (index + 1) * GROUP) for index in range(count)]


def recorded():
    """Vectors written after each slot: SAE of every path, then BL, BLB, SBL and SBLB of
    every instance."""
    vectors = ["v(sae%d)" % index for index in range(len(groups()))]
    vectors += ["v(bl%d) v(blb%d) v(xsa%d.sbl) v(xsa%d.sblb)" % ((n,) * 4) for n in range(SAMPLES)]
    return " ".join(vectors)


def mismatch_deck(environment, read, sae, scale=1.0):
    """The population with a pair of sources of its own on every amplifier; the search's
    session sets them and runs each slot."""
    vdd = environment["vdd"]
    instances = []
    for index, amplifiers in enumerate(groups()):
        instances += group(index, amplifiers, front=True, own_sources=True)
    windows = [((start + sae) * 1e9 + WINDOW_NS[0], (start + sae) * 1e9 + WINDOW_NS[1]) for start in (0.0, PERIOD)]
    return "\n".join([
        header(environment, "ricbo_senseamp offset, %d instances with the kit's mismatch" % SAMPLES,
               mismatch=True),
        search_sources(vdd, read, sae),
        "\n".join(instances),
        comb(windows, scale),
        ".control",
        "set num_threads=1",
        "save " + recorded(),
        ".endc",
        ".end",
        "",
    ])


def slot_lines(read, sae, differentials_mv, table, scale=1.0):
    """Control lines of one slot: every instance's differential, a transient from the
    operating point to the end of the second read's comb, and every time point of the
    recorded vectors."""
    stop = PERIOD + sae + WINDOW_NS[1] * 1e-9
    return alter_lines(read, sae, differentials_mv) + [
        "tran %g %g 0 %g" % (GRID, stop, LOOSE_STEP * scale),
        "wrdata %s %s" % (table, recorded()),
    ]


def check_firings(time, sae, vdd, scale=1.0):
    """SAE's rise (s) in the second read on each read path (a column of sae) in one slot,
    and the longest step (ps) over any firing. Each SAE must rise once in each read, the
    record must run past the second firing's span, and each firing must have had the fine
    step, or the run is void."""
    sae = np.atleast_2d(np.asarray(sae, dtype=float).T).T
    rises = []
    for index in range(sae.shape[1]):
        found = waveform.crossings(time, sae[:, index], vdd / 2, True)
        if len(found) != 2 or found[0] >= PERIOD or found[1] < PERIOD:
            raise waveform.MeasureError("SAE of path %d rose at %s ns in a slot, not once in each read"
                                        % (index, np.round(found * 1e9, 3).tolist()))
        rises.append(found)
    rises = np.array(rises)
    if time[-1] < rises.max() + FIRING_NS[1] * 1e-9:
        raise waveform.MeasureError("the slot ends %.1f ps after SAE, before the end of its firing"
                                    % ((time[-1] - rises.max()) * 1e12))
    longest = deck.longest_step_ps(time, rises.ravel() * 1e9, FIRING_NS)
    if longest > deck.SENSE_STEP_PS * scale * 1.001:
        raise waveform.MeasureError("a firing had a %.2f ps step, against %g ps" % (longest, deck.SENSE_STEP_PS * scale))
    return rises[:, 1], longest


def firing(time, table, vdd, sae, scale=1.0):
    """One slot's record (SAE of every path, then BL, BLB, SBL and SBLB of every instance):
    in the second read, BL - BLB (mV) at each instance's own SAE rise and SBL - SBLB (V) at
    the decision instant; and the longest step over any firing (ps). The slot must start
    idle: SAE low, lines and sense nodes high."""
    paths = len(groups())
    nodes = table[:, paths:]
    if nodes.shape[1] != 4 * SAMPLES:
        raise spice.SimulationError("a slot recorded %d node columns, not %d" % (nodes.shape[1], 4 * SAMPLES))
    # A false operating point would start the slot with SAE and the latches part way
    if np.max(table[0, :paths]) > IDLE * vdd or np.min(nodes[0]) < (1 - IDLE) * vdd:
        raise waveform.MeasureError("the slot starts from SAE at %.3f V and a line or sense node at %.3f V, "
                                    "not from the idle state" % (np.max(table[0, :paths]), np.min(nodes[0])))
    rises, longest = check_firings(time, table[:, :paths], vdd, scale)
    splits = np.empty(SAMPLES)
    for index, amplifiers in enumerate(groups()):
        columns = [n for n in amplifiers if n < SAMPLES]
        level = waveform.sample(time, nodes[:, [4 * n + k for n in columns for k in (0, 1)]], rises[index])[0]
        splits[columns] = (level[0::2] - level[1::2]) * 1e3
    level = waveform.sample(time, nodes[:, 2::4] - nodes[:, 3::4], PERIOD + sae + DECISION_NS * 1e-9)[0]
    return splits, level, longest


def bisect(brackets, levels):
    """Each instance's bracket (mV, rows of low and high) after a firing at its middle.

    levels is SBL - SBLB (V) of each instance at the decision instant: a latch on BL's side
    puts the switching point below the middle, one on BLB's side above it. A latch still
    near its midpoint there is taken by the sign of its level, as in the 31-slot sweep that
    this search replaced: at ss 197 of its 3100 latches were within VDD/2 of their midpoint
    at the decision instant (measured), each with the sign of its split less its switching
    point, down to a level of 2 mV at 11 uV from it; voiding such runs would void every run
    at ss. A sign taken wrongly that close to the switching point moves the result by no
    more than that distance. A level of zero, a non-finite one, or a missing or extra one
    voids the run.
    """
    brackets = np.array(brackets, dtype=float)
    if brackets.ndim != 2 or brackets.shape[1] != 2 or not np.all(brackets[:, 0] < brackets[:, 1]):
        raise ValueError("brackets must be rows of low and high, low below high")
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError("decisions are not numbers: %r" % (levels,)) from error
    if levels.shape != (len(brackets),):
        raise ValueError("%s decisions for %d instances" % (levels.shape, len(brackets)))
    unread = np.nonzero(~np.isfinite(levels) | (levels == 0))[0]
    if len(unread):
        raise ValueError("instances %s have no decision (levels %s)" % (unread.tolist(), levels[unread].tolist()))
    middle = brackets.mean(axis=1)
    above = levels > 0
    brackets[above, 1] = middle[above]
    brackets[~above, 0] = middle[~above]
    return brackets


def switching_points(levels, splits):
    """Each instance's switching point (mV) and final bracket (mV), from its firings: rows
    are slots, columns instances, splits the BL - BLB measured at SAE. The point is
    interpolated between the two firings that end the final bracket, each weighed by its
    signed level, as in the 31-slot sweep (the middle when both latches are at full swing).

    An instance whose latch took one side at every firing has its bracket at the edge of
    the search, and its switching point may lie outside it: that fails, as does a level or
    split that is missing or unread, or firings whose decisions change sign more than once.
    """
    levels = np.asarray(levels, dtype=float)
    splits = np.asarray(splits, dtype=float)
    if levels.ndim != 2 or levels.shape != splits.shape or len(levels) < 1:
        raise ValueError("levels %s and splits %s are not one row a slot" % (levels.shape, splits.shape))
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(splits))) or np.any(levels == 0):
        raise ValueError("a decision or a split is missing")
    points = np.empty(levels.shape[1])
    widths = np.empty(levels.shape[1])
    for column in range(levels.shape[1]):
        low = np.nonzero(levels[:, column] < 0)[0]
        high = np.nonzero(levels[:, column] > 0)[0]
        if not len(low) or not len(high):
            side = "BL's" if len(high) else "BLB's"
            raise ValueError("instance %d took %s side at every firing: its bracket ends at the edge "
                             "of +/-%g mV" % (column, side, SEARCH_MV))
        below, above = splits[low[-1], column], splits[high[-1], column]
        try:
            points[column] = switching_point(zip(splits[:, column], levels[:, column]))
        except ValueError as error:
            raise ValueError("instance %d: %s" % (column, error)) from error
        if not below < points[column] < above:
            raise ValueError("instance %d: its bracket's ends had splits of %.3f and %.3f mV, in the wrong order"
                             % (column, below, above))
        widths[column] = above - below
    return points, widths


@dataclass(frozen=True)
class Search:
    offsets: np.ndarray                  # mV, one an instance
    widths: np.ndarray                   # final bracket, mV
    longest_step_ps: float               # over any firing of any slot
    weak_decisions: int                  # latches within VDD/2 of their midpoint at the decision


def search(environment, read=READ_TT, scale=1.0, sae=None):
    """Bisect every instance's switching point, SLOTS slots in one ngspice process. sae is
    SAE's rise in the timing run, run here when not given."""
    folder = Path(environment["dir"])
    vdd = environment["vdd"]
    if sae is None:
        sae = sae_instant(environment, read, folder)
    brackets = np.tile([-SEARCH_MV, SEARCH_MV], (SAMPLES, 1))
    levels, splits, longest, weak = [], [], 0.0, 0
    with spice.Session(mismatch_deck(environment, read, sae, scale), folder, "sense_mismatch") as session:
        for slot in range(SLOTS):
            table = folder / ("slot%d.txt" % slot)
            if table.exists():
                table.unlink()
            differentials = brackets.mean(axis=1)
            session.send(slot_lines(read, sae, differentials, table.name, scale))
            time, columns = spice.read_table(table, len(groups()) + 4 * SAMPLES)
            split, level, step = firing(time, columns, vdd, sae, scale)
            longest = max(longest, step)
            brackets = bisect(brackets, level)
            weak += int(np.count_nonzero(np.abs(level) < vdd / 2))
            levels.append(level)
            splits.append(split)
    offsets, widths = switching_points(levels, splits)
    return Search(offsets, widths, longest, weak)


def offsets_mv(environment, read=READ_TT, scale=1.0):
    """Switching point of every instance in the mismatch run, in mV of bitline split at SAE."""
    return search(environment, read, scale).offsets


def offset_sigma_mv(environment, read=READ_TT, scale=1.0):
    return float(np.std(offsets_mv(environment, read, scale), ddof=1))


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense amplifier offset population and nominal firing")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="fine and loose steps times this (0.5 for the convergence rerun)")
    args = parser.parse_args(argv)
    if not 0 < args.scale <= 1:
        raise ValueError("--scale must be in (0, 1], not %g" % args.scale)
    environment = spice.environment()
    vdd = environment["vdd"]
    folder = Path(environment["dir"])

    # NOMINAL RUN
    sae = sae_instant(environment, READ_TT, folder)
    text = spice.run(nominal_deck(environment, READ_TT, sae, args.scale), folder, "sense_nominal")
    nominal = spice.values(text, ["resolve_one", "resolve_zero", "q_one", "q_zero", "q_end_one",
                                  "q_end_zero", "charge", "path_charge", "sae_edge"])
    if nominal["q_end_one"] < 0.9 * vdd or nominal["q_end_zero"] > 0.1 * vdd:
        raise spice.SimulationError("nominal amplifier read %.3f V and %.3f V for +/-%d mV"
                                    % (nominal["q_end_one"], nominal["q_end_zero"], RESOLVE_SPLIT_MV))

    # MISMATCH RUN
    result = search(environment, READ_TT, args.scale, sae)
    offsets = result.offsets

    # FIGURES
    figures = {
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "offset_worst_mv": float(np.max(np.abs(offsets))),
        "resolve_ps": max(nominal["resolve_one"], nominal["resolve_zero"]) * 1e12,
        "q_delay_ps": max(nominal["q_one"], nominal["q_zero"]) * 1e12,
        "fire_charge_fc": nominal["charge"] / 2 / GROUP * 1e15,
        "drive_charge_fc": nominal["path_charge"] / 2 / GROUP * 1e15,
        "sae_edge_ps": nominal["sae_edge"] * 1e12,
        "n_samples": len(offsets),
        "search_slots": SLOTS,
        "bracket_mv": float(np.max(result.widths)),
        "weak_decisions": result.weak_decisions,
        "firing_step_ps": result.longest_step_ps,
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
        print("sense_offset: %s" % error, file=sys.stderr)
        sys.exit(1)
