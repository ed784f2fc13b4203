"""xo_ctrl truth table at tt: boost only while enabled and not yet valid; trim held at code 0 during boost."""
import pytest

from whirlo.pdk import repo_root
from whirlo.sim import Job, run_many

VDD = 1.8
CASES = [  # (EN, DETOK, code) -> expected (ENB, BOOST, applied code)
    (0, 0, 21, (1, 0, 21)),
    (1, 0, 21, (0, 1, 0)),
    (1, 1, 21, (0, 0, 21)),
    (1, 1, 10, (0, 0, 10)),
    (0, 1, 31, (1, 0, 31)),
]


def job(i, en, detok, code, netlist=None):
    p = {"EN": en * VDD, "DETOK": detok * VDD, **{f"T{k}": VDD * (code >> k & 1) for k in range(5)}}
    if netlist:
        p["NETLIST"] = netlist
    return Job(repo_root() / "bench" / "tb_ctrl.spice", params=tuple(p.items()), name=f"tb_ctrl_{i}")


def decode(r):
    logic = lambda v: int(v > VDD / 2)  # noqa: E731
    code = sum(logic(r.values[f"g{k}"]) << k for k in range(5))
    return logic(r.values["enb"]), logic(r.values["boost"]), code


def test_truth_table():
    results = run_many([job(i, *c[:3]) for i, c in enumerate(CASES)])
    for case, r in zip(CASES, results):
        assert decode(r) == case[3], case
        levels = [r.values[k] for k in ("enb", "boost", "g0", "g1", "g2", "g3", "g4")]
        assert all(v < 0.05 or v > VDD - 0.05 for v in levels)      # full logic levels
        assert r.values["idd"] < 5e-9        # static CMOS: leakage only (~1.2 nA), a tenth of the 50 nA row


def test_planted_fault_boost_ignores_detok(tmp_path):
    src = repo_root() / "netlist"
    for f in src.glob("*.spice"):
        (tmp_path / f.name).write_text(f.read_text())
    cell = tmp_path / "xo_ctrl.spice"
    cell.write_text(cell.read_text().replace("XNB ENB DETOK BOOST", "XNB ENB VSS BOOST"))
    r = run_many([job(9, 1, 1, 21, tmp_path)])[0]
    assert decode(r) != CASES[2][3]
