import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "ricbo_bist.sv",
           ROOT / "benches" / "bist" / "ricbo_macro_model.sv",
           ROOT / "benches" / "bist" / "ricbo_bist_tb.sv"]
PROGRAM = "ricbo_bist_tb"
FIGURES = ("failures", "unknown_outputs")
END_LINE = "bist testbench finished"


class BenchError(Exception):
    pass


def parse(text):
    """Figures printed by the testbench, by name."""
    lines = [line.strip() for line in text.splitlines()]
    if END_LINE not in lines:
        raise BenchError("the testbench did not reach its end")
    end = lines.index(END_LINE)
    values = {}
    for number, line in enumerate(lines):
        name = line.split("=")[0].strip()
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match is None:
            raise BenchError("garbled line: %r" % line)
        if name in values:
            raise BenchError("%s printed twice" % name)
        if number > end:
            raise BenchError("%s printed after the end line" % name)
        values[name] = int(match.group(2))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError("missing: %s" % ", ".join(missing))
    return values


def run(folder, sources=SOURCES):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(path) for path in sources if not Path(path).exists()]
    if missing:
        raise BenchError("missing source: %s" % ", ".join(missing))

    program = folder / PROGRAM
    if program.exists():
        program.unlink()
    result = subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not program.exists():
        raise BenchError("iverilog failed: %s" % (result.stdout + result.stderr).strip())

    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / (PROGRAM + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("vvp exited with %d: %s" % (result.returncode, result.stderr.strip()))
    return parse(result.stdout), result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="run folder when not run by signoff")
    arguments = parser.parse_args()
    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("no run folder: give --out or set SIGNOFF_DIR")

    values, log = run(folder)
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print("%s = %d" % (name, values[name]))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print("bist_rtl: %s" % error, file=sys.stderr)
        sys.exit(1)
