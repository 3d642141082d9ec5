import numpy as np
import pytest

from model import boost
from ricbo.spice import SimulationError

VDD = 1.62
CTOT = 640e-15
CTOT_UNSELECTED = 580e-15
Q_RELEASE = 15e-15
V1 = 1.60
DROOP = 0.004
UNIT = 19.8e-15
TIME = np.arange(0, 30.001e-9, 10e-12)

CORE = """.subckt ricbo_wlcore VDD VSS TEST DWLF WLOFF VDDWL WL0
XCC0 VDDWL kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
X7 kick VDDWL sky130_fd_pr__cap_mim_m3_1 l=3 w=3
XCC2 VDDWL kick sky130_fd_pr__cap_mim_m3_1
+ w=3 l=3
XCB0 VDDWL VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
Cw142 VDDWL kick 5.9e-15
Cw143 VDDWL VSS 6f
.ends
"""


def test_boost_by_charge_conservation():
    terms = boost.Terms(vdd=1.62, cc=100e-15, ctot=500e-15, q_release=16e-15, c_wordline=60e-15, v1=1.6, droop=0.005)
    assert boost.boost(terms) == pytest.approx((162e-15 + 16e-15 - 1.2e-15) / 500e-15 - 0.005)


def test_coupling_units_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE)
    units, size, extra = boost.coupling(path)
    assert units == 3 and size == (3.0, 3.0)
    assert extra == pytest.approx(5.9e-15)


def test_coupling_refuses_odd_units(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CORE.replace("+ w=3 l=3", "+ w=4 l=3"))
    with pytest.raises(SimulationError):
        boost.coupling(path)
    path.write_text(CORE.replace("kick", "node"))
    with pytest.raises(SimulationError):
        boost.coupling(path)
    path.write_text(CORE.replace("5.9e-15", "5.9x"))
    with pytest.raises(SimulationError):
        boost.coupling(path)


def test_capacitor_values():
    assert boost.parse_value("6f") == pytest.approx(6e-15)
    assert boost.parse_value("5.89462e-15") == pytest.approx(5.89462e-15)
    assert boost.parse_value("0.1p") == pytest.approx(1e-13)


def ramp(start, end, height):
    return height * np.clip((TIME - start) / (end - start), 0.0, 1.0)


def runs(folder, unit=UNIT):
    """Block runs with known terms: release at 22.95 ns, charge step from 23.7 to 24 ns."""
    release = ramp(22.9e-9, 23.0e-9, VDD)
    probe = np.where((TIME >= 0.5e-9) & (TIME < 1.5e-9), -unit * VDD / 1e-9, 0.0)
    step = ramp(boost.STEP_START, boost.STEP_END, 1.0) * boost.STEP_CHARGE
    released = TIME >= 22.95e-9

    vddwl = VDD + released * (Q_RELEASE - (CTOT - CTOT_UNSELECTED) * (VDD - V1)) / CTOT + step / CTOT
    wordline = np.where(TIME < 23.0e-9, V1, vddwl - ramp(24.5e-9, 29.8e-9, DROOP))
    selected = [vddwl, wordline, release, probe]
    other = [VDD + released * Q_RELEASE / CTOT_UNSELECTED + step / CTOT_UNSELECTED, 0 * TIME, release, probe]
    for name, signals in (("boost_selected.txt", selected), ("boost_unselected.txt", other)):
        np.savetxt(folder / name, np.column_stack([column for signal in signals for column in (TIME, signal)]))


def test_terms_from_known_runs(tmp_path):
    runs(tmp_path)
    terms, unit = boost.terms(tmp_path, VDD, 5, (3.0, 3.0), 6e-15)
    assert unit == pytest.approx(UNIT, rel=0.02)
    assert terms.cc == pytest.approx(5 * UNIT + 6e-15, rel=0.02)
    assert terms.ctot == pytest.approx(CTOT, rel=1e-3)
    assert terms.c_wordline == pytest.approx(CTOT - CTOT_UNSELECTED, rel=0.01)
    assert terms.q_release == pytest.approx(Q_RELEASE, rel=0.01)
    assert terms.v1 == pytest.approx(V1, abs=1e-4)
    assert terms.droop == pytest.approx(DROOP, rel=0.01)


def test_missing_or_late_runs_fail(tmp_path):
    with pytest.raises(SimulationError):
        boost.terms(tmp_path, VDD, 5, (3.0, 3.0), 0.0)
    runs(tmp_path)
    (tmp_path / "boost_unselected.txt").write_text("0 1 2\n")
    with pytest.raises(SimulationError):
        boost.terms(tmp_path, VDD, 5, (3.0, 3.0), 0.0)
