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
# Differentials swept, in mV: an instance at ss had its switching point at the edge of a
# sweep of +/-39 mV (about 3.4 offset sigmas), so the sweep reaches +/-60 mV in 4 mV steps.
SWEEP_MV = np.arange(-60, 61, 4)
RESOLVE_SPLIT_MV = 50
# A slot of 3 ns left a few mV of the previous firing on the bitlines, so that each decision
# moved the next slot's split by about 1.4 mV (fast_n_slow_p); the restore now has 2.2 ns
# after ISOLATE reopens and a 4 um bench precharge.
PERIOD = 3.5e-9
BITLINE_FF = 25                          # 11 fF of wire and the junctions of 16 cells, clamp, precharge and write driver
# What the isolation device, the sense node behind it and the bench precharge add to each
# line: with the current set for 25 fF alone the lines fell at 0.70 of the read's slew.
SENSE_SIDE_FF = 11

# SLOT TIMING (from the start of each firing's slot)
EDGE = 75e-12
RBL_START = 0.2e-9
RESTORE = 1.3e-9
SAMPLE = 2.5e-9
GRID = 10e-12
# Fine steps over each firing as in the macro's benches (ricbo.deck): at most 5 ps, half
# the latch's regeneration time constant, from a comb whose teeth stand 1.6 steps apart.
STEP = deck.SENSE_STEP_PS * 1e-12
TOOTH = deck.TOOTH_PER_STEP * STEP
WINDOW = (-0.1e-9, 0.45e-9)              # comb about each SAE rise
FIRING_NS = (-0.05, 0.40)                # span checked for fine steps; latches read at its end
LOOSE_STEP = 0.25e-9                     # between firings the sources are linear ramps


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
# amplifier's netlist at every run. The SR latch and Q buffer, 20 of its 35 devices, are
# left out: at 125 ms a time step the whole cells made the run take about 24 minutes at
# fast_n_slow_p. Q's path is checked by the nominal run and by the march at every corner.
FRONT_END = ["XMPIL", "XMPIR", "XMNL", "XMNR", "XMPL", "XMPR", "XMNF", "XMNSET", "XMPSET",
             "XMNRST", "XMPRST", "XMNSB", "XMPSB", "XMNRB", "XMPRB"]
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
    """RBL, precharge and bitline current sources for a run of firings, one slot a firing."""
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


def comb(slots, sae, scale):
    """A PWL source with a corner every TOOTH * scale over each firing, on a node of its own."""
    step = TOOTH * scale
    count = int(round((WINDOW[1] - WINDOW[0]) / step))
    corners = [slot * PERIOD + sae + WINDOW[0] + k * step for slot in range(slots) for k in range(count + 1)]
    pairs = ["0 0"] + ["%.6g %s" % (at, "1m" if k % 2 else "0") for k, at in enumerate(corners)]
    lines = ["VCOMB COMB 0 PWL("]
    for start in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[start:start + 8]))
    lines += ["+ )", "RCOMB COMB 0 1meg"]
    return "\n".join(lines)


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


