"""netlist/ holds no ideal element: a scan that is clean on the tree and catches each planted fault."""
import shutil

import pytest

from whirlo.netlist_rules import check_folder
from whirlo.pdk import repo_root

NETLIST = repo_root() / "netlist"


def test_tree_is_clean():
    assert list(NETLIST.glob("*.spice")), "no netlists found"
    assert check_folder(NETLIST) == []


@pytest.mark.parametrize("line", [
    "Rfb xin xout 1meg",
    "Cload xin 0 10p",
    "L1 a b 1u",
    "Vbias vb 0 0.9",
    "Ibias vb 0 1u",
    "Egain out 0 in 0 10",
    "Gm out 0 in 0 1m",
    "Bsrc out 0 v=v(in)*2",
    "S1 a b c d swmod",
    "XR1 a b sub some_behavioural_res",
    "M1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15",
    ".model swmod sw",
    "Xc a\n+ b sky130_fd_pr__cap_ideal",
])
def test_planted_ideal_element_is_caught(tmp_path, line):
    for path in NETLIST.glob("*.spice"):
        shutil.copy(path, tmp_path / path.name)
    cell = tmp_path / "lg_inv.spice"
    text = cell.read_text().replace(".ends lg_inv", f"{line}\n.ends lg_inv")
    cell.write_text(text)
    found = check_folder(tmp_path)
    assert len(found) == 1 and found[0].startswith("lg_inv.spice:")
