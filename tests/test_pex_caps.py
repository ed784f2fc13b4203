"""Capacitances rebuilt from the .ext file (pex_caps) and the lumped top form (pex_lump), pure parts on
synthetic text, each also on a planted fault."""
import pytest

from whirlo.verify.pex_caps import ExtError, anchors, read_ext, rebuild
from whirlo.verify.pex_lump import combine_fingers
from whirlo.verify.pex_reduce import spice_value

EXT = """tech sky130A
substrate "VSUB" 0 0 0 0 pw 1 1
node "XIN" 1 14068.3 0 0 m2 0 0
node "a_5_7#" 1 2000 0 0 m2 0 0
cap "XIN" "VSS" 659968
cap "a_5_7#" "XIN" 1000
cap "XIN" "a_5_7#" 500
"""
# extresist's output: coupling folded into rnode ground caps (the double count), a killed net (a_5_7)
BODY = ["X0 XIN.t1 VSS.t5 sky130_fd_pr__cap_mim_m3_1 l=20 w=10",
        "X1 a_5_7.t0 XIN.t2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15",
        "R0 XIN XIN.t1 0.1", "R1 XIN.t1 XIN.t2 0.2", "R2 VSS VSS.t5 0.1",
        "C0 XIN VSS 0.66p", "C1 XIN.t1 VSUB 0.46p", "C2 a_5_7.t0 VSUB 3f"]


def _caps(body):
    return {tuple(sorted(w[1:3])): spice_value(w[3]) for w in (x.split() for x in body) if w[0][0] == "C"}


def test_read_ext_holds_each_capacitance_once():
    sub, ground, couple = read_ext(EXT)
    assert sub == "VSUB"
    assert ground == pytest.approx({"XIN": 14.0683e-15, "a_5_7": 2e-15})
    assert couple == pytest.approx({("VSS", "XIN"): 659.968e-15, ("XIN", "a_5_7"): 1.5e-15})
    with pytest.raises(ExtError, match="substrate"):
        read_ext(EXT.replace("substrate", "subst"))


def test_anchor_is_the_net_name_else_its_first_terminal():
    assert anchors({"XIN", "XIN.t1", "a_5_7.n3", "a_5_7.t4", "a_5_7.t0"}) == {"XIN": "XIN", "a_5_7": "a_5_7.t0"}


def test_rebuild_replaces_the_double_count():
    body, st = rebuild(BODY, EXT)
    caps = _caps(body)
    assert caps == pytest.approx({("VSUB", "XIN"): 14.0683e-15, ("VSUB", "a_5_7.t0"): 2e-15,
                                  ("VSS", "XIN"): 659.968e-15, ("XIN", "a_5_7.t0"): 1.5e-15})
    assert st["c_dropped"] == 3 and st["c_written"] == 4
    # planted: extresist's own C lines kept - XIN's ground capacitance 33x the .ext value
    kept = _caps(BODY)
    assert kept[("VSUB", "XIN.t1")] > 30 * caps[("VSUB", "XIN")]


def test_rebuild_takes_out_the_overlap_term():
    body, st = rebuild(BODY, EXT, {("XIN", "VSS"): 649e-15})
    assert _caps(body)[("VSS", "XIN")] == pytest.approx(10.968e-15, rel=1e-3)
    with pytest.raises(ValueError, match="less than"):                 # planted: term larger than the line
        rebuild(BODY, EXT, {("XIN", "VSS"): 1e-12})


def test_fingers_combine_into_one_device_with_their_terminals_merged():
    body = ["X1 D.t0 G.t0 VSS.t0 VSS.t1 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=0.15",
            "X2 VSS.t2 G.t1 D.t1 VSS.t3 sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15",
            "X3 D.t2 G.t2 VSS.t4 VSS.t5 sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=2 l=0.15",
            "X4 D.t3 XIN.t0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4",
            "R1 D.t0 D.t1 5", "R2 VSS.t0 VSS 3", "R3 D.t1 D.t3 7", "C1 D.t1 VSS 1f", "C2 D.t0 VSS.t4 2f"]
    out, st = combine_fingers(body)
    assert st == {"fet_in": 3, "fet_out": 2, "nodes_merged": 4}
    two = next(x for x in out if "m=2" in x)
    assert two.startswith("X1 D.t0 G.t0 VSS.t0 VSS.t1 ") and "w=1 l=0.15" in two
    assert "ad=0.25 as=0.25 pd=2.5 ps=2.5" in two                      # X2's drain side is the group's source
    assert "R1 D.t0 D.t1 5" not in out                                  # the strap inside the group is gone
    assert "R3 D.t0 D.t3 7" in out and "R2 VSS.t0 VSS 3" in out        # routes out of the group stay
    assert "C1 D.t0 VSS 1f" in out and "X4 D.t3 XIN.t0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=4" in out
    with pytest.raises(ValueError, match="nf or m"):                    # planted: an already combined device
        combine_fingers(["X1 D G S B sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2"])