def group(index, amplifiers, supply="VDD", front=False):
    """One read path and its amplifiers (whole, or front ends), each on a bitline pair of its own."""
    lines = ["XPATH%d %s 0 RBL SAE%d GATE_B%d ISOLATE%d read_path" % (index, supply, index, index, index)]
    if front:
        lines.append("CGATE%d GATE_B%d 0 %dF" % (index, index, GATE_B_FF))
        for n in amplifiers:
            lines += ["XLINES%d VDD PRE_N IBL IBLB BL%d BLB%d bitline_pair" % (n, n, n),
                      "XSA%d VDD 0 SAE%d ISOLATE%d BL%d BLB%d senseamp_front" % (n, index, index, n, n)]
        return lines
    for n in amplifiers:
        lines += [
            "XLINES%d VDD PRE_N IBL IBLB BL%d BLB%d bitline_pair" % (n, n, n),
            "XSA%d VDD 0 SAE%d GATE_B%d ISOLATE%d BL%d BLB%d Q%d ricbo_senseamp" % (n, index, index, index, n, n, n),
            "CQ%d Q%d 0 %dF" % (n, n, make_netlists.Q_WIRE_FF),
        ]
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
    vdd = environment["vdd"]
    half = vdd / 2
    sequence = [RESOLVE_SPLIT_MV, -RESOLVE_SPLIT_MV]
    return "\n".join([
        header(environment, "ricbo_senseamp resolve time and charge, nominal devices", mismatch=False),
        stimulus(sequence, vdd, read, sae),
        "VSA VDD SUPPLY 0",
        "VPATH VDD PATH_SUPPLY 0",
        "\n".join(group(0, range(GROUP), "PATH_SUPPLY")).replace("XSA0 VDD", "XSA0 SUPPLY", 1),
        "XFLOP 0 Q0 0 0 VDD VDD CAPTURED sky130_fd_sc_hd__dfxtp_1",
        comb(len(sequence), sae, scale),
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
        "save v(sae0) v(q0) v(xsa0.set) v(xsa0.reset) i(vsa) i(vpath)",
        "tran %g %g 0 %g" % (GRID, 2 * PERIOD, LOOSE_STEP * scale),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def groups():
    """Amplifiers of each read path: every path drives GROUP of them as in the macro, and
    the last path's amplifiers past SAMPLES are its load only."""
    count = -(-SAMPLES // GROUP)
    return [range(index * GROUP, (index + 1) * GROUP) for index in range(count)]


def mismatch_deck(environment, read, sae, scale=1.0):
    vdd = environment["vdd"]
    stop = len(SWEEP_MV) * PERIOD
    instances = []
    for index, amplifiers in enumerate(groups()):
        instances += group(index, amplifiers, front=True)
    saved = " ".join("v(sae%d)" % index for index in range(len(groups())))
    saved += " " + " ".join("v(bl%d) v(blb%d) v(xsa%d.sbl) v(xsa%d.sblb)" % ((n,) * 4) for n in range(SAMPLES))
    differences = "\n".join("let split%d = v(bl%d) - v(blb%d)\nlet latch%d = v(xsa%d.sbl) - v(xsa%d.sblb)"
                            % ((n,) * 6) for n in range(SAMPLES))
    written = " ".join("v(sae%d)" % index for index in range(len(groups())))
    written += " " + " ".join("split%d latch%d" % (n, n) for n in range(SAMPLES))
    return "\n".join([
        header(environment, "ricbo_senseamp offset, %d instances with the kit's mismatch" % SAMPLES,
               mismatch=True),
        stimulus(SWEEP_MV, vdd, read, sae),
        "\n".join(instances),
        comb(len(SWEEP_MV), sae, scale),
        ".control",
        "set num_threads=1",
        "save " + saved,
        "tran %g %g 0 %g" % (GRID, stop, LOOSE_STEP * scale),
        # Every time step, with each read path's SAE, for the step check; then the solution
        # on a 10 ps grid for the samples.
        "wrdata steps.txt " + " ".join("v(sae%d)" % index for index in range(len(groups()))),
        "linearize",
        differences,
        "wrdata outputs.txt " + written,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def sample(time, table, offset):
    """Columns of a table at one instant of every slot."""
    instants = np.arange(len(SWEEP_MV)) * PERIOD + offset
    picked = np.empty((len(instants), table.shape[1]))
    for column in range(table.shape[1]):
        picked[:, column] = np.interp(instants, time, table[:, column])
    if not np.all(np.isfinite(picked)):
        raise spice.SimulationError("non-finite samples in the mismatch run")
    return picked


def at_sae(time, sae, table, vdd, slots):
    """Columns of a table as SAE rises in each slot, one row a slot."""
    picked = np.empty((slots, table.shape[1]))
    for slot in range(slots):
        start = slot * PERIOD
        rise = waveform.crossing(time, sae, vdd / 2, True, after=start, before=start + RESTORE)
        picked[slot] = waveform.sample(time, table, rise)[0]
    return picked


def check_firings(time, sae, vdd, scale=1.0):
    """SAE must rise once in every slot and each firing must have had the fine step; the
    longest step over any firing (ps) is returned."""
    rises = waveform.crossings(time, sae, vdd / 2, True)
    slots = sorted(int(rise // PERIOD) for rise in rises)
    if slots != list(range(len(SWEEP_MV))):
        raise waveform.MeasureError("SAE rose in slots %s, not once in each of %d" % (slots, len(SWEEP_MV)))
    longest = deck.longest_step_ps(time, rises * 1e9, FIRING_NS)
    if longest > deck.SENSE_STEP_PS * scale * 1.001:
        raise waveform.MeasureError("a firing had a %.2f ps step, against %g ps"
                                    % (longest, deck.SENSE_STEP_PS * scale))
    return longest


def decision(sae):
    """Instant in each slot at which the latches are read: the end of the firing's fine
    steps, before RBL returns."""
    instant = sae + FIRING_NS[1] * 1e-9
    if sae + WINDOW[1] >= RESTORE:
        raise ValueError("SAE at %.3f ns leaves its fine steps past the restore at %.3f ns"
                         % (sae * 1e9, RESTORE * 1e9))
    return instant


def offsets_mv(environment, read=READ_TT, scale=1.0):
    """Switching point of every instance in the mismatch run, in mV of bitline split at SAE."""
    folder = Path(environment["dir"])
    vdd = environment["vdd"]
    sae = sae_instant(environment, read, folder)
    spice.run(mismatch_deck(environment, read, sae, scale), folder, "sense_mismatch")
    paths = len(groups())
    steps_time, steps_sae = spice.read_table(folder / "steps.txt", paths)
    for index in range(paths):
        check_firings(steps_time, steps_sae[:, index], vdd, scale)
    time, table = spice.read_table(folder / "outputs.txt", paths + 2 * SAMPLES)
    sense = table[:, paths:]
    splits = np.empty((len(SWEEP_MV), SAMPLES))
    for index, amplifiers in enumerate(groups()):
        columns = [n for n in amplifiers if n < SAMPLES]
        picked = at_sae(time, table[:, index], sense[:, [2 * n for n in columns]], vdd, len(SWEEP_MV))
        splits[:, columns] = picked * 1e3
    # Each latch is read at the end of its firing's fine steps; one still near the middle
    # there is an instance at its switching point, and its signed level weighs the
    # interpolation.
    latch = sample(time, sense[:, 1::2], decision(sae))

    offsets = []
    for column in range(SAMPLES):
        try:
            offsets.append(switching_point(zip(splits[:, column], latch[:, column])))
        except ValueError as error:
            raise spice.SimulationError("instance %d: %s" % (column, error)) from error
    return np.array(offsets)


def offset_sigma_mv(environment, read=READ_TT, scale=1.0):
    return float(np.std(offsets_mv(environment, read, scale), ddof=1))


def main():
    environment = spice.environment()
    vdd = environment["vdd"]
    folder = Path(environment["dir"])

    # NOMINAL RUN
    sae = sae_instant(environment, READ_TT, folder)
    text = spice.run(nominal_deck(environment, READ_TT, sae), folder, "sense_nominal")
    nominal = spice.values(text, ["resolve_one", "resolve_zero", "q_one", "q_zero", "q_end_one",
                                  "q_end_zero", "charge", "path_charge", "sae_edge"])
    if nominal["q_end_one"] < 0.9 * vdd or nominal["q_end_zero"] > 0.1 * vdd:
        raise spice.SimulationError("nominal amplifier read %.3f V and %.3f V for +/-%d mV"
                                    % (nominal["q_end_one"], nominal["q_end_zero"], RESOLVE_SPLIT_MV))

    # MISMATCH RUN
    offsets = offsets_mv(environment)

    # FIGURES
    figures = {
        "offset_mean_mv": float(np.mean(offsets)),
        "offset_sigma_mv": float(np.std(offsets, ddof=1)),
        "offset_worst_mv": float(np.max(np.abs(offsets))),
        "resolve_ps": max(nominal["resolve_one"], nominal["resolve_zero"]) * 1e12,
        "q_delay_ps": max(nominal["q_one"], nominal["q_zero"]) * 1e12,
        "fire_charge_fc": nominal["charge"] / 2 * 1e15,
        "drive_charge_fc": nominal["path_charge"] / 2 / GROUP * 1e15,
        "sae_edge_ps": nominal["sae_edge"] * 1e12,
        "n_samples": len(offsets),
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
