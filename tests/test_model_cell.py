import numpy as np
import pytest

from model import cell, devices, screen
from model.devices import Parameters

VDD = 1.62
TEMP = 125.0
# Plausible half-cell devices: a pass gate half as strong as the pull-down, a weak pull-up
PULL_UP = Parameters(vt0=0.75, gamma=0.5, beta=2e-5, theta=0.1, lam=0.1, dibl=0.0, saturation=0.2, ideality=1.3)
PULL_DOWN = Parameters(vt0=0.6, gamma=0.5, beta=2.4e-4, theta=0.3, lam=0.1, dibl=0.0, saturation=0.5, ideality=1.3)
PASS_GATE = PULL_DOWN._replace(beta=1.2e-4)
CORNER = cell.Corner(PULL_UP, PULL_DOWN, PASS_GATE, TEMP, VDD)


def test_half_cell_meets_kirchhoff():
    inputs = np.linspace(0, VDD, 33)
    out = cell.half_cell(CORNER, VDD, inputs, np.zeros((1, 3)))[0]
    net = (devices.current(PULL_UP, VDD - inputs, 0.0, VDD - out, TEMP)
           + devices.current(PASS_GATE, VDD, out, VDD, TEMP)
           - devices.current(PULL_DOWN, inputs, 0.0, out, TEMP))
    assert np.max(np.abs(net)) < 1e-9
    assert out[0] == pytest.approx(VDD, abs=1e-3)
    assert np.all(np.diff(out) <= 1e-9)
    assert 0.05 < out[-1] < 0.5


def test_stronger_pass_gate_lifts_the_read_level():
    base = cell.half_cell(CORNER, VDD, [VDD], np.zeros((1, 3)))[0, 0]
    strong = cell.half_cell(CORNER, VDD, [VDD], np.array([[0.0, 0.0, -0.1]]))[0, 0]
    boosted = cell.half_cell(CORNER, VDD + 0.3, [VDD], np.zeros((1, 3)))[0, 0]
    assert strong > base and boosted > base


def test_lobes_follow_the_weak_side_in_both_orders():
    left_weak = np.array([[0.0, 0.15, -0.15, 0.0, 0.0, 0.0]])
    right_weak = np.array([[0.0, 0.0, 0.0, 0.0, 0.15, -0.15]])
    even = cell.lobes(CORNER, VDD, np.zeros((1, 6)))[0]
    left = cell.lobes(CORNER, VDD, left_weak)[0]
    right = cell.lobes(CORNER, VDD, right_weak)[0]
    assert even[0] == pytest.approx(even[1], abs=2e-4)
    assert left[0] < even[0] - 0.02 and left[1] >= even[1]
    assert right[1] == pytest.approx(left[0], abs=2e-4) and right[0] == pytest.approx(left[1], abs=2e-4)
    assert cell.margin(CORNER, VDD, left_weak)[0] == pytest.approx(left[0])


def test_lost_lobe_is_negative():
    gone = np.array([[0.0, 0.6, -0.5, 0.0, 0.0, 0.0]])
    assert cell.margin(CORNER, VDD, gone)[0] < 0


def test_shifts_must_be_six_and_finite():
    with pytest.raises(ValueError):
        cell.lobes(CORNER, VDD, np.zeros((2, 5)))
    with pytest.raises(ValueError):
        cell.lobes(CORNER, VDD, np.array([[0, 0, np.nan, 0, 0, 0]]))


def test_kit_coefficients_from_included_files(tmp_path):
    models = tmp_path / "models_global.spice"
    models.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                      "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    header = tmp_path / "header.spice"
    header.write_text(".include %s\n.temp 125\n" % models)
    assert cell.kit_coefficients(header) == {"nfet": 3.356e-3, "pfet": 5.856e-3}
    models.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(ValueError):
        cell.kit_coefficients(header)


# SCREEN

def test_flip_threshold_in_either_order():
    margins = np.array([0.020, -0.010, 0.005, -0.030, 0.012])
    flipped = margins < 0.0
    assert screen.flip_threshold(margins, flipped) == pytest.approx(-0.0025)
    order = np.argsort(margins)
    assert screen.flip_threshold(margins[order], flipped[order]) == pytest.approx(-0.0025)


def test_flip_threshold_needs_both_kinds_in_order():
    margins = np.array([0.02, 0.01, 0.0, -0.01])
    with pytest.raises(ValueError):
        screen.flip_threshold(margins, np.zeros(4, dtype=bool))
    with pytest.raises(ValueError):
        screen.flip_threshold(margins, np.ones(4, dtype=bool))
    with pytest.raises(ValueError):
        screen.flip_threshold(margins, np.array([False, True, False, True]))


def test_targets_on_a_falling_margin():
    scales = np.linspace(0, 1, 11)
    margins = 0.3 - 0.4 * scales
    assert screen.targets(scales, margins, [0.1, -0.05]) == pytest.approx([0.5, 0.875])
    with pytest.raises(ValueError):
        screen.targets(scales, margins, [0.35])
    with pytest.raises(ValueError):
        screen.targets(scales, margins[::-1], [0.1])
