import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ricbo import spice  # noqa: E402
from ricbo.offset import switching_point  # noqa: E402

SAMPLES = 100
SWEEP_MV = np.arange(-39, 40, 3)
RESOLVE_SPLIT_MV = 50
PERIOD = 2e-9

# SLOT TIMING (from the start of each firing's slot)
# Every edge takes 75 ps and the bitlines return with SAE, so that each slot holds six source corners.
EDGE = 75e-12
SPLIT_START = 0.30e-9
SPLIT = 0.90e-9
SAE_RISE = 1.00e-9
DECISION = 1.50e-9
SAE_FALL = 1.60e-9
SAMPLE = 1.90e-9
GRID = 0.1e-9

# BITLINES AND SAE DRIVER
BENCH_CELLS = """
.subckt bitline_pair BL_SOURCE BLB_SOURCE BL BLB
RBL BL_SOURCE BL 2k
RBLB BLB_SOURCE BLB 2k
CBL BL 0 25f
CBLB BLB 0 25f
.ends bitline_pair

.subckt sae_chain VDD IN OUT
XN1 MID IN 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XP1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
XN2 OUT MID 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWIRE OUT 0 5f
.ends sae_chain
"""


def pwl(points):
    return "PWL(" + " ".join("%.6g %.6g" % point for point in points) + ")"


def stimulus(differentials_mv, vdd):
    """Bitline and SAE sources for a run of firings, one slot a firing."""
    sae = [(0.0, 0.0)]
    sources = {"BL": [(0.0, vdd)], "BLB": [(0.0, vdd)]}
    for slot, differential in enumerate(differentials_mv):
        start = slot * PERIOD
        sae += [(start + SAE_RISE, 0.0), (start + SAE_RISE + EDGE, vdd),
                (start + SAE_FALL, vdd), (start + SAE_FALL + EDGE, 0.0)]

        # a positive differential lowers BLB, a negative one BL
        low = vdd - abs(differential) * 1e-3
        falling = sources["BLB" if differential > 0 else "BL"]
        falling += [(start + SPLIT_START, vdd), (start + SPLIT_START + EDGE, low),
                    (start + SAE_FALL, low), (start + SAE_FALL + EDGE, vdd)]
    return "\n".join([
        "VDD VDD 0 %g" % vdd,
        "VSAE SAE_SOURCE 0 " + pwl(sae),
        "VBL BL_SOURCE 0 " + pwl(sources["BL"]),
        "VBLB BLB_SOURCE 0 " + pwl(sources["BLB"]),
    ])


def header(environment, title, mismatch):
    lines = ["* " + title, ".include %s" % environment["header"]]
    # The header's own .option seed fixes the draw. ngspice keeps the first seed option and
    # ignores any later one, so the deck sets none.
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines += [".include %s" % environment["netlist"], BENCH_CELLS]
    return "\n".join(lines)


def nominal_deck(environment):
    vdd = environment["vdd"]
    half = vdd / 2
    sequence = [RESOLVE_SPLIT_MV, -RESOLVE_SPLIT_MV]
    return "\n".join([
        header(environment, "ricbo_senseamp resolve time and charge, nominal devices", mismatch=False),
        stimulus(sequence, vdd),
        "VSA VDD SUPPLY 0",
        "XLINES BL_SOURCE BLB_SOURCE BL BLB bitline_pair",
        "XCHAIN VDD SAE_SOURCE SAE sae_chain",
        "XSA SUPPLY 0 SAE SAE BL BLB Q ricbo_senseamp",
        "XFLOP 0 Q 0 0 VDD VDD CAPTURED sky130_fd_sc_hd__dfxtp_1",
        "CWIRE Q 0 5f",
        ".ic v(xsa.hold)=0",
        ".meas tran resolve_one TRIG v(sae) VAL=%g RISE=1 TARG v(xsa.set) VAL=%g RISE=1" % (half, half),
        ".meas tran resolve_zero TRIG v(sae) VAL=%g RISE=2 TARG v(xsa.reset) VAL=%g RISE=1" % (half, half),
        ".meas tran q_one TRIG v(sae) VAL=%g RISE=1 TARG v(q) VAL=%g RISE=1" % (half, half),
        ".meas tran q_zero TRIG v(sae) VAL=%g RISE=2 TARG v(q) VAL=%g FALL=1" % (half, half),
        ".meas tran sae_edge TRIG v(sae) VAL=%g RISE=1 TARG v(sae) VAL=%g RISE=1" % (0.1 * vdd, 0.9 * vdd),
        ".meas tran bl_min MIN v(bl) FROM=%g TO=%g" % (SAE_RISE, SAE_FALL),
        ".meas tran blb_min MIN v(blb) FROM=%g TO=%g" % (SAE_RISE, SAE_FALL),
        ".meas tran q_end_one FIND v(q) AT=%g" % SAMPLE,
        ".meas tran q_end_zero FIND v(q) AT=%g" % (PERIOD + SAMPLE),
        ".meas tran charge INTEG i(vsa) FROM=0 TO=%g" % (2 * PERIOD),
        ".control",
        "set num_threads=1",
        "save v(sae) v(q) v(bl) v(blb) v(xsa.set) v(xsa.reset) i(vsa)",
        "tran 1p %g" % (2 * PERIOD),
        "quit",
        ".endc",
        ".end",
        "",
    ])


