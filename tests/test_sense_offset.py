import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sense_offset  # noqa: E402
from ricbo import deck, waveform  # noqa: E402

VDD = 1.8
READ = sense_offset.Read(slew=2e9, replica_slew=10e9, split=0.2, drop=0.5)


def level(start, stop, slew, at):
    return VDD - slew * min(max(at - start, 0.0), stop - start)


@pytest.mark.parametrize("differential", [0.03, -0.03, 0.0])
def test_ramps_meet_sae_at_the_read_common_mode(differential):
    sae = 0.6e-9
    lines = sense_offset.ramps(READ, sae, differential)
    bl = level(*lines["BL"], READ.slew, sae)
    blb = level(*lines["BLB"], READ.slew, sae)
    assert bl - blb == pytest.approx(differential, abs=1e-6)
    assert (bl + blb) / 2 == pytest.approx(VDD - READ.split / 2, abs=1e-6)
    assert lines["BL"][1] == lines["BLB"][1] == pytest.approx(sae + (READ.drop - READ.split) / READ.slew)


@pytest.mark.parametrize("read", [
    sense_offset.Read(slew=0.0, replica_slew=10e9, split=0.2, drop=0.5),
    sense_offset.Read(slew=2e9, replica_slew=10e9, split=-0.2, drop=0.5),
    sense_offset.Read(slew=2e9, replica_slew=10e9, split=0.2, drop=0.1),
])
def test_ramps_refuse_a_garbled_read(read):
    with pytest.raises(ValueError):
        sense_offset.ramps(read, 0.6e-9, 0.0)


CONTROL = """.subckt ricbo_control VDD VSS RBL SAE
XMN12 rblb RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP52 ISOLATE nwrite VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     $ a comment
.ends ricbo_control
"""


def test_read_path_copies_the_control_devices():
    text = sense_offset.read_path(CONTROL, ["XMN12", "XMP52"])
    assert "XMN12 rblb RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text
    assert "XMP52 ISOLATE VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15" in text
    assert "comment" not in text
    assert "Cw_sae SAE VSS 19F" in text


def test_read_path_without_a_device_fails():
    with pytest.raises(ValueError, match="XMN13"):
        sense_offset.read_path(CONTROL, ["XMN12", "XMN13"])


def test_read_path_with_a_device_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        sense_offset.read_path(CONTROL + CONTROL, ["XMN12"])


def test_read_path_holds_the_control_of_the_macro():
    text = sense_offset.read_path(sense_offset.CONTROL.read_text())
    assert len([line for line in text.splitlines() if line.startswith("XM")]) == len(sense_offset.READ_PATH)
    assert "nwrite" not in text and "clkd" not in text


def test_every_path_drives_a_whole_group():
    groups = sense_offset.groups()
    assert all(len(amplifiers) == sense_offset.GROUP for amplifiers in groups)
    assert len(groups) * sense_offset.GROUP >= sense_offset.SAMPLES > (len(groups) - 1) * sense_offset.GROUP


def test_front_end_holds_the_amplifier_up_to_the_sr_latch():
    text = sense_offset.front_end(sense_offset.SENSEAMP.read_text())
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert devices == sense_offset.FRONT_END
    assert "XMNF1 TAIL FIRE VSS VSS" in text and "XMNF2 TAIL FIRE VSS VSS" in text
    assert ";" not in text and "HOLD" not in text


def test_front_end_without_a_device_fails():
    text = sense_offset.SENSEAMP.read_text().replace("XMNSET ", "XMNSETX ")
    with pytest.raises(ValueError, match="XMNSET"):
        sense_offset.front_end(text)


# BISECTION

WIDTH = 2 * sense_offset.SEARCH_MV / 2 ** sense_offset.SLOTS


def latch(points, differentials):
    """SBL - SBLB of ideal amplifiers with the given switching points (mV) fired at the
    given differentials (mV): full swing to BL's side above the point."""
    return np.where(np.asarray(differentials) > np.asarray(points), VDD, -VDD)


def bisected(points):
    """Search ideal amplifiers as the bench does: the levels and splits of every slot."""
    brackets = np.tile([-sense_offset.SEARCH_MV, sense_offset.SEARCH_MV], (len(points), 1))
    levels, splits = [], []
    for _ in range(sense_offset.SLOTS):
        differentials = brackets.mean(axis=1)
        level = latch(points, differentials)
        brackets = sense_offset.bisect(brackets, level)
        levels.append(level)
        splits.append(differentials)
    return brackets, levels, splits


def test_the_final_bracket_is_under_two_millivolts():
    assert WIDTH < 2.0


@pytest.mark.parametrize("points", [[7.3, -13.9], [-13.9, 7.3], [0.01, -41.2, 57.0], [57.0, 0.01, -41.2]])
def test_the_bisection_closes_on_each_switching_point(points):
    brackets, levels, splits = bisected(points)
    assert brackets[:, 1] - brackets[:, 0] == pytest.approx(np.full(len(points), WIDTH))
    assert np.all((brackets[:, 0] < points) & (points < brackets[:, 1]))
    found, widths = sense_offset.switching_points(levels, splits)
    assert found == pytest.approx(points, abs=WIDTH / 2)
    assert found == pytest.approx(brackets.mean(axis=1))
    assert widths == pytest.approx(np.full(len(points), WIDTH))


