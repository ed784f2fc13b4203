"""KLayout DRC with the kit's minimum-rule deck (sky130A_mr.drc), FEOL+BEOL+off-grid on.

The deck checks nothing unless feol/beol are set, and resolves relative report paths against the
GDS folder, so both are forced here. Result: violations per category; any violation = fail.
"""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from whirlo.pdk import ToolError, build_dir, pdk_path
from whirlo.verify.run import run_tool


@dataclass
class DrcResult:
    """DRC outcome: total violation count, count per rule/category, report file."""
    count: int
    by_rule: dict = field(default_factory=dict)
    report: Path | None = None

    @property
    def ok(self) -> bool:
        return self.count == 0


def count_lyrdb(report: Path) -> DrcResult:
    """Count <item> entries per category in a KLayout .lyrdb report."""
    try:
        root = ET.parse(report).getroot()
    except (ET.ParseError, OSError) as err:
        raise ToolError(f"cannot read KLayout report {report}: {err}") from err
    cats = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?").strip("'\"")
        cats[cat] += 1
    return DrcResult(sum(cats.values()), dict(cats), report)


def drc_klayout(gds: Path, top_cell: str | None = None, tag: str | None = None) -> DrcResult:
    """Run sky130A_mr.drc on `gds` (top cell `top_cell`); report in build/drc/<tag>.lyrdb."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"GDS not found: {gds}")
    out = build_dir("drc")
    tag = tag or (top_cell or gds.stem)
    report = (out / f"{tag}.lyrdb").resolve()
    report.unlink(missing_ok=True)
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    args = ["-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={report}",
            "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=2"]
    if top_cell:
        args += ["-rd", f"top_cell={top_cell}"]
    run_tool("klayout", args, cwd=out, log=out / f"{tag}.klayout.log")
    if not report.is_file():
        raise ToolError(f"KLayout wrote no report {report}")
    return count_lyrdb(report)
