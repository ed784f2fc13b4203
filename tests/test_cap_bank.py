"""cap_bank (issue 5): sizes from the spec, committed netlist = generator output, common centroid, area,
DRC (KLayout + Magic) and LVS clean, each check failing on a planted fault, and the C-only extraction
compared with the spec's load capacitances."""
import json
import math

import pytest

from whirlo.crystal import load_crystals
from whirlo.layout import cap_bank as cb
from whirlo.layout.catalog import library
from whirlo.layout.geom import bbox
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import Job, run
from whirlo.sizing import loads
from whirlo.spec import load_spec
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.extract import extract
from whirlo.verify.lvs import lvs

SHIFT_UM = 0.2          # planted DRC fault: one trim plate moved this far towards its right neighbour
BAD_SIDE_SHRINK_UM = 1.0  # planted LVS fault: one unit drawn this much smaller than the plan's side
F_HZ = 16e6             # crystal frequency at which the bank is measured

# C of one MiM unit, and of the extracted bank, by an ngspice .ac at 16 MHz (bench text: ideal sources).
UNIT_DECK = """* one MiM unit
.include {MODELS}
V1 a 0 dc 0 ac 1
XC a 0 sky130_fd_pr__cap_mim_m3_1 W={W} L={W} m=1
.control
ac lin 1 16e6 16e6
let cu = -imag(i(V1)) / (2 * pi * 16e6)
echo RESULT c $&cu
.endc
.end
"""
BANK_DECK = """* cap_bank at one trim code: pin DRV driven, pin OTH AC-grounded (both at 0.9 V DC)
.include {MODELS}
.include {NET}
.param vg={VG}
Vg0 g0 0 {vg}
Vg1 g1 0 {vg}
Vg2 g2 0 {vg}
Vg3 g3 0 {vg}
Vg4 g4 0 {vg}
Vd {DRV} 0 dc 0.9 ac 1
Vo {OTH} 0 dc 0.9 ac 0
X1 xin xout g0 g1 g2 g3 g4 0 cap_bank
.control
ac lin 1 16e6 16e6
let ctot = -imag(i(vd)) / (2 * pi * 16e6)
let cx = imag(i(vo)) / (2 * pi * 16e6)
echo RESULT ctot $&ctot
echo RESULT cx $&cx
.endc
.end
"""


@pytest.fixture(scope="module")
def p():
    return cb.plan()


@pytest.fixture(scope="module")
def floor(p):
    return cb.floorplan(p)


def _moved(floor, group: str, dx: float = 0.0, side: float | None = None):
    """Copy of the floor with a plate of `group` (not in the last A2 column) moved by dx (um) towards its
    right neighbour, or redrawn `side` um square."""
    f = cb.floorplan(floor.plan)
    i = next(i for i, u in enumerate(f.units) if u.group == group and u.box[2] < f.a2_active[2] - 1.0)
    b = f.units[i].box
    s = side or (b[2] - b[0])
    f.units[i] = cb.Unit((b[0] + dx, b[1], b[0] + dx + s, b[1] + s), group, f.units[i].col)
    return f


@pytest.fixture(scope="module")
def gds(floor):
    cells = [cb.cap_bank(), cb.draw(_moved(floor, "T2", dx=SHIFT_UM), "fault_capm_space"),
             cb.draw(_moved(floor, "T3", side=floor.plan.side_um - BAD_SIDE_SHRINK_UM), "fault_unit_size")]
    path = build_dir("test_cap_bank") / "cap_bank_cases.gds"
    library([c.cell for c in cells]).write_gds(path)
    ref = build_dir("test_cap_bank") / "cap_bank_ref.spice"
    ref.write_text(cells[0].spice)
    return {"path": path, "ref": ref, "good": cells[0]}


def test_plan_follows_the_spec(p):
    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    assert abs(p.c_unit_f / d["trim_lsb_f"] - 1) < 2e-3            # unit = trim LSB (grid-snapped side)
    assert abs(p.c1_f / ld["mim_c1_f"] - 1) < 1e-3                  # C1 plates hold the spec's C1 MiM part
    assert abs(p.c2_fixed_f / ld["mim_c2_fixed_f"] - 1) < 1e-3      # C2P + the C2F units in A2
    cols, rows = p.grid
    assert cols % 2 == rows % 2 == 1 and p.n_c2a == cols * rows - (2 ** p.bits - 1) >= 0
    for q in p.plates:                                             # capm.6 (the lead's 20) on every plate
        assert max(q.w, q.h) <= cb.ASPECT_MAX * min(q.w, q.h), q
    assert p.bits == d["trim_bits"]
    assert cb.switch_size(4) == (1.68, 8) and cb.switch_size(0) == (0.84, 1)