@pytest.mark.parametrize("outside", [70.0, -70.0, 59.9, -59.9])
def test_a_switching_point_at_or_past_the_edge_fails(outside):
    _, levels, splits = bisected([3.0, outside])
    with pytest.raises(ValueError, match="edge"):
        sense_offset.switching_points(levels, splits)


def test_splits_out_of_order_fail():
    _, levels, splits = bisected([3.0])
    with pytest.raises(ValueError, match="order"):
        sense_offset.switching_points(levels, -np.array(splits))


@pytest.mark.parametrize("levels", [
    [VDD, np.nan],                 # garbled
    [VDD, "high"],
    [VDD, None],
    [VDD],                         # missing
    [VDD, -VDD, VDD],              # one too many
    [VDD, 0.0],                    # no sign at all
    [VDD, np.inf],
])
def test_a_garbled_or_missing_decision_fails(levels):
    brackets = [[-60.0, 60.0], [-60.0, 60.0]]
    with pytest.raises(ValueError):
        sense_offset.bisect(brackets, levels)


def test_a_latch_near_its_midpoint_halves_by_its_sign_and_weighs_the_result():
    brackets = sense_offset.bisect([[-60.0, 60.0], [-60.0, 60.0]], [0.002, -0.002])
    assert brackets.tolist() == [[-60.0, 0.0], [0.0, 60.0]]
    # a weak level at one end of the final bracket pulls the point towards that end
    levels = [[-VDD], [0.1 * VDD]]
    splits = [[1.0], [2.0]]
    found, widths = sense_offset.switching_points(levels, splits)
    assert found[0] == pytest.approx(1.0 + 1.0 / 1.1)
    assert widths[0] == pytest.approx(1.0)


def test_a_missing_slot_record_fails():
    _, levels, splits = bisected([3.0, -5.0])
    with pytest.raises(ValueError):
        sense_offset.switching_points(levels, splits[:-1])
    levels = np.array(levels)
    levels[2, 1] = np.nan
    with pytest.raises(ValueError, match="missing"):
        sense_offset.switching_points(levels, splits)


def test_alter_lines_set_each_instance_its_own_differential():
    sae = 0.6e-9
    lines = sense_offset.alter_lines(READ, sae, [12.0, -4.0])
    assert [line.split()[1] for line in lines] == ["@vibl0[pwl]", "@viblb0[pwl]", "@vibl1[pwl]", "@viblb1[pwl]"]
    ends = set()
    conditioning = set()
    for n, differential in enumerate([12e-3, -4e-3]):
        bl, blb = [[float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]
                   for line in lines[2 * n:2 * n + 2]]
        # (time, value) pairs: the conditioning read's four corners, then the second read's
        assert len(bl) == len(blb) == 18
        conditioning.add(tuple(bl[:10] + blb[:10]))
        # BL starts later by differential / slew, and every source stops at the same instant
        assert bl[10] - blb[10] == pytest.approx(differential / READ.slew, abs=1e-15)
        assert bl[10] > sense_offset.PERIOD
        assert bl[13] == blb[13] == pytest.approx(READ.slew * (sense_offset.BITLINE_FF + sense_offset.SENSE_SIDE_FF) * 1e-15)
        ends.update(line.split()[-5] for line in lines[2 * n:2 * n + 2])
    assert len(ends) == 1 and len(conditioning) == 1


def test_the_search_deck_gives_every_amplifier_its_own_sources():
    lines = sense_offset.group(0, range(2), front=True, own_sources=True)
    assert "XLINES1 VDD PRE_N IBL1 IBLB1 BL1 BLB1 bitline_pair" in lines
    assert "XSA1 VDD 0 SAE0 ISOLATE0 BL1 BLB1 senseamp_front" in lines


def test_the_amplifiers_supply_is_an_argument():
    lines = sense_offset.group(0, range(2), "PATH_SUPPLY", "SUPPLY")
    assert lines[0].startswith("XPATH0 PATH_SUPPLY 0 ")
    assert [line.split()[1] for line in lines if line.startswith("XSA")] == ["SUPPLY", "SUPPLY"]
    assert "XLINES0 VDD PRE_N IBL IBLB BL0 BLB0 bitline_pair" in lines


def test_the_comb_is_the_deck_writer_over_the_bench_window():
    text = sense_offset.comb([(0.5 + sense_offset.WINDOW_NS[0], 0.5 + sense_offset.WINDOW_NS[1])], 0.5)
    corners = [float(value[:-1]) for value in text.replace("+", " ").split() if value.endswith("n")]
    assert text.startswith("VCOMB COMB 0 pwl(")
    tooth = deck.TOOTH_PER_STEP * deck.SENSE_STEP_PS * 0.5e-3
    assert corners[0] == pytest.approx(0.4) and corners[-1] == pytest.approx(0.95, abs=tooth)
    assert np.diff(corners).max() == pytest.approx(tooth, abs=1e-5)


