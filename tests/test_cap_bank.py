"""cap_bank (issue 5): plates sized from the spec, one plate per trim bit with its step error bounded over
the kit's dw corners, committed netlists = generator output, standalone cell DRC (KLayout + Magic) and LVS
clean with each check failing on a planted fault, and the C-only extraction compared with the spec's loads."""
import json

import pytest

from whirlo.crystal import load_crystals
from whirlo.layout import cap_bank as cb
from whirlo.layout import cap_bank_net as net
from whirlo.layout import cap_bank_plan as P
from whirlo.layout.catalog import library
from whirlo.layout.geom import snap
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import Job, run
from whirlo.sizing import loads
from whirlo.spec import load_spec
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.extract import extract
from whirlo.verify.lvs import lvs

SHIFT_UM = 2.5            # planted DRC fault: T1 moved this far towards T0 (3.0 um apart: 0.5 um left, < capm.2a)
BAD_W_UM = 1.0            # planted LVS fault: plate T3 drawn this much narrower than the plan
SKEW = 0.04               # planted step-error fault: bit 4's plate 4 % short (a 0.64 LSB step error at 15 -> 16)
F_HZ = 16e6               # crystal frequency at which the bank is measured

PLATE_DECK = """* one MiM plate
.include {MODELS}
V1 a 0 dc 0 ac 1
XC a 0 sky130_fd_pr__cap_mim_m3_1 W={W} L={L} m=1
.control
ac lin 1 16e6 16e6
let cu = -imag(i(V1)) / (2 * pi * 16e6)
echo RESULT c $&cu
.endc
.end
"""
BANK_DECK = """* cap_bank: pin DRV driven, pin OTH AC-grounded, the trim tops at code 0 (open) or 31 (on XOUT)
.include {MODELS}
.include {NET}
Vd {DRV} 0 dc 0.6 ac 1
Vo {OTH} 0 dc 0.6 ac 0
{TRIM}
{INST}
.control
ac lin 1 16e6 16e6
let ctot = -imag(i(vd)) / (2 * pi * 16e6)
let cx = imag(i(vo)) / (2 * pi * 16e6)
echo RESULT ctot $&ctot
echo RESULT cx $&cx
.endc
.end
"""
OPEN = "\n".join(f"R{k} nt{k} 0 1e12" for k in range(5))          # open bits: tops float (DC path only)
ON = "\n".join(f"R{k} nt{k} xout 1m" for k in range(5))           # code 31: tops on XOUT


@pytest.fixture(scope="module")
def p():
    return cb.plan()


def _moved(p, name: str, dx: float = 0.0, dw: float = 0.0) -> dict:
    """Standalone placement with plate `name` moved by dx (um) or drawn dw narrower."""
    boxes = cb.row_boxes(p)
    b = boxes[name]
    boxes[name] = (snap(b[0] + dx), b[1], snap(b[2] + dx - dw), b[3])
    return boxes


@pytest.fixture(scope="module")
def gds(p):
    good = cb.cap_bank()
    space = cb.cap_bank("fault_capm_space", _moved(p, "T1", dx=-SHIFT_UM))
    size = cb.cap_bank("fault_plate_size", _moved(p, "T3", dw=BAD_W_UM), strict=False)
    path = build_dir("test_cap_bank") / "cap_bank_cases.gds"
    library([good.cell, space.cell, size.cell]).write_gds(path)
    ref = build_dir("test_cap_bank") / "cap_bank_ref.spice"
    ref.write_text(good.spice)
    return {"path": path, "ref": ref, "good": good}


