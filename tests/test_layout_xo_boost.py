"""xo_boost layout (netlist-driven block generator with wide nets): DRC-clean in KLayout (mr deck,
feol/beol/offgrid) and Magic drc(full), LVS-clean against netlist/xo_boost.spice itself, nothing above
met2 (CR is a MOS capacitor), the boost current's nets drawn to the electromigration width, and that
width's design current covering the simulated boost current. Planted faults: MB drawn at another
finger width fails LVS; the cell drawn without its currents fails the width check; a stray met3 fails
the above-met2 check; a doubled boost device exceeds the design current."""
import gdstk
import pytest

from whirlo.faults_detector import faulted_netlist
from whirlo.layout import rules as R
from whirlo.layout import xo_boost as X
from whirlo.layout.block import block
from whirlo.layout.em import wire_w
from whirlo.layout.flat import flat_devices, reference
from whirlo.pdk import repo_root
from whirlo.sim import Job, run
from whirlo.verify.layout_geom import edge_pins_ok, layers_above_met2
from whirlo.verify.signoff import signoff

AREA_MAX_UM2 = 4100.0              # measured 3928 um^2 (4026 on the first generator with the 40 x 40 MiM)
BENCH = repo_root() / "bench" / "tb_boost_dc.spice"
WORST = dict(corner="fs", temp_c=125.0, vdd_v=1.98)   # largest boost current of the 45 PVT points


@pytest.fixture(scope="module")
def drawn():
    return X.xo_boost()


def test_drc_and_lvs_clean(drawn):
    (row,) = signoff([drawn], do_drc=True, do_lvs=True, tag="test_xo_boost")
    assert row.klayout == 0, row.line()
    assert row.magic == 0, row.line()
    assert row.lvs.ok, row.lvs.reasons
    assert 2000.0 < row.area_um2 < AREA_MAX_UM2, row.line()


def test_reference_and_pins_are_the_netlist(drawn):
    ports, _ = flat_devices("xo_boost")
    assert drawn.spice == reference("xo_boost")
    assert edge_pins_ok(drawn, ports) == []


def test_nothing_above_met2(drawn):
    assert layers_above_met2(drawn.cell) == []
    stray = drawn.cell.copy("xo_boost_stray")
    stray.add(gdstk.rectangle((0, 0), (1, 1), *R.DRAW["met3"]))            # planted
    assert layers_above_met2(stray) == ["met3"]


def _pin_w(d, net):
    b = d.pins[net].box
    return b[3] - b[1]


def test_boost_nets_are_drawn_wide(drawn):
    """The XOUT and VDD pins (their tracks carry the whole boost current) have the EM width;
    the cell drawn without its currents (planted) has not."""
    need = wire_w(X.BOOST_I_EM_A, 0.0)
    assert _pin_w(drawn, "XOUT") >= need - 1e-6 and _pin_w(drawn, "VDD") >= need - 1e-6
    bare = block(X.CELL, X.PLAN, "xo_boost_bare", None, None)
    assert _pin_w(bare, "XOUT") < need


def test_lvs_catches_a_boost_device_of_other_width():
    (row,) = signoff([X.xo_boost(faults={"XMB": {"w": 4.5}})], do_drc=False, do_lvs=True,
                     tag="test_xo_boost_fault_w")
    assert not row.lvs.ok and any("propert" in r for r in row.lvs.reasons), row.lvs.reasons


def test_design_current_covers_the_boost():
    """The boost current through the real bias at its worst PVT point stays below the layout's
    design current; a doubled boost device (planted) does not."""
    i = run(Job(BENCH, params=(("VX", 0.3),), name="tb_boost_dc_worst", **WORST)).values["ixout"]
    assert 0.5 * X.BOOST_I_EM_A < i <= X.BOOST_I_EM_A
    folder = faulted_netlist("boost_double", "xo_boost", "W=320 L=0.5 nf=64", "W=640 L=0.5 nf=128")
    i2 = run(Job(BENCH, params=(("VX", 0.3), ("NETLIST", folder)), name="tb_boost_dc_double",
                 **WORST)).values["ixout"]
    assert i2 > X.BOOST_I_EM_A
