import re

import numpy as np
import pytest

from ricbo import deck, stimulus, waveform

VDD = 1.8
STEP = 0.01e-9


def sae_wave(cycles, fire_ns):
    """SAE high for 1 ns from fire_ns after the rising edge of every read."""
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9 + STEP / 2, STEP)
    sae = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        if cycle.read:
            start = (stimulus.rise_ns(index) + fire_ns) * 1e-9
            sae[(time >= start) & (time < start + 1e-9)] = VDD
    return time, sae


def test_windows_cover_reads_only():
    cycles = stimulus.sense()
    windows = deck.Windows(cycles)
    assert len(windows.sense) == sum(cycle.read for cycle in cycles)
    assert windows.stress == []


def test_test_reads_get_a_stress_window():
    windows = deck.Windows(stimulus.boost())
    assert len(windows.stress) == 1
    start, stop = windows.stress[0]
    assert start == pytest.approx(stimulus.rise_ns(1) + deck.STRESS_WINDOW_NS[0])


def test_comb_spacing_is_the_sense_step():
    windows = deck.Windows(stimulus.sense())
    corners = np.array(windows.corners())
    first = corners[corners <= windows.sense[0][1] + 1e-9]
    assert np.diff(first).max() == pytest.approx(deck.SENSE_STEP_PS * 1e-3)
    width = deck.SENSE_WINDOW_NS[1] - deck.SENSE_WINDOW_NS[0]
    assert len(first) == round(width / (deck.SENSE_STEP_PS * 1e-3)) + 1


def test_half_scale_halves_the_comb_and_the_bound():
    whole = deck.Windows(stimulus.sense())
    half = deck.Windows(stimulus.sense(), scale=0.5)
    assert len(half.corners()) == 2 * len(whole.corners()) - len(whole.sense)
    assert half.tran(80).endswith("%gn" % (deck.LOOSE_STEP_NS / 2))


def test_comb_is_a_pwl_with_every_corner():
    windows = deck.Windows(stimulus.sense())
    text = windows.comb()
    assert text.count("n ") + text.count("n\n") >= len(windows.corners())
    times = [float(value) for value in re.findall(r"([0-9.]+)n [01]m?", text)]
    assert times == sorted(times)


def test_sae_inside_the_windows_passes():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2)
    rises = deck.Windows(cycles).check_sense(time, sae, VDD)
    assert len(rises) == 2


@pytest.mark.parametrize("fire_ns", [deck.SENSE_WINDOW_NS[0] - 0.2, deck.SENSE_WINDOW_NS[1] - 0.2])
def test_sae_outside_the_windows_fails(fire_ns):
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, fire_ns)
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_sense(time, sae, VDD)


def test_sae_in_a_write_cycle_fails():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2)
    write = (stimulus.rise_ns(0) + 1.2) * 1e-9
    sae[(time >= write) & (time < write + 1e-9)] = VDD
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_sense(time, sae, VDD)


def test_kick_outside_the_stress_window_fails():
    cycles = stimulus.boost()
    time = np.arange(0.0, len(cycles) * stimulus.PERIOD_NS * 1e-9, STEP)
    vddwl = np.full_like(time, VDD)
    kick = (stimulus.rise_ns(1) + deck.STRESS_WINDOW_NS[1] + 0.5) * 1e-9
    vddwl[(time >= kick) & (time < kick + 5e-9)] = VDD + 0.3
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_stress(time, vddwl, VDD)


def test_driven_macro_has_no_pin_sources():
    text = deck.macro(stimulus.sense(), "ricbo.spice", driven=True)
    assert "Vwe " not in text and "Vd0 " not in text
    assert "Xbwe we_ideal" in text and "Vclk " in text


def test_crossings_finds_every_edge():
    time = np.linspace(0, 9, 901)
    wave = np.where((time % 4) < 2, 0.0, 1.0)
    assert len(waveform.crossings(time, wave, 0.5, True)) == 2
    assert len(waveform.crossings(time, wave, 0.5, False)) == 2