def test_plan_follows_the_spec(p):
    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    assert abs(p.c1_f / ld["mim_c1_f"] - 1) < 1e-3                  # C1 plates hold the spec's C1 MiM part
    assert abs(p.c2_fixed_f / ld["mim_c2_fixed_f"] - 1) < 1e-3      # C2P holds C2's fixed part
    for k, t in enumerate(p.trim()):                                # bit k = 2^k LSB (grid-snapped width)
        assert abs(cb.plate_c(t.w, t.h) / (2 ** k * d["trim_lsb_f"]) - 1) < 2e-3, t
    for q in p.plates:                                             # capm.6 (the lead's 20) on every plate
        assert max(q.w, q.h) <= cb.ASPECT_MAX * min(q.w, q.h), q
    assert p.bits == d["trim_bits"]
    assert cb.switch_size(4) == (40.32, 16, 80.64, 32) and cb.switch_size(0) == (2.52, 1, 5.04, 2)


def test_plate_capacitance_measured_by_ngspice(p):
    t = p.plate("T0")
    res = run(Job(PLATE_DECK, params=(("W", t.w), ("L", t.h)), name="cap_bank_t0"))
    assert abs(res.values["c"] / p.trim_lsb_f - 1) < 5e-3, res.values["c"]


def test_one_plate_per_bit_keeps_the_steps_monotonic(p):
    """Worst step error over the kit's dw corners (0.055 / 0.15 / 0.245 um) far below the 0.5 LSB limit;
    a bit-4 plate planted 4 % short (edge term right, area wrong) breaks the limit."""
    errs = P.dnl_errors(p)
    worst = max(abs(e) for e in errs.values())
    assert worst < 0.1, worst
    t4 = p.plate("T4")
    bad = P.Plan(tuple(P.Plate(q.name, q.top, snap(q.w * (1 - SKEW)), q.h, q.c_f) if q is t4 else q
                       for q in p.plates), p.bits, p.mim_c1_f, p.mim_c2_fixed_f, p.trim_lsb_f)
    assert max(abs(e) for e in P.dnl_errors(bad).values()) > P.DNL_MAX_LSB


def test_only_cap_mim_m3_1():
    """The brief's device list: the bank holds cap_mim_m3_1 only (no stacked m3_2)."""
    text = (repo_root() / "netlist" / P.NETLIST_NAME).read_text()
    assert "cap_mim_m3_2" not in text and "sky130_fd_pr__cap_mim_m3_1" in text


def test_committed_netlists_are_the_generator_output(p):
    for fname, text in ((P.NETLIST_NAME, net.bank_text(p)), (P.SW_NETLIST_NAME, net.sw_text(p)),
                        (P.LOAD_NETLIST_NAME, net.load_text(p))):
        assert (repo_root() / "netlist" / fname).read_text() == text, \
            f"netlist/{fname} is stale: python -m whirlo.layout.cap_bank netlist"
    text = net.bank_text(p)
    assert all(f"NT{k} VSS" in text for k in range(p.bits)) and "XC1a XIN VSS" in text and "XC2P XOUT VSS" in text


def test_stale_netlist_check_catches_an_edit(p):
    text = net.bank_text(p)
    t4 = p.plate("T4")
    assert text.replace(f"W={t4.w:g} ", f"W={t4.w + 0.1:g} ") != text


def test_every_bottom_plate_is_vss(p):
    """Each plate's bottom (the second MiM terminal, met3) is VSS: the whole bank is a VSS sheet."""
    lines = [l for l in net.bank_text(p).splitlines() if l.startswith("X")]
    assert len(lines) == len(p.plates) and all(l.split()[2] == "VSS" for l in lines)


def test_pins_on_the_drops(gds, p):
    d = gds["good"]
    assert set(d.pins) == set(net.bank_ports(p))
    assert all(pin.layer == "met2" for pin in d.pins.values())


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
    assert m.count >= 1 and any("capm" in r.lower() or "mim" in r.lower() for r in m.by_rule), m.by_rule


@pytest.fixture(scope="module")
def lvs_nets(gds):
    return extract(gds["path"], ["cap_bank", "fault_plate_size"], "lvs")


