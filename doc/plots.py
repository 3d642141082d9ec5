"""Writes the datasheet's plots from the run folders of one signoff run (make plots)."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ricbo import butterfly, correlation, stimulus  # noqa: E402
from ricbo.spice import read_table  # noqa: E402

WEAK_MV = 30.0
SIZE = (5.0, 3.6)
DPI = 110


def run_folder(runs, bench, corner):
    found = sorted((Path(runs) / bench).glob(corner + "_*")) + sorted((Path(runs) / bench).glob(corner))
    if not found:
        raise FileNotFoundError("no run of %s at %s under %s" % (bench, corner, runs))
    return found[0]


def save(figure, name, out):
    figure.tight_layout()
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print("wrote %s" % path)


# BUTTERFLIES

def butterflies(runs, corner, out, cell=0):
    folder = run_folder(runs, "snm_mismatch", corner)
    figure, axes = plt.subplots(figsize=SIZE)
    for table, label, colour in (("snm_field.txt", "field, 125 C, WL at VDD", "tab:red"),
                                 ("snm_boost.txt", "boosted, 25 C, WL at VDD + boost", "tab:blue")):
        sweep, curves = read_table(folder / table, 400)
        left, right = curves[:, 2 * cell], curves[:, 2 * cell + 1]
        snm = 1e3 * butterfly.margin(sweep, left[None, :], right[None, :])[0]
        axes.plot(sweep, right, color=colour, label="%s, SNM %.0f mV" % (label, snm))
        axes.plot(left, sweep, color=colour)
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title("Read butterfly of cell %d, %s, 1.62 V" % (cell, corner), fontsize=9)
    save(figure, "plot_butterflies.png", out)


# BOOST WAVEFORM

def boost_waveform(runs, corner, out):
    folder = run_folder(runs, "boost", corner)
    time, waves = read_table(folder / "boost_wl.txt", 7)  # clk, wl15, vddwl, q0, q1, sae, i(vdd)
    test = next(index for index, cycle in enumerate(stimulus.boost()) if cycle.test)
    rise = stimulus.rise_ns(test) * 1e-9
    window = (time > rise - 12e-9) & (time < rise + 12e-9)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e9 * time[window], waves[window, 0], color="0.6", label="CLK")
    axes.plot(1e9 * time[window], waves[window, 2], color="tab:orange", label="VDDWL")
    axes.plot(1e9 * time[window], waves[window, 1], color="tab:blue", label="WL15")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7, loc="center left")
    axes.set_title("Test read of row 15, %s, 1.62 V, 25 C" % corner, fontsize=9)
    save(figure, "plot_boost.png", out)


# CORRELATION

def correlation_scatter(runs, corner, out):
    folder = run_folder(runs, "snm_mismatch", corner)
    data = np.loadtxt(folder / "snm_cells.csv", delimiter=",", skiprows=1, ndmin=2)
    field, boosted = data[:, 1], data[:, 2]
    fit = correlation.fit(field, boosted)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(field, boosted, ".", color="tab:blue", markersize=4)
    line = np.array([field.min(), field.max()])
    axes.plot(line, fit.slope * line + fit.intercept, color="tab:red",
              label="r = %.4f, slope %.3f" % (fit.r, fit.slope))
    axes.set_xlabel("field read SNM, 1.62 V, 125 C (mV)")
    axes.set_ylabel("boosted read SNM, 1.62 V, 25 C (mV)")
    axes.legend(fontsize=7)
    axes.set_title("200 cells with the kit's mismatch, %s" % corner, fontsize=9)
    save(figure, "plot_correlation.png", out)


# MODEL

def logged(folder, name):
    for line in (Path(folder) / "command.log").read_text().splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=", 1)[1])
    raise ValueError("no %s in %s" % (name, folder))


def model_distributions(runs, corner, out):
    folder = run_folder(runs, "model", corner)
    data = np.loadtxt(folder / "model_snm.csv", delimiter=",", skiprows=1, ndmin=2)
    threshold = logged(folder, "flip_threshold_mv")
    figure, axes = plt.subplots(figsize=SIZE)
    low = min(data.min(), threshold, WEAK_MV) - 20
    bins = np.linspace(low, data.max() + 10, 80)
    axes.hist(data[:, 0], bins=bins, color="tab:red", alpha=0.6, label="field, 125 C")
    axes.hist(data[:, 1], bins=bins, color="tab:blue", alpha=0.6, label="boosted, 25 C")
    axes.axvline(WEAK_MV, color="tab:red", linestyle="--", label="weak below %g mV (field)" % WEAK_MV)
    axes.axvline(threshold, color="tab:blue", linestyle="--", label="flip threshold %.1f mV (boosted)" % threshold)
    axes.set_xlabel("read SNM (mV)")
    axes.set_ylabel("cells of %d plain draws" % data.shape[0])
    axes.legend(fontsize=7, loc="upper left")
    axes.set_title("Screening model, %s, 1.62 V" % corner, fontsize=9)
    save(figure, "plot_model.png", out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a signoff run, e.g. build/signoff/ricbo/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    butterflies(arguments.runs, arguments.corner, arguments.out)
    boost_waveform(arguments.runs, arguments.corner, arguments.out)
    correlation_scatter(arguments.runs, arguments.corner, arguments.out)
    model_distributions(arguments.runs, arguments.corner, arguments.out)


if __name__ == "__main__":
    main()
