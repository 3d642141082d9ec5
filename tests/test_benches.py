import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import access_post  # noqa: E402
import boost_post  # noqa: E402
import march_post  # noqa: E402
import sense_margin  # noqa: E402
import weak_cell  # noqa: E402
from ricbo import stimulus, waveform  # noqa: E402

VDD = 1.8
STEP = 0.01e-9


def rises_ns(time, sae):
    """SAE's rising crossings of VDD/2 (ns), as Windows.check_sense returns them."""
    return waveform.crossings(time, sae, VDD / 2, True) * 1e9


def read_outputs(cycles, delays_ns, overrides=None):
    """Ideal Q waveforms: each read's word appears delays_ns[bit] after its rising edge."""
    stop = len(cycles) * stimulus.PERIOD_NS * 1e-9
    time = np.arange(0.0, stop + STEP / 2, STEP)
    q = np.zeros((time.size, stimulus.BITS))
    for number, (index, word) in enumerate(stimulus.expected_reads(cycles)):
        word = (overrides or {}).get(number, word)
        for bit in range(stimulus.BITS):
            start = (stimulus.rise_ns(index) + delays_ns[bit]) * 1e-9
            q[time >= start, bit] = VDD * (word >> bit & 1)
    return time, q


def clock_wave(time, count):
    clk = np.zeros_like(time)
    for index in range(count):
        rise = stimulus.rise_ns(index) * 1e-9
        clk[(time >= rise) & (time < rise + stimulus.PERIOD_NS * 0.5e-9)] = VDD
    return clk


# MARCH

def test_march_counts_every_bit():
    cycles = stimulus.march()
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS)
    assert march_post.bits_correct(time, q, VDD, cycles) == (512, 512)


def test_march_counts_a_wrong_bit():
    cycles = stimulus.march()
    reads = stimulus.expected_reads(cycles)
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS, {7: reads[7][1] ^ 0x0010})
    assert march_post.bits_correct(time, q, VDD, cycles) == (511, 512)


def test_march_counts_a_late_bit_as_wrong():
    cycles = stimulus.march()
    delays = [2.0] * stimulus.BITS
    delays[3] = 9.9
    time, q = read_outputs(cycles, delays)
    correct, _ = march_post.bits_correct(time, q, VDD, cycles)
    assert correct < 512


def test_march_reads_512_bits():
    assert len(stimulus.expected_reads(stimulus.march())) * stimulus.BITS == 512


def test_march_short_record_fails():
    cycles = stimulus.march()
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS)
    with pytest.raises(waveform.MeasureError):
        march_post.bits_correct(time[:1000], q[:1000], VDD, cycles)


# ACCESS

@pytest.mark.parametrize("slow_bit, fast_bit", [(0, 1), (1, 0)])
def test_access_picks_the_slowest_edge_of_each_direction(slow_bit, fast_bit):
    cycles = stimulus.access()
    delays = [1.5] * stimulus.BITS
    delays[slow_bit] = 2.5
    delays[fast_bit] = 1.0
    time, q = read_outputs(cycles, delays)
    clk = clock_wave(time, len(cycles))
    rise, fall = access_post.access_times(time, clk, q, VDD, stimulus.expected_reads(cycles))
    # row 15 holds 0x5555: bit 0 rises on reads of row 15 and falls on reads of row 0
    assert rise == pytest.approx(2.5e-9, abs=0.02e-9)
    assert fall == pytest.approx(2.5e-9, abs=0.02e-9)


def test_access_fails_without_a_q_edge():
    cycles = stimulus.access()
    time, q = read_outputs(cycles, [1.5] * stimulus.BITS)
    q[:, 4] = 0.0
    with pytest.raises(waveform.MeasureError):
        access_post.access_times(time, clock_wave(time, len(cycles)), q, VDD, stimulus.expected_reads(cycles))



def access_word_lines(time, cycles, off_ps):
    """SAE 1.5 ns after each firing's rising edge, and the selected word line high from
    0.5 ns until off_ps[k] after the k-th SAE."""
    sae = np.zeros_like(time)
    word_lines = {row: np.zeros_like(time) for row in stimulus.ACCESS_ROWS}
    firing = 0
    for index, cycle in enumerate(cycles):
        if not cycle.fires:
            continue
        rise = stimulus.rise_ns(index) * 1e-9
        sae[(time >= rise + 1.5e-9) & (time < rise + 5e-9)] = VDD
        off = rise + 1.5e-9 + off_ps[firing] * 1e-12
        word_lines[cycle.address][(time >= rise + 0.5e-9) & (time < off)] = VDD
        firing += 1
    return sae, word_lines


