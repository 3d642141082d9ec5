import re

import numpy as np
import pytest

from ricbo import deck, stimulus, waveform

VDD = 1.8
STEP = 0.02e-9
FINE = 2e-12


def grid(cycles, fire_ns, fine=FINE):
    """Time points every 20 ps, and every `fine` over 1 ns from each firing and test read."""
    stop = len(cycles) * stimulus.PERIOD_NS * 1e-9
    parts = [np.arange(0.0, stop + STEP / 2, STEP)]
    for index, cycle in enumerate(cycles):
        if cycle.fires:
            start = (stimulus.rise_ns(index) + fire_ns - 0.2) * 1e-9
            parts.append(np.arange(start, start + 1e-9, fine))
        if cycle.test:
            start = stimulus.rise_ns(index) * 1e-9
            parts.append(np.arange(start, start + 8e-9, fine))
    return np.unique(np.round(np.concatenate(parts), 15))


def sae_wave(cycles, fire_ns, fine=FINE):
    """SAE high for 1 ns from fire_ns after the rising edge of every cycle that fires."""
    time = grid(cycles, fire_ns, fine)
    sae = np.zeros_like(time)
    for index, cycle in enumerate(cycles):
        if cycle.fires:
            start = (stimulus.rise_ns(index) + fire_ns) * 1e-9
            sae[(time >= start) & (time < start + 1e-9)] = VDD
    return time, sae


# WINDOWS AND COMBS

def test_every_firing_gets_a_window():
    cycles = stimulus.sense()
    windows = deck.Windows(cycles)
    assert len(windows.sense) == 3          # the probe read and the two checked reads
    assert windows.stress == []
    assert windows.probe_index == 0


def test_test_reads_get_a_stress_window():
    cycles = stimulus.boost()
    windows = deck.Windows(cycles)
    tested = [index for index, cycle in enumerate(cycles) if cycle.test]
    assert len(windows.stress) == 1
    assert windows.stress[0][0] == pytest.approx(stimulus.rise_ns(tested[0]) + deck.NOMINAL_SAE_NS
                                                 + deck.STRESS_WINDOW_NS[0])


def test_reads_without_a_probe_are_refused():
    with pytest.raises(ValueError):
        deck.Windows([stimulus.Cycle(True, 0, 1), stimulus.Cycle(False, 0)])


def test_comb_spans_each_window_at_its_tooth():
    windows = deck.Windows(stimulus.sense())
    sense, _ = windows.corners()
    first = np.array([at for at in sense if at <= windows.sense[0][1] + 1e-9])
    tooth = deck.TOOTH_PER_STEP * deck.SENSE_STEP_PS * 1e-3
    assert np.diff(first).max() == pytest.approx(tooth)
    assert first[0] == pytest.approx(windows.sense[0][0])
    assert first[-1] == pytest.approx(windows.sense[0][1], abs=tooth)


def test_half_scale_doubles_the_teeth_and_halves_the_bound():
    whole = deck.Windows(stimulus.sense())
    half = deck.Windows(stimulus.sense(), scale=0.5)
    assert len(half.corners()[0]) == pytest.approx(2 * len(whole.corners()[0]), rel=0.03)
    assert half.tran(80).endswith("%gn" % (deck.LOOSE_STEP_NS / 2))


def test_sense_comb_waits_for_the_probe():
    text = deck.Windows(stimulus.sense()).comb()
    assert ".param sense_shift=1" in text
    assert "td={sense_shift}" in text
    times = [float(value) for value in re.findall(r"([0-9.]+)n [01]m?", text)]
    assert times == sorted(times)


def test_development_comb_covers_each_firing_cycle_from_its_edge():
    plain = deck.Windows(stimulus.sense())
    windows = deck.Windows(stimulus.sense(), develop=True)
    assert "developcomb" not in plain.comb()
    firing = [index for index, cycle in enumerate(stimulus.sense()) if cycle.fires]
    assert len(windows.develop) == len(firing)
    for (start, stop), index in zip(windows.develop, firing):
        assert start == pytest.approx(stimulus.rise_ns(index) + deck.DEVELOP_NS[0])
        assert stop == pytest.approx(stimulus.rise_ns(index) + deck.DEVELOP_NS[1])
    line = [text for text in windows.comb().splitlines() if text.startswith("+ )")]
    assert len(line) == 2 and line[-1] == "+ )"


def test_probe_moves_the_comb_before_the_run():
    lines = deck.Windows(stimulus.march()).control(1300, "v(clk)")
    text = "\n".join(lines)
    assert text.index("alterparam sense_shift") < text.index("reset") < text.index("tran 0.1n 1300n")
    assert lines[-2] == "save v(clk)"
    assert re.search(r"tran 0.1n 15n 0 %gn" % deck.LOOSE_STEP_NS, text)


