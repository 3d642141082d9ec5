import os
import re
import subprocess
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# Kit models expand quickly only in ngspice's HSPICE-compatible mode
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
"""

# Device bypass skips the model evaluation of a device whose terminal voltages have not
# moved since the last iteration: about a third less analysis time at the same time points
# (convergence table in the design failures note). reset drops it with every other option.
BYPASS = "option bypass=1"

# Messages that void a run even when ngspice exits 0
FATAL = re.compile(r"^(Error|.*\berror\b.*failed|.*timestep too small|.*singular matrix)", re.IGNORECASE | re.MULTILINE)


def environment():
    """Header, netlist and work folder that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: %s unset" % ", ".join(missing))
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


def run(deck, folder, name, timeout=1800):
    """Run one ngspice deck in batch mode and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / (name + ".sp")
    log = folder / (name + ".log")
    path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError("%s: no result after %d s" % (name, timeout)) from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s" % (name, result.returncode, log))
    bad = FATAL.search(text)
    if bad:
        raise SimulationError("%s: %s (see %s)" % (name, bad.group(0).strip(), log))
    return text


def values(text, names):
    """Pick 'name = number' lines out of a log; every name must be there once at least."""
    found = {}
    for name in names:
        hits = re.findall(r"^\s*%s\s*=\s*([-+0-9.eE]+)" % re.escape(name), text, re.MULTILINE)
        if not hits:
            raise SimulationError("no value for %s in the log" % name)
        found[name] = float(hits[-1])
    return found


def read_table(path, columns):
    """Read a wrdata file: pairs of (x, y) columns, one pair per vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError("%s was not written" % path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * columns:
        raise SimulationError("%s has %d columns, not %d" % (path, data.shape[1], 2 * columns))
    return data[:, 0], data[:, 1::2]