def test_access_word_line_off_after_sae_for_every_firing():
    cycles = stimulus.access()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, 0.001e-9)
    off_ps = [120, 90, 300, 110, 100]
    sae, word_lines = access_word_lines(time, cycles, off_ps)
    delays = access_post.word_line_off(time, sae, word_lines, VDD, cycles)
    assert np.array(delays) * 1e12 == pytest.approx(off_ps, abs=2)


def test_access_word_line_off_fails_without_a_fall():
    cycles = stimulus.access()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, 0.001e-9)
    sae, word_lines = access_word_lines(time, cycles, [100] * 5)
    word_lines[15][time > stimulus.rise_ns(3) * 1e-9] = VDD
    with pytest.raises(waveform.MeasureError):
        access_post.word_line_off(time, sae, word_lines, VDD, cycles)


# BOOST

def boost_waves(lift, droop, sag):
    cycles = stimulus.boost()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    clk = clock_wave(time, len(cycles))
    rise = stimulus.rise_ns(1) * 1e-9
    kick = rise + 4e-9
    fall = rise + 10e-9
    on = (time >= rise + 0.5e-9) & (time < fall)
    vddwl = np.full_like(time, VDD)
    vddwl[(time >= rise + 1e-9) & (time < kick)] = VDD - sag
    boosted = (time >= kick) & (time < fall)
    vddwl[boosted] = VDD + lift - droop * (time[boosted] - kick) / (fall - kick)
    wordline = np.where(on, vddwl, 0.0)
    return time, clk, wordline, vddwl


def test_boost_window_figures():
    time, clk, wordline, vddwl = boost_waves(0.31, 0.02, 0.004)
    figures = boost_post.boost_figures(time, clk, wordline, vddwl, VDD, 1)
    assert figures["boost_high_mv"] == pytest.approx(310 - 20 * 0.5 / 6, abs=0.5)
    assert figures["boost_low_mv"] == pytest.approx(310 - 20 * 5.8 / 6, abs=0.5)
    assert figures["wl_peak_v"] == pytest.approx(VDD + 0.31, abs=1e-3)
    assert figures["vddwl_before_kick_mv"] == pytest.approx(-4.0, abs=0.1)


def test_boost_without_a_kick_fails():
    time, clk, wordline, vddwl = boost_waves(0.0, 0.0, 0.004)
    with pytest.raises(waveform.MeasureError):
        boost_post.boost_figures(time, clk, wordline, vddwl, VDD, 1)


# WEAK CELL

def test_weak_cell_counts_flips_by_cell():
    cycles = weak_cell.cycles()
    reads = stimulus.expected_reads(cycles)
    first = [number for number, (index, _) in enumerate(reads) if cycles[index].address == weak_cell.ROW][0]
    wrong = {first: reads[first][1] ^ (1 << weak_cell.COLUMN) ^ (1 << 2)}
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS, wrong)
    assert weak_cell.flips(time, q, VDD, cycles) == (1, 1)


def test_weak_cell_no_flip():
    cycles = weak_cell.cycles()
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS)
    assert weak_cell.flips(time, q, VDD, cycles) == (0, 0)


def test_weak_cell_stresses_both_stored_states():
    cycles = weak_cell.cycles()
    tested = [index for index, cycle in enumerate(cycles) if cycle.test]
    stored = []
    memory = {}
    for index, cycle in enumerate(cycles):
        if cycle.write:
            memory[cycle.address] = cycle.data
        if index in tested:
            stored.append(memory[weak_cell.ROW] >> weak_cell.COLUMN & 1)
    assert sorted(stored) == [0, 1]


@pytest.mark.parametrize("half, other", [("left", "right"), ("right", "left")])
def test_weak_cell_skews_the_chosen_half(half, other):
    env = {"header": Path("header.spice"), "netlist": Path("netlist.spice")}
    deck = weak_cell.macro_deck(env, 0.1, "weak_q.txt", half)
    cell = "xdut.xarray.xc%d_%d" % (weak_cell.ROW, weak_cell.COLUMN)
    assert "alter @m.%s.x%s.xpd.msky130_fd_pr__nfet_01v8[delvto]" % (cell, half) in deck
    assert "alter @m.%s.x%s.xpg.msky130_fd_pr__nfet_01v8[delvto]" % (cell, half) in deck
    assert ".x%s." % other not in deck


