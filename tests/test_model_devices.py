import numpy as np
import pytest

from model import cell, devices
from model.devices import Parameters
from ricbo.spice import SimulationError

VDD = 1.62
TRUE = Parameters(vt0=0.62, gamma=0.55, beta=2.4e-4, theta=0.35, lam=0.08, dibl=0.012, saturation=0.6, ideality=1.3)
HALFCELL = """.subckt ricbo_halfcell IN OUT BL WL VDD VSS
XPU OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG BL WL OUT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
"""


def grid():
    """Pass-gate sweep: gate about VDD, source 0 to VDD, drain at VDD, as the bench sweeps it."""
    fine, _, gate = devices.sweep_grid(VDD)
    source = np.tile(fine, gate.size)
    return np.repeat(gate, fine.size), source, np.full_like(source, VDD)


# EKV EXPRESSION

def test_current_known_points():
    ut = devices.thermal_voltage(25.0)
    assert ut == pytest.approx(0.025693, rel=1e-4)
    plain = Parameters(vt0=0.5, gamma=0.0, beta=1e-4, theta=0.0, lam=0.0, dibl=0.0, saturation=0.0, ideality=1.0)
    # strong inversion without body effect: I = beta/2 (vg - vt0)^2 in saturation
    assert devices.current(plain, 1.5, 0.0, 1.5, 25.0) == pytest.approx(0.5e-4, rel=0.01)
    # no current at vds = 0, and reversed sign for swapped source and drain
    assert devices.current(plain, 1.5, 0.3, 0.3, 25.0) == pytest.approx(0.0, abs=1e-15)
    assert devices.current(plain, 1.5, 0.0, 0.2, 25.0) > 0 > devices.current(plain, 1.5, 0.2, 0.0, 25.0)


def test_body_effect_and_shift_raise_the_threshold():
    strong = devices.current(TRUE, 1.62, 0.0, 1.62, 125.0)
    lifted = devices.current(TRUE, 1.62 + 0.3, 0.3, 1.62 + 0.3, 125.0)
    shifted = devices.current(TRUE, 1.62, 0.0, 1.62, 125.0, shift=0.1)
    assert lifted < strong
    assert shifted < strong
    assert devices.current(TRUE, 1.62 - 0.1, 0.0, 1.62, 125.0) == pytest.approx(shifted, rel=0.02)


# FIT

def test_fit_recovers_known_parameters():
    vg, vs, vd = grid()
    measured = devices.current(TRUE, vg, vs, vd, 125.0)
    fitted, error = devices.fit(vg, vs, vd, measured, 125.0)
    assert error < 1e-3
    assert fitted.vt0 == pytest.approx(TRUE.vt0, abs=2e-3)
    assert fitted.gamma == pytest.approx(TRUE.gamma, rel=0.02)
    assert fitted.beta == pytest.approx(TRUE.beta, rel=0.02)
    assert fitted.ideality == pytest.approx(TRUE.ideality, rel=0.02)
    for name in ("theta", "saturation", "lam", "dibl"):
        assert getattr(fitted, name) == pytest.approx(getattr(TRUE, name), rel=0.1, abs=2e-3)


def test_fit_refuses_a_dead_device():
    vg, vs, vd = grid()
    with pytest.raises(ValueError):
        devices.fit(vg, vs, vd, np.full(vg.shape, 1e-12), 125.0)
    measured = devices.current(TRUE, vg, vs, vd, 125.0)
    measured[10] = np.nan
    with pytest.raises(ValueError):
        devices.fit(vg, vs, vd, measured, 125.0)


# SWEEP TABLES

def write_tables(folder, prefix, points, columns=(2, 1)):
    for name, count in zip(("inverter", "pass"), columns):
        fine, _, _ = devices.sweep_grid(VDD)
        x = np.tile(fine, devices.COARSE_POINTS)[:points]
        data = np.column_stack([column for _ in range(count) for column in (x, np.full_like(x, -1e-5))])
        np.savetxt(folder / ("%s_%s.txt" % (prefix, name)), data)


def test_sweep_tables_read_with_signs(tmp_path):
    fine, _, _ = devices.sweep_grid(VDD)
    write_tables(tmp_path, "s", fine.size * devices.COARSE_POINTS)
    data = devices.read_sweeps(tmp_path, "s", VDD)
    # VDD and BL source the pull-up and pass-gate currents: negative source current, positive device current
    assert np.all(data["xpu"][3] > 0) and np.all(data["xpg"][3] > 0)
    assert np.all(data["xpd"][3] < 0)
    assert data["xpu"][0][0] == pytest.approx(VDD)


def test_short_or_missing_table_fails(tmp_path):
    fine, _, _ = devices.sweep_grid(VDD)
    write_tables(tmp_path, "short", fine.size * devices.COARSE_POINTS - 3)
    with pytest.raises(SimulationError):
        devices.read_sweeps(tmp_path, "short", VDD)
    write_tables(tmp_path, "narrow", fine.size * devices.COARSE_POINTS, columns=(1, 1))
    with pytest.raises(SimulationError):
        devices.read_sweeps(tmp_path, "narrow", VDD)
    with pytest.raises(SimulationError):
        devices.read_sweeps(tmp_path, "absent", VDD)


# SIZES AND MISMATCH

def test_sizes_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HALFCELL)
    sizes = devices.halfcell_sizes(path)
    assert sizes["xpu"] == (0.42, 0.5) and sizes["xpd"] == (1.0, 0.5) and sizes["xpg"] == (0.5, 0.5)
    path.write_text(HALFCELL.replace("XPG", "XPX"))
    with pytest.raises(SimulationError):
        devices.halfcell_sizes(path)


def test_kit_sigma_for_the_cell_sizes():
    # the cell's own size comments: 12.8, 7.2 and 13.4 mV
    assert cell.sigma(5.856e-3, 0.42, 0.5, nfet=False) == pytest.approx(12.78e-3, rel=2e-3)
    assert cell.sigma(3.356e-3, 1.0, 0.5, nfet=True) == pytest.approx(7.146e-3, rel=2e-3)
    assert cell.sigma(3.356e-3, 0.5, 0.5, nfet=True) == pytest.approx(13.38e-3, rel=2e-3)


def test_pfet_delvto_is_a_negative_magnitude_shift():
    delvto = np.array([[0.01, 0.02, 0.03, -0.01, -0.02, -0.03]])
    shift = cell.threshold_shift(delvto, np.zeros(6))
    assert shift[0] == pytest.approx([-0.01, 0.02, 0.03, 0.01, -0.02, -0.03])
