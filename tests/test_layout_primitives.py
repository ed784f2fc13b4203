"""Every catalog primitive passes KLayout DRC, Magic DRC and LVS against the netlist it drew."""
import pytest

from whirlo.layout.catalog import build
from whirlo.verify.extract import extract
from whirlo.verify.lvs import subckt_summary
from whirlo.verify.signoff import signoff, write_set

KINDS = ["nfet_", "nfet_lvt", "pfet", "mim", "res_xhigh", "pnp", "via_", "tap_", "guard_ring"]


@pytest.fixture(scope="module")
def drawn():
    return build()


@pytest.fixture(scope="module")
def rows(drawn):
    return signoff(drawn, do_drc=True, do_lvs=True, tag="test_primitives")


def test_catalog_covers_every_kind(drawn):
    names = [d.cell.name for d in drawn]
    for kind in KINDS:
        assert any(n.startswith(kind) for n in names), kind


def test_every_primitive_is_drc_and_lvs_clean(rows):
    assert len(rows) >= len(KINDS)
    for r in rows:
        assert r.klayout == 0, r.line()
        assert r.magic == 0, r.line()
        assert r.lvs.ok, (r.line(), r.lvs.reasons)
        assert 0.1 < r.area_um2 < 500.0, r.line()


def test_extracted_sizes_are_the_drawn_sizes(drawn):
    """The kit devices come out with the sizes the generators were asked for (um)."""
    gds = write_set(drawn, "test_sizes")
    nets = extract(gds, [d.cell.name for d in drawn], "lvs")
    mim = next(d for d in drawn if d.cell.name.startswith("mim"))
    _, dev = subckt_summary(nets[mim.cell.name], mim.cell.name)
    assert dev[0].split()[3:] == ["sky130_fd_pr__cap_mim_m3_1", "l=10", "w=10"]
    pnp = next(d for d in drawn if d.cell.name.startswith("pnp"))
    _, dev = subckt_summary(nets[pnp.cell.name], pnp.cell.name)
    assert dev[0].split()[4] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"
    res = next(d for d in drawn if d.cell.name.startswith("res_xhigh"))
    _, dev = subckt_summary(nets[res.cell.name], res.cell.name)
    assert dev[0].split()[4:] == ["sky130_fd_pr__res_xhigh_po_0p35", "l=10"]
    fet = next(d for d in drawn if d.cell.name == "nfet_w2_l0p15_nf4")
    _, dev = subckt_summary(nets[fet.cell.name], fet.cell.name)
    assert len(dev) == 4 and all("w=2 l=0.15" in line for line in dev)