def test_the_bench_keeps_its_own_window_and_decision_instant():
    assert sense_offset.WINDOW_NS == (-0.1, 0.45)
    assert sense_offset.DECISION_NS == pytest.approx(0.40)
    text = Path(sense_offset.__file__).read_text()
    assert "SENSE_WINDOW_NS" not in text and "deck.FIRING_NS" not in text


# ONE SLOT'S RECORD

PATHS = len(sense_offset.groups())
SAE = 0.6e-9
SECOND = sense_offset.PERIOD + SAE


def slot_record(step, rises=None, stop=None, fine=1e-12):
    """A slot's record: SAE of every path rising at SAE in the conditioning read (falling
    at the restore) and at rises (s) in the second read; BL - BLB of instance n at n/10 mV
    and its latch, precharged high, resolving after the second rise to the sign of
    (-1)**n. Sampled at `step`, and at `fine` over both firings."""
    rises = [SECOND] * PATHS if rises is None else rises
    stop = SECOND + sense_offset.WINDOW_NS[1] * 1e-9 if stop is None else stop
    fine_points = [np.arange(start + sense_offset.WINDOW_NS[0] * 1e-9, min(start + 0.5e-9, stop), fine)
                   for start in (SAE, SECOND)]
    time = np.unique(np.concatenate([np.arange(0.0, stop, step), *fine_points, [stop]]))
    first = (time >= SAE) & (time < sense_offset.RESTORE)
    sae = np.column_stack([np.where(first | (time >= rise), VDD, 0.0) for rise in rises])
    nodes = []
    for n in range(sense_offset.SAMPLES):
        split = n * 1e-4
        sign = 1.0 if n % 2 == 0 else -1.0
        fall = np.clip((time - SECOND) / 0.2e-9, 0.0, 1.0) * VDD
        nodes += [VDD - 0.1 + split / 2 + 0 * time, VDD - 0.1 - split / 2 + 0 * time,
                  VDD - fall * (sign < 0), VDD - fall * (sign > 0)]
    return time, np.column_stack([sae] + nodes)


def test_one_slot_gives_splits_at_sae_and_levels_at_the_decision():
    time, table = slot_record(0.25e-9)
    splits, levels, longest = sense_offset.firing(time, table, VDD, SAE)
    assert splits == pytest.approx(np.arange(sense_offset.SAMPLES) * 0.1, abs=1e-9)
    assert levels == pytest.approx(np.where(np.arange(sense_offset.SAMPLES) % 2 == 0, VDD, -VDD))
    assert longest <= 1.001


def test_the_second_read_is_the_one_measured():
    rises = [SECOND + 5e-12 * index for index in range(PATHS)]
    time, table = slot_record(0.25e-9, rises)
    found, _ = sense_offset.check_firings(time, table[:, :PATHS], VDD)
    assert found == pytest.approx(rises, abs=1e-12)


@pytest.mark.parametrize("column, level", [(0, 0.96), (PATHS + 2, 1.07)])
def test_a_slot_that_starts_part_way_fails(column, level):
    time, table = slot_record(0.25e-9)
    table[0, column] = level
    with pytest.raises(waveform.MeasureError, match="idle"):
        sense_offset.firing(time, table, VDD, SAE)


def test_a_path_whose_sae_never_rose_fails():
    rises = [SECOND] * PATHS
    rises[3] = 1.0
    time, table = slot_record(0.25e-9, rises)
    with pytest.raises(waveform.MeasureError, match="path 3"):
        sense_offset.check_firings(time, table[:, :PATHS], VDD)


def test_a_path_that_missed_the_conditioning_read_fails():
    time, table = slot_record(0.25e-9)
    table[time < sense_offset.PERIOD, 5] = 0.0
    with pytest.raises(waveform.MeasureError, match="path 5"):
        sense_offset.check_firings(time, table[:, :PATHS], VDD)


def test_a_coarse_firing_fails():
    time, table = slot_record(20e-12, fine=20e-12)
    with pytest.raises(waveform.MeasureError, match="step"):
        sense_offset.check_firings(time, table[:, :PATHS], VDD)


def test_a_slot_that_ends_before_the_firing_does_fails():
    time, table = slot_record(0.25e-9, stop=SECOND + 0.3e-9)
    with pytest.raises(waveform.MeasureError, match="ends"):
        sense_offset.check_firings(time, table[:, :PATHS], VDD)


def test_a_half_step_run_needs_half_the_step():
    time, table = slot_record(0.25e-9, fine=4e-12)
    assert sense_offset.check_firings(time, table[:, :PATHS], VDD)[1] <= 5.0
    with pytest.raises(waveform.MeasureError, match="step"):
        sense_offset.check_firings(time, table[:, :PATHS], VDD, scale=0.5)


def test_the_scale_argument_is_checked():
    with pytest.raises(ValueError, match="scale"):
        sense_offset.main(["--scale", "2"])
