"""Planted faults (whirlo/faults.py, `make faults`): every fault CAUGHT by its checks, each check passing on
the clean design; and the verdict logic itself, on hand-made outcomes (a check that also fails on the clean
design is no catch, an error is no catch, a fault with no check is not caught).

The full run (`test_every_planted_fault_is_caught`) simulates at tt only and checks the smallest cells:
~5 min on 2 cores (WHIRLO_JOBS=2)."""
from __future__ import annotations

import math

import pytest

from whirlo import faults as F
from whirlo.benches.common import planted_netlist
from whirlo.pdk import repo_root
from whirlo.spec import load_spec


def test_every_planted_fault_is_caught():
    res = F.run_faults()
    for r in res:
        print(r.line())
    assert [r.name[:2] for r in res] == [f"F{k}" for k in range(1, 9)]
    escaped = [r.line() for r in res if not r.caught]
    assert not escaped, "\n".join(escaped)


def _catch(clean_ok: bool, fault_ok: bool, clean_v=1.0, fault_v=2.0, row="t_valid") -> F.Catch:
    return F.Catch(F.Outcome("c", clean_ok, clean_v), F.Outcome("c", fault_ok, fault_v), F.excess(row))


def test_catch_needs_the_clean_design_to_pass():
    assert _catch(True, False).caught
    assert not _catch(True, True).caught                 # the fault went unseen
    lim = load_spec().row("t_valid").max
    # planted: a row failing on the clean design too is no catch unless the fault is further out
    assert not _catch(False, False, 1.1 * lim, 1.05 * lim).caught
    assert _catch(False, False, 1.03 * lim, math.nan).caught
    no_excess = F.Catch(F.Outcome("drc", False), F.Outcome("drc", False))
    assert not no_excess.caught                          # layout checks must pass clean


def test_error_and_empty_are_not_caught():
    err = F.Catch(F.Outcome("c", True), None, error="tool missing")
    assert not err.caught and "ERROR (tool missing)" in err.line()
    assert not F.Result("F0", "nothing", []).caught
    line = F.Result("F0", "x", [_catch(True, False)], pending=["y"]).line()
    assert line.endswith("| CAUGHT") and "not yet run: y" in line


def test_excess_is_relative_and_nan_is_infinite():
    f = F.excess("rn_start_x_esr")                       # min 5 x
    assert f(6.0) == 0.0 and f(2.5) == pytest.approx(0.5) and f(math.nan) == math.inf


def test_netlist_faults_plant_in_copies_only():
    for make in (F.nmos_line, F.diode_line, F.msb_line):
        file, old, new = make()
        assert old != new and (repo_root() / "netlist" / file).read_text().count(old) == 1, old
    file, old, new = F.nmos_line()
    assert "W=2 " in new and new.endswith("nf=1")
    folder = F.nmos_shrunk()
    assert new in (folder / file).read_text()
    assert new not in (repo_root() / "netlist" / file).read_text()
    with pytest.raises(AssertionError):
        planted_netlist("faults_bad", "xo_core.spice", "no such text", "x")
    with pytest.raises(AssertionError):
        F.resized("xo_core.spice", "XMN", Q=2.0)          # planted: a parameter the line does not have


def test_a_bench_error_stops_only_its_own_rows():
    """Planted: the clean core start-up run and the clean valid bench timed out; the tb_negres row of the same
    case is still judged, the rows of the failed runs are errors (no catch)."""
    rows = {"clean": {"rn_start_x_esr": 25.0, "core_startup": "core_startup: no result within 7200 s",
                      "tb_valid": "tb_valid: no result within 1800 s"},
            "nmos_shrunk": {"rn_start_x_esr": -0.1, "t_valid": math.nan, "valid_edge_s": math.nan}}
    assert F.row_catch(rows, "nmos_shrunk", "rn_start_x_esr").caught
    t = F.row_catch(rows, "nmos_shrunk", "t_valid")
    assert not t.caught and "clean: core_startup: no result" in t.line()
    v = F.valid_catch(rows, "nmos_shrunk")
    assert not v.caught and "clean: tb_valid: no result" in v.line()
