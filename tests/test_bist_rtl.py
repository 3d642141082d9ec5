import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bist_rtl  # noqa: E402

GOOD = """FAIL at 650.0 ns: unit 4 fail map 0002 during a pass
failures = 3
unknown_outputs = 17
bist testbench finished
"""


def test_figures_are_read():
    assert bist_rtl.parse(GOOD) == {"failures": 3, "unknown_outputs": 17}


def test_figures_in_either_order():
    text = "unknown_outputs = 0\nfailures = 12\nbist testbench finished\n"
    assert bist_rtl.parse(text) == {"failures": 12, "unknown_outputs": 0}


@pytest.mark.parametrize("line", ["failures = 3\n", "unknown_outputs = 17\n"])
def test_missing_figure_fails(line):
    with pytest.raises(bist_rtl.BenchError, match="missing"):
        bist_rtl.parse(GOOD.replace(line, ""))


@pytest.mark.parametrize("garbled", ["failures = three", "failures = -1", "failures = 1.5", "failures =",
                                     "failures=3", "failures = 3 4"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(bist_rtl.BenchError, match="garbled"):
        bist_rtl.parse(GOOD.replace("failures = 3", garbled))


def test_repeated_figure_fails():
    with pytest.raises(bist_rtl.BenchError, match="twice"):
        bist_rtl.parse(GOOD.replace("failures = 3\n", "failures = 3\nfailures = 0\n"))


def test_missing_end_line_fails():
    with pytest.raises(bist_rtl.BenchError, match="end"):
        bist_rtl.parse(GOOD.replace("bist testbench finished\n", "bist testbench timed out\n"))


def test_figure_after_end_line_fails():
    text = "unknown_outputs = 0\nbist testbench finished\nfailures = 0\n"
    with pytest.raises(bist_rtl.BenchError, match="after the end"):
        bist_rtl.parse(text)


def test_empty_log_fails():
    with pytest.raises(bist_rtl.BenchError):
        bist_rtl.parse("")


def test_source_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(; endmodule\n")
    with pytest.raises(bist_rtl.BenchError, match="iverilog"):
        bist_rtl.run(tmp_path / "run", [source])


def test_missing_source_fails(tmp_path):
    with pytest.raises(bist_rtl.BenchError, match="missing source"):
        bist_rtl.run(tmp_path / "run", [tmp_path / "absent.sv"])


def test_bench_stopped_early_fails(tmp_path):
    source = tmp_path / "stopped.sv"
    source.write_text('module stopped; initial begin $display("failures = 0"); $finish; end endmodule\n')
    with pytest.raises(bist_rtl.BenchError, match="end"):
        bist_rtl.run(tmp_path / "run", [source])
