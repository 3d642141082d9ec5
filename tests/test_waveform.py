import numpy as np
import pytest

from ricbo import waveform


def ramp():
    time = np.linspace(0.0, 10e-9, 101)
    return time, 0.18e9 * time          # 0 to 1.8 V over 10 ns


def test_crossing_of_a_ramp():
    time, values = ramp()
    assert waveform.crossing(time, values, 0.9, True) == pytest.approx(5e-9, rel=1e-9)


def test_crossing_direction_matters():
    time, values = ramp()
    with pytest.raises(waveform.MeasureError):
        waveform.crossing(time, values, 0.9, False)
    assert waveform.crossing(time, 1.8 - values, 0.45, False) == pytest.approx(7.5e-9, rel=1e-9)


def test_crossing_window():
    time = np.linspace(0.0, 4.0, 401)
    values = np.where(np.sin(np.pi * time) > 0, 1.0, 0.0)
    assert waveform.crossing(time, values, 0.5, True, after=1.5) == pytest.approx(2.005, abs=0.006)
    with pytest.raises(waveform.MeasureError):
        waveform.crossing(time, values, 0.5, True, after=2.5, before=3.5)


def test_sample_interpolates_every_column():
    time, values = ramp()
    both = np.column_stack([values, 1.8 - values])
    assert waveform.sample(time, both, [2.5e-9])[0] == pytest.approx([0.45, 1.35])


def test_sample_outside_the_record_fails():
    time, values = ramp()
    with pytest.raises(waveform.MeasureError):
        waveform.sample(time, values, 11e-9)


def test_logic_levels_and_undecided():
    assert list(waveform.logic([0.1, 0.9, 1.7], 1.8)) == [0, -1, 1]


@pytest.mark.parametrize("time, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [1.0, 2.0]),
    ([0.0, 1.0, 2.0], [1.0, np.nan, 2.0]),
    ([0.0, 2.0, 1.0], [1.0, 2.0, 3.0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(waveform.MeasureError):
        waveform.crossing(time, values, 0.5, True)