def test_setup_comes_after_the_reset():
    lines = deck.Windows(stimulus.sense()).control(100, "v(clk)", setup=["alter something"])
    assert lines.index("alter something") > lines.index("reset")


# CHECKS

def test_firings_with_fine_steps_pass():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2)
    rises, longest = deck.Windows(cycles).check_sense(time, sae, VDD)
    assert len(rises) == 3
    assert longest == pytest.approx(2.0)


def test_a_firing_with_long_steps_fails():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2, fine=8e-12)
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_sense(time, sae, VDD)


def test_half_scale_asks_for_half_the_step():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2, fine=4e-12)
    deck.Windows(cycles).check_sense(time, sae, VDD)
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles, scale=0.5).check_sense(time, sae, VDD)


def test_sae_in_a_write_cycle_fails():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2)
    write = (stimulus.rise_ns(1) + 1.2) * 1e-9
    sae[(time >= write) & (time < write + 1e-9)] = VDD
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_sense(time, sae, VDD)


def test_a_read_without_sae_fails():
    cycles = stimulus.sense()
    time, sae = sae_wave(cycles, 1.2)
    last = (stimulus.rise_ns(len(cycles) - 1)) * 1e-9
    sae[time >= last] = 0.0
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_sense(time, sae, VDD)


def kick_wave(cycles, kick_ns, fine=FINE):
    time = grid(cycles, 1.2, fine)
    vddwl = np.full_like(time, VDD)
    for index, cycle in enumerate(cycles):
        if cycle.test:
            kick = (stimulus.rise_ns(index) + kick_ns) * 1e-9
            vddwl[(time >= kick) & (time < kick + 5e-9)] = VDD + 0.3
    return time, vddwl


def test_kick_inside_its_window_passes():
    cycles = stimulus.boost()
    time, vddwl = kick_wave(cycles, 3.0)
    kicks, longest = deck.Windows(cycles).check_stress(time, vddwl, VDD)
    assert len(kicks) == 1
    assert longest == pytest.approx(2.0)


def test_kick_after_the_falling_edge_fails():
    cycles = stimulus.boost()
    time, vddwl = kick_wave(cycles, stimulus.PERIOD_NS / 2 + 0.5)
    with pytest.raises(waveform.MeasureError, match="not once early"):
        deck.Windows(cycles).check_stress(time, vddwl, VDD)


def test_kick_in_a_normal_read_fails():
    cycles = stimulus.boost()
    time, vddwl = kick_wave(cycles, 3.0)
    after = [index for index, cycle in enumerate(cycles) if cycle.test][0] + 1
    kick = (stimulus.rise_ns(after) + 3.0) * 1e-9
    vddwl[(time >= kick) & (time < kick + 5e-9)] = VDD + 0.3
    with pytest.raises(waveform.MeasureError, match="not once early"):
        deck.Windows(cycles).check_stress(time, vddwl, VDD)


def test_stress_comb_waits_for_the_probe():
    text = deck.Windows(stimulus.boost()).comb()
    stress = text[text.index("Vstresscomb"):]
    assert stress.split("\n+ )", 1)[1].startswith(" td={sense_shift}")


def test_missing_kick_fails():
    cycles = stimulus.boost()
    time = grid(cycles, 1.2)
    with pytest.raises(waveform.MeasureError):
        deck.Windows(cycles).check_stress(time, np.full_like(time, VDD), VDD)


# MACRO

def test_driven_macro_has_no_pin_sources():
    text = deck.macro(stimulus.sense(), "ricbo.spice", driven=True)
    assert "Vwe " not in text and "Vd0 " not in text
    assert "Xbwe we_ideal" in text and "Vclk " in text


def test_crossings_finds_every_edge():
    time = np.linspace(0, 9, 901)
    wave = np.where((time % 4) < 2, 0.0, 1.0)
    assert len(waveform.crossings(time, wave, 0.5, True)) == 2
    assert len(waveform.crossings(time, wave, 0.5, False)) == 2


@pytest.mark.parametrize("span", [((deck.FIRING_NS[0] - 0.01) * 1e-9, 0.1e-9),
                                  (-0.01e-9, (deck.FIRING_NS[1] + 0.01) * 1e-9)])
def test_a_span_past_its_fine_steps_fails(span):
    with pytest.raises(waveform.MeasureError):
        deck.check_span("a latch", span, deck.FIRING_NS)


def test_a_span_inside_its_fine_steps_passes():
    deck.check_span("a latch", ((deck.FIRING_NS[0] + 0.01) * 1e-9, (deck.FIRING_NS[1] - 0.01) * 1e-9),
                    deck.FIRING_NS)


def test_a_step_past_its_bound_fails():
    deck.check_step("a firing", 5.0, 5.0)
    with pytest.raises(waveform.MeasureError):
        deck.check_step("a firing", 5.1, 5.0)
