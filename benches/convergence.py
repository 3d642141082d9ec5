import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/ricbo.toml"
TEST_MODE = ["--at", "vdd=1.62", "--at", "temp=25"]

# (bench, its half-step rerun, corner, extra arguments, figure, tolerance)
# A tolerance of 0 asks for the same figure; otherwise it is the largest relative change.
RUNS = [
    ("march", "march_half", "tt", [], "bits_correct", 0),
    ("march", "march_half", "tt", [], "idd_ua", 0.003),
    ("access", "access_half", "ss", ["--at", "vdd=1.62", "--at", "temp=-40"], "access_ns", 0.01),
    ("weak_cell", "weak_cell_half", "tt", TEST_MODE, "weak_flips", 0),
    ("weak_cell", "weak_cell_half", "tt", TEST_MODE, "neighbour_flips", 0),
    ("bist_cosim", "bist_cosim_half", "tt", TEST_MODE, "map_bits_correct", 0),
    ("sense_margin", "sense_margin_half", "ss", [], "split_sigmas", 0.02),
]


def figures_of(text):
    """Figures that signoff sim printed, NAME=VALUE, from the bench's own lines (the first
    value of each name)."""
    figures = {}
    for name, value in re.findall(r"(\w+)\s*=\s*([-+]?[0-9][0-9.eE+-]*)(?=[,\s]|$)", text):
        try:
            figures.setdefault(name, float(value))
        except ValueError:
            continue
    return figures


def run(bench, corner, extra, folder):
    """One signoff sim; its printed figures and the CPU seconds of its process tree."""
    out = Path(folder) / ("%s.%s" % (bench, corner))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + extra
    with open(str(out) + ".txt", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = Path(str(out) + ".txt").read_text()
    code = os.waitstatus_to_exitcode(status)
    figures = figures_of(text)
    return code, figures, usage.ru_utime + usage.ru_stime


def compare(whole, half, tolerance):
    """Relative change from the whole step to the half step, and whether it holds."""
    if tolerance == 0:
        return 0.0 if whole == half else float("inf"), whole == half
    change = abs(half - whole) / abs(whole)
    return change, change <= tolerance


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "convergence"))
    parser.add_argument("-j", type=int, default=2, help="runs side by side (about 3 GB each)")
    arguments = parser.parse_args()
    Path(arguments.out).mkdir(parents=True, exist_ok=True)

    jobs = {}
    for bench, rerun, corner, extra, _, _ in RUNS:
        for name in (bench, rerun):
            jobs.setdefault((name, corner, tuple(extra)), None)
    with ThreadPoolExecutor(arguments.j) as pool:
        for key in jobs:
            jobs[key] = pool.submit(run, key[0], key[1], list(key[2]), arguments.out)
    results = {key: job.result() for key, job in jobs.items()}

    failed = [key for key, (code, _, _) in results.items() if code != 0]
    print("%-12s %-8s %-18s %12s %12s %9s %9s %9s" % ("bench", "corner", "figure", "step", "half step",
                                                     "change", "cpu_s", "cpu_s/2"))
    held = True
    for bench, rerun, corner, extra, figure, tolerance in RUNS:
        whole = results[(bench, corner, tuple(extra))]
        half = results[(rerun, corner, tuple(extra))]
        if figure not in whole[1] or figure not in half[1]:
            print("%-12s %-8s %-18s missing" % (bench, corner, figure))
            held = False
            continue
        change, holds = compare(whole[1][figure], half[1][figure], tolerance)
        held &= holds
        print("%-12s %-8s %-18s %12.6g %12.6g %8.3f%% %9.0f %9.0f %s" % (
            bench, corner, figure, whole[1][figure], half[1][figure], 100 * change, whole[2], half[2],
            "" if holds else "MOVED"))
    if failed:
        print("failed runs: %s" % ", ".join("%s at %s" % (key[0], key[1]) for key in failed))
    return 0 if held and not failed else 1


if __name__ == "__main__":
    sys.exit(main())