def test_weak_cell_skews_the_left_half_by_default():
    env = {"header": Path("header.spice"), "netlist": Path("netlist.spice")}
    assert weak_cell.macro_deck(env, 0.1, "weak_q.txt") == weak_cell.macro_deck(env, 0.1, "weak_q.txt", "left")
    assert ".xleft.xpd" in weak_cell.macro_deck(env, 0.1, "weak_q.txt")


def flipping_cell(flip_at, stored=1.0, kick_ns=2.5):
    """q - qb of the weak cell over weak_cell's cycles: stored * VDD, and in the test read
    flip_at it swings linearly to 80 % of the other level from 1 ns after the kick, over 1 ns,
    and is restored to the whole other level as the cycle's clock falls."""
    cycles = weak_cell.cycles()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    state = np.full_like(time, stored * VDD)
    tested = [index for index, cycle in enumerate(cycles) if cycle.test]
    kicks = np.array([(stimulus.rise_ns(index) + kick_ns) * 1e-9 for index in tested])
    if flip_at is not None:
        start = (stimulus.rise_ns(tested[flip_at]) + kick_ns + 1.0) * 1e-9
        state = stored * VDD * (1 - 1.8 * np.clip((time - start) / 1e-9, 0.0, 1.0))
        state[time >= (stimulus.rise_ns(tested[flip_at]) + stimulus.PERIOD_NS / 2) * 1e-9] = -stored * VDD
    return time, state, kicks


@pytest.mark.parametrize("which, stored", [(0, 1.0), (1, -1.0)])
def test_flip_span_about_the_kick(which, stored):
    time, state, kicks = flipping_cell(which, stored)
    zero, end = weak_cell.flip_span(time, state, VDD, kicks)
    assert zero == pytest.approx((1 + 1 / 1.8) * 1e-9, abs=0.02e-9)
    assert end == pytest.approx((1 + 1.72 / 1.8) * 1e-9, abs=0.02e-9)


def test_no_flip_has_no_span():
    time, state, kicks = flipping_cell(None)
    assert weak_cell.flip_span(time, state, VDD, kicks) is None


def test_flip_span_needs_a_full_level():
    time, state, kicks = flipping_cell(None)
    with pytest.raises(waveform.MeasureError):
        weak_cell.flip_span(time, 0.5 * state, VDD, kicks)


# SENSE SPLIT

@pytest.mark.parametrize("small, large", [(0, 1), (1, 0)])
def test_split_takes_each_column_at_sae(small, large):
    cycles = stimulus.sense()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    sae = np.zeros_like(time)
    bitlines = np.full((time.size, 2 * stimulus.BITS), VDD)
    for index, cycle in enumerate(cycles):
        if cycle.read:
            rise = stimulus.rise_ns(index) * 1e-9
            fire = rise + 1.2e-9
            sae[(time >= fire) & (time < rise + 10e-9)] = VDD
            falling = (time >= rise + 0.5e-9) & (time < rise + 10e-9)
            slope = np.full(stimulus.BITS, 0.2 / 0.7e-9)
            slope[small] = 0.1 / 0.7e-9
            slope[large] = 0.3 / 0.7e-9
            bitlines[falling, 0::2] = VDD - np.outer(time[falling] - rise - 0.5e-9, slope)
    split = sense_margin.splits(time, bitlines, sense_margin.firings(rises_ns(time, sae), cycles))
    assert split.shape == (2, stimulus.BITS)
    assert split.min() == pytest.approx(0.1, abs=0.005)
    assert split[0, large] == pytest.approx(0.3, abs=0.005)


def read_bitlines(cycles, bottoms):
    """Each read pulls BL0 down linearly to its bottom and lets it recover at the falling edge."""
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    bitlines = np.full((time.size, 2 * stimulus.BITS), VDD)
    reads = [index for index, cycle in enumerate(cycles) if cycle.read]
    for index, bottom in zip(reads, bottoms):
        rise = stimulus.rise_ns(index) * 1e-9
        falling = (time >= rise) & (time < rise + 1e-9)
        bitlines[falling, 0] = VDD - (VDD - bottom) * (time[falling] - rise) / 1e-9
        bitlines[(time >= rise + 1e-9) & (time < rise + 10e-9), 0] = bottom
    return time, bitlines


