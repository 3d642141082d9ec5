import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import senseamp  # noqa: E402
from ricbo import waveform  # noqa: E402

NETLIST = """* extracted
.subckt ricbo_senseamp VDD VSS FIRE GATE_B ISOLATE BL BLB Q
X1 sbl sblb tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25
C0 sbl VSS 1.5f
C1 BL sbl 2e-16
C2 sblb sbl 0.3f
C3 sblb VSS 1.6e-15
C4 tail VSS 5f
.ends
.subckt other A B
C9 sbl B 100f
.ends
"""


def test_spice_numbers_take_scale_suffixes():
    assert senseamp.spice_number("1.2e-16") == pytest.approx(1.2e-16)
    assert senseamp.spice_number("0.5f") == pytest.approx(0.5e-15)
    assert senseamp.spice_number("3meg") == pytest.approx(3e6)
    assert senseamp.spice_number("2pF") == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        senseamp.spice_number("fast")


def test_net_capacitance_sums_every_capacitor_on_the_net_in_the_cell():
    assert senseamp.net_capacitance_ff(NETLIST, "sbl") == pytest.approx(1.5 + 0.2 + 0.3)
    assert senseamp.net_capacitance_ff(NETLIST, "SBLB") == pytest.approx(0.3 + 1.6)


def test_net_capacitance_without_the_cell_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        senseamp.net_capacitance_ff(NETLIST.replace("ricbo_senseamp", "elsewhere"), "sbl")


def test_load_goes_on_sbl_inside_the_subcircuit():
    text = senseamp.with_sbl_load(senseamp.offset.SENSEAMP.read_text())
    lines = text.splitlines()
    assert lines[-1].startswith(".ends")
    assert lines[-2] == "CSBL_LOAD SBL VSS 0.1f"
    assert ";" not in text and not any(line.startswith("*") for line in lines)


def test_load_needs_one_subcircuit():
    with pytest.raises(ValueError, match=".ends"):
        senseamp.with_sbl_load(".subckt a\n.ends\n.subckt b\n.ends\n")


def test_differentials_cover_the_bracket_with_its_ends():
    points = senseamp.differentials(-30.0, 30.0)
    assert len(points) == senseamp.AMPLIFIERS
    assert points[0] == -30.0 and points[-1] == 30.0
    assert np.allclose(np.diff(points), 4.0)


def test_guard_firings_straddle_the_estimate_within_the_bracket():
    assert 2 * senseamp.GUARD_MV <= senseamp.BRACKET_MV
    splits = np.array([-29.0, -25.0, -21.0, -17.0])
    points = splits - 1.0                     # each split lands 1 mV above its setting
    guard = senseamp.guard_points(-20.0, splits, points)
    assert len(guard) == senseamp.AMPLIFIERS
    half = senseamp.AMPLIFIERS // 2
    assert np.allclose(guard[:half], -21.0 - senseamp.GUARD_MV)
    assert np.allclose(guard[half:], -21.0 + senseamp.GUARD_MV)
    assert np.all(np.diff(guard) >= 0)


def test_guard_needs_rising_splits():
    with pytest.raises(ValueError):
        senseamp.guard_points(0.0, [1.0, 1.0], [2.0, 2.0])
    with pytest.raises(ValueError, match="fall"):
        senseamp.guard_points(0.0, [1.0, 0.0], [0.0, 1.0])


def test_estimate_interpolates_small_differences():
    time = np.linspace(0, 1e-9, 101)
    growth = 1e-3 * np.exp(time / 0.2e-9)
    apart = np.column_stack([-1.0 * growth, 3.0 * growth])    # a quarter of the way up
    assert senseamp.estimate(time, apart, 0.0, -2.0, 2.0) == pytest.approx(-1.0)


def test_estimate_refuses_latches_on_one_side():
    time = np.linspace(0, 1e-9, 11)
    apart = np.column_stack([np.full(11, 0.2), np.full(11, 0.3)])
    with pytest.raises(waveform.MeasureError, match="opposite sides"):
        senseamp.estimate(time, apart, 0.0, -1.0, 1.0)
    with pytest.raises(waveform.MeasureError, match="reached"):
        senseamp.estimate(time, apart * 0.01, 0.0, -1.0, 1.0)


def test_transition_is_the_single_change_of_side():
    assert senseamp.transition([-1.7, -1.7, -1.6, 1.7, 1.8]) == 2
    assert senseamp.transition([-1.7, 1.7]) == 0


@pytest.mark.parametrize("levels, message", [
    ([1.7, 1.7, 1.7], "outside the bracket"),
    ([-1.7, -1.7], "outside the bracket"),
    ([-1.7, 1.7, -1.7, 1.7], "do not change once"),
    ([1.7, -1.7], "do not change once"),
    ([-1.7, 0.0, 1.7], "not one signed level"),
    ([-1.7, np.nan, 1.7], "not one signed level"),
])
def test_transition_refuses_what_a_bisection_cannot_use(levels, message):
    with pytest.raises(ValueError, match=message):
        senseamp.transition(levels)


