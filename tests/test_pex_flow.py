"""Post-layout short form (CI): Magic R+C extraction of the load bank and the core pair into a bench
netlist folder, the LVS gate refusing a mis-sized MiM, the report catching the same fault on its own
(trim DNL), and tb_negres run unchanged on the block-extracted folder."""
import pytest

from whirlo.benches import Context, tb_negres
from whirlo.corners import load_set
from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import run_many
from whirlo.sizing import size
from whirlo.spec import load_spec
from whirlo.verify import pex
from whirlo.verify import pex_report as rep

CELLS = ["cap_bank", "xo_core"]


@pytest.fixture(scope="module")
def folder():
    out = build_dir("test_pex", "netlist")
    return out, pex.build(CELLS, out)


@pytest.fixture(scope="module")
def fault_folder():
    out = build_dir("test_pex", "fault")
    return out, pex.build(["cap_bank"], out, drawn=[rep.missized_bank()], lvs_gate=False)


def test_folder_holds_the_extracted_blocks(folder):
    out, man = folder
    files = man["files"]
    assert man["kind"] == "block-extracted"
    assert files["cap_bank.spice"]["origin"] == "extracted"
    assert files["xo_core.spice"]["origin"] == "extracted+schematic"
    assert files["xo_core.spice"]["schematic_devices"] == ["XSB", "XRB1", "XRB2", "XRB3", "XRB4"]
    assert files["rms_det.spice"]["origin"] == "schematic"
    for name in CELLS:
        sch_ports, _ = pex.parse_subckt((repo_root() / "netlist" / f"{name}.spice").read_text(), name)
        ports, body = pex.parse_subckt((out / f"{name}.spice").read_text(), name)
        assert ports == sch_ports and body[0].endswith(f"{name}_pex")


def test_lvs_gate_refuses_a_missized_mim():
    man = pex.build(["cap_bank"], build_dir("test_pex", "gate"), drawn=[rep.missized_bank()])
    entry = man["files"]["cap_bank.spice"]
    assert entry["origin"] == "schematic" and "propert" in entry["reason"], entry


def _bank_lines(folder_path):
    m = rep.measure({"sch": repo_root() / "netlist", "ext": folder_path}, load_spec().design["f_target_hz"])
    spec = load_spec()
    lines = rep.report(rep.loads_of(m["sch"]), rep.loads_of(m["ext"]), spec.design, size(spec),
                       load_crystals()[spec.design["crystal_worst"]].rm_ohm)
    return {x.name: x for x in lines}


def test_report_catches_the_missized_mim(folder, fault_folder):
    good, bad = _bank_lines(folder[0]), _bank_lines(fault_folder[0])
    key = "trim DNL, step 7->8"
    assert good[key].ok is True, good[key].text()
    assert bad[key].ok is False, bad[key].text()
    assert good["C1 bank (XIN-VSS)"].ok is True


def test_negres_runs_unchanged_on_the_extracted_blocks(folder):
    corner = load_set("typ")[0]
    ctx_s = Context(corner, repo_root() / "netlist", "schematic")
    ctx_e = Context(corner, folder[0], "block-extracted")
    res = run_many(tb_negres.jobs(ctx_s) + tb_negres.jobs(ctx_e))
    sch = tb_negres.rows(ctx_s, res[:1])[0]
    ext = tb_negres.rows(ctx_e, res[1:])[0]
    assert ext.netlist == "block-extracted"
    assert ext.value >= load_spec().row("rn_start_x_esr").min
    assert abs(ext.value / sch.value - 1) < 0.15, (sch.value, ext.value)    # layout costs little |Rn|
