"""Single-cell checks for layout tests: write a drawn cell into a folder of its own and run extraction +
netgen LVS there (concurrent tests never share build/extract)."""
from __future__ import annotations

from pathlib import Path

from whirlo.layout.catalog import library
from whirlo.layout.geom import Drawn
from whirlo.pdk import build_dir
from whirlo.verify.drc_magic import magic_args
from whirlo.verify.extract import TCL
from whirlo.verify.lvs import LvsResult, lvs
from whirlo.verify.run import run_tool


def write_cell(d: Drawn, folder: str, tag: str) -> tuple[Path, Path, Path]:
    """Write build/<folder>/<tag>/<cell>.gds and ref.spice (the drawn reference); return (dir, gds, ref)."""
    out = build_dir(folder, tag).resolve()
    gds = out / f"{d.cell.name}.gds"
    library([d.cell]).write_gds(gds)
    ref = out / "ref.spice"
    ref.write_text(d.spice)
    return out, gds, ref


def lvs_cell(d: Drawn, folder: str, tag: str, ref_cell: str) -> LvsResult:
    """Magic extraction into build/<folder>/<tag>/, then netgen against the drawn reference `ref_cell`."""
    out, gds, ref = write_cell(d, folder, tag)
    env = {"WHIRLO_GDS": str(gds), "WHIRLO_CELLS": d.cell.name, "WHIRLO_MODE": "lvs", "WHIRLO_OUTDIR": str(out)}
    run_tool("magic", magic_args(TCL), cwd=out, log=out / "extract.log", env=env)
    return lvs(out / f"{d.cell.name}.spice", d.cell.name, ref, ref_cell, tag=f"{folder}_{tag}")
