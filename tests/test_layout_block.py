"""The netlist-driven block generator (whirlo/layout/block.py, channel.py, flat.py) without tools:
plans must draw every netlist device exactly once, track rows respect the stub constraints and
share rows only between disjoint spans, and the geometric checks catch planted faults."""
import dataclasses

import pytest

from whirlo.layout import valid as V
from whirlo.layout.block import Band, block
from whirlo.layout.channel import TRACK_GAP, assign_rows
from whirlo.layout.flat import flat_devices
from whirlo.layout.geom import Pin
from whirlo.verify.layout_geom import capm_boxes, edge_pins_ok, device_outline



def test_logic_instances_are_expanded_with_their_nets():
    _, devs = flat_devices("valid")
    inv = devs["XIE/XMN"]
    assert inv.kind == "nfet" and inv.nodes == ("ENB", "EN", "VSS", "VSS")
    assert devs["XNR1/XMPB"].nodes[2] == "XNR1/np"          # internal net kept apart


def test_rows_follow_the_stub_constraints():
    # a (below) and b (above) at one x: a's track must lie under b's; c is far away and shares
    rows = assign_rows([("a", 1.0)], [("b", 1.0)], {"a": (0.0, 2.0), "b": (0.0, 3.0),
                                                   "c": (3.0 + TRACK_GAP, 9.0)})
    assert rows["a"] < rows["b"] and rows["c"] == rows["a"]


def test_cyclic_constraints_are_reported():
    below, above = [("a", 1.0), ("b", 5.0)], [("b", 1.0), ("a", 5.0)]
    assert assign_rows(below, above, {"a": (0.0, 5.0), "b": (0.0, 5.0)}) is None


def test_overlapping_spans_never_share_a_row():
    rows = assign_rows([], [], {"a": (0.0, 4.0), "b": (4.0, 8.0), "c": (float("-inf"), 4.2)})
    assert len(set(rows.values())) == 3


def _with_mirror_row(bottom) -> list:
    """valid's plan with the bottom row of the band holding the mirror M3 (first entry) replaced."""
    k = next(i for i, b in enumerate(V.PLAN) if b.bottom[:1] == ["XM3"])
    return [*V.PLAN[:k], dataclasses.replace(V.PLAN[k], bottom=bottom(V.PLAN[k].bottom)), *V.PLAN[k + 1:]]


def test_a_device_left_out_of_the_plan_is_an_error():
    with pytest.raises(ValueError, match="XM3"):
        block("valid", _with_mirror_row(lambda row: row[1:]))


def test_a_device_drawn_twice_is_an_error():
    with pytest.raises(ValueError, match="XM3"):
        block("valid", _with_mirror_row(lambda row: row + ["XM3"]))


def test_a_split_that_changes_the_size_is_refused():
    with pytest.raises(ValueError, match="XM3"):
        block("valid", _with_mirror_row(lambda row: ["XM3:3", "XM3:3", "XM3:3"] + row[1:]))


def test_edge_pin_check_catches_an_inner_pin():
    d = V.valid()
    ports, _ = flat_devices("valid")
    assert edge_pins_ok(d, ports) == []
    b = d.pins["EN"].box
    moved = dict(d.pins, EN=Pin("met2", (b[0] + 5.0, b[1], b[2] + 5.0, b[3])))   # planted
    assert any("EN" in p for p in edge_pins_ok(d._replace(pins=moved), ports))


def test_outline_check_catches_a_cap_beside_the_rows():
    from whirlo.layout import rms_det as D
    plan = [dataclasses.replace(D.PLAN[0], cap_x=200.0), *D.PLAN[1:]]              # planted
    d = block("rms_det", plan)
    assert max(c[2] for c in capm_boxes(d.cell)) > device_outline(d.cell)[2]


def test_caps_beside_a_bands_rows_must_clear_them():
    """xo_chirp's MiMs sit right of their bands' rows; a cap_x that reaches the rows is refused (capm.10)."""
    from whirlo.layout import xo_chirp as X
    plan = [dataclasses.replace(X.PLAN[0], cap_x=X.RING_CAPS_X - 5.0), *X.PLAN[1:]]   # planted
    with pytest.raises(ValueError, match="capm.10"):
        block("xo_chirp", plan, currents=X.CURRENTS, finger_max=X.FINGER_MAX)


