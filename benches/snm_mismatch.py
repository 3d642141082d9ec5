import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from ricbo import butterfly, correlation, spice, wlcore_boost  # noqa: E402

CELLS = 200
STEP = 0.005             # input sweep step, V
BOOST_TEMP = 25.0        # test-read temperature, C
SEED = 1                 # only used when the header fixes no seed
PROBED = (0, CELLS - 1)  # cells whose threshold draws must agree between the two runs
DEVICES = (("xpu", "pfet"), ("xpd", "nfet"), ("xpg", "nfet"))


# WORD-LINE BOOST

def measure_boost(env):
    """Word-line boost above VDD in volts, from a test read of ricbo_wlcore at the test condition.

    The lowest boost over the stress window is taken, so the screen is never credited with
    more stress than the core delivers.
    """
    figures = wlcore_boost.measure_boost(env["header"], env["netlist"], env["dir"], vdd=env["vdd"], temp=BOOST_TEMP)
    return figures["boost_low_mv"] * 1e-3


# POPULATION RUN

def seed_line(header):
    # ngspice keeps the first seed that it reads, so a seed of our own after the header
    # would be ignored. We use the header's and add ours only if it has none.
    if re.search(r"^\.options?\b.*\bseed\s*=\s*\d+", header.read_text(), re.IGNORECASE | re.MULTILINE):
        return None
    return ".option seed=%d" % SEED


def probe_name(half, device):
    return "delvto_xhalf%d_%s" % (half, device)


def deck(env, temp, boost, table):
    halves = 2 * CELLS
    outputs = " ".join("v(out%d)" % half for half in range(halves))
    lines = [
        "* snm_mismatch: %d cells as %d half-cells, mismatch on" % (CELLS, halves),
        ".include %s" % env["header"],
        ".param MC_MM_SWITCH=1",
        seed_line(env["header"]),
        ".temp %g" % temp,
        ".include %s" % env["netlist"],
        ".param boost=%.6g" % boost,
        ".csparam vddc={vdd}",
        "",
        "* SUPPLY, CLAMPED BITLINE, WORD LINE, SWEPT INPUT",
        "vdd vdd 0 {vdd}",
        "vbl bl 0 {vdd}",
        "vwl wl 0 {vdd+boost}",
        "vin in 0 0",
        "",
        "* HALF-CELLS (2i left, 2i+1 right of cell i)",
    ]
    lines += ["xhalf%d in out%d bl wl vdd 0 ricbo_halfcell" % (half, half) for half in range(halves)]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        spice.BYPASS,
        "save " + outputs,
        "dc vin 0 $&vddc %g" % STEP,
        "wrdata %s %s" % (table, outputs),
    ]
    for cell in PROBED:
        for half in (2 * cell, 2 * cell + 1):
            for device, kind in DEVICES:
                lines.append("let probe = @m.xhalf%d.%s.msky130_fd_pr__%s_01v8[delvto]" % (half, device, kind))
                lines.append('echo "%s = $&probe"' % probe_name(half, device))
    lines += [".endc", ".end", ""]
    return "\n".join(line for line in lines if line is not None)


def population(env, name, temp, boost):
    """Half-cell transfer curves of the whole population, one row per half-cell."""
    table = name + ".txt"
    log = spice.run(deck(env, temp, boost, table), env["dir"], name)

    ran_at = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
    if len(ran_at) != 1 or abs(float(ran_at[0]) - temp) > 1e-6:
        raise spice.SimulationError("%s: ran at TEMP %s, not %g" % (name, ran_at, temp))

    sweep, outputs = spice.read_table(Path(env["dir"]) / table, 2 * CELLS)
    points = int(round(env["vdd"] / STEP)) + 1
    if sweep.size != points or abs(sweep[0]) > 1e-9 or abs(sweep[-1] - env["vdd"]) > 1e-6:
        raise spice.SimulationError("%s: the sweep stopped short (%d of %d points)" % (name, sweep.size, points))

    names = [probe_name(half, device) for cell in PROBED for half in (2 * cell, 2 * cell + 1)
             for device, _ in DEVICES]
    return sweep, outputs.T, spice.values(log, names)


# FIGURES

def main():
    env = spice.environment()
    boost = measure_boost(env)

    sweep, field_curves, field_draws = population(env, "snm_field", env["temp"], 0.0)
    boost_sweep, boost_curves, boost_draws = population(env, "snm_boost", BOOST_TEMP, boost)

    # Same netlist and seed must give the same draws: the kit's delvto holds each
    # device's corner shift and mismatch draw and does not depend on temperature.
    differ = [name for name in field_draws if field_draws[name] != boost_draws[name]]
    if differ:
        raise spice.SimulationError("mismatch draws differ between runs: %s" % ", ".join(differ))

    field = butterfly.margin(sweep, field_curves[0::2], field_curves[1::2]) * 1e3
    boosted = butterfly.margin(boost_sweep, boost_curves[0::2], boost_curves[1::2]) * 1e3
    fit = correlation.fit(field, boosted)

    np.savetxt(Path(env["dir"]) / "snm_cells.csv", np.column_stack([np.arange(CELLS), field, boosted]),
               fmt=["%d", "%.3f", "%.3f"], delimiter=",", header="cell,field_mv,boost_mv", comments="")

    figures = {
        "field_mean_mv": field.mean(),
        "field_sigma_mv": field.std(ddof=1),
        "field_m3s_mv": field.mean() - 3 * field.std(ddof=1),
        "boost_mean_mv": boosted.mean(),
        "boost_sigma_mv": boosted.std(ddof=1),
        "shift_mv": field.mean() - boosted.mean(),
        "pearson_r": fit.r,
        "slope": fit.slope,
        "boost_used_mv": boost * 1e3,
    }
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise spice.SimulationError("no finite value for %s" % ", ".join(bad))

    print("%d cells, %d threshold draws agree between the field and boosted runs"
          % (CELLS, len(field_draws)))
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print("snm_mismatch: %s" % error, file=sys.stderr)
        sys.exit(1)
