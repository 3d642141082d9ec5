import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import input_edges_post  # noqa: E402
from ricbo import deck, spice, stimulus, waveform  # noqa: E402

VDD = 1.98
STEP = 0.02e-9
FINE = 2e-12


def write_tables(folder, wrong=None):
    """Ideal Q 2 ns after each read's rising edge, one wrdata table an offset; wrong maps
    an offset to (read number, flipped bits)."""
    cycles = stimulus.input_edges()
    parts = [np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9 + STEP / 2, STEP)]
    parts += [np.arange((stimulus.rise_ns(index) + 1.0) * 1e-9, (stimulus.rise_ns(index) + 2.0) * 1e-9, FINE)
              for index, cycle in enumerate(cycles) if cycle.fires]
    time = np.unique(np.round(np.concatenate(parts), 15))
    for offset in stimulus.LAUNCH_OFFSETS_PS:
        q = np.zeros((time.size, stimulus.BITS))
        for number, (index, word) in enumerate(stimulus.expected_reads(cycles)):
            if wrong and offset in wrong and wrong[offset][0] == number:
                word ^= wrong[offset][1]
            start = (stimulus.rise_ns(index) + 2.0) * 1e-9
            for bit in range(stimulus.BITS):
                q[time >= start, bit] = VDD * (word >> bit & 1)
        sae = np.zeros_like(time)
        for index in [index for index, cycle in enumerate(cycles) if cycle.fires]:
            fire = (stimulus.rise_ns(index) + 1.2) * 1e-9
            sae[(time >= fire) & (time < fire + 1e-9)] = VDD
        columns = [time, np.zeros_like(time), time, sae]
        columns += [value for bit in range(stimulus.BITS) for value in (time, q[:, bit])]
        np.savetxt(folder / input_edges_post.table_name(offset), np.column_stack(columns))


def test_input_edges_reads_rows_7_and_8_both_ways():
    cycles = stimulus.input_edges()
    reads = stimulus.expected_reads(cycles)
    assert [cycles[index].address for index, _ in reads] == [7, 8, 7, 8]
    assert [word for _, word in reads] == [0x5555, 0xAAAA, 0xAAAA, 0x5555]


def test_input_edges_counts_every_bit(tmp_path):
    write_tables(tmp_path)
    assert input_edges_post.counts(tmp_path, VDD) == {offset: 64 for offset in stimulus.LAUNCH_OFFSETS_PS}


def test_input_edges_counts_wrong_bits_at_their_own_offset(tmp_path):
    write_tables(tmp_path, {-100: (0, 0x0003), 300: (3, 0x8000)})
    found = input_edges_post.counts(tmp_path, VDD)
    assert found[-100] == 62
    assert found[300] == 63
    assert found[0] == found[100] == found[200] == 64


def test_input_edges_missing_offset_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / input_edges_post.table_name(200)).unlink()
    with pytest.raises(spice.SimulationError):
        input_edges_post.counts(tmp_path, VDD)


def test_input_edges_short_table_fails(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / input_edges_post.table_name(0)
    path.write_text("\n".join(path.read_text().splitlines()[:100]) + "\n")
    with pytest.raises(waveform.MeasureError):
        input_edges_post.counts(tmp_path, VDD)


def test_input_edges_garbled_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / input_edges_post.table_name(100)).write_text("0 0 1\n1 1 2\n")
    with pytest.raises(spice.SimulationError):
        input_edges_post.counts(tmp_path, VDD)


def test_input_edges_figure_names():
    assert input_edges_post.figure_name(-100) == "bits_correct_m100ps"
    assert input_edges_post.figure_name(300) == "bits_correct_300ps"


def test_launch_moves_every_input_edge():
    levels = [False, True, True, False]
    plain = stimulus.pwl(levels)
    moved = stimulus.pwl(levels, launch="launch_ps")
    assert plain == "pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0)"
    assert moved == ("pwl(0 0 {20e-9+launch_ps*1e-12} 0 {20.1e-9+launch_ps*1e-12} {vdd} "
                     "{60e-9+launch_ps*1e-12} {vdd} {60.1e-9+launch_ps*1e-12} 0)")
