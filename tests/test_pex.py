"""Post-layout machinery, pure parts (no tools): netlist composition, the flow's kind guard, the
schematic-only deck blocks, fast-node reduction and the report's figures on synthetic values. Each check
is also shown failing on a planted fault (the `*_catches_*` tests)."""
import json
import math
from dataclasses import asdict

import numpy as np
import pytest

from whirlo.benches.common import for_netlist
from whirlo.flow import check_kind
from whirlo.verify import pex_reduce as red
from whirlo.verify import pex_report as rep
from whirlo.verify.pex import (MANIFEST, TOP, PexError, bench_kind, compose, folder_kind, Entry, logical_lines,
                               parse_subckt,
                               port_map)

SCH = """* a cell
.subckt core XIN XOUT EN VSS
XMN XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSB XIN EN nb VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15
XRB nb XOUT VSS sky130_fd_pr__res_xhigh_po_0p35 L=10
.ends core
"""
PEX = """.subckt pair_flat XOUT XIN VSS VSUB
X0 XOUT.t0 XIN.t1 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.1 w=2 l=0.15
R0 XIN XIN.t1 12.5
R1 XOUT XOUT.t0 0.5
+ 
C0 XIN VSS 1.5f
.ends
"""


def test_parse_subckt_joins_continuations_and_drops_comments():
    ports, body = parse_subckt(PEX, "pair_flat")
    assert ports == ["XOUT", "XIN", "VSS", "VSUB"]
    assert [b.split()[0] for b in body] == ["X0", "R0", "R1", "C0"]
    assert logical_lines("* c\nA b\n+ c d\n\n") == ["A b c d"]
    with pytest.raises(PexError):
        parse_subckt(PEX, "missing")


def test_port_map_joins_by_name_and_substrate_to_vss():
    assert port_map(["XIN", "VSS"], set(), ["VSS", "XIN", "VSUB"]) == ["VSS", "XIN", "VSS"]
    with pytest.raises(PexError, match="FOO"):
        port_map(["XIN", "VSS"], set(), ["XIN", "FOO"])


def test_compose_keeps_undrawn_schematic_devices_and_port_order():
    text, kept, _ = compose("core", SCH, PEX, "pair_flat", {"XMN"}, reduce=False)
    assert kept == ["XSB", "XRB"]
    ports, body = parse_subckt(text, "core")
    assert ports == ["XIN", "XOUT", "EN", "VSS"]                  # the schematic's order
    assert body[0] == "Xpex XOUT XIN VSS VSS core_pex"                  # VSUB joined to VSS
    assert parse_subckt(text, "core_pex")[0] == ["XOUT", "XIN", "VSS", "VSUB"]
    assert ".options klu" not in text                                   # only the top's bench form asks for KLU
    assert ".options klu" in compose("core", SCH, PEX, "pair_flat", {"XMN"}, reduce=False, fingers=True)[0]


def test_labelled_internal_net_becomes_a_probe_port():
    pex = PEX.replace("R1 XOUT XOUT.t0 0.5", "R1 XOUT XOUT.t0 0.5\nR2 XOUT nb 1e3\nC1 nb VSS 1f")
    text, _, _ = compose("core", SCH, pex, "pair_flat", {"XMN"})
    assert parse_subckt(text, "core_pex")[0][-1] == "nb"             # kept through the reduction
    assert parse_subckt(text, "core")[1][0].split()[-2] == "nb"        # wrapper net of the schematic's name
    plain, _, _ = compose("core", SCH, PEX, "pair_flat", {"XMN"}, reduce=False)
    assert "nb" not in parse_subckt(plain, "core_pex")[0]


def test_compose_catches_a_device_the_schematic_lacks():
    with pytest.raises(PexError, match="XMZ"):
        compose("core", SCH, PEX, "pair_flat", {"XMN", "XMZ"}, reduce=False)


def test_compose_catches_a_schematic_port_the_layout_misses():
    sch = SCH.replace(".subckt core XIN XOUT EN VSS", ".subckt core XIN XOUT EN VSS CLK")
    with pytest.raises(PexError, match="CLK"):
        compose("core", sch, PEX, "pair_flat", {"XMN"}, reduce=False)


