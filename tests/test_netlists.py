import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))

import make_netlists  # noqa: E402

CROSSING_NETS = ["sae", "isolate", "pre_n", "clamp_n", "wren", "clkw", "wlen", "wloff",
                 "low0", "low1", "low2", "low3", "high0", "high1", "high2", "high3"]


def wire_loads(text):
    """Capacitance to VSS on each net of a netlist, in fF, summed over its capacitors."""
    loads = {}
    for name, net, value in re.findall(r"^C(\S+)\s+(\S+)\s+VSS\s+([0-9.]+)F\s*$", text, re.MULTILINE | re.IGNORECASE):
        loads[net.lower()] = loads.get(net.lower(), 0.0) + float(value)
    return loads


def strip_of(net):
    """The drawn strip whose straps carry a net across the columns, or None."""
    for cell, nets in make_netlists.STRAPPED.items():
        if net in nets:
            return cell
    return None


@pytest.mark.parametrize("net", CROSSING_NETS)
def test_every_net_across_the_array_has_a_wire(net):
    loads = wire_loads(make_netlists.top())
    cell = strip_of(net)
    if cell is None:
        assert loads.get(net, 0.0) >= 10.0
    else:
        # The strap is drawn, so the macro must simulate the strip's extracted netlist
        assert net not in loads
        configuration = (ROOT / "signoff" / "ricbo.toml").read_text()
        assert re.search(r'name = "%s"\nlayout = "build/layout/%s.gds"' % (cell, cell), configuration)


@pytest.mark.parametrize("column", range(make_netlists.COLUMNS))
def test_every_q_pin_has_a_wire(column):
    assert wire_loads(make_netlists.top()).get("q%d" % column, 0.0) >= 5.0


def test_nets_across_columns_are_longer_than_across_rows():
    loads = wire_loads(make_netlists.top())
    assert loads["sae"] == pytest.approx(19.0)
    assert loads["wlen"] == pytest.approx(11.0)


def test_every_loaded_net_is_connected():
    text = make_netlists.top()
    instances = "\n".join(line for line in text.splitlines() if line.startswith("X"))
    for net in wire_loads(text):
        assert re.search(r"\s%s(\s|$)" % re.escape(net), instances, re.IGNORECASE), net


def test_bitlines_keep_their_wires():
    loads = wire_loads(make_netlists.array())
    assert loads["bl0"] == make_netlists.BITLINE_WIRE_FF
    assert loads["rbl"] == make_netlists.BITLINE_WIRE_FF
    assert loads["dwl"] == make_netlists.WORDLINE_WIRE_FF


def test_a_missing_load_is_found():
    text = make_netlists.top().replace("Cw_wren wren VSS", "Cw_wren other VSS")
    assert "wren" not in wire_loads(text)


def test_generated_netlists_are_current():
    assert (ROOT / "cells" / "ricbo.spice").read_text() == make_netlists.top()
    assert (ROOT / "cells" / "ricbo_array.spice").read_text() == make_netlists.array()
