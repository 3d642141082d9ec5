import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from model.devices import current
from ricbo import butterfly

BISECTIONS = 11          # 1.62 V / 2^11 is 0.8 mV before the last interpolation
STEP = 0.005             # input sweep step of the transfer curves, V, as the transistor benches
CHUNK = 200              # cells solved at once, to bound memory

# Column order of a cell's threshold shifts: left half-cell (drives q) then right (drives qb)
DEVICES = ("xpu", "xpd", "xpg")
COLUMNS = tuple("%s_%s" % (side, device) for side in ("left", "right") for device in DEVICES)
PFET = np.array([device == "xpu" for side in ("left", "right") for device in DEVICES])

Corner = namedtuple("Corner", "pull_up pull_down pass_gate temp vdd")


def threshold_shift(delvto, nominal):
    """Threshold magnitude shift of each device from its kit delvto and the swept device's own.

    delvto adds to vth0, which is negative for a pfet, so a positive delvto makes a pfet
    stronger and its threshold magnitude smaller.
    """
    delta = np.asarray(delvto, dtype=float) - np.asarray(nominal, dtype=float)
    return np.where(PFET, -delta, delta)


# HALF-CELL BY KCL

def half_cell(corner, wordline, inputs, shifts):
    """Output of half-cells at each input voltage, bitline at VDD.

    shifts holds (pull-up, pull-down, pass gate) threshold magnitude shifts, one row a cell.
    The net current into the output node, pull-up plus pass gate less pull-down, falls as
    the output rises, so bisection between the rails finds the one root. The last bracket
    is closed by linear interpolation of the current, which is smooth on that scale.
    """
    vdd, temp = corner.vdd, corner.temp
    inputs = np.asarray(inputs, dtype=float)[None, :]
    shifts = np.asarray(shifts, dtype=float)
    up, down, passing = (shifts[:, column:column + 1] for column in range(3))

    def into(out):
        return (current(corner.pull_up, vdd - inputs, 0.0, vdd - out, temp, up)
                + current(corner.pass_gate, wordline, out, vdd, temp, passing)
                - current(corner.pull_down, inputs, 0.0, out, temp, down))

    low = np.zeros((shifts.shape[0], inputs.shape[1]))
    high = np.full_like(low, vdd)
    at_low, at_high = into(low), into(high)
    for _ in range(BISECTIONS):
        out = (low + high) / 2
        value = into(out)
        rising = value > 0
        low, at_low = np.where(rising, out, low), np.where(rising, value, at_low)
        high, at_high = np.where(rising, high, out), np.where(rising, at_high, value)
    span = at_low - at_high
    return low + (high - low) * np.where(span > 0, at_low / np.where(span > 0, span, 1.0), 0.5)


def lobes(corner, wordline, shifts, step=STEP):
    """Signed side of both butterfly lobes of each cell, V (column 0 holds q low)."""
    shifts = np.atleast_2d(np.asarray(shifts, dtype=float))
    if shifts.shape[1] != len(COLUMNS):
        raise ValueError("a cell has %d threshold shifts, not %d" % (shifts.shape[1], len(COLUMNS)))
    if not np.all(np.isfinite(shifts)):
        raise ValueError("a threshold shift is not finite")
    sweep = np.linspace(0.0, corner.vdd, int(round(corner.vdd / step)) + 1)
    result = np.empty((shifts.shape[0], 2))
    for start in range(0, shifts.shape[0], CHUNK):
        part = shifts[start:start + CHUNK]
        left = half_cell(corner, wordline, sweep, part[:, :3])
        right = half_cell(corner, wordline, sweep, part[:, 3:])
        result[start:start + CHUNK] = butterfly.lobes(sweep, left, right)
    return result


def margin(corner, wordline, shifts, step=STEP):
    """Signed read SNM of each cell, V: its smaller lobe."""
    return lobes(corner, wordline, shifts, step).min(axis=1)


# KIT MISMATCH

def nfet_factor(width, length):
    """The kit's size factor on nfet_01v8 threshold mismatch (w and l in um)."""
    return (0.064 / length + 0.992) * (0.245 / width + 0.965) * (0.056 / (width * length) + 0.999)


def sigma(coefficient, width, length, nfet):
    """Threshold sigma of one device, V: the kit's coefficient over root area, times the
    nfet size factor."""
    value = coefficient / np.sqrt(width * length)
    return value * nfet_factor(width, length) if nfet else value


def kit_coefficients(header):
    """Threshold mismatch coefficients (V um) of nfet_01v8 and pfet_01v8 from the model files
    that the header includes."""
    found = {}
    for include in re.findall(r"^\.include\s+(\S+)", Path(header).read_text(), re.IGNORECASE | re.MULTILINE):
        path = Path(include.strip("'\""))
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        for kind in ("nfet", "pfet"):
            match = re.search(r"\bsw_mm_vth0_sky130_fd_pr__%s_01v8\s*=\s*([-+0-9.eE]+)" % kind, text)
            if match:
                found[kind] = float(match.group(1))
    missing = [kind for kind in ("nfet", "pfet") if kind not in found]
    if missing:
        raise ValueError("the header's model files give no mismatch coefficient for %s" % ", ".join(missing))
    return found
