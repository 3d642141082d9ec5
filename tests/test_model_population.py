import numpy as np
import pytest

from model import population
from model.cell import COLUMNS
from ricbo.spice import SimulationError

VDD = 1.62


def test_echoes_read_and_refuse_garbled():
    log = "delvto_0_left_xpu = -0.0123\ndelvto_0_left_xpd = 1.5e-02\nnoise line\n"
    assert population.read_echoes(log, ["delvto_0_left_xpd", "delvto_0_left_xpu"]) == pytest.approx([0.015, -0.0123])
    with pytest.raises(SimulationError):
        population.read_echoes(log, ["delvto_0_left_xpg"])
    with pytest.raises(SimulationError):
        population.read_echoes("delvto_0_left_xpu = -0.01x2\n", ["delvto_0_left_xpu"])


def test_device_paths():
    pair = population.pair_names(3)
    assert population.device_path(pair, "right_xpu") == "@m.xhalf7.xpu.msky130_fd_pr__pfet_01v8[delvto]"
    bit = population.bit_names("xskew0")
    assert population.device_path(bit, "left_xpg") == "@m.xskew0.xleft.xpg.msky130_fd_pr__nfet_01v8[delvto]"


def test_field_deck_turns_mismatch_on_after_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1\n.temp 25\n")
    deck = population.field_deck(header, tmp_path / "cells.spice", VDD, 125.0, 2, "t.txt", np.full((1, 6), 0.1))
    lines = deck.splitlines()
    assert lines.index(".param MC_MM_SWITCH=1") > lines.index(".include %s" % header.resolve())
    assert ".temp 125" in lines and not any(line.startswith(".option seed") for line in lines)
    assert deck.count("let after = before + 0.1") == 6
    assert deck.count("echo") == 2 * len(COLUMNS)


def write_curves(folder, cells, lobe):
    """Step-like half-cells whose q-low lobe is lobe volts and q-high lobe 0.4 V."""
    sweep = np.linspace(0, VDD, int(round(VDD / population.STEP)) + 1)

    def step(trip, low):
        return np.interp(sweep, [0, trip - 1e-4, trip + 1e-4, VDD], [VDD, VDD, low, low])

    curves = []
    for _ in range(cells):
        curves += [step(0.81, 0.81 - lobe), step(0.81, 0.41)]
    np.savetxt(folder / "t.txt", np.column_stack([column for curve in curves for column in (sweep, curve)]))


def test_field_results_known_lobe(tmp_path):
    write_curves(tmp_path, 2, 0.02)
    log = "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n" + "".join(
        "delvto_%d_%s = %g\n" % (cell, column, 0.001 * cell) for cell in range(2) for column in COLUMNS)
    margin, delvto = population.field_results(tmp_path, log, "t.txt", 2, VDD, 125.0)
    assert margin == pytest.approx([0.02, 0.02], abs=2.5e-3)
    assert delvto.shape == (2, 6) and delvto[1, 5] == pytest.approx(0.001)
    with pytest.raises(SimulationError):
        population.field_results(tmp_path, log.replace("125.000000", "25.000000"), "t.txt", 2, VDD, 125.0)


def test_flips_against_stored_state(tmp_path):
    time = np.linspace(0, population.READ_AT, 200)
    names = ["xskew0", "xskew1", "xshift0"]
    states = [0, 0, 1]
    # cell 0 keeps 0, cell 1 flips to 1, cell 2 flips from 1 to 0
    q = np.column_stack([np.zeros_like(time), np.where(time > 5e-9, VDD, 0.0), np.where(time > 5e-9, 0.0, VDD)])
    np.savetxt(tmp_path / "f.txt", np.column_stack([column for signal in q.T for column in (time, signal)]))
    log = "".join("delvto_%s_%s = 0.01\n" % (name, column) for name in names for column in COLUMNS)
    flipped, delvto = population.flip_results(tmp_path, log, "f.txt", names, states, VDD)
    assert list(flipped) == [False, True, True]
    assert delvto.shape == (3, 6)
    with pytest.raises(SimulationError):
        population.flip_results(tmp_path, log, "f.txt", names, [1, 0, 1], VDD)
    q[-1, 0] = VDD / 2
    np.savetxt(tmp_path / "f.txt", np.column_stack([column for signal in q.T for column in (time, signal)]))
    with pytest.raises(SimulationError):
        population.flip_results(tmp_path, log, "f.txt", names, states, VDD)
