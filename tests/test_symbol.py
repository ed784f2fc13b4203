"""xschem symbol: committed file equals the generator's, and xschem itself reads back the pin order."""
import re
import subprocess

from whirlo.pdk import build_dir, pdk_path, repo_root, tool
from whirlo.views import symbol
from whirlo.views.pins import pin_names

SCH = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {whirlo_xo16m.sym} 0 0 0 0 {name=x1}\n"


def xschem_pins(sym_text: str, tag: str) -> list[str]:
    """Netlist a one-instance schematic with xschem and return the symbol's .subckt pin list."""
    folder = build_dir("xschem", tag)
    (folder / "whirlo_xo16m.sym").write_text(sym_text)
    (folder / "t.sch").write_text(SCH)
    rc = pdk_path("libs.tech", "xschem", "xschemrc")
    out = folder / "t.spice"
    out.unlink(missing_ok=True)
    # xschem 3.4 exits with status 10 after a successful batch netlist; judge by the netlist it writes.
    subprocess.run([tool("xschem"), "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl",
                    f"append XSCHEM_LIBRARY_PATH :{folder}", "-o", str(folder), str(folder / "t.sch")],
                   cwd=folder, check=False, capture_output=True, timeout=60)
    assert out.exists(), "xschem wrote no netlist"
    m = re.search(r"^\.subckt whirlo_xo16m (.*)$", out.read_text(), re.M)
    assert m, "xschem did not expand the symbol"
    return m.group(1).split()


def test_committed_symbol_is_current():
    assert (repo_root() / "views" / "whirlo_xo16m.sym").read_text() == symbol.render()


def test_xschem_reads_the_pins_in_order():
    assert xschem_pins(symbol.render(), "good") == pin_names()


def test_planted_missing_pin_is_seen():
    text = "\n".join(l for l in symbol.render().splitlines() if "name=TRIM3" not in l) + "\n"
    assert xschem_pins(text, "fault") != pin_names()
