import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import convergence  # noqa: E402


def test_bits_must_not_move():
    assert convergence.compare(512, 512, 0) == (0.0, True)
    assert convergence.compare(512, 511, 0)[1] is False


@pytest.mark.parametrize("whole, half", [(130.0, 130.3), (130.3, 130.0)])
def test_current_within_its_tolerance_in_either_direction(whole, half):
    change, holds = convergence.compare(whole, half, 0.003)
    assert change == pytest.approx(0.3 / whole)
    assert holds


def test_current_past_its_tolerance_fails():
    assert convergence.compare(130.0, 130.5, 0.003)[1] is False


def test_every_rerun_is_a_half_step_bench():
    for bench, rerun, _, _, _, _ in convergence.RUNS:
        assert rerun == bench + "_half"
TEXT = """march tt: sense_probe=1.1302e-08, idd_ua=133.85, bits_correct=512, q_held_wrong=0
row function_typical, met on the schematic: 512 bits (at least 512, at most 512) at tt
"""


def test_figures_in_the_middle_of_a_line_are_read():
    figures = convergence.figures_of(TEXT)
    assert figures["idd_ua"] == 133.85
    assert figures["bits_correct"] == 512
    assert figures["q_held_wrong"] == 0
    assert figures["sense_probe"] == 1.1302e-08


def test_a_missing_figure_stays_missing():
    assert "access_ns" not in convergence.figures_of(TEXT)