OUTLINED = ("lg_inv", "lg_nor2", "xo_ctrl", "xo_pair", "xo_boost", "xo_chirp", "ptat_bias", "rms_det",
            "rms_sense", "amp_loop", "valid", "trim_sw")


@pytest.mark.parametrize("name", OUTLINED)
def test_block_outline_contract(name):
    """Pins on met1/met2 at the prBoundary, and (but for the abutting logic cells) the substrate
    labelled VSS: what the top floorplan relies on."""
    from whirlo.layout.catalog import blocks
    from whirlo.layout.netparse import netlist_path
    from whirlo.verify.lvs import subckt_summary
    from whirlo.layout import rules as R

    (d,) = blocks((name,))
    # xo_pair draws the core pair of netlist/xo_core.spice: its own five pins
    ports = (["XIN", "XOUT", "VBP", "VDD", "VSS"] if name == "xo_pair"
             else subckt_summary(netlist_path(name), name)[0])
    assert edge_pins_ok(d, ports) == []
    subs = [lb.text for lb in d.cell.labels if (lb.layer, lb.texttype) == R.SUB_PIN]
    assert subs == ([] if name.startswith("lg_") else ["VSS"])


@pytest.mark.parametrize("name,stackable", (("ptat_bias", True), ("amp_loop", True), ("valid", True),
                                            ("xo_boost", True), ("trim_sw", True), ("rms_det", False),
                                            ("xo_chirp", False), ("rms_sense", False)))
def test_cells_without_mim_use_nothing_above_met2(name, stackable):
    """ptat_bias, amp_loop, valid and xo_boost may be placed under the cap bank's MiMs at the top
    level: nothing of theirs above met2. rms_det (its own MiMs CS CP CR2 CQ2) shows the check failing."""
    from whirlo.layout.catalog import blocks
    from whirlo.verify.layout_geom import layers_above_met2

    (d,) = blocks((name,))
    assert (layers_above_met2(d.cell) == []) == stackable


# ---- wide nets (em.py, flows.py) ------------------------------------------------------------------
def test_em_widths_and_cuts():
    from whirlo.layout.em import cuts_needed, wire_w
    assert wire_w(1.1e-3, 0.28) == pytest.approx(1.70)       # 1.1 mA / 0.65 mA/um, even grid steps
    assert wire_w(1e-6, 0.28) == 0.28                         # small currents: the minimum
    assert cuts_needed(1.1e-3) == 12 and cuts_needed(50e-6) == 1
    with pytest.raises(ValueError):
        wire_w(2.5e-3, 0.28)                                  # beyond the wide-metal rule


def _boost_sizes(plan, currents):
    from whirlo.layout.block_plan import Plan, band_nets
    from whirlo.layout.flows import widths
    pl = Plan("xo_boost", {}, currents)
    per = [band_nets(pl, b) for b in plan]
    where = {n: [k for k, b in enumerate(per) if n in b] for n in set().union(*per)}
    return widths(pl, plan, where)


def test_boost_current_stays_in_one_band():
    from whirlo.layout import xo_boost as X
    tracks, cols, _, pins = _boost_sizes(X.PLAN, X.CURRENTS)
    assert {"XOUT", "VDD", "nc"} <= set(tracks[0]) and not any(tracks[1:])
    assert cols == {} and pins["XOUT"] == 0


def test_boost_split_over_bands_runs_half_along_the_spine():
    """MB/MC halves in two bands: the spine carries the half band 1 delivers to the pins in
    band 0; nc balances in each band, so its spine carries nothing."""
    from whirlo.layout import xo_boost as X
    plan = [Band(bottom=["XMB:2", "XMC:2", "XMM"], top=["XSP"]),
            Band(bottom=["XSN"], top=["XMB:2", "XMC:2"])]
    from whirlo.layout.block_plan import Plan, band_nets
    from whirlo.layout.flows import flows
    pl = Plan("xo_boost", {}, X.CURRENTS)
    per = [band_nets(pl, b) for b in plan]
    where = {n: [k for k, b in enumerate(per) if n in b] for n in set().union(*per)}
    _, spine, _, _ = flows(pl, plan, where)
    assert spine["VDD"] == pytest.approx(X.BOOST_I_EM_A / 2)
    assert spine["XOUT"] == pytest.approx(X.BOOST_I_EM_A / 2)
    assert spine["nc"] == pytest.approx(0.0)


