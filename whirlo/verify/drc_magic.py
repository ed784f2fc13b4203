"""Magic drc(full) of one or more cells of a GDS, in batch mode (Tcl helper magic_drc.tcl).

Magic's full deck is more complete than the KLayout minimum-rule deck (latch-up LU.2, poly endcap,
licon enclosures), so both are run. Result per cell: total and per-rule counts; any = fail.
"""
from __future__ import annotations

from pathlib import Path

from whirlo.pdk import ToolError, build_dir, pdk_path
from whirlo.verify.drc_klayout import DrcResult
from whirlo.verify.run import run_tool

TCL = Path(__file__).with_name("magic_drc.tcl")


def magic_args(script: Path) -> list[str]:
    """Arguments for a batch Magic run of `script` with the kit's rc file."""
    rc = pdk_path("libs.tech", "magic", "sky130A.magicrc")
    return ["-dnull", "-noconsole", "-rcfile", str(rc), str(script)]


def parse_magic_drc(text: str, report: Path) -> dict[str, DrcResult]:
    """Parse the helper's output: {cell: DrcResult}. Raises ToolError if it is incomplete."""
    results: dict[str, DrcResult] = {}
    current = None
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "DONE":
        raise ToolError(f"Magic DRC did not finish; see {report}")
    for line in lines[:-1]:
        kind, _, rest = line.partition(" ")
        if kind == "CELL":
            name, total = rest.rsplit(" ", 1)
            current = results[name] = DrcResult(int(total), {}, report)
        elif kind == "RULE" and current is not None:
            n, msg = rest.split(" ", 1)
            current.by_rule[msg] = current.by_rule.get(msg, 0) + int(n)
    return results


def drc_magic(gds: Path, cells: list[str], tag: str | None = None) -> dict[str, DrcResult]:
    """Run Magic drc(full) on each of `cells` in `gds`; return {cell: DrcResult}."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    out = build_dir("drc")
    tag = tag or gds.stem
    report = out / f"{tag}.magic_drc.txt"
    report.unlink(missing_ok=True)
    env = {"WHIRLO_GDS": str(gds), "WHIRLO_CELLS": " ".join(cells), "WHIRLO_OUT": str(report)}
    run_tool("magic", magic_args(TCL), cwd=out, log=out / f"{tag}.magic_drc.log", env=env)
    if not report.is_file():
        raise ToolError(f"Magic wrote no DRC result {report}")
    results = parse_magic_drc(report.read_text(), report)
    missing = [c for c in cells if c not in results]
    if missing:
        raise ToolError(f"Magic DRC has no result for {missing}; see {report}")
    return results
