#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "flow" / "config.mk"
RTL = PROJECT / "rtl" / "ricbo_bist.sv"

SCENES = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
FLOW_TIMEOUT_S = 1500

# The stock report gives one slack over all scenes, so the final report stage
# is asked for each scene and check separately.
SCENE_SLACK_TCL = """\
set report [file join $::env(REPORTS_DIR) 6_scene_slack.rpt]
close [open $report w]
foreach scene {%s} {
  foreach {check delay} {%s} {
    set stream [open $report a]
    puts $stream "$check $scene"
    close $stream
    report_checks -scenes $scene -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
""" % (" ".join(SCENES), " ".join(f"{check} {delay}" for check, delay in CHECKS.items()))

SECTION = re.compile(r"^(\w+) (\w+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class FlowError(Exception):
    pass


# REPORT PARSING
def scene_slacks(text):
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or set(line.strip()) == {"-"} or fields == ["Group", "Slack"]:
            continue
        match = SECTION.match(line.strip())
        if match and match[1] in CHECKS:
            section = (match[1], match[2])
            if section[1] not in SCENES or section in slacks:
                raise FlowError(f"scene slack report line {number}: unexpected section {line.strip()!r}")
            slacks[section] = []
            continue
        if section is None or len(fields) < 2 or not NUMBER.match(fields[-1]):
            raise FlowError(f"scene slack report line {number}: unreadable {line.strip()!r}")
        slacks[section].append(float(fields[-1]))

    for check in CHECKS:
        for scene in SCENES:
            if not slacks.get((check, scene)):
                raise FlowError(f"scene slack report has no {check} slack at {scene}")
    return slacks


def worst_slacks(text):
    slacks = scene_slacks(text)
    return {check: min(value for scene in SCENES for value in slacks[(check, scene)]) for check in CHECKS}


def route_violations(metrics_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"detailed route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("detailed route metrics are not a JSON object")
    count = metrics.get("detailedroute__route__drc_errors")
    if type(count) is not int or count < 0:
        raise FlowError(f"detailed route violation count unreadable: {count!r}")
    return count


# FLOW RUN
def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no flow Makefile in {flow_home}")
    if not RTL.is_file():
        raise FlowError(f"missing {RTL}")

    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)
    hook = work / "scene_slack.tcl"
    hook.write_text(SCENE_SLACK_TCL)

    # Yosys's abc can hang with a long temporary path.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={orfs}",
        f"POST_FINAL_REPORT_TCL={hook}",
        "finish",
    ]
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=orfs, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            status = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"flow timed out after {FLOW_TIMEOUT_S} s, see {log_path}") from None
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"flow failed with status {status}, see {log_path}")
    return orfs


def read_figures(orfs):
    design = Path("sky130hd") / "ricbo_bist" / "base"
    slack_report = orfs / "reports" / design / "6_scene_slack.rpt"
    route_metrics = orfs / "logs" / design / "5_2_route.json"
    for path in (slack_report, route_metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    slacks = worst_slacks(slack_report.read_text())
    violations = route_violations(route_metrics.read_text())
    return slacks["setup"], slacks["hold"], violations


def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of the self-test controller on sky130hd")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        print("error: give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    work = Path(out).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        setup, hold, violations = read_figures(run_flow(work))
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
