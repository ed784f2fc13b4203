"""Top cell whirlo_xo16m (issue 5) and its LEF (issue 8), drawn from netlist/whirlo_xo16m.spice with every
block: router check clean, KLayout and Magic DRC 0, netgen LVS match against the netlists the benches
simulate, LVS failing on a planted short and a planted open, the LEF read back against the GDS.
"""
import gdstk
import pytest

from whirlo.layout import channels as C
from whirlo.layout import whirlo_xo16m as T
from whirlo.layout.catalog import library
from whirlo.layout.geom import rect
from whirlo.pdk import build_dir
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.extract import extract
from whirlo.verify.lvs import lvs
from whirlo.views import lef
from whirlo.views.pins import pin_names

SHORT_NETS = ("TRIM0", "TRIM1")      # planted short: the two pins bridged at the left edge
OPEN_NET = "EN"                      # planted open: its longest channel track removed


@pytest.fixture(scope="module")
def top():
    return T.whirlo_xo16m()


@pytest.fixture(scope="module")
def gds(top):
    cells = [top.drawn.cell, T.plant_short(top, *SHORT_NETS), T.plant_open(top, OPEN_NET)]
    path = build_dir("test_layout_top") / "top_cases.gds"
    library(cells).write_gds(path)
    ref = build_dir("test_layout_top") / "ref.spice"
    ref.write_text(top.drawn.spice)
    return {"path": path, "ref": ref}


def test_top_builds_every_instance_and_routes_clean(top):
    assert top.missing == {}
    assert top.problems == []
    assert set(top.insts) == set(T.instances_of_netlist())


def test_router_check_catches_a_planted_overlap():
    shapes = [C.Shape("met1", (0.0, 0.0, 5.0, 0.32), "A"), C.Shape("met1", (0.0, 0.4, 5.0, 0.72), "B")]
    assert len(C.check(shapes, {}, [])) == 1                      # 0.08 um apart: under m1.2
    assert C.check([shapes[0], C.Shape("met1", (0.0, 0.46, 5.0, 0.78), "B")], {}, []) == []


def test_a_v_track_falls_only_when_every_other_place_is_below_its_row():
    """top_floor: a net leaving a V channel of row r joins H[r + 1] (no trunk, no track in H[r]) only when
    the rest of it lies below H[r]; a port alone decides nothing."""
    from whirlo.layout.top_floor import _falls

    assert _falls({("h", 1), ("v", (1, 2))}, 0)                # the row below, and H1
    assert _falls({("v", (0, 3))}, 0)                           # the same row: both fall
    assert not _falls({("h", 0), ("h", 2)}, 0)                  # H0 above the row
    assert not _falls({("v", (0, 1)), ("v", (1, 1))}, 1)        # a V channel of the row above
    assert not _falls({("io",)}, 0)


def test_facing_stubs_in_a_v_channel_order_their_tracks():
    """top_floor._untangle: a stub from the left block's right edge and one of another net from the right
    block's left edge at the same height put the left one's track first; a cycle leaves the order."""
    from whirlo.layout.top_floor import _untangle

    def stub(net, side, y):
        return C.PinRef("x", net, net, "met1", (0.0, y, 1.0, y + 0.3), side), (y, y + 0.3)

    c = C.Chan("V", "V", nets=["B", "A", "D"])
    _untangle(c, [stub("A", "R", 0.0), stub("B", "L", 0.0), stub("D", "L", 5.0)])
    assert c.nets.index("A") < c.nets.index("B")
    c = C.Chan("V", "V", nets=["B", "A"])
    _untangle(c, [stub("A", "R", 0.0), stub("B", "L", 0.0), stub("B", "R", 2.0), stub("A", "L", 2.0)])
    assert c.nets == ["B", "A"]


def test_channel_rows_shared_by_disjoint_tracks():
    """channels.Chan.rows: nets in one row share a height (the widest track's) and sit side by side."""
    c = C.Chan("H", "H", nets=["A", "B", "W"], rows={"A": 0, "B": 0, "W": 1})
    wide = {"W": 1.2}
    assert c.size(wide) == pytest.approx(2 * C.CLEAR + C.TW + C.SPACE + 1.2)
    c.lay(wide)
    assert c.tracks["A"] == c.tracks["B"] and c.tracks["W"][0] == pytest.approx(c.tracks["A"][1] + C.SPACE)
    assert C.Chan("H", "H", nets=["A", "B"]).size({}) == pytest.approx(2 * C.CLEAR + 2 * C.TW + C.SPACE)


def test_same_name_check_catches_two_different_cells():
    a, b = gdstk.Cell("twin"), gdstk.Cell("twin")
    rect(a, "met1", (0.0, 0.0, 1.0, 1.0))
    rect(b, "met1", (0.0, 0.0, 2.0, 1.0))
    pa, pb = gdstk.Cell("pa"), gdstk.Cell("pb")
    pa.add(gdstk.Reference(a))
    pb.add(gdstk.Reference(b))
    assert C.same_name_conflicts([pa, pb]) == ["twin"]
    assert C.same_name_conflicts([pa, pa.copy("pc", deep_copy=False)]) == []