def test_lvs_clean_against_the_generated_netlist(lvs_nets):
    ref = repo_root() / "netlist" / P.NETLIST_NAME
    res = lvs(lvs_nets["cap_bank"], "cap_bank", ref, tag="test_cap_bank")
    assert res.ok, res.reasons


def test_one_missized_plate_fails_lvs(gds, lvs_nets):
    res = lvs(lvs_nets["fault_plate_size"], "fault_plate_size", gds["ref"], "cap_bank", tag="test_cap_bank_size")
    assert not res.ok
    assert any("propert" in r for r in res.reasons), res.reasons


def _inst(netlist) -> str:
    """The bank's instance line in port order of `netlist` (Magic orders the extracted ports its own way)."""
    from whirlo.verify.lvs import subckt_summary

    ports = subckt_summary(netlist, "cap_bank")[0]
    return "X1 " + " ".join("0" if n == "VSS" else n.lower() for n in ports) + " cap_bank"


def _bank_c(netlist, tag: str) -> dict:
    """C (F) at 16 MHz from netlist `netlist`: XIN-VSS, XOUT-VSS (trim tops open / on XOUT), XIN-XOUT."""
    out = {}
    for code, trim in ((0, OPEN), (31, ON)):
        for drv, oth in (("xin", "xout"), ("xout", "xin")):
            r = run(Job(BANK_DECK, params=(("NET", str(netlist)), ("DRV", drv), ("OTH", oth), ("TRIM", trim),
                                                ("INST", _inst(netlist))),
                        name=f"cap_bank_{tag}_{drv}_{code}"))
            out[f"{drv}_{code}"] = r.values["ctot"] - r.values["cx"]
            out[f"xin_xout_{code}"] = r.values["cx"]
    return out


PAR_TOL_F = 0.05e-12      # measured bank wiring parasitic vs the spec's c_bank_*_par_f (re-measure beyond)


def test_extracted_loads_against_the_spec(p, gds):
    """C-only extraction of the standalone bank, Magic's met4-over-plate term taken out (mim_overlap.py),
    simulated at 16 MHz: the bank's own wiring parasitic (drops, strips, the sheet links and the C1
    bridge) is what the spec says, and MiM + wiring is the C1 / C2 share the spec leaves to the bank."""
    from whirlo.pdk import pdk_path
    from whirlo.verify.mim_overlap import overlap_f_per_um2, remove_overlap

    nets = extract(gds["path"], ["cap_bank"], "c")
    coef = overlap_f_per_um2(pdk_path("libs.tech", "magic", "sky130A.tech"))
    pairs = cb.overlap_pairs(gds["good"].cell, cb.row_boxes(p), coef)
    fixed = build_dir("test_cap_bank") / "cap_bank_c_no_overlap.spice"
    fixed.write_text(remove_overlap(nets["cap_bank"].read_text(), pairs))
    raw = _bank_c(nets["cap_bank"], "raw")
    ext = _bank_c(fixed, "ext")
    sch = _bank_c(repo_root() / "netlist" / P.NETLIST_NAME, "sch")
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
    assert raw["xin_0"] - ext["xin_0"] > 0.5e-12          # the term is real in Magic's output


def test_generator_hygiene(gds):
    """No bare rule numbers in the generators; every vertex on the 5 nm grid; pins labelled."""
    from pathlib import Path

    from test_layout_rules import _bare_floats
    from whirlo.layout import rules as R

    folder = Path(cb.__file__).parent
    for name in ("cap_bank.py", "cap_bank_plan.py", "cap_bank_draw.py", "cap_bank_net.py", "frames.py",
                 "top_canopy.py", "trim_sw.py"):
        assert _bare_floats(folder / name) == [], name
    d = gds["good"]
    for poly in d.cell.polygons:
        for v in poly.points.flatten():
            assert abs(v / R.GRID - round(v / R.GRID)) < 1e-6, v
    assert {lab.text for lab in d.cell.labels} == set(d.pins)