def test_canopy_placement_is_checked(floor):
    """The straps need C2P under the XOUT drop: a canopy shifted right by one plate fails with a reason."""
    from whirlo.layout.cap_bank_canopy import check_canopy

    assert [n for n, _ in check_canopy(floor)] == ["C2P", "C1a", "C1b"]
    f = cb.floorplan(floor.plan)
    f.canopy = {n: (b[0] + 60.0, b[1], b[2] + 60.0, b[3]) for n, b in f.canopy.items()}
    with pytest.raises(ValueError, match="XOUT drop"):
        check_canopy(f)


def test_unit_capacitance_formula():
    """C = Ca (W + dw)^2, the kit model's area term (tt)."""
    ca = load_spec().design["mim_f_per_um2"]
    assert cb.unit_c(10.0, ca) == pytest.approx(ca * (10.0 + cb.MIM_DW_UM) ** 2)


def test_only_cap_mim_m3_1():
    """The brief's device list: the bank holds cap_mim_m3_1 only (no stacked m3_2)."""
    text = (repo_root() / "netlist" / cb.NETLIST_NAME).read_text()
    assert "cap_mim_m3_2" not in text and "sky130_fd_pr__cap_mim_m3_1" in text


def test_unit_capacitance_measured_by_ngspice(p):
    res = run(Job(UNIT_DECK, params=(("W", p.side_um),), name="cap_bank_unit"))
    assert abs(res.values["c"] / p.trim_lsb_f - 1) < 5e-3, res.values["c"]


def test_committed_netlist_is_the_generator_output(p, floor):
    text = (repo_root() / "netlist" / cb.NETLIST_NAME).read_text()
    assert text == cb.netlist_text(p, floor), "netlist/cap_bank.spice is stale: python -m whirlo.layout.cap_bank netlist"
    assert f"m={p.n_c2a}" in text and "XC1a XIN VSS" in text and "XC2P XOUT VSS" in text


def test_stale_netlist_check_catches_an_edit(p, floor):
    text = cb.netlist_text(p, floor)
    assert text.replace(f"m={p.n_c2a}", f"m={p.n_c2a + 1}") != text


def test_netlist_does_not_depend_on_the_canopy_placement(p, floor):
    """The top cell moves the canopy; the netlist the benches simulate must not change with it."""
    f = cb.floorplan(p)
    f.canopy = {n: (b[0] + 7.0, b[1] - 5.0, b[2] + 7.0, b[3] - 5.0) for n, b in f.canopy.items()}
    assert cb.netlist_text(p, f) == cb.netlist_text(p, floor)


def _centroid(units):
    xs = [(u.box[0] + u.box[2]) / 2 for u in units]
    ys = [(u.box[1] + u.box[3]) / 2 for u in units]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def test_trim_bits_share_the_array_centre(p, floor):
    a = floor.a2_active
    centre = ((a[0] + a[2]) / 2, (a[1] + a[3]) / 2)
    for k in range(p.bits):
        units = [u for u in floor.units if u.group == f"T{k}"]
        assert len(units) == 2 ** k
        cx, cy = _centroid(units)
        assert math.hypot(cx - centre[0], cy - centre[1]) < 1e-6, (k, cx, cy, centre)
    c2f = [u for u in floor.units if u.group == "C2F"]
    assert len(c2f) == p.n_c2a
    if c2f:
        cx, cy = _centroid(c2f)
        assert math.hypot(cx - centre[0], cy - centre[1]) < 1e-6


def test_every_outer_unit_edge_has_a_dummy_segment(p, floor):
    """Ring: one dummy segment per outer unit edge, at the array's gap, each within capm.6 (aspect <= 20)."""
    cols, rows = p.grid
    ring = [u for u in floor.units if u.group == "D"]
    assert len(ring) == 2 * (cols + rows)
    for u in ring:
        w, h = u.box[2] - u.box[0], u.box[3] - u.box[1]
        assert max(w, h) <= cb.ASPECT_MAX * min(w, h) and min(w, h) == pytest.approx(cb.DUMMY_W)