@pytest.mark.parametrize("bottoms, lowest", [((1.1, 0.9), 0.9), ((0.9, 1.1), 0.9)])
def test_bitline_minimum_takes_the_lowest_read(bottoms, lowest):
    cycles = stimulus.sense()
    time, bitlines = read_bitlines(cycles, bottoms)
    assert sense_margin.bitline_minimum(time, bitlines, cycles) == pytest.approx(lowest, abs=0.01)


def test_bitline_minimum_short_record_fails():
    cycles = stimulus.sense()
    time, bitlines = read_bitlines(cycles, (1.0, 1.0))
    with pytest.raises(waveform.MeasureError):
        sense_margin.bitline_minimum(time[:100], bitlines[:100], cycles)


def sense_read(cycles, slopes, fire_ns=1.2, follow=0.5):
    """Each read pulls BL of every column down at its own slope (V/s) from 0.5 ns after the
    rising edge, SAE rises fire_ns after the edge, RBL falls at 10 V/ns, and each sense node
    follows its bitline's fall scaled by follow."""
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    sae = np.zeros_like(time)
    rbl = np.full_like(time, VDD)
    bitlines = np.full((time.size, 2 * stimulus.BITS), VDD)
    reads = [index for index, cycle in enumerate(cycles) if cycle.read]
    for index, slope in zip(reads, slopes):
        rise = stimulus.rise_ns(index) * 1e-9
        sae[(time >= rise + fire_ns * 1e-9) & (time < rise + 10e-9)] = VDD
        falling = (time >= rise + 0.5e-9) & (time < rise + 10e-9)
        bitlines[falling, 0::2] = VDD - np.outer(np.minimum(time[falling] - rise - 0.5e-9, 1e-9), slope)
        ramp = (time >= rise) & (time < rise + 10e-9)
        rbl[ramp] = np.maximum(VDD - 10e9 * (time[ramp] - rise), 0.0)
    sense_nodes = VDD - follow * (VDD - bitlines)
    return time, sae, rbl, bitlines, sense_nodes


@pytest.mark.parametrize("small, large", [(0, 1), (1, 0)])
def test_latch_split_takes_each_column_at_sae(small, large):
    cycles = stimulus.sense()
    slope = np.full(stimulus.BITS, 0.2 / 0.7e-9)
    slope[small] = 0.1 / 0.7e-9
    slope[large] = 0.3 / 0.7e-9
    time, sae, _, bitlines, sense_nodes = sense_read(cycles, [slope, slope])
    latch = sense_margin.latch_splits(time, bitlines, sense_nodes, sense_margin.firings(rises_ns(time, sae), cycles))
    assert latch.shape == (2, stimulus.BITS)
    assert latch.min() == pytest.approx(0.05, abs=0.003)
    assert latch[1, large] == pytest.approx(0.15, abs=0.003)


def test_latch_split_the_wrong_way_is_negative():
    cycles = stimulus.sense()
    slope = np.full(stimulus.BITS, 0.2 / 0.7e-9)
    time, sae, _, bitlines, sense_nodes = sense_read(cycles, [slope, slope])
    sense_nodes[:, [0, 1]] = sense_nodes[:, [1, 0]]
    latch = sense_margin.latch_splits(time, bitlines, sense_nodes, sense_margin.firings(rises_ns(time, sae), cycles))
    assert latch[:, 0] == pytest.approx([-0.1, -0.1], abs=0.003)


def test_latch_split_without_a_bitline_split_fails():
    cycles = stimulus.sense()
    time, sae, _, bitlines, sense_nodes = sense_read(cycles, [np.zeros(stimulus.BITS)] * 2)
    with pytest.raises(waveform.MeasureError):
        sense_margin.latch_splits(time, bitlines, sense_nodes, sense_margin.firings(rises_ns(time, sae), cycles))


@pytest.mark.parametrize("first, second", [(2e8, 3e8), (3e8, 2e8)])
def test_read_conditions_take_the_smaller_split(first, second):
    cycles = stimulus.sense()
    time, sae, rbl, bitlines, _ = sense_read(cycles, [np.full(stimulus.BITS, first), np.full(stimulus.BITS, second)])
    read = sense_margin.read_conditions(time, rbl, bitlines, VDD, sense_margin.firings(rises_ns(time, sae), cycles))
    slow = min(first, second)
    assert read.slew == pytest.approx(slow, rel=0.01)
    assert read.split == pytest.approx(slow * 0.7e-9, abs=0.003)
    assert read.drop == pytest.approx(slow * 1e-9, abs=0.003)
    assert read.replica_slew == pytest.approx(10e9, rel=0.02)