def mismatch_deck(environment):
    vdd = environment["vdd"]
    stop = len(SWEEP_MV) * PERIOD
    instances = []
    for n in range(SAMPLES):
        instances += [
            "XLINES%d BL_SOURCE BLB_SOURCE BL%d BLB%d bitline_pair" % (n, n, n),
            "RSAE%d SAE_SOURCE SAE%d 1k" % (n, n),
            "XSA%d VDD 0 SAE%d SAE%d BL%d BLB%d Q%d ricbo_senseamp" % ((n,) * 6),
            "CQ%d Q%d 0 7f" % (n, n),
        ]
    initial = ["  ".join("v(xsa%d.hold)=0" % n for n in range(start, min(start + 10, SAMPLES)))
               for start in range(0, SAMPLES, 10)]
    saved = " ".join("v(bl%d) v(blb%d) v(xsa%d.sbl) v(xsa%d.sblb) v(q%d)" % ((n,) * 5) for n in range(SAMPLES))
    differences = "\n".join("let split%d = v(bl%d) - v(blb%d)\nlet latch%d = v(xsa%d.sbl) - v(xsa%d.sblb)"
                            % ((n,) * 6) for n in range(SAMPLES))
    written = " ".join("split%d latch%d v(q%d)" % (n, n, n) for n in range(SAMPLES))
    return "\n".join([
        header(environment, "ricbo_senseamp offset, %d instances with the kit's mismatch" % SAMPLES,
               mismatch=True),
        stimulus(SWEEP_MV, vdd),
        "\n".join(instances),
        "\n".join(".ic " + line for line in initial),
        # Store the solution on a 0.1 ns grid only, which holds every sampling instant.
        ".option interp",
        ".control",
        "set num_threads=1",
        "save " + saved,
        "tran %g %g" % (GRID, stop),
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


def check_outputs(latch, outputs, vdd):
    """Q must follow every firing in which the latch has resolved."""
    resolved = np.abs(latch) > vdd / 2
    wrong = resolved & (((latch > 0) & (outputs < 0.9 * vdd)) | ((latch < 0) & (outputs > 0.1 * vdd)))
    if wrong.any():
        slot, column = np.argwhere(wrong)[0]
        raise spice.SimulationError("instance %d: latch at %+.3f V but Q at %.3f V after the %+d mV firing"
                                    % (column, latch[slot, column], outputs[slot, column], SWEEP_MV[slot]))


def offsets_mv(environment):
    """Switching point of every instance in the mismatch run, in mV."""
    folder = Path(environment["dir"])
    vdd = environment["vdd"]
    spice.run(mismatch_deck(environment), folder, "sense_mismatch")
    time, table = spice.read_table(folder / "outputs.txt", 3 * SAMPLES)
    splits = sample(time, table[:, 0::3], SPLIT) * 1e3
    latch = sample(time, table[:, 1::3], DECISION)
    check_outputs(latch, sample(time, table[:, 2::3], SAMPLE), vdd)

    offsets = []
    for column in range(SAMPLES):
        try:
            offsets.append(switching_point(zip(splits[:, column], latch[:, column])))
        except ValueError as error:
            raise spice.SimulationError("instance %d: %s" % (column, error)) from error
    return np.array(offsets)


def offset_sigma_mv(environment):
    return float(np.std(offsets_mv(environment), ddof=1))


def main():
    environment = spice.environment()
    vdd = environment["vdd"]
    folder = Path(environment["dir"])

    # NOMINAL RUN
    text = spice.run(nominal_deck(environment), folder, "sense_nominal")
    nominal = spice.values(text, ["resolve_one", "resolve_zero", "q_one", "q_zero", "q_end_one",
                                  "q_end_zero", "charge", "bl_min", "blb_min", "sae_edge"])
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
        "bitline_pull_mv": max(vdd - nominal["bl_min"], vdd - RESOLVE_SPLIT_MV * 1e-3 - nominal["blb_min"]) * 1e3,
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
    except spice.SimulationError as error:
        print("sense_offset: %s" % error, file=sys.stderr)
        sys.exit(1)
