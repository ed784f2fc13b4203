"""Post-layout short form (CI): Magic R+C extraction of the load bank and its switches, and of the core pair,
into bench netlist folders; the LVS gate refusing the planted mis-sized load plate (faults F2); the report,
measured on the top cell's pins with the load from layout, and catching the same fault on its own (the C1
line: the plate's share of the pulling); tb_negres run unchanged on the block-extracted core; and a lone
MiM extracted R+C carrying what a C-only extraction gives (the extresist double count taken out)."""
import pytest

from whirlo import faults_layout as fl
from whirlo.benches import Context, tb_negres
from whirlo.corners import load_set
from whirlo.layout.catalog import library
from whirlo.layout.mim import cap_mim_m3_1
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import run_many
from whirlo.sizing import size
from whirlo.spec import load_spec
from whirlo.verify import pex
from whirlo.verify import pex_report as rep
from whirlo.verify.extract import extract
from whirlo.verify.pex_caps import rebuild
from whirlo.verify.pex_reduce import spice_value

LOAD = ["cap_bank", "trim_sw"]          # what the crystal pins see of the bank: the report's folder
CORE = ["xo_core"]                      # the core pair: tb_negres's folder


@pytest.fixture(scope="module")
def folder():
    out = build_dir("test_pex", "load")
    return out, pex.build(LOAD, out)


@pytest.fixture(scope="module")
def core_folder():
    out = build_dir("test_pex", "core")
    return out, pex.build(CORE, out)


@pytest.fixture(scope="module")
def fault_folder():
    out = build_dir("test_pex", "fault")
    return out, pex.build(["cap_bank"], out, drawn=[fl.mim_missized("cap_bank")], lvs_gate=False)


@pytest.fixture(scope="module")
def report(folder):
    return {x.name: x for x in rep.run_report(folder[0])}


def test_folders_hold_the_extracted_blocks(folder, core_folder):
    files = {**folder[1]["files"], **{k: v for k, v in core_folder[1]["files"].items() if k[:-6] in CORE}}
    assert folder[1]["block_kind"] == core_folder[1]["block_kind"] == "block-extracted"
    assert files["cap_bank.spice"]["origin"] == files["trim_sw.spice"]["origin"] == "extracted"
    assert files["xo_core.spice"]["origin"] == "extracted+schematic"
    assert files["xo_core.spice"]["schematic_devices"] == ["XSB", "XRB1", "XRB2", "XRB3", "XRB4"]
    assert files["rms_det.spice"]["origin"] == "schematic"
    assert sum(files["cap_bank.spice"]["mim_overlap_f"].values()) > 1e-12       # the term was there, taken out
    for name, out in [(n, folder[0]) for n in LOAD] + [(n, core_folder[0]) for n in CORE]:
        sch_ports, _ = pex.parse_subckt((repo_root() / "netlist" / f"{name}.spice").read_text(), name)
        ports, body = pex.parse_subckt((out / f"{name}.spice").read_text(), name)
        assert ports == sch_ports and body[0].endswith(f"{name}_pex")


def test_lvs_gate_refuses_the_missized_plate():
    man = pex.build(["cap_bank"], build_dir("test_pex", "gate"), drawn=[fl.mim_missized("cap_bank")])
    entry = man["files"]["cap_bank.spice"]
    assert entry["origin"] == "schematic" and "propert" in entry["reason"], entry


PASSING = ("C1 on chip (XIN-VSS)", "C2 on chip, code 0 (XOUT-VSS)", "C3 on chip (XIN-XOUT)",
           "trim LSB, mean of 31 steps", "CL at code 16 (all loads)", "added series R, code 0",
           "trim range (code 0 to 31)", "trim reach above nominal load", "trim reach below nominal load")


def test_report_on_the_extracted_load(report):
    for name in PASSING:
        assert report[name].ok is True, report[name].text()
    assert any(name.startswith("best code") and x.ok for name, x in report.items())


@pytest.mark.xfail(strict=True, reason="layout findings of the bank and its switches (tt, block-extracted): the "
                   "15->16 carry -0.127 LSB (small bits' switch and strap capacitance), +9.1 ohm crystal-path "
                   "loss at code 31 (bit 4's route to XOUT); strict: passes once the bank's layout is fixed")
def test_report_trim_dnl_and_loss_at_full_code(report):
    bad = [x.text() for n, x in report.items() if n.startswith(("trim DNL", "added series R, code 31")) and not x.ok]
    assert not bad, "\n".join(bad)


def test_report_catches_the_missized_plate(folder, fault_folder):
    """Faults F2: the C1 line (the layout's share of C1, as pulling) passes on the clean bank and fails
    on the planted one (-0.43 pF, +0.84 ppm against 0.625)."""
    spec = load_spec()
    m = rep.measure({"sch": repo_root() / "netlist", "good": folder[0], "bad": fault_folder[0]},
                    spec.design["f_target_hz"], codes=[0])
    sch = rep.loads_of(m["sch"])
    lines = {k: {x.name: x for x in rep.cap_lines(sch, rep.loads_of(m[k]), spec.design, size(spec))}
             for k in ("good", "bad")}
    key = "C1 on chip (XIN-VSS)"
    assert lines["good"][key].ok is True, lines["good"][key].text()
    assert lines["bad"][key].ok is False, lines["bad"][key].text()


def test_negres_runs_unchanged_on_the_extracted_core(core_folder):
    corner = load_set("typ")[0]
    ctx_s = Context(corner, repo_root() / "netlist", "schematic")
    ctx_e = Context(corner, core_folder[0], "block-extracted")
    res = run_many(tb_negres.jobs(ctx_s) + tb_negres.jobs(ctx_e))
    n = len(tb_negres.jobs(ctx_s))
    sch = tb_negres.rows(ctx_s, res[:n])[0]
    ext = tb_negres.rows(ctx_e, res[n:])[0]
    assert ext.netlist == "block-extracted"
    assert ext.value >= load_spec().row("rn_start_x_esr").min
    assert abs(ext.value / sch.value - 1) < 0.15, (sch.value, ext.value)    # layout costs little |Rn|


def _caps(body):
    return {tuple(sorted(w[1:3])): spice_value(w[3]) for w in (x.split() for x in body) if w[0][0] == "C"}


def test_lone_mim_rc_extraction_matches_c_only(monkeypatch):
    """Magic R+C extraction of one 56 x 60 um MiM: the rebuilt capacitances are the C-only extraction's
    (planted: the netlist as extresist writes it, 0.29 pF more on each plate to substrate)."""
    d = cap_mim_m3_1(w_um=56.0, l_um=60.0)
    out = build_dir("test_pex", "lone")
    library([d.cell]).write_gds(out / "lone.gds")
    name = d.cell.name
    c_only = _caps(pex.parse_subckt(extract(out / "lone.gds", [name], "c", out / "c")[name].read_text(), name)[1])
    path = extract(out / "lone.gds", [name], "pex", out / "pex")[name]
    _, body = pex.parse_subckt(path.read_text(), f"{name}_flat")
    fixed = _caps(rebuild(body, (path.parent / f"{name}_flat.ext").read_text())[0])
    assert fixed == pytest.approx(c_only, rel=1e-6)
    raw = _caps(body)
    to_sub = sum(v for k, v in raw.items() if "VSUB" in k)
    assert to_sub - sum(v for k, v in c_only.items() if "VSUB" in k) > 0.5e-12     # Magic's double count