def test_centroid_check_catches_a_swapped_unit(p, floor):
    slots = dict(floor.slots)
    t1 = next(s for s, g in slots.items() if g == "T1")
    other = next(s for s, g in slots.items() if g == "T4" and s != (-t1[0], -t1[1]))
    slots[t1], slots[other] = "T4", "T1"
    t1s = [s for s, g in slots.items() if g == "T1"]
    assert sum(s[0] for s in t1s) != 0 or sum(s[1] for s in t1s) != 0


# Capacitance per drawn area of the body (trim array, ring, buses, switches): 1.45 fF/um^2 (15.7k um^2 for
# 22.8 pF); the canopy's plates are drawn whole over the top's islands. The bank of 608028a (units for C1
# and C2F too) drew 1.38 fF/um^2 over 31.7k um^2 and left no room under its plates but one 45 x 141 strip.
MIN_BODY_F_PER_UM2 = 1.40e-15
MIN_EFFICIENCY = 0.80     # plate area over body + canopy area


def test_array_efficiency(p, floor):
    fig = cb.area_figures(floor, floor.body)
    assert fig["body_f_per_um2"] >= MIN_BODY_F_PER_UM2, fig
    assert fig["efficiency"] >= MIN_EFFICIENCY, fig
    assert fig["a2_um2"] == pytest.approx((p.n_c2a + 2 ** p.bits - 1) * p.side_um ** 2)


def test_pins_on_the_body_bottom_edge(gds, floor):
    d = gds["good"]
    for name, pin in d.pins.items():
        assert pin.layer == "met2" and pin.box[1] == floor.bottom, name
        assert floor.body[0] <= pin.box[0] and pin.box[2] <= floor.body[2], name


@pytest.fixture(scope="module")
def magic(gds):
    return drc_magic(gds["path"], ["cap_bank", "fault_capm_space"], tag="test_cap_bank")


def test_no_plate_straddles_a_low_layer(gds):
    """capm.10 / cap2m.10 (checked by neither kit deck): only met2 crosses the edges of the plates."""
    from whirlo.verify.capm_straddle import straddles

    assert straddles(gds["good"].cell) == {}


def test_drc_clean(gds, magic):
    assert drc_klayout(gds["path"], "cap_bank", tag="test_cap_bank").count == 0
    assert magic["cap_bank"].count == 0, magic["cap_bank"].by_rule


def test_cut_capm_spacing_fails_both_drc(gds, magic):
    k = drc_klayout(gds["path"], "fault_capm_space", tag="test_cap_bank_fault")
    assert k.count >= 1 and any(r.startswith("capm") for r in k.by_rule), k.by_rule
    m = magic["fault_capm_space"]
    assert m.count >= 1 and any("capm" in r for r in m.by_rule), m.by_rule


@pytest.fixture(scope="module")
def lvs_nets(gds):
    return extract(gds["path"], ["cap_bank", "fault_unit_size"], "lvs")


def test_lvs_clean_against_the_generated_netlist(lvs_nets):
    ref = repo_root() / "netlist" / cb.NETLIST_NAME
    res = lvs(lvs_nets["cap_bank"], "cap_bank", ref, tag="test_cap_bank")
    assert res.ok, res.reasons


def test_one_missized_unit_fails_lvs(gds, lvs_nets):
    res = lvs(lvs_nets["fault_unit_size"], "fault_unit_size", gds["ref"], "cap_bank", tag="test_cap_bank_size")
    assert not res.ok
    assert any("propert" in r for r in res.reasons), res.reasons


def _bank_c(net, tag: str) -> dict:
    """C (F) at 16 MHz from netlist `net`: XIN-VSS and XOUT-VSS (codes 0 and 31) and XIN-XOUT."""
    out = {}
    for code, vg in ((0, 0.0), (31, 1.8)):
        for drv, oth in (("xin", "xout"), ("xout", "xin")):
            r = run(Job(BANK_DECK, params=(("NET", str(net)), ("VG", vg), ("DRV", drv), ("OTH", oth)),
                        name=f"cap_bank_{tag}_{drv}_{code}"))
            out[f"{drv}_{code}"] = r.values["ctot"] - r.values["cx"]
            out[f"xin_xout_{code}"] = r.values["cx"]
    return out