def test_bench_kind_extracted_only_for_a_top_bench_on_an_extracted_top():
    top, blk = f"{TOP}.spice", "cap_bank.spice"
    both = {top: Entry("extracted"), blk: Entry("extracted"), "b.spice": Entry("schematic")}
    assert folder_kind(both) == "block-extracted"
    man = {"block_kind": folder_kind(both), "files": {k: asdict(v) for k, v in both.items()}}
    assert bench_kind(man, uses_top=True) == "extracted"
    assert bench_kind(man, uses_top=False) == "block-extracted"
    only_top = {top: Entry("extracted"), blk: Entry("schematic")}
    man = {"block_kind": folder_kind(only_top), "files": {k: asdict(v) for k, v in only_top.items()}}
    assert bench_kind(man, uses_top=True) == "extracted"
    with pytest.raises(PexError, match="no block"):                 # a block bench would read no layout
        bench_kind(man, uses_top=False)
    partial = {top: Entry("extracted+schematic"), blk: Entry("extracted")}
    man = {"block_kind": folder_kind(partial), "files": {k: asdict(v) for k, v in partial.items()}}
    assert bench_kind(man, uses_top=True) == "block-extracted"     # planted: a top not wholly from layout


class _Bench:
    NAME = "tb_x"


class _TopBench(_Bench):
    NAME = "tb_top"
    TOP = TOP


def test_flow_refuses_a_mislabelled_folder(tmp_path):
    check_kind("schematic", tmp_path)                                   # plain folder: fine
    with pytest.raises(ValueError, match="MANIFEST"):
        check_kind("extracted", tmp_path, [_Bench])
    files = {"cap_bank.spice": asdict(Entry("extracted")), f"{TOP}.spice": asdict(Entry("schematic"))}
    (tmp_path / MANIFEST).write_text(json.dumps({"block_kind": "block-extracted", "files": files}))
    check_kind("block-extracted", tmp_path, [_Bench, _TopBench])
    with pytest.raises(ValueError, match="block-extracted"):
        check_kind("extracted", tmp_path, [_TopBench])                  # never reported as extracted
    with pytest.raises(ValueError, match="post-layout"):
        check_kind("schematic", tmp_path)


def test_schematic_only_block_dropped_for_post_layout():
    deck = "op\n* schematic-only begin\nlet gm = @m.x[gm]\n* schematic-only end\necho ok\n"
    assert for_netlist(deck, "schematic") == deck
    assert for_netlist(deck, "block-extracted") == "op\necho ok\n"
    with pytest.raises(ValueError, match="never closed"):
        for_netlist("* schematic-only begin\nx\n", "extracted")


def test_post_layout_only_block_replaces_for_post_layout():
    deck = ("* schematic-only begin\nsave v(x.a.e2) v(y)\n* schematic-only end\n"
            "* post-layout-only begin\nsave v(y)\n* post-layout-only end\ntran\n")
    assert [l for l in for_netlist(deck, "schematic").splitlines() if l[0] != "*"] == ["save v(x.a.e2) v(y)", "tran"]
    assert [l for l in for_netlist(deck, "extracted").splitlines() if l[0] != "*"] == ["save v(y)", "tran"]
    with pytest.raises(ValueError, match="never closed"):               # planted: an unclosed block
        for_netlist("* post-layout-only begin\nx\n", "schematic")