def test_unbalanced_currents_are_an_error():
    from whirlo.layout import xo_boost as X
    with pytest.raises(ValueError, match="nc"):
        _boost_sizes(X.PLAN, {"XMB": X.BOOST_I_EM_A})          # MC left out: nc does not balance


def test_too_few_via_cuts_are_an_error():
    import gdstk
    from whirlo.layout.units import via_array
    cell = gdstk.Cell("v")
    assert via_array(cell, (0.0, 0.0, 1.0, 1.0), 0.2e-3, "ok") >= 3
    with pytest.raises(ValueError, match="via1"):
        via_array(cell, (0.0, 0.0, 0.4, 0.4), 0.2e-3, "planted")   # room for one cut, 3 needed


@pytest.mark.parametrize("name", ("ptat_bias", "amp_loop", "rms_det", "valid", "xo_boost", "trim_sw", "xo_chirp",
                                  "rms_sense"))
def test_generator_cells_draw_above_met2_only_their_own_mims(name):
    """Every cell of the block generator may sit under the cap bank but for its own MiMs (the
    planted stray met3 in test_layout_xo_boost shows the check failing)."""
    from whirlo.layout.catalog import blocks
    from whirlo.verify.layout_geom import above_met2_outside_mims

    (d,) = blocks((name,))
    assert above_met2_outside_mims(d.cell) == []


def test_ll_logic_cells_are_expanded():
    """lg_inv_ll / lg_nor2_ll (L = 0.35 um) flatten like lg_inv / lg_nor2."""
    _, devs = flat_devices("xo_chirp")
    assert devs["XCH/XMPB"].nodes == ("CHIRP", "E1", "XCH/np", "VDD") and devs["XCH/XMPB"].l == 0.35
    assert devs["XIE/XMN"].nodes == ("ENB", "EN", "VSS", "VSS")


def test_pfet_row_takes_its_well_net():
    """xo_chirp's ring pfets sit on VDDR: their row's n-tap rail is VDDR; one row holding a VDD and a
    VDDR pfet (planted) is refused, as two wells would be needed."""
    from whirlo.layout.block_plan import Plan, well_net
    _, devs = flat_devices("xo_chirp")
    assert well_net(devs["XA3"]) == "VDDR" and well_net(devs["XGA3"]) == "VDD"
    assert well_net(devs["XA1"]) == "VSS"
    u, _ = Plan("xo_chirp", {}).unit("XA3", "t_xa3", True)
    assert u.body == "VDDR"
    with pytest.raises(ValueError, match="one nwell net"):
        block("xo_chirp", [Band(top=["XA3", "XGA3"])], "mixed_wells")


def test_finger_limit_per_device():
    """finger_max lets a MOS capacitor keep fewer, wider fingers; beyond the tap-distance limit the MOS
    primitive refuses, and a limit for a device that is no MOS is refused."""
    from whirlo.layout.block_plan import Plan
    ct = Plan("xo_chirp", {}).devs["XCT"]
    assert (ct.w, ct.count) == (15.0, 1)
    u5, _ = Plan("xo_chirp", {}).unit("XCT", "t_ct5", False)
    u75, _ = Plan("xo_chirp", {}, finger_max={"XCT": 7.5}).unit("XCT", "t_ct75", False)
    poly = lambda u: sum(1 for p in u.cell.polygons if (p.layer, p.datatype) == (66, 20))   # noqa: E731
    assert poly(u5) > poly(u75)
    with pytest.raises(ValueError):
        Plan("xo_chirp", {}, finger_max={"XCT": 15.0}).unit("XCT", "t_ct15", False)
    with pytest.raises(ValueError, match="not a MOS"):
        Plan("xo_chirp", {}, finger_max={"XC1": 7.5})
