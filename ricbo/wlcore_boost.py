import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "cells") not in sys.path:
    sys.path.insert(0, str(ROOT / "cells"))

from make_netlists import WORDLINE_WIRE_FF  # noqa: E402
from ricbo import waveform  # noqa: E402
from ricbo.spice import SimulationError, read_table, run  # noqa: E402

BENCH = ROOT / "benches" / "wlcore.sp"
NO_WIRE = ".param wlwire=0"
SIGNALS = ("v(wl0)", "v(vddwl)", "v(xdut.tap2)")

# TEST-READ TIMING OF THE BENCH
# The stress window opens 0.5 ns after VDDWL passes VDD + 0.1 V and closes 0.2 ns before the
# falling edge at 30 ns, as in the macro's boost bench.
CYCLE_START = 20e-9
SELECT = 21e-9
KICK_THRESHOLD = 0.1
MIN_LIFT = 0.01
SETTLE = 0.5e-9
WINDOW_END = 29.8e-9
STOP = 30.5e-9


def circuit():
    """Core, loads and stimulus of the wlcore bench, without its title and control block.

    The population runs on schematic cells, so the loaded word line gets the array's wire
    estimate, which the drawn cells of the core's own configuration carry themselves.
    """
    text = BENCH.read_text()
    body = text.split("\n", 1)[1]
    if ".control" not in body:
        raise SimulationError("%s has no control block" % BENCH)
    if body.count(NO_WIRE) != 1:
        raise SimulationError("%s does not set the word-line wire once with '%s'" % (BENCH, NO_WIRE))
    body = body.replace(NO_WIRE, ".param wlwire=%gf" % WORDLINE_WIRE_FF)
    return body.split(".control", 1)[0]


def head(title, header_path, netlist_path, vdd, temp, body=None):
    """Title, models, supply and temperature, and the core bench's circuit (or an edited copy).

    The .temp and .param after the header override its own."""
    return [
        title,
        ".include %s" % Path(header_path).resolve(),
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
        ".include %s" % Path(netlist_path).resolve(),
        circuit() if body is None else body,
    ]


def deck(header_path, netlist_path, vdd, temp):
    return "\n".join(head("ricbo word-line core, boost at %g V and %g C" % (vdd, temp),
                          header_path, netlist_path, vdd, temp) + [
        ".control",
        "set num_threads=1",
        "save " + " ".join(SIGNALS),
        "tran 10p %g" % STOP,
        "wrdata wlcore_boost.txt " + " ".join(SIGNALS),
        ".endc",
        ".end",
        "",
    ])


def figures(time, wl, vddwl, tap2, vdd):
    """Boost figures of one test read, from the waveforms of the selected row and the booster."""
    if not np.all(np.isfinite([wl, vddwl, tap2])):
        raise SimulationError("waveforms hold a value that is not finite")
    try:
        kick_time = waveform.crossing(time, tap2, vdd / 2, True, after=SELECT)
        # A boost below twice the threshold (a lost Cc unit, say) opens the window at half
        # its own lift, so that it is measured and fails its row rather than voiding the run.
        lift = float(vddwl[time >= kick_time].max()) - vdd
        if lift < MIN_LIFT:
            raise SimulationError("VDDWL rises by %.1f mV after the kick: no kick" % (1e3 * lift))
        threshold = min(KICK_THRESHOLD, lift / 2)
        opened = waveform.crossing(time, vddwl, vdd + threshold, True, after=SELECT) + SETTLE
    except waveform.MeasureError as error:
        raise SimulationError(str(error)) from error
    window = (time >= opened) & (time <= WINDOW_END)
    if np.count_nonzero(window) < 2:
        raise SimulationError("VDDWL rises at %.3g s, too late for the stress window" % opened)
    boost = wl[window] - vdd
    return {
        "boost_low_mv": float(1e3 * boost.min()),
        "boost_high_mv": float(1e3 * boost.max()),
        "wl_peak_v": float(wl[time >= CYCLE_START].max()),
        "sag_mv": float(1e3 * (vdd - np.interp(kick_time, time, vddwl))),
    }


def measure_boost(header_path, netlist_path, folder, vdd=1.62, temp=25):
    """Run one test read of ricbo_wlcore with its bench loads and return its boost figures."""
    run(deck(header_path, netlist_path, vdd, temp), folder, "wlcore_boost")
    time, waves = read_table(Path(folder) / "wlcore_boost.txt", len(SIGNALS))
    return figures(time, *waves.T, vdd)