PAR_TOL_F = 0.05e-12      # measured bank wiring parasitic vs the spec's c_bank_*_par_f (re-measure beyond)


def test_extracted_loads_against_the_spec(p, gds, floor):
    """C-only extraction, Magic's met4-over-plate term taken out (mim_overlap.py), simulated at 16 MHz: the
    bank's own wiring parasitic is what the spec says it is, and MiM + wiring is the C1 / C2 share the
    spec leaves to the bank."""
    from whirlo.pdk import pdk_path
    from whirlo.verify.mim_overlap import overlap_f_per_um2, remove_overlap

    nets = extract(gds["path"], ["cap_bank"], "c")
    coef = overlap_f_per_um2(pdk_path("libs.tech", "magic", "sky130A.tech"))
    pairs = cb.overlap_pairs(floor, gds["good"].cell, coef)
    fixed = build_dir("test_cap_bank") / "cap_bank_c_no_overlap.spice"
    fixed.write_text(remove_overlap(nets["cap_bank"].read_text(), pairs))
    raw = _bank_c(nets["cap_bank"], "raw")
    ext = _bank_c(fixed, "ext")
    sch = _bank_c(repo_root() / "netlist" / cb.NETLIST_NAME, "sch")
    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    lsb = (ext["xout_31"] - ext["xout_0"]) / 31
    fig = {"schematic": sch, "extracted_raw": raw, "extracted": ext, "overlap_term": {"-".join(k): v for k, v in pairs.items()},
           "spec_mim_c1": ld["mim_c1_f"], "spec_mim_c2_code0": ld["mim_c2_fixed_f"], "spec_trim_lsb": d["trim_lsb_f"],
           "extracted_lsb": lsb, "parasitic_xin": ext["xin_0"] - sch["xin_0"],
           "parasitic_xout_code0": ext["xout_0"] - sch["xout_0"]}
    (build_dir("test_cap_bank") / "extracted_loads.json").write_text(json.dumps(fig, indent=1))
    print(json.dumps(fig, indent=1))
    assert abs(fig["parasitic_xin"] - d["c_bank_xin_par_f"]) < PAR_TOL_F
    assert abs(fig["parasitic_xout_code0"] - d["c_bank_xout_par_f"]) < PAR_TOL_F
    assert abs(ext["xin_0"] / (ld["mim_c1_f"] + d["c_bank_xin_par_f"]) - 1) < 0.01
    assert abs(ext["xout_0"] / (ld["mim_c2_fixed_f"] + d["c_bank_xout_par_f"]) - 1) < 0.01
    assert abs(lsb / d["trim_lsb_f"] - 1) < 0.03
    assert raw["xin_0"] - ext["xin_0"] > 0.5e-12          # the term is real in Magic's output (0.65 pF on C1)


def test_generator_hygiene(gds):
    """No bare rule numbers in the generator; every vertex on the 5 nm grid; pins labelled."""
    from pathlib import Path

    from test_layout_rules import _bare_floats
    from whirlo.layout import rules as R

    folder = Path(cb.__file__).parent
    for name in ("cap_bank.py", "cap_bank_plan.py", "cap_bank_draw.py", "cap_bank_canopy.py", "frames.py",
                 "top_canopy.py"):
        assert _bare_floats(folder / name) == [], name
    d = gds["good"]
    for poly in d.cell.polygons:
        for v in poly.points.flatten():
            assert abs(v / R.GRID - round(v / R.GRID)) < 1e-6, v
    texts = {lab.text for lab in d.cell.labels}
    assert set(d.pins) == {"XIN", "XOUT", "G0", "G1", "G2", "G3", "G4", "VSS"}
    assert texts == set(d.pins) | {f"nt{k}" for k in range(5)}        # + the buses' plain labels
    port_layers = {R.PIN[n] for n in R.PIN}
    assert all((lab.layer, lab.texttype) not in port_layers for lab in d.cell.labels if lab.text.startswith("nt"))
    assert d.spice.count(".subckt cap_bank XIN XOUT G0 G1 G2 G3 G4 VSS") == 1