def test_pins_on_the_left_edge(top):
    assert list(top.drawn.pins) == pin_names()
    for name, pin in top.drawn.pins.items():
        assert pin.layer == "met2" and pin.box[0] == top.boundary[0], name


def test_boundary_is_drawn(top):
    lay, dt = T.R.DRAW["pr_boundary"]
    (x0, y0), (x1, y1) = top.drawn.cell.bounding_box()
    boxes = [p.bounding_box() for p in top.drawn.cell.polygons if (p.layer, p.datatype) == (lay, dt)]
    assert boxes == [((0.0, 0.0), (top.boundary[2], top.boundary[3]))]
    eps = 1e-6
    assert x0 >= -eps and y0 >= -eps and x1 <= top.boundary[2] + eps and y1 <= top.boundary[3] + eps


def test_drc_clean(top, gds):
    k = drc_klayout(gds["path"], T.CELL, tag="test_layout_top")
    m = drc_magic(gds["path"], [T.CELL], tag="test_layout_top")[T.CELL]
    assert k.count == 0, k.by_rule
    assert m.count == 0, m.by_rule


@pytest.fixture(scope="module")
def nets(gds):
    return extract(gds["path"], [T.CELL, "fault_short", "fault_open"], "lvs")


def test_lvs_matches_the_netlist(nets, gds):
    r = lvs(nets[T.CELL], T.CELL, gds["ref"], tag="test_layout_top")
    assert r.ok, r.reasons


def test_planted_short_fails_lvs(nets, gds):
    r = lvs(nets["fault_short"], "fault_short", gds["ref"], T.CELL, tag="test_layout_top_short")
    assert not r.ok
    assert any("net count" in x for x in r.reasons), r.reasons     # two nets merged into one


def test_planted_open_fails_lvs(nets, gds):
    r = lvs(nets["fault_open"], "fault_open", gds["ref"], T.CELL, tag="test_layout_top_open")
    assert not r.ok
    assert any("net count" in x for x in r.reasons), r.reasons     # one net split into pieces


def test_a_block_that_cannot_be_drawn_is_named(monkeypatch):
    """strict: a block whose generator fails stops the top with its name; not strict: it is listed."""
    real = T.draw_cell

    def broken(cell):
        if cell == "squarer":
            raise KeyError("planted")
        return real(cell)

    monkeypatch.setattr(T, "draw_cell", broken)
    with pytest.raises(RuntimeError, match="Xsq"):
        T.load_instances(strict=True)
    _, missing = T.load_instances(strict=False)
    assert list(missing) == ["Xsq"]


def test_lef_reads_back_against_the_gds(top):
    path = build_dir("test_layout_top") / "whirlo_xo16m.lef"
    lef.write(top.drawn, top.boundary, path)
    a = lef.parse(path.read_text())
    assert a.name == T.CELL
    assert a.size == pytest.approx((top.boundary[2], top.boundary[3]))
    assert list(a.pins) == pin_names()
    pin_shapes = {}
    lay, dt = T.R.PIN["met2"]
    for p in top.drawn.cell.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            pin_shapes[(round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))] = True
    for name, (layer, box, _, _) in a.pins.items():
        assert layer == "met2" and tuple(round(v, 3) for v in box) in pin_shapes, name
    used = lef.layer_extents(top.drawn.cell)
    assert set(a.obs) == set(used)
    for layer, boxes in a.obs.items():
        for b in boxes:
            assert all(0.0 <= v <= s for v, s in zip(b, (*a.size, *a.size)))
        for name, (pl, pb, _, _) in a.pins.items():
            if pl == layer:
                assert all(b[0] > pb[2] for b in boxes), (layer, name)   # pins stay reachable


def test_lef_parse_rejects_a_truncated_file(top):
    text = lef.render(lef.abstract(top.drawn, top.boundary))
    with pytest.raises(ValueError):
        lef.parse(text.split("  OBS")[0])
    with pytest.raises(ValueError):
        lef.parse(text.replace("SIZE", "SIZ"))


def test_lef_check_catches_a_moved_pin(top):
    a = lef.abstract(top.drawn, top.boundary)
    layer, box, d, u = a.pins["CLK"]
    a.pins["CLK"] = (layer, (box[0] + 1.0, box[1], box[2] + 1.0, box[3]), d, u)
    back = lef.parse(lef.render(a))
    assert back.pins["CLK"][1] != top.drawn.pins["CLK"].box


def test_generator_hygiene(top):
    """No bare rule numbers in the top's generator files; every vertex of the top's own shapes on grid."""
    from pathlib import Path

    from test_layout_rules import _bare_floats

    folder = Path(T.__file__).parent
    for name in ("whirlo_xo16m.py", "top_floor.py", "channels.py", "xo_core.py", "frames.py", "top_canopy.py"):
        assert _bare_floats(folder / name) == [], name
    for poly in top.drawn.cell.polygons:
        for v in poly.points.flatten():
            assert abs(v / T.R.GRID - round(v / T.R.GRID)) < 1e-6, v