def test_read_conditions_without_sae_fail():
    cycles = stimulus.sense()
    time, sae, rbl, bitlines, _ = sense_read(cycles, [np.full(stimulus.BITS, 2e9)] * 2)
    with pytest.raises(waveform.MeasureError):
        sense_margin.firings(rises_ns(time, np.zeros_like(sae)), cycles)


def test_read_conditions_with_still_bitlines_fail():
    cycles = stimulus.sense()
    time, sae, rbl, bitlines, _ = sense_read(cycles, [np.zeros(stimulus.BITS)] * 2)
    with pytest.raises(waveform.MeasureError):
        sense_margin.read_conditions(time, rbl, bitlines, VDD, sense_margin.firings(rises_ns(time, sae), cycles))


def regenerating(cycles, ends_ps, column=3):
    """SAE ramps from 0 to VDD over 100 ps, 1.2 ns after each read's rising edge; every
    latch splits linearly from SAE's midpoint, and column's own ends at ends_ps after it."""
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, 1e-12)
    sae = np.zeros_like(time)
    nodes = np.full((time.size, 2 * stimulus.BITS), VDD)
    reads = [index for index, cycle in enumerate(cycles) if cycle.read]
    for index, end_ps in zip(reads, ends_ps):
        rise = stimulus.rise_ns(index) * 1e-9
        fire = rise + 1.25e-9
        during = (time >= rise) & (time < rise + 10e-9)
        sae[during] = np.clip((time[during] - fire) / 100e-12 + 0.5, 0.0, 1.0) * VDD
        for bit in range(stimulus.BITS):
            span = (end_ps if bit == column else 100.0) * 1e-12 / 0.9
            fall = np.clip((time[during] - fire) / span, 0.0, 1.0) * VDD
            nodes[during, 2 * bit + bit % 2] = VDD - fall
    return time, sae, nodes


@pytest.mark.parametrize("ends, latest", [((150.0, 200.0), 200.0), ((200.0, 150.0), 200.0)])
def test_regeneration_spans_sae_quarter_to_the_slowest_latch(ends, latest):
    cycles = stimulus.sense()
    time, sae, nodes = regenerating(cycles, ends)
    fires = sense_margin.firings(rises_ns(time, sae), cycles)
    start, end = sense_margin.regeneration(time, sae, nodes, VDD, fires)
    assert start == pytest.approx(-25e-12, abs=1.5e-12)
    assert end == pytest.approx(latest * 1e-12, abs=1.5e-12)


def test_regeneration_of_a_latch_that_never_resolves_fails():
    cycles = stimulus.sense()
    time, sae, nodes = regenerating(cycles, (150.0, 150.0))
    nodes[:, 6] = VDD
    nodes[:, 7] = VDD
    fires = sense_margin.firings(rises_ns(time, sae), cycles)
    with pytest.raises(waveform.MeasureError):
        sense_margin.regeneration(time, sae, nodes, VDD, fires)


def test_q_must_hold_through_writes():
    cycles = stimulus.march()
    time, q = read_outputs(cycles, [2.0] * stimulus.BITS)
    assert march_post.held_wrong(time, q, VDD, cycles) == 0
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.read)
    rise = stimulus.rise_ns(first_read + 1) * 1e-9    # the write after the first read of the read-write part
    window = (time > rise + 2e-9) & (time < rise + 10e-9)
    q[window, 9] = VDD - q[window, 9]
    assert march_post.held_wrong(time, q, VDD, cycles) == 1


def test_word_line_off_bound_holds_at_ss_cold():
    access_post.check_word_line_off(140.0, "ss", "-40")
    with pytest.raises(waveform.MeasureError):
        access_post.check_word_line_off(151.0, "ss", "-40.0")


def test_word_line_off_elsewhere_is_only_printed():
    access_post.check_word_line_off(160.0, "ss", "125")
    access_post.check_word_line_off(160.0, "tt", "-40")


def test_word_line_off_needs_the_corner():
    with pytest.raises(waveform.MeasureError):
        access_post.check_word_line_off(100.0, None, "-40")
