import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ricbo.spice import SimulationError  # noqa: E402
from ricbo.wlcore_boost import figures, measure_boost  # noqa: E402

VDD = 1.62


def waves(boost_start=0.32, boost_end=0.30, lift=0.02):
    """Test read: tap 2 at 22 ns, kick at 22.5 ns, boost ramping from start to end over the window."""
    time = np.linspace(0, 31e-9, 3101)
    tap2 = np.where(time > 22e-9, VDD, 0.0)
    vddwl = np.where(time > 22.5e-9, VDD + 0.3, np.where(time > 21.5e-9, VDD + lift, VDD))
    ramp = boost_start + (boost_end - boost_start) * (time - 23e-9) / (29.8e-9 - 23e-9)
    wl = np.where(time > 22.5e-9, VDD + np.clip(ramp, min(boost_start, boost_end), max(boost_start, boost_end)),
                  np.where(time > 21e-9, VDD, 0.0))
    return time, wl, vddwl, tap2


def test_falling_boost():
    result = figures(*waves(0.32, 0.30), VDD)
    assert result["boost_low_mv"] == pytest.approx(300, abs=0.5)
    assert result["boost_high_mv"] == pytest.approx(320, abs=0.5)
    assert result["wl_peak_v"] == pytest.approx(VDD + 0.32, abs=5e-4)


def test_rising_boost():
    result = figures(*waves(0.30, 0.32), VDD)
    assert result["boost_low_mv"] == pytest.approx(300, abs=0.5)
    assert result["boost_high_mv"] == pytest.approx(320, abs=0.5)


def test_sag_sign():
    assert figures(*waves(lift=0.02), VDD)["sag_mv"] == pytest.approx(-20, abs=0.1)
    assert figures(*waves(lift=-0.004), VDD)["sag_mv"] == pytest.approx(4, abs=0.1)


def test_no_kick_fails():
    time, wl, vddwl, tap2 = waves()
    with pytest.raises(SimulationError):
        figures(time, wl, np.full_like(vddwl, VDD), tap2, VDD)


def test_small_boost_is_measured():
    time, wl, vddwl, tap2 = waves(0.06, 0.06)
    vddwl = np.where(time > 22.5e-9, VDD + 0.06, vddwl)
    result = figures(time, wl, vddwl, tap2, VDD)
    assert result["boost_low_mv"] == pytest.approx(60, abs=0.5)
    assert result["boost_high_mv"] == pytest.approx(60, abs=0.5)


def test_slow_kick_is_caught_in_the_window():
    time, wl, vddwl, tap2 = waves(0.30, 0.30)
    wl = np.where((time > 23.0e-9) & (time < 23.4e-9), VDD + 0.20, wl)
    assert figures(time, wl, vddwl, tap2, VDD)["boost_low_mv"] == pytest.approx(200, abs=0.5)


def test_nan_fails():
    time, wl, vddwl, tap2 = waves()
    wl[100] = np.nan
    with pytest.raises(SimulationError):
        figures(time, wl, vddwl, tap2, VDD)


def test_missing_header_fails(tmp_path):
    with pytest.raises(SimulationError):
        measure_boost(tmp_path / "nothing.spice", ROOT / "cells" / "ricbo_wlcore.spice", tmp_path)


def test_population_word_line_carries_the_wire_estimate():
    from ricbo import wlcore_boost
    lines = wlcore_boost.circuit().splitlines()
    assert ".param wlwire=%gf" % wlcore_boost.WORDLINE_WIRE_FF in lines
    assert wlcore_boost.NO_WIRE not in lines


def test_bench_without_its_wire_parameter_fails(tmp_path, monkeypatch):
    from ricbo import wlcore_boost
    bench = tmp_path / "wlcore.sp"
    bench.write_text("title\n" + wlcore_boost.BENCH.read_text().split("\n", 1)[1].replace(wlcore_boost.NO_WIRE, ""))
    monkeypatch.setattr(wlcore_boost, "BENCH", bench)
    with pytest.raises(SimulationError):
        wlcore_boost.circuit()
