import os
import re
import select
import subprocess
import threading
import time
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
# and, in a session, messages for a command or vector that is not there
SESSION_FATAL = re.compile(FATAL.pattern + r"|^.*(no such command|vector \S+ is not available)",
                           re.IGNORECASE | re.MULTILINE)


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


class Session:
    """One ngspice process in pipe mode that loads a deck and then takes control lines a
    batch at a time, so that a search can choose each run from the runs before it.

    Each batch ends with an echo of a marker of its own, and send() returns what ngspice
    printed up to that marker. The deck's .control block runs first and must not quit.
    Everything printed goes to the log, and a batch whose output holds a fatal message, an
    exit of ngspice or no marker within the time-out voids the run.
    """

    def __init__(self, deck, folder, name, timeout=1800):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = name
        self.log_path = self.folder / (name + ".log")
        (self.folder / (name + ".sp")).write_text(deck)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.deadline = time.monotonic() + timeout
        self.timeout = timeout
        self.batches = 0
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(["ngspice", "-p", name + ".sp"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.pending = b""
        self.send([])

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False

    def send(self, lines):
        """Run control lines and return what ngspice printed while it ran them."""
        self.batches += 1
        marker = "@@ batch %d done" % self.batches
        text = "".join(line + "\n" for line in list(lines) + ["echo " + marker]).encode()
        # A writer thread, so that a long batch never waits on a full output pipe
        writer = threading.Thread(target=self._write, args=(text,), daemon=True)
        writer.start()
        output = self._read_until(marker)
        writer.join()
        self.log.write(output)
        self.log.flush()
        bad = SESSION_FATAL.search(output)
        if bad:
            self.kill()
            raise SimulationError("%s: %s (see %s)" % (self.name, bad.group(0).strip(), self.log_path))
        return output

    def close(self):
        """Quit ngspice; an exit other than 0 voids the run."""
        try:
            rest, _ = self.process.communicate(b"quit\n", timeout=max(1.0, self.deadline - time.monotonic()))
        except (subprocess.TimeoutExpired, BrokenPipeError) as error:
            self.kill()
            raise SimulationError("%s: ngspice did not quit" % self.name) from error
        self.log.write((self.pending + rest).decode(errors="replace"))
        self.log.close()
        if self.process.returncode != 0:
            raise SimulationError("%s: ngspice exit %d, see %s" % (self.name, self.process.returncode, self.log_path))

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.log.closed:
            self.log.close()

    def _write(self, text):
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            pass                        # the reader sees the exit

    def _read_until(self, marker):
        """Output up to and with the line that is the marker alone (not the echoed command)."""
        pattern = re.compile(rb"^" + re.escape(marker.encode()) + rb"\r?$", re.MULTILINE)
        stream = self.process.stdout.fileno()
        while True:
            found = pattern.search(self.pending)
            if found:
                output, self.pending = self.pending[:found.end()], self.pending[found.end():]
                return output.decode(errors="replace")
            remaining = self.deadline - time.monotonic()
            ready = select.select([stream], [], [], max(remaining, 0))[0] if remaining > 0 else []
            if not ready:
                self.log.write(self.pending.decode(errors="replace"))
                self.kill()
                raise SimulationError("%s: no result after %d s" % (self.name, self.timeout))
            chunk = os.read(stream, 1 << 16)
            if not chunk:
                self.log.write(self.pending.decode(errors="replace"))
                self.kill()
                raise SimulationError("%s: ngspice exit %s before the end of a batch, see %s"
                                      % (self.name, self.process.returncode, self.log_path))
            self.pending += chunk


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
