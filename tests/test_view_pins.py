"""The pin lists of every hand-over view agree with whirlo/views/pins.py: netlist, symbol and Verilog model
always; the top layout's pin labels and the LEF once the top generator (whirlo/layout/whirlo_xo16m.py)
exists. Until then those two are skipped with the reason; from then on a missing or disagreeing view fails.
"""
import importlib
import importlib.util

import gdstk
import pytest

from whirlo.pdk import repo_root
from whirlo.views import verilog
from whirlo.views import pins as P

ROWS = repo_root() / "tests" / "cases" / "rows_pass.csv"
NETLIST = repo_root() / "netlist" / f"{P.TOP_CELL}.spice"
SYMBOL = repo_root() / "views" / f"{P.TOP_CELL}.sym"
LEF = repo_root() / "views" / f"{P.TOP_CELL}.lef"
VERILOG = repo_root() / "views" / f"{P.TOP_CELL}.v"
TOP_GENERATOR = f"whirlo.layout.{P.TOP_CELL}"


def test_netlist_symbol_verilog_agree():
    assert P.differences("netlist", P.from_netlist(NETLIST.read_text()), ordered=True) == []
    assert P.differences("symbol", P.from_symbol(SYMBOL.read_text()), ordered=True) == []
    assert P.differences("verilog", P.from_verilog(verilog.render(ROWS)), ordered=True) == []


def test_planted_disagreements_are_reported():
    sym = "\n".join(l for l in SYMBOL.read_text().splitlines() if "name=TRIM3" not in l)
    assert P.differences("symbol", P.from_symbol(sym), True) == ["symbol: missing ['TRIM3']"]
    v = verilog.render(ROWS).replace("output reg CLK", "input CLK")
    assert P.differences("verilog", P.from_verilog(v), True) == ["verilog: CLK is input, the pin list says output"]
    net = NETLIST.read_text().replace("CLK VALID\n", "VALID CLK\n", 1)
    assert "order" in P.differences("netlist", P.from_netlist(net), True)[0]
    lef = ("MACRO whirlo_xo16m\n" + "".join(f"  PIN {p.name}\n    DIRECTION {p.direction.upper()} ;\n  END {p.name}\n"
                                           for p in P.PINS if p.name != "EN") + "END whirlo_xo16m\n")
    assert P.differences("lef", P.from_lef(lef), False) == ["lef: missing ['EN']"]
    assert P.from_lef(lef.replace("PIN TRIM0", "PIN TRIM[0]").replace("END TRIM0", "END TRIM[0]"))[4][0] == "TRIM0"


def _top_generator():
    """The top generator module, or skip while it does not exist yet (helper 'top' writes it)."""
    if importlib.util.find_spec(TOP_GENERATOR) is None:
        pytest.skip(f"{TOP_GENERATOR} does not exist yet: no top layout or LEF to compare")
    return importlib.import_module(TOP_GENERATOR)


def gds_pin_labels(cell: gdstk.Cell) -> list[tuple[str, None]]:
    """Top-level labels on a pin purpose (texttype 16) of the drawn top cell, but the substrate's (122/16,
    whirlo.layout.geom.sub_label: it marks the substrate as VSS, it is no pin of the block)."""
    from whirlo.layout import rules as R

    return [(lab.text, None) for lab in cell.get_labels(depth=0)
            if lab.texttype == 16 and (lab.layer, lab.texttype) != R.SUB_PIN]


def test_top_layout_pins_agree():
    top = getattr(_top_generator(), P.TOP_CELL)()
    drawn = getattr(top, "drawn", top)          # whirlo_xo16m() returns a Top holding the Drawn
    assert P.differences("layout", gds_pin_labels(drawn.cell), ordered=False) == []
    assert P.differences("generator pins", [(n, None) for n in drawn.pins], ordered=False) == []


def test_lef_pins_agree():
    _top_generator()
    assert LEF.exists(), f"the top generator exists but {LEF.name} does not"
    assert P.differences("lef", P.from_lef(LEF.read_text()), ordered=False) == []


def test_committed_verilog_model_pins_agree():
    """The committed model (make views, from the measured rows) has the pin list too."""
    assert VERILOG.exists(), f"{VERILOG.name} is not in views/ (make views writes it from the measured rows)"
    assert P.differences("verilog", P.from_verilog(VERILOG.read_text()), ordered=True) == []
