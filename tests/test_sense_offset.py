import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sense_offset  # noqa: E402
from ricbo import waveform  # noqa: E402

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


def slots_wave(fires, slots=3):
    """SAE rising fires[k] after the start of slot k, and two columns, t and 2t."""
    time = np.arange(0.0, slots * sense_offset.PERIOD, 1e-12)
    sae = np.zeros_like(time)
    for slot, fire in enumerate(fires):
        start = slot * sense_offset.PERIOD
        sae[(time >= start + fire) & (time < start + sense_offset.RESTORE)] = VDD
    return time, sae, np.column_stack([time, 2 * time])


@pytest.mark.parametrize("fires", [(0.5e-9, 0.6e-9, 0.7e-9), (0.7e-9, 0.6e-9, 0.5e-9)])
def test_sampled_at_each_sae_rise(fires):
    time, sae, table = slots_wave(fires)
    picked = sense_offset.at_sae(time, sae, table, VDD, len(fires))
    expected = [slot * sense_offset.PERIOD + fire for slot, fire in enumerate(fires)]
    assert picked[:, 0] == pytest.approx(expected, abs=2e-12)
    assert picked[:, 1] == pytest.approx(2 * np.array(expected), abs=4e-12)


def test_a_slot_without_sae_fails():
    time, sae, table = slots_wave((0.5e-9, 0.6e-9))
    with pytest.raises(waveform.MeasureError):
        sense_offset.at_sae(time, sae, table, VDD, 3)


def firing_wave(step, skip=None):
    """SAE rising 1 ns into every slot, sampled at `step` (s) and at 1 ps over each rise."""
    slots = len(sense_offset.SWEEP_MV)
    coarse = np.arange(0.0, slots * sense_offset.PERIOD, step)
    fine = np.concatenate([slot * sense_offset.PERIOD + 1e-9 + np.arange(-0.2e-9, 0.6e-9, 1e-12)
                           for slot in range(slots)])
    time = np.unique(np.concatenate([coarse, fine]))
    phase = np.mod(time, sense_offset.PERIOD)
    sae = np.where((phase > 1e-9) & (phase < 2e-9), VDD, 0.0)
    if skip is not None:
        sae[(time >= skip * sense_offset.PERIOD) & (time < (skip + 1) * sense_offset.PERIOD)] = 0.0
    return time, sae


def test_firings_with_fine_steps_pass():
    time, sae = firing_wave(0.25e-9)
    assert sense_offset.check_firings(time, sae, VDD) <= 1.001


def test_a_slot_without_a_firing_fails():
    time, sae = firing_wave(0.25e-9, skip=3)
    with pytest.raises(waveform.MeasureError, match="slots"):
        sense_offset.check_firings(time, sae, VDD)


def test_a_coarse_firing_fails():
    slots = len(sense_offset.SWEEP_MV)
    time = np.arange(0.0, slots * sense_offset.PERIOD, 20e-12)
    phase = np.mod(time, sense_offset.PERIOD)
    sae = np.where((phase > 1e-9) & (phase < 2e-9), VDD, 0.0)
    with pytest.raises(waveform.MeasureError, match="step"):
        sense_offset.check_firings(time, sae, VDD)


def test_front_end_holds_the_amplifier_up_to_the_sr_latch():
    text = sense_offset.front_end(sense_offset.SENSEAMP.read_text())
    devices = [line.split()[0] for line in text.splitlines() if line.startswith("XM")]
    assert devices == sense_offset.FRONT_END
    assert "XMNF TAIL FIRE VSS VSS" in text
    assert ";" not in text and "HOLD" not in text


def test_front_end_without_a_device_fails():
    text = sense_offset.SENSEAMP.read_text().replace("XMNSET ", "XMNSETX ")
    with pytest.raises(ValueError, match="XMNSET"):
        sense_offset.front_end(text)


def test_latches_are_read_at_the_end_of_the_fine_steps():
    assert sense_offset.decision(0.7e-9) == pytest.approx(1.1e-9)


def test_a_firing_too_late_for_its_slot_fails():
    with pytest.raises(ValueError, match="restore"):
        sense_offset.decision(sense_offset.RESTORE - 0.3e-9)
