"""Generator hygiene: parameter validation, grid, pins, and no bare rule numbers."""
import ast
from pathlib import Path

import pytest

from whirlo.layout import rules as R
from whirlo.layout.catalog import build
from whirlo.layout.mim import cap_mim_m3_1
from whirlo.layout.mos import MosParams
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.layout.via import via_stack

GENERATORS = ["geom.py", "mos.py", "mim.py", "res_xhigh.py", "pnp.py", "tap.py", "via.py"]


@pytest.mark.parametrize("bad", [dict(w_um=0.3), dict(l_um=0.1), dict(nf=0), dict(w_um=1.003)])
def test_mos_params_reject_illegal_sizes(bad):
    with pytest.raises(ValueError):
        MosParams(**bad)


def test_other_generators_reject_illegal_sizes():
    with pytest.raises(ValueError):
        res_xhigh_po(w_um=0.5)
    with pytest.raises(ValueError):
        cap_mim_m3_1(w_um=0.9)
    with pytest.raises(ValueError):
        via_stack(0.3, 0.3, "met1", "met4")        # below met3 minimum area (m3.6)


def test_all_vertices_on_grid_and_pins_labelled():
    for d in build():
        for poly in d.cell.polygons:
            for x, y in poly.points:
                for v in (x, y):
                    assert abs(v / R.GRID - round(v / R.GRID)) < 1e-6, (d.cell.name, v)
        texts = {(lab.text, lab.layer, lab.texttype) for lab in d.cell.labels}
        for name, pin in d.pins.items():
            assert (name, *R.PIN[pin.layer]) in texts, (d.cell.name, name)
            assert (name, *R.LABEL[pin.layer]) in texts, (d.cell.name, name)
            assert f" {name}" in d.spice.splitlines()[0], (d.cell.name, name)


def _bare_floats(path: Path) -> list:
    """Float literals in code other than 0.0, parameter defaults and NAMED module constants."""
    tree = ast.parse(path.read_text())
    allowed = set()
    for node in tree.body:
        if isinstance(node, ast.Assign) and all(getattr(t, "id", "").isupper() for t in node.targets):
            allowed.update(id(n) for n in ast.walk(node.value))
    for node in ast.walk(tree):
        if isinstance(node, ast.ClassDef):        # dataclass field defaults
            for item in node.body:
                if isinstance(item, ast.AnnAssign) and item.value is not None:
                    allowed.update(id(n) for n in ast.walk(item.value))
        if isinstance(node, ast.FunctionDef):
            for default in node.args.defaults + node.args.kw_defaults:
                if default is not None:
                    allowed.update(id(n) for n in ast.walk(default))
        if isinstance(node, ast.Call) and getattr(node.func, "id", "") == "dict":
            allowed.update(id(n) for n in ast.walk(node))
    return [(path.name, n.lineno, n.value) for n in ast.walk(tree)
            if isinstance(n, ast.Constant) and isinstance(n.value, float)
            and n.value not in (0.0,) and id(n) not in allowed]


def test_generators_use_named_rule_constants():
    folder = Path(R.__file__).parent
    found = [f for g in GENERATORS for f in _bare_floats(folder / g)]
    assert found == []


def test_bare_number_check_catches_a_planted_literal(tmp_path):
    src = tmp_path / "gen.py"
    src.write_text("GAP = 0.27\n\ndef f(x, w=1.0):\n    return x + 0.27 + GAP\n")
    assert [v for _, _, v in _bare_floats(src)] == [0.27]
