import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from ricbo import spice, stimulus, waveform  # noqa: E402
from ricbo.deck import Windows, macro  # noqa: E402
import weak_cell  # noqa: E402

SOURCES = [ROOT / "benches" / "bist_cosim.sv", ROOT / "rtl" / "ricbo_bist.sv"]
PROGRAM = "bist_cosim"
TOP = "ricbo_bist_cosim"
TABLE = "bist_cosim_map.txt"

# The weak cell's left half-cell has the weaker pull-down, so the cell is weak while q holds
# 0. Row 5 holds 0xAAAA in the checkerboard, which stores 0 in column 6.
WEAK_ROW, WEAK_COLUMN = weak_cell.ROW, weak_cell.COLUMN
EXPECTED_MAP = 1 << WEAK_ROW

# TESTER TIMING
# Reset is released before the first falling edge, and start is held across the second
# cycle's rising and falling edges. One checkerboard pass is 48 cycles.
RESET_RELEASE_NS = 15.0
START_NS = (25.0, 45.0)
CYCLES = 51
BRIDGE_DELAY = "30p"

CONTROLLER_INPUTS = ["clk_logic", "rst_n", "start", "pattern"] + ["q%d_logic" % bit for bit in range(15, -1, -1)]
PINS = ["a3", "a2", "a1", "a0", "we", "test"] + ["d%d" % bit for bit in range(15, -1, -1)]
RESULTS = ["fail%d" % bit for bit in range(15, -1, -1)] + ["done"]


def cycles():
    """What the macro does in each cycle of the run: reads of row 0 while the controller idles
    before and after its pass, then the checkerboard written, and each row test-read and read."""
    sequence = [stimulus.PROBE, stimulus.Cycle(False, 0)]
    sequence += [stimulus.Cycle(True, row, stimulus.checkerboard(row)) for row in range(stimulus.ROWS)]
    for row in range(stimulus.ROWS):
        sequence += [stimulus.Cycle(False, row, test=True), stimulus.Cycle(False, row)]
    sequence += [stimulus.Cycle(False, stimulus.ROWS - 1)] * (CYCLES - len(sequence))
    return sequence


def compile_controller(folder):
    """The controller as a Verilator library for d_cosim, built by ngspice's vlnggen script.

    vlnggen names its library after the first source and takes only .v names, so the
    sources are copied into the run folder under those names.
    """
    missing = [str(path) for path in SOURCES if not path.exists()]
    if missing:
        raise spice.SimulationError("missing source: %s" % ", ".join(missing))
    folder = Path(folder)
    names = []
    for path in SOURCES:
        copy = folder / (path.stem + ".v")
        copy.write_text(path.read_text())
        names.append(copy.name)
    library = folder / (PROGRAM + ".so")
    library.unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "vlnggen", "--", "-sv", "--top-module", TOP] + names, cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "vlnggen.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not library.exists() or "%Error" in result.stdout + result.stderr:
        raise spice.SimulationError("vlnggen did not build %s, see %s" % (library.name, folder / "vlnggen.log"))

    # The library takes its ports in the order of these generated headers, which the
    # deck's node lists must follow.
    for header, expected in (("inputs.h", ["inputs"]), ("outputs.h", ["pins", "results"])):
        path = folder / (PROGRAM + "_obj_dir") / header
        found = re.findall(r"VL_DATA\(\s*[^,]*,\s*(\w+)\s*,", path.read_text()) if path.exists() else None
        if found != expected:
            raise spice.SimulationError("%s lists the ports %s, not %s" % (path, found, expected))


def level_pwl(points):
    """PWL of a tester pin from (time in ns, level) pairs, with 100 ps edges."""
    text = ["0 %s" % ("{vdd}" if points[0][1] else "0")]
    for (_, before), (at, after) in zip(points, points[1:]):
        text.append("%gn %s %gn %s" % (at, "{vdd}" if before else "0", at + stimulus.EDGE_NS,
                                        "{vdd}" if after else "0"))
    return "pwl(" + " ".join(text) + ")"


