"""Measured rows: each bench writes build/results/parts/<bench>_<netlist>_<set>.csv; merge() joins them
into build/results/rows.csv for the checker. A measurement twice is an error, never an overwrite."""
from __future__ import annotations

import csv
from pathlib import Path

from whirlo.checker import Measurement
from whirlo.corners import Corner
from whirlo.pdk import build_dir
from whirlo.spec import BLOCK_CORNER, SpecError, load_spec

FIELDS = ("row", "corner", "netlist", "value", "unit", "seed")


def measurement(row_id: str, corner: Corner | None, netlist: str, value: float) -> Measurement:
    """Build one measurement with the unit the spec gives the row (corner None = block scope)."""
    row = load_spec().row(row_id)
    label = BLOCK_CORNER if corner is None else corner.label
    seed = "" if corner is None or corner.seed is None else str(corner.seed)
    return Measurement(row_id, label, netlist, float(value), row.unit, seed)


def write_part(name: str, meas: list[Measurement]) -> Path:
    """Write one bench's measurements to build/results/parts/<name>.csv (replacing that part only)."""
    path = build_dir("results", "parts") / f"{name}.csv"
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(FIELDS)
        for m in meas:
            w.writerow([m.row, m.corner, m.netlist, repr(m.value), m.unit, m.seed])
    return path


def merge(parts: list[Path] | None = None, out: Path | None = None) -> Path:
    """Join part files into rows.csv; raise SpecError on the same (row, corner, netlist, seed) twice."""
    parts = parts if parts is not None else sorted(build_dir("results", "parts").glob("*.csv"))
    out = out or build_dir("results") / "rows.csv"
    seen: dict[tuple, Path] = {}
    lines = []
    for part in parts:
        with open(part, newline="") as fh:
            for rec in csv.DictReader(fh):
                key = (rec["row"], rec["corner"], rec["netlist"], rec["seed"])
                if key in seen:
                    raise SpecError(f"measurement {key} is in both {seen[key].name} and {part.name}")
                seen[key] = part
                lines.append([rec[f] for f in FIELDS])
    with open(out, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(FIELDS)
        w.writerows(lines)
    return out
