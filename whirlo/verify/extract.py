"""Magic extraction of cells from a GDS: LVS netlists and parasitic (C-only, R+C) netlists.

Outputs go to build/extract/<mode>/ (or a folder given): <cell>.spice (lvs), <cell>_c.spice, <cell>_rc.spice,
<cell>_pex.spice (R+C of the flattened cell, subckt <cell>_flat: whirlo.verify.pex turns it into a bench netlist).
"""
from __future__ import annotations

from pathlib import Path

from whirlo.pdk import ToolError, build_dir
from whirlo.verify.drc_magic import magic_args
from whirlo.verify.run import run_tool

TCL = Path(__file__).with_name("magic_extract.tcl")
SUFFIX = {"lvs": "", "c": "_c", "rc": "_rc", "pex": "_pex"}


def extract(gds: Path, cells: list[str], mode: str = "lvs", out: Path | None = None) -> dict[str, Path]:
    """Extract `cells` of `gds` with Magic into `out` (default build/extract/<mode>/); mode lvs | c | rc |
    pex. Return {cell: netlist path}."""
    if mode not in SUFFIX:
        raise ValueError(f"mode must be one of {list(SUFFIX)}, not {mode!r}")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    out = (Path(out) if out else build_dir("extract", mode)).resolve()
    out.mkdir(parents=True, exist_ok=True)
    done = out / "DONE"
    done.unlink(missing_ok=True)
    paths = {c: out / f"{c}{SUFFIX[mode]}.spice" for c in cells}
    for p in paths.values():
        p.unlink(missing_ok=True)
    env = {"WHIRLO_GDS": str(gds), "WHIRLO_CELLS": " ".join(cells), "WHIRLO_MODE": mode,
           "WHIRLO_OUTDIR": str(out)}
    run_tool("magic", magic_args(TCL), cwd=out, log=out / f"{gds.stem}.log", env=env)
    missing = [c for c, p in paths.items() if not p.is_file()]
    if not done.is_file() or missing:
        raise ToolError(f"Magic extraction ({mode}) incomplete, missing {missing}; see {out}")
    return paths
