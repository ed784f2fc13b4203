"""Hold measured rows (build/results/rows.csv) against the frozen specification table.

rows.csv columns: row, corner, netlist, value, unit, and optionally seed (Monte Carlo). corner is a label
'tt/27C/1.80V' (or '-' for block-scope rows); netlist is 'schematic' or 'extracted'; value is in the row's SI
unit ('nan' records a measurement that found nothing, e.g. VALID never rose: it fails, it is not skipped).

Usage: python -m whirlo.checker [--rows FILE] [--spec FILE]; exit 0 all pass, 1 any FAIL or MISSING,
2 malformed input.
"""
from __future__ import annotations

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from whirlo.pdk import repo_root
from whirlo.spec import (BLOCK_CORNER, CSV_REQUIRED, NETLISTS, Spec, SpecError, fmt_si, load_spec,
                         parse_corner)


@dataclass(frozen=True)
class Measurement:
    """One measured value of one row at one corner, netlist and Monte Carlo seed ('' if none)."""

    row: str
    corner: str
    netlist: str
    value: float
    unit: str
    seed: str = ""


@dataclass(frozen=True)
class Verdict:
    """The outcome of one (row, corner, netlist, seed): 'PASS', 'FAIL' or 'MISSING'."""

    row: str
    corner: str
    netlist: str
    seed: str
    value: float | None
    status: str


def _parse_value(text: str, where: str) -> float:
    """Parse a measured value; 'nan'/'inf' are legal (they fail the row), garbage is an error."""
    try:
        return float(text)
    except ValueError:
        raise SpecError(f"{where}: value {text!r} is not a number") from None


def read_rows(path: Path, spec: Spec) -> list[Measurement]:
    """Read and validate a rows file against the spec; raise SpecError naming file and line."""
    try:
        handle = open(path, newline="")
    except OSError as exc:
        raise SpecError(f"cannot read rows file {path}: {exc}") from exc
    with handle:
        reader = csv.DictReader(handle)
        missing = [c for c in CSV_REQUIRED if c not in (reader.fieldnames or [])]
        if missing:
            raise SpecError(f"{path}: header lacks columns {', '.join(missing)}")
        out, seen = [], set()
        for line_no, rec in enumerate(reader, start=2):
            out.append(_parse_record(rec, f"{path}:{line_no}", spec, seen))
    return out


def _parse_record(rec: dict, where: str, spec: Spec, seen: set) -> Measurement:
    """Validate one CSV record."""
    if None in rec or any(rec.get(c) in (None, "") for c in CSV_REQUIRED):
        raise SpecError(f"{where}: wrong number of fields or an empty required field")
    row = spec.row(rec["row"]) if any(r.id == rec["row"] for r in spec.rows) else None
    if row is None:
        raise SpecError(f"{where}: unknown row id {rec['row']!r}")
    if rec["netlist"] not in NETLISTS:
        raise SpecError(f"{where}: netlist must be one of {NETLISTS}, got {rec['netlist']!r}")
    if rec["unit"] != row.unit:
        raise SpecError(f"{where}: unit {rec['unit']!r} differs from the spec's {row.unit!r} for {row.id}")
    if row.scope == "block":
        if rec["corner"] != BLOCK_CORNER:
            raise SpecError(f"{where}: block-scope row {row.id} takes corner '{BLOCK_CORNER}'")
    else:
        try:
            parse_corner(rec["corner"])
        except SpecError as exc:
            raise SpecError(f"{where}: {exc}") from None
    m = Measurement(rec["row"], rec["corner"], rec["netlist"], _parse_value(rec["value"], where),
                    rec["unit"], (rec.get("seed") or "").strip())
    key = (m.row, m.corner, m.netlist, m.seed)
    if key in seen:
        raise SpecError(f"{where}: duplicate measurement {key}")
    seen.add(key)
    return m


def judge(spec: Spec, meas: list[Measurement]) -> list[Verdict]:
    """Verdict for every row at every (corner, seed) measured for each netlist; absent ones are MISSING.

    Monte Carlo points (a seed) hold only the rows that some seeded measurement covers: a mismatch run
    measures the rows mismatch governs, not the whole table."""
    by_key = {(m.row, m.corner, m.netlist, m.seed): m for m in meas}
    mc_rows = {m.row for m in meas if m.seed}
    netlists = sorted({m.netlist for m in meas}) or ["schematic"]
    verdicts = []
    for net in netlists:
        points = sorted({(m.corner, m.seed) for m in meas if m.netlist == net and m.corner != BLOCK_CORNER})
        for row in spec.rows:
            targets = [(BLOCK_CORNER, "")] if row.scope == "block" else [
                (c, s) for c, s in points if (row.temp_c is None or parse_corner(c)[1] == row.temp_c)
                and (not s or row.id in mc_rows)]
            if not targets:
                targets = [("(none)", "")]
            for corner, seed in targets:
                m = by_key.get((row.id, corner, net, seed))
                if m is None:
                    verdicts.append(Verdict(row.id, corner, net, seed, None, "MISSING"))
                else:
                    verdicts.append(Verdict(row.id, corner, net, seed, m.value,
                                            "PASS" if row.passes(m.value) else "FAIL"))
    return verdicts


def format_verdict(spec: Spec, v: Verdict) -> str:
    """One printed line: row, corner, netlist, seed, limit, brief figure, measured, status."""
    row = spec.row(v.row)
    value = "-" if v.value is None else fmt_si(v.value, row.unit)
    seed = f"seed {v.seed}" if v.seed else ""
    return (f"{v.row:16s} {v.corner:15s} {v.netlist:10s} {seed:8s} limit {row.limit_text():22s} "
            f"brief {row.brief:18s} measured {value:>12s} {v.status}")


def side_by_side(spec: Spec, meas: list[Measurement]) -> list[str]:
    """One line per (row, corner, seed) measured on a post-layout netlist: its value beside the schematic
    one (or '-' if the schematic was not measured there) and the change."""
    sch = {(m.row, m.corner, m.seed): m.value for m in meas if m.netlist == "schematic"}
    out = []
    for m in sorted((m for m in meas if m.netlist != "schematic"), key=lambda m: (m.row, m.corner, m.netlist)):
        unit = spec.row(m.row).unit
        ref = sch.get((m.row, m.corner, m.seed))
        delta = "-" if ref is None else fmt_si(m.value - ref, unit)
        out.append(f"{m.row:16s} {m.corner:15s} schematic {'-' if ref is None else fmt_si(ref, unit):>12s}  "
                   f"{m.netlist} {fmt_si(m.value, unit):>12s}  change {delta:>12s}")
    return out


def main(argv: list[str] | None = None) -> int:
    """Command line entry: print every verdict and return the exit code."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rows", type=Path, default=repo_root() / "build" / "results" / "rows.csv")
    ap.add_argument("--spec", type=Path, default=None)
    args = ap.parse_args(argv)
    try:
        spec = load_spec(args.spec)
        meas = read_rows(args.rows, spec)
        verdicts = judge(spec, meas)
    except SpecError as exc:
        print(f"check: error: {exc}", file=sys.stderr)
        return 2
    for v in verdicts:
        print(format_verdict(spec, v))
    post = side_by_side(spec, meas)
    if post:
        print("post-layout rows beside the schematic:")
        print("\n".join(post))
    bad = [v for v in verdicts if v.status != "PASS"]
    print(f"check: {len(verdicts) - len(bad)} of {len(verdicts)} pass"
          + (f"; {len(bad)} not passing" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