def test_a_weak_decision_voids_the_run():
    senseamp.check_decisions([-1.0, 0.91, 1.7], 1.8)
    with pytest.raises(waveform.MeasureError, match="under VDD/2"):
        senseamp.check_decisions([-1.7, 0.89, 1.7], 1.8)
    with pytest.raises(waveform.MeasureError, match="not finite"):
        senseamp.check_decisions([-1.7, np.inf], 1.8)


def test_bound_is_the_largest_magnitude_in_the_bracket():
    assert senseamp.bound((1.93, 2.01)) == pytest.approx(2.01)
    assert senseamp.bound((-2.05, -1.98)) == pytest.approx(2.05)
    assert senseamp.bound((-0.04, 0.03)) == pytest.approx(0.04)
    with pytest.raises(ValueError):
        senseamp.bound((0.2, 0.1))


def test_recorded_vectors_match_the_slot_columns():
    vectors = senseamp.recorded().split()
    assert vectors[0] == "v(sae0)"
    assert len(vectors) == 1 + 4 * senseamp.AMPLIFIERS
    assert vectors[1:5] == ["v(bl0)", "v(blb0)", "v(xsa0.sbl)", "v(xsa0.sblb)"]


def test_firing_reads_splits_levels_and_steps():
    vdd = 1.8
    period = senseamp.offset.PERIOD
    rises = [1.0e-9, period + 1.0e-9]
    time = np.concatenate([np.arange(0, 0.9e-9, 20e-12), np.arange(0.9e-9, 1.8e-9, 4e-12),
                           np.arange(1.8e-9, period + 0.9e-9, 50e-12),
                           np.arange(period + 0.9e-9, period + 1.0e-9 + 6.7e-9, 4e-12)])
    sae = np.where((time > rises[0]) & (time < 2e-9) | (time > rises[1]), vdd, 0.0)
    table = [sae]
    for n in range(senseamp.AMPLIFIERS):
        sign = 1 if n % 2 else -1
        bl = np.full(time.shape, vdd)
        blb = np.full(time.shape, vdd)
        after = time > rises[1]
        sbl = np.where(after, vdd / 2 + sign * vdd / 2, vdd)
        sblb = np.where(after, vdd / 2 - sign * vdd / 2, vdd)
        table += [bl, blb, sbl, sblb]
    table = np.column_stack(table)
    rise, splits, levels, (longest, middle, slow, growth) = senseamp.firing(time, table, vdd, 1.0)
    assert rise == pytest.approx(rises[1], abs=5e-12)
    assert np.allclose(splits, 0.0)
    assert np.allclose(np.sign(levels), [1 if n % 2 else -1 for n in range(senseamp.AMPLIFIERS)])
    assert longest <= 4.001
    assert middle <= 4.001
    assert slow <= 4.001
    assert growth == 1.0

    coarse = table[::2]
    with pytest.raises(waveform.MeasureError, match="step"):
        senseamp.firing(time[::2], coarse, vdd, 1.0)


def test_growth_is_measured_per_step_on_undecided_latches():
    vdd = 1.8
    time = np.arange(0, 2e-9, 50e-12)
    slow = 1e-3 * np.exp(time / 500e-12)
    fast = 1e-3 * np.exp(time / 50e-12)
    apart = np.column_stack([slow, np.minimum(fast, vdd)])
    growth, step, at = senseamp.fastest_growth(time, apart, 0.0, 0.4e-9, vdd)
    assert growth == pytest.approx(np.e, rel=1e-6)
    assert step == pytest.approx(50e-12)
    growth, _, _ = senseamp.fastest_growth(time, apart[:, :1], 0.0, 2e-9, vdd)
    assert growth == pytest.approx(np.exp(0.1), rel=1e-6)


def test_a_change_of_sign_in_one_step_is_unbounded():
    time = np.array([0.0, 10e-12, 20e-12])
    apart = np.array([[2e-3], [-3e-3], [-4e-3]])
    growth, _, at = senseamp.fastest_growth(time, apart, 0.0, 20e-12, 1.8)
    assert growth == np.inf
    assert at == 0.0


def test_comb_has_fine_and_middle_teeth():
    lines = senseamp.comb([(0.0, 0.096)], [(0.096, 0.896)], 1.0)
    corners = [float(value[:-1]) for line in lines.splitlines() if line.startswith("+ ")
               for value in line[2:].split()[0::2] if value.endswith("n")]
    gaps = np.diff(corners)
    assert gaps.min() == pytest.approx(senseamp.deck.TOOTH_PER_STEP * senseamp.deck.SENSE_STEP_PS * 1e-3, abs=1e-5)
    assert gaps.max() == pytest.approx(senseamp.deck.TOOTH_PER_STEP * senseamp.MIDDLE_STEP_PS * 1e-3, abs=1e-5)
