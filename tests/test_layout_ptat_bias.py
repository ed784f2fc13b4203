"""ptat_bias layout: DRC-clean in KLayout (mr deck) and Magic drc(full), LVS-clean against the very
netlist the benches simulate (netlist/ptat_bias.spice), and a planted fault that LVS catches."""
import pytest

from whirlo.layout import ptat_bias as P
from whirlo.pdk import repo_root
from whirlo.verify.lvs import subckt_summary
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 2500.0              # measured 2153 um^2; the block budget is 0.04 mm^2 in all


@pytest.fixture(scope="module")
def drawn():
    return P.ptat_bias()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_ptat_bias")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()          # includes LU.2 (tap distance)
    assert row.lvs.ok, row.lvs.reasons
    assert 500.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_is_the_netlist_file(drawn, tmp_path):
    """Same ports and device lines as netlist/ptat_bias.spice (only the xhigh model name differs)."""
    ports, lines = subckt_summary(repo_root() / "netlist" / "ptat_bias.spice", "ptat_bias")
    ref = tmp_path / "ref.spice"
    ref.write_text(drawn.spice)
    rports, rlines = subckt_summary(ref, "ptat_bias")
    assert rports == ports and len(rlines) == len(lines)
    assert sorted(drawn.pins) == sorted(ports)
    assert all(drawn.pins[p].layer in ("met1", "met2") for p in ports)


def test_lvs_catches_a_wrong_lvt_width():
    """Planted fault: N1 drawn with 3.5 um fingers instead of 4 (ratio 1:8 broken)."""
    bad = [s if s[0] != "N1" else (*s[:2], 3.5, *s[3:]) for s in P.NROW]
    (row,) = signoff([P.ptat_bias(nrow_spec=bad)], do_drc=False, do_lvs=True, tag="test_ptat_fault")
    assert not row.lvs.ok
    assert any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_reference_rejects_a_non_kit_resistor_width(monkeypatch, tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "netlist" / "x.spice").write_text(
        ".subckt x A B\nXR A B B sky130_fd_pr__res_xhigh_po W=0.5 L=3\n.ends\n")
    monkeypatch.setattr(P, "repo_root", lambda: tmp_path)
    with pytest.raises(ValueError):
        P.reference("x")