def deck(env, skew, scale=1.0):
    stop = CYCLES * stimulus.PERIOD_NS
    results = " ".join("v(%s)" % name for name in RESULTS)
    sequence = cycles()
    windows = Windows(sequence, scale=scale)
    signals = "v(clk) v(xdut.sae) v(xdut.vddwl) %s" % results
    lines = [
        "* bist_cosim: self-test controller in d_cosim with the whole macro",
        ".include %s" % env["header"],
        ".include %s" % env["netlist"],
        macro(sequence, str(ROOT / "cells" / "ricbo.spice"), driven=True),
        windows.comb(),
        "* TESTER: RESET, START, PATTERN",
        "Vrst rst_ideal 0 %s" % level_pwl([(0, False), (RESET_RELEASE_NS, True)]),
        "Vstart start_ideal 0 %s" % level_pwl([(0, False), (START_NS[0], True), (START_NS[1], False)]),
        "Vpattern pattern_ideal 0 0",
        "",
        "* BRIDGES INTO THE CONTROLLER",
        ".model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=%s fall_delay=%s" % (BRIDGE_DELAY, BRIDGE_DELAY),
        ".model to_pin dac_bridge out_low=0 out_high={vdd} t_rise=%s t_fall=%s" % (BRIDGE_DELAY, BRIDGE_DELAY),
        "Ain [clk rst_ideal start_ideal pattern_ideal %s] [%s] to_logic"
        % (" ".join("q%d" % bit for bit in range(15, -1, -1)), " ".join(CONTROLLER_INPUTS)),
        "",
        "* CONTROLLER",
        '.model controller d_cosim simulation="./%s.so"' % PROGRAM,
        "Abist [%s] [%s] controller" % (" ".join(CONTROLLER_INPUTS),
                                       " ".join(name + "_logic" for name in PINS + RESULTS)),
        "",
        "* CONTROLLER OUTPUTS TO THE MACRO'S PIN BUFFERS",
        "Aout [%s] [%s] to_pin" % (" ".join(name + "_logic" for name in PINS + RESULTS),
                                   " ".join(name + "_ideal" for name in PINS) + " " + " ".join(RESULTS)),
    ]
    # ngspice cuts trtol from 7 to 1 for the whole circuit once an XSPICE device is in it.
    # xtrtol keeps the step control of the other decks.
    lines += ["", ".control", "set num_threads=1", "set xtrtol=7"]
    lines += windows.control(stop, signals,
                             setup=weak_cell.skew_lines("xdut.xarray.xc%d_%d.xleft" % (WEAK_ROW, WEAK_COLUMN), skew))
    lines += ["wrdata %s %s" % (TABLE, signals), ".endc", ".end", ""]
    return "\n".join(lines)


def fail_map(time, levels, vdd):
    """Fail map and done, read at the last strobe of the run."""
    at = stimulus.strobe_ns(CYCLES - 1) * 1e-9
    bits = waveform.logic(waveform.sample(time, levels, [at])[0], vdd)
    if np.any(bits < 0):
        raise waveform.MeasureError("a fail-map or done level is undecided at %g s" % at)
    word = sum(int(bit) << (15 - index) for index, bit in enumerate(bits[:16]))
    return word, int(bits[16])


def main(scale=1.0):
    env = spice.environment()
    skew, weak_snm, unskewed_snm = weak_cell.find_skew(env)
    print("skew_mv = %.2f" % (1e3 * skew))
    print("weak_field_snm_mv = %.2f" % weak_snm)

    compile_controller(env["dir"])
    log = spice.run(deck(env, skew, scale), env["dir"], "bist_cosim", timeout=3600)
    for line in log.splitlines():
        if line.startswith("delvto_"):
            print(line)

    time, columns = spice.read_table(Path(env["dir"]) / TABLE, 3 + len(RESULTS))
    windows = Windows(cycles(), scale)
    _, firing = windows.check_sense(time, columns[:, 1], env["vdd"])
    _, opening = windows.check_stress(time, columns[:, 2], env["vdd"])
    print("firing_step_ps = %.3f" % firing)
    print("opening_step_ps = %.3f" % opening)
    word, done = fail_map(time, columns[:, 3:], env["vdd"])
    correct = stimulus.BITS - bin((word ^ EXPECTED_MAP) & stimulus.MASK).count("1")
    print("fail map 0x%04x, expected 0x%04x" % (word, EXPECTED_MAP))
    print("done = %d" % done)
    # A pass that has not ended leaves its map unread, so no bit counts as right.
    print("map_bits_correct = %d" % (correct if done else 0))


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--scale", type=float, default=1.0,
                        help="fine and loose time steps times this (0.5 for the convergence rerun)")
    arguments = parser.parse_args()
    try:
        main(arguments.scale)
    except (spice.SimulationError, waveform.MeasureError, ValueError) as error:
        print("bist_cosim: %s" % error, file=sys.stderr)
        sys.exit(1)