def _bank_plates(top) -> list:
    """The bank's capm polygons (drawn flat into the top; the blocks' own MiMs are in their references)."""
    cap = T.R.DRAW["capm"]
    return [p for p in top.drawn.cell.polygons if (p.layer, p.datatype) == cap]


def test_bank_plates_straddle_nothing_in_the_top(top):
    """capm.10 (in neither kit deck): no shape of the whole top (blocks under the canopy, routing, pins)
    straddles the edge of one of the bank's plates; a met1 line planted across the die is caught. (The
    blocks' own MiMs over their own shapes are their count: python -m whirlo.verify.capm_straddle.)"""
    from whirlo.verify.capm_straddle import straddles

    cap = T.R.DRAW["capm"]
    probe = gdstk.Cell("bank_plates_and_everything")
    for p in _bank_plates(top):
        probe.add(p)
    for p in top.drawn.cell.get_polygons():
        if (p.layer, p.datatype) != cap:
            probe.add(p)
    assert straddles(probe) == {}
    rect(probe, "met1", (50.0, 0.0, 50.5, top.boundary[3]))     # planted: a met1 line across the whole die
    assert straddles(probe) != {}


def test_islands_lie_under_their_plates(top):
    """Every block named in CANOPY sits wholly inside one plate of the bank (its outline in the plate's capm
    box, the pad room left for the pins' met1 jogs)."""
    from whirlo.layout.frames import PAD

    boxes = [p.bounding_box() for p in _bank_plates(top)]
    for plate, members in T.CANOPY.items():
        for m in members:
            o = top.insts[m].outline()
            inside = [b for b in boxes if b[0][0] + PAD - 1e-6 <= o[0] and b[0][1] <= o[1]
                      and o[2] <= b[1][0] and o[3] <= b[1][1] - PAD + 1e-6]
            assert len(inside) == 1, (plate, m, o)


def test_every_plate_is_drawn_and_its_drops_are_routed(top):
    """Eight plates, one per frame, each of its plan's size; each plate's two drop pins (its top net and
    VSS) meet a met2 routing shape of their own net; the check fails on routing of another net."""
    from whirlo.layout.cap_bank import plan

    p = plan()
    boxes = sorted(p_.bounding_box() for p_ in _bank_plates(top))
    assert len(boxes) == len(p.plates)
    for name, f in top.frames.items():
        b = f.plate_box()
        assert ((b[0], b[1]), (b[2], b[3])) in boxes, name

    def touched(pin, shapes) -> bool:
        return any(s.layer == "met2" and s.net == pin.net and s.box[0] < pin.box[2] and pin.box[0] < s.box[2]
                   and s.box[1] <= pin.box[3] and pin.box[1] <= s.box[3] for s in shapes)

    drops = [q for f in top.frames.values() for q in f.pins() if q.pin.startswith(f"{f.name}.")]
    assert len(drops) == 2 * len(p.plates)
    assert all(touched(q, top.shapes) for q in drops), [q for q in drops if not touched(q, top.shapes)]
    other = [C.Shape(s.layer, s.box, "EN") for s in top.shapes]
    assert not any(touched(q, other) for q in drops)


def test_a_block_drawing_above_met2_cannot_go_under_a_plate(top):
    """The detector draws MiMs (met3, capm, met4): naming it under a plate fails with its name."""
    from whirlo.layout import top_canopy as TC

    bank = top.insts[T.CAP]
    with pytest.raises(ValueError, match="Xdet draws"):
        TC.frames(top.insts, bank, {"C1b": ("Xdet",)}, {}, T.WIDE)
    assert TC.frames(top.insts, bank, T.CANOPY, T.STRIPS, T.WIDE)     # the real canopy passes


def test_committed_lef_is_current(top):
    """views/whirlo_xo16m.lef is what `make views` writes from today's top (regenerate it when this fails)."""
    from whirlo.pdk import repo_root

    committed = (repo_root() / "views" / f"{T.CELL}.lef").read_text()
    assert committed == lef.render(lef.abstract(top.drawn, top.boundary))


def test_via1_in_a_thin_wide_overlap_keeps_the_one_direction_enclosure():
    """A 0.28 um stub across a 1.54 um track (XIN's width): the cuts keep via.5a / m2.5 (0.085 um) along the
    box, since across it only the 0.065 um the stub allows is left. The old rule (0.055 um on every side
    when the box is thinner than a track) filled the box to 0.055 um along it: planted below."""
    def margins(enc_long):
        cell = gdstk.Cell("probe_via")
        rt = C.Router(cell)
        if enc_long is None:
            rt.via1((0.0, 0.0, 1.54, 0.28), "XIN")
        else:
            from whirlo.layout.geom import cuts
            cuts(cell, "via", (0.0, 0.0, 1.54, 0.28), T.R.VIA1, T.R.VIA1_SPACE, enc_long, 0.065)
        xs = [p.bounding_box() for p in cell.polygons]
        return min(b[0][0] for b in xs), 1.54 - max(b[1][0] for b in xs)
    assert min(margins(None)) >= T.R.M1_ENC_VIA1_1DIR - 1e-9
    assert min(margins(T.R.M2_ENC_VIA1)) < T.R.M1_ENC_VIA1_1DIR                        # planted: the old rule
