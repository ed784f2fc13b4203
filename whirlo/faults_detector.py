"""Planted faults for the bias/detector benches: a faulted copy of netlist/ under build/faults/.

Benches include cells as {NETLIST}/cell.spice; a test passes params=(("NETLIST", folder),) to point a
run at the faulted copy. The repository's netlist/ is never edited.
"""
from __future__ import annotations

import shutil
from pathlib import Path

from whirlo.pdk import build_dir, repo_root


def faulted_netlist(name: str, cell: str, old: str, new: str) -> Path:
    """Copy netlist/ to build/faults/<name>/ with `old` replaced by `new` in `cell`.spice; return the folder.

    Raises ValueError if `old` is not exactly once in the cell (a fault that plants nothing is a bug).
    """
    src = repo_root() / "netlist"
    dst = build_dir("faults") / name
    shutil.rmtree(dst, ignore_errors=True)
    shutil.copytree(src, dst)
    path = dst / f"{cell}.spice"
    text = path.read_text()
    if text.count(old) != 1:
        raise ValueError(f"fault {name}: '{old}' occurs {text.count(old)} times in {cell}.spice")
    path.write_text(text.replace(old, new))
    return dst
