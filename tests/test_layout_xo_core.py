"""xo_core (layout for the top cell): xo_pair plus the bias switch and the 1 Mohm serpentine, drawn from
netlist/xo_core.spice; KLayout + Magic DRC clean, LVS against the netlist, and LVS failing when the
reference's resistor is another length (planted)."""
import re

import pytest

from whirlo.layout.xo_core import CELL, PORTS, xo_core
from whirlo.verify.cell_check import lvs_cell
from whirlo.verify.signoff import signoff


@pytest.fixture(scope="module")
def core():
    return xo_core()


def test_drc_and_lvs_clean(core):
    row = signoff([core], True, True, tag="test_xo_core")[0]
    assert row.klayout == 0 and row.magic == 0
    assert row.lvs.ok, row.lvs.reasons


def test_pins_on_the_edges(core):
    assert set(core.pins) == set(PORTS)
    (x0, y0), (x1, y1) = core.cell.bounding_box()
    for name in ("XIN", "XOUT", "VBP", "VDD"):
        assert abs(core.pins[name].box[3] - y1) < 1e-6, name          # top edge, towards the channel


SHRINK = 0.9        # planted: the reference's XRB2 this much shorter than drawn


def test_missized_resistor_fails_lvs(core):
    line = next(x for x in core.spice.splitlines() if x.startswith("XRB2 "))
    length = float(re.search(r"L=(\S+)", line).group(1))
    bad = core.spice.replace(line, re.sub(r"L=\S+", f"L={length * SHRINK:g}", line))
    assert bad != core.spice
    res = lvs_cell(core._replace(spice=bad), "test_xo_core", "fault", CELL)
    assert not res.ok and any("propert" in r for r in res.reasons), res.reasons
