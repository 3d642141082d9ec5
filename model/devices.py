import re
from collections import namedtuple
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from ricbo.spice import SimulationError, read_table

BOLTZMANN_OVER_Q = 8.617333e-5      # V/K
PHI = 0.8                           # surface potential 2 phi_F, V, fixed (gamma takes up the rest)
SWEEP_STEP = 0.02                   # fine axis of the device sweeps, V
COARSE_POINTS = 19                  # coarse axis
GATE_LIFT = (-0.1, 0.45)            # pass-gate gate range about VDD, V

Parameters = namedtuple("Parameters", "vt0 gamma beta theta lam dibl saturation ideality")
NAMES = Parameters._fields
DEVICES = (("xpu", "pfet"), ("xpd", "nfet"), ("xpg", "nfet"))
KINDS = dict(DEVICES)
Size = namedtuple("Size", "w l")


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


# EKV DRAIN CURRENT

def _interpolation(x):
    """EKV forward/reverse current function F(x) = ln^2(1 + e^(x/2))."""
    return np.logaddexp(0.0, x / 2.0) ** 2


def pinch_off(vg, vt0, gamma):
    """Pinch-off voltage VP from the bulk-referenced gate voltage (EKV body effect)."""
    root_phi = np.sqrt(PHI)
    gate = vg - vt0 + PHI + gamma * root_phi
    half = gamma / 2.0
    inside = np.maximum(gate + half * half, half * half)
    return gate - PHI - gamma * (np.sqrt(inside) - half)


def current(parameters, vg, vs, vd, temp, shift=0.0):
    """Drain-to-source current of an nfet, or source-to-drain of a pfet given mirrored voltages.

    Voltages are referred to the bulk and mirrored for a pfet (bulk minus node), so one
    expression serves both. shift adds to the threshold magnitude.
    """
    vt0, gamma, beta, theta, lam, dibl, saturation, ideality = parameters
    ut = ideality * thermal_voltage(temp)
    vds = vd - vs
    vp = pinch_off(vg, vt0 + shift - dibl * vds, gamma)
    slope = 1.0 + gamma / (2.0 * np.sqrt(np.maximum(vp + PHI, 0.0) + 4.0 * ut))
    forward = _interpolation((vp - vs) / ut)
    reverse = _interpolation((vp - vd) / ut)
    specific = 2.0 * slope * beta * ut * ut

    # MOBILITY REDUCTION, VELOCITY SATURATION, CHANNEL-LENGTH MODULATION
    # The source and drain overdrives are smooth (never negative), and their difference is a
    # smooth min(vds, vdsat).
    source_drive = 2.0 * ut * np.logaddexp(0.0, (vp - vs) / (2.0 * ut))
    drain_drive = 2.0 * ut * np.logaddexp(0.0, (vp - vd) / (2.0 * ut))
    effective = source_drive - drain_drive
    degradation = (1.0 + theta * source_drive) * (1.0 + saturation * effective)
    return specific * (forward - reverse) * (1.0 + lam * (vds - effective)) / degradation


# DEVICE SIZES FROM THE NETLIST