# ---- reduction ---------------------------------------------------------------------------------
def _ladder(n: int, r: float, c: float) -> list[str]:
    """A -R- n1 -R- ... -R- B with c from every inner node to VSS; A and B are device terminals."""
    nodes = ["A"] + [f"n{i}" for i in range(n - 1)] + ["B"]
    body = [f"R{i} {a} {b} {r}" for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    body += [f"C{i} {x} VSS {c}" for i, x in enumerate(nodes[1:-1])]
    return body + ["X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1"]


def _totals(body):
    g = {}
    c = 0.0
    for line in body:
        w = line.split()
        if w[0][0] == "R":
            g[tuple(sorted(w[1:3]))] = float(w[3])
        if w[0][0] == "C":
            c += red.spice_value(w[3])
    return g, c


def test_ladder_reduces_to_one_resistor_with_all_its_capacitance():
    body, stats = red.reduce_body(_ladder(10, 2.0, 1e-15), ["VSS"])
    g, c = _totals(body)
    assert g == {("A", "B"): pytest.approx(20.0)}
    assert c == pytest.approx(9e-15)
    assert stats["nodes_eliminated"] == 9 and stats["r_out"] == 1


def test_slow_node_is_kept():
    body, stats = red.reduce_body(_ladder(2, 1e6, 1e-12), ["VSS"])     # tau = 0.5 us >> TAU_MAX_S
    assert stats["nodes_eliminated"] == 0 and stats["r_out"] == 2


def test_star_delta_is_exact_at_dc():
    # star A-n, B-n, C-n (1, 2, 3 ohm): R_AB of the delta in parallel with the path through C
    body = ["R0 A n 1", "R1 B n 2", "R2 C n 3", "X0 A B C VSS m w=1 l=1"]
    out, _ = red.reduce_body(body, [])
    g, _ = _totals(out)
    r_ab, r_ac, r_bc = g[("A", "B")], g[("A", "C")], g[("B", "C")]
    assert r_ab == pytest.approx((1 * 2 + 2 * 3 + 3 * 1) / 3)
    # with C open, A to B is still 1 + 2 ohm through the eliminated node
    assert 1 / (1 / r_ab + 1 / (r_ac + r_bc)) == pytest.approx(3.0)


def test_floating_node_goes_by_series_capacitance():
    # dummy poly: 1 fF to VSS, 0.1 fF to PBIAS, nothing else (a singular DC matrix in ngspice)
    body = ["C0 VSS d# 1f", "C1 PBIAS d# 0.1f", "X0 PBIAS VSS VSS VSS m w=1 l=1"]
    for fast in (True, False):
        out, stats = red.reduce_body(body, ["VSS", "PBIAS"], fast=fast)
        assert stats["floating_removed"] == 1 and not any("d#" in x for x in out)
        assert _totals(out)[1] == pytest.approx(1e-15 * 0.1e-15 / 1.1e-15)


def test_spice_value_rejects_garbage():
    assert red.spice_value("0.72777p") == pytest.approx(7.2777e-13)
    assert red.spice_value("2meg") == 2e6
    with pytest.raises(ValueError):
        red.spice_value("12x")


# ---- report figures ------------------------------------------------------------------------------
def test_dnl_flags_a_short_bit():
    c2 = 10e-12 + 0.65e-12 * np.arange(32)
    _, d = rep.dnl(c2)
    assert np.allclose(d, 0)
    short = c2 - 0.13e-12 * ((np.arange(32) >> 3) & 1)                 # bit 3 one fifth of a unit short
    _, d = rep.dnl(short)
    assert d[7] < -rep.DNL_TOL_LSB and d[15] > rep.DNL_TOL_LSB


def test_more_load_lowers_the_frequency():
    assert rep.ppm_of(1e-12, 0, 0, 18e-12, 20e-12, 1e-12, 1.78e-15, 0.87e-12) < 0
    assert rep.ppm_of(0, 0, -1e-13, 18e-12, 20e-12, 1e-12, 1.78e-15, 0.87e-12) > 0


def test_series_loss_of_a_known_resistor():
    # 10 ohm in series with C1 alone (C2 huge, C3 0): the crystal sees the 10 ohm
    w, c1 = 2 * math.pi * 16e6, 18e-12
    g = 10 * (w * c1) ** 2                                               # parallel form of 10 ohm at Q >> 1
    assert rep.series_loss_ohm(g, 0, c1, 1.0, 0, w) == pytest.approx(10, rel=1e-6)


def test_pulling_range_and_best_code():
    c2 = 9.5e-12 + 0.65e-12 * np.arange(32)
    p = rep.pulling(18e-12, c2, 1.87e-12 - 0.87e-12, 1.78e-15, 0.87e-12, 10e-12)
    assert p["range_ppm"] > 25 and p["up_ppm"] > 0 > p["down_ppm"]
    assert abs(p["best_err_ppm"]) <= p["steps_ppm"].max() / 2 + 1e-9


def test_line_verdicts_are_plain_bools():
    line = rep.Line("x", "1", "1", "1", "0", "tol", np.bool_(False))
    assert line.ok is False and "FAIL" in line.text()
    assert rep.Line("x", "1", "1", "1", "0", "tol", None).text().endswith("info")


def test_checker_prints_post_layout_beside_schematic():
    from whirlo.checker import Measurement, side_by_side
    from whirlo.spec import load_spec

    meas = [Measurement("rn_start_x_esr", "tt/27C/1.80V", "schematic", 25.5, "x"),
            Measurement("rn_start_x_esr", "tt/27C/1.80V", "block-extracted", 24.3, "x"),
            Measurement("rn_start_x_esr", "ss/125C/1.62V", "extracted", 20.0, "x")]
    lines = side_by_side(load_spec(), meas)
    assert len(lines) == 2                                              # schematic rows are not repeated
    tt = next(x for x in lines if "tt/27C" in x)
    assert "25.5 x" in tt and "block-extracted" in tt and "24.3 x" in tt and "-1.2 x" in tt
    ss = next(x for x in lines if "ss/125C" in x)
    assert "schematic            -" in ss and "20 x" in ss               # no schematic value there: '-'


def test_faults_pulling_catch_verdicts():
    """faults F2's pulling check (whirlo/verify/pex_faults.py) as a Catch: caught only when the clean bank
    passes and the planted one fails; an error is no catch (planted: a missing tool)."""
    from whirlo import faults as F
    from whirlo.faults_verdict import Outcome

    ok, bad = Outcome("pulling", True), Outcome("pulling", False)
    assert F.pulling_catch((ok, bad)).caught
    assert not F.pulling_catch((ok, ok)).caught
    err = F.pulling_catch(RuntimeError("magic not found"))
    assert not err.caught and "magic not found" in err.line()
