"""Monte Carlo statistics per spec row: seeds, mean, sigma, worst seed and whether every seed passes.

Pure functions on Measurement lists (whirlo.checker); used by the flow's printout and the datasheet.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from whirlo.checker import Measurement
from whirlo.spec import Row, Spec, fmt_si


@dataclass(frozen=True)
class RowStats:
    """Statistics of one row over the seeds of one netlist; values in the row's SI unit."""

    row: str
    netlist: str
    seeds: int
    mean: float
    sigma: float
    worst_seed: str
    worst: float
    all_pass: bool


def margin(row: Row, value: float) -> float:
    """Distance (row unit) from value to the nearest limit, negative outside; -inf for NaN (a failed
    measurement is the worst there is)."""
    if math.isnan(value):
        return -math.inf
    parts = []
    if row.min is not None:
        parts.append(value - row.min)
    if row.max is not None:
        parts.append(row.max - value)
    return min(parts) if parts else math.inf


def row_stats(row: Row, meas: list[Measurement], netlist: str = "schematic") -> RowStats | None:
    """Stats of `row` over the seeded measurements of `netlist`; None if fewer than two seeds.

    A NaN value makes mean and sigma NaN (it shows) and is the worst seed."""
    ms = [m for m in meas if m.row == row.id and m.seed and m.netlist == netlist]
    if len(ms) < 2:
        return None
    vals = np.array([m.value for m in ms])
    worst = min(ms, key=lambda m: margin(row, m.value))
    return RowStats(row.id, netlist, len(ms), float(np.mean(vals)), float(np.std(vals, ddof=1)), worst.seed,
                    worst.value, all(row.passes(float(v)) for v in vals))


def all_stats(spec: Spec, meas: list[Measurement]) -> list[RowStats]:
    """RowStats of every spec row that has seeded measurements, per netlist, in spec order."""
    out = []
    for net in ("schematic", "extracted"):
        for row in spec.rows:
            s = row_stats(row, meas, net)
            if s is not None:
                out.append(s)
    return out


def table_lines(spec: Spec, stats: list[RowStats]) -> list[str]:
    """Markdown table: row, netlist, seeds, mean, sigma, worst seed (value), limit, all seeds pass."""
    if not stats:
        return []
    lines = ["| row | netlist | seeds | mean | sigma | worst seed (value) | limit | every seed |",
             "|---|---|---:|---:|---:|---|---|---|"]
    for s in stats:
        row = spec.row(s.row)
        lines.append(f"| {row.name} | {s.netlist} | {s.seeds} | {fmt_si(s.mean, row.unit)} | "
                     f"{fmt_si(s.sigma, row.unit)} | {s.worst_seed} ({fmt_si(s.worst, row.unit)}) | "
                     f"{row.limit_text()} | {'pass' if s.all_pass else '**FAIL**'} |")
    return lines