def halfcell_sizes(netlist):
    """w and l of the half-cell's pull-up, pull-down and pass gate, read from the netlist."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+ricbo_halfcell\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise SimulationError("%s holds no ricbo_halfcell" % netlist)
    sizes = {}
    for device, kind in DEVICES:
        line = re.search(r"^%s\s.*sky130_fd_pr__%s_01v8\b(.*)$" % (device, kind), body.group(1),
                         re.IGNORECASE | re.MULTILINE)
        if not line:
            raise SimulationError("ricbo_halfcell has no %s (%s_01v8)" % (device, kind))
        width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", line.group(1))
        length = re.search(r"\bl\s*=\s*([0-9.eE+-]+)", line.group(1))
        if not (width and length):
            raise SimulationError("%s of ricbo_halfcell has no w or l" % device)
        sizes[device] = Size(float(width.group(1)), float(length.group(1)))
    return sizes


# SWEEP DECK

def sweep_lines(vdd, prefix):
    """Sources, one half-cell and the control lines that sweep its three devices.

    The half-cell's own subcircuit is used, so its devices are the array's. Each device has a
    terminal on a source of its own (VDD for the pull-up, VSS for the pull-down, BL for the
    pass gate), and that source's current is the device current.
    """
    # Each stop is half a step past the last point, so rounding cannot drop it.
    past = SWEEP_STEP / 2
    coarse = vdd / (COARSE_POINTS - 1)
    low, high = vdd + GATE_LIFT[0], vdd + GATE_LIFT[1]
    lift = (high - low) / (COARSE_POINTS - 1)
    circuit = [
        "v%s_vdd %s_vdd 0 %.6g" % (prefix, prefix, vdd),
        "v%s_vss %s_vss 0 0" % (prefix, prefix),
        "v%s_bl %s_bl 0 %.6g" % (prefix, prefix, vdd),
        "v%s_in %s_in 0 0" % (prefix, prefix),
        "v%s_out %s_out 0 0" % (prefix, prefix),
        "v%s_wl %s_wl 0 0" % (prefix, prefix),
        "x%s %s_in %s_out %s_bl %s_wl %s_vdd %s_vss ricbo_halfcell" % ((prefix,) * 7),
    ]
    control = [
        "save i(v%s_vdd) i(v%s_vss) i(v%s_bl)" % (prefix, prefix, prefix),
        "dc v%s_out 0 %.6g %g v%s_in 0 %.6g %.6g" % (prefix, vdd + past, SWEEP_STEP, prefix, vdd + coarse / 2, coarse),
        "wrdata %s_inverter.txt i(v%s_vdd) i(v%s_vss)" % (prefix, prefix, prefix),
        "alter v%s_in dc = 0" % prefix,
        "dc v%s_out 0 %.6g %g v%s_wl %.6g %.6g %.6g" % (prefix, vdd + past, SWEEP_STEP, prefix, low,
                                                       high + lift / 2, lift),
        "wrdata %s_pass.txt i(v%s_bl)" % (prefix, prefix),
    ]
    for device, kind in DEVICES:
        control.append("let probe = @m.x%s.%s.msky130_fd_pr__%s_01v8[delvto]" % (prefix, device, kind))
        control.append('echo "%s_%s_delvto = $&probe"' % (prefix, device))
    return circuit, control


def sweep_grid(vdd):
    fine = np.arange(0.0, vdd + 1e-9, SWEEP_STEP)
    coarse = np.linspace(0.0, vdd, COARSE_POINTS)
    gate = np.linspace(vdd + GATE_LIFT[0], vdd + GATE_LIFT[1], COARSE_POINTS)
    return fine, coarse, gate


def read_sweeps(folder, prefix, vdd):
    """Device currents from the two sweep tables, as (gate, source, drain, current) per device.

    Voltages are bulk-referenced and mirrored for the pull-up.
    """
    fine, coarse, gate = sweep_grid(vdd)
    points = fine.size * COARSE_POINTS
    x, inverter = read_table(Path(folder) / ("%s_inverter.txt" % prefix), 2)
    y, passing = read_table(Path(folder) / ("%s_pass.txt" % prefix), 1)
    for name, axis in (("inverter", x), ("pass", y)):
        if axis.size != points or np.max(np.abs(axis - np.tile(fine, COARSE_POINTS))) > 1e-6:
            raise SimulationError("the %s sweep has %d points, not %d on its grid" % (name, axis.size, points))
    if not (np.all(np.isfinite(inverter)) and np.all(np.isfinite(passing))):
        raise SimulationError("a device sweep holds a value that is not finite")

    out = np.tile(fine, COARSE_POINTS)
    inp = np.repeat(coarse, fine.size)
    word = np.repeat(gate, fine.size)
    zero = np.zeros_like(out)
    # Source currents are positive into the source's plus node, so a device that sources
    # current from VDD or BL shows negative.
    return {
        "xpu": (vdd - inp, zero, vdd - out, -inverter[:, 0]),
        "xpd": (inp, zero, out, inverter[:, 1]),
        "xpg": (word, out, np.full_like(out, vdd), -passing[:, 0]),
    }


# FIT

START = Parameters(vt0=0.5, gamma=0.5, beta=1e-4, theta=0.2, lam=0.05, dibl=0.01, saturation=0.3, ideality=1.2)
LOWER = Parameters(vt0=0.0, gamma=0.0, beta=1e-7, theta=0.0, lam=0.0, dibl=-0.1, saturation=0.0, ideality=1.0)
UPPER = Parameters(vt0=1.5, gamma=3.0, beta=1e-2, theta=5.0, lam=2.0, dibl=0.2, saturation=5.0, ideality=3.0)


def _pack(parameters):
    values = np.array(parameters, dtype=float)
    values[2] = np.log(values[2])
    return values


def _unpack(vector):
    values = list(vector)
    values[2] = float(np.exp(values[2]))
    return Parameters(*values)


def fit(vg, vs, vd, measured, temp):
    """Least-squares EKV parameters of one device from its swept currents.

    The residual is relative above a thousandth of the largest current and absolute below,
    so deep subthreshold points, which move no transfer curve, do not steer the fit. Four
    starts guard against the local minimum where mobility reduction stands in for velocity
    saturation.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.size < 2 * len(NAMES) or not np.all(np.isfinite(measured)):
        raise ValueError("a device fit needs finite currents at more points than it has parameters")
    magnitude = np.abs(measured)
    floor = 1e-4 * magnitude.max()
    if magnitude.max() < 1e3 * magnitude.min() or np.count_nonzero(magnitude > floor) < measured.size // 4:
        raise ValueError("the device does not switch in its sweep: not a transistor curve")

    def residual(vector):
        return (current(_unpack(vector), vg, vs, vd, temp) - measured) / (np.abs(measured) + floor)

    best = None
    for theta, saturation in ((0.1, 0.1), (0.1, 1.0), (1.0, 0.1), (1.0, 1.0)):
        start = START._replace(theta=theta, saturation=saturation)
        result = least_squares(residual, _pack(start), bounds=(_pack(LOWER), _pack(UPPER)),
                               x_scale="jac", max_nfev=3000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise ValueError("the device fit did not converge")
    parameters = _unpack(best.x)
    model = current(parameters, vg, vs, vd, temp)
    strong = np.abs(measured) > 1e-2 * np.abs(measured).max()
    error = float(np.max(np.abs(model[strong] - measured[strong]) / np.abs(measured[strong])))
    return parameters, error
