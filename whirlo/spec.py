"""The specification table (spec/spec.toml): loading, validation and corner labels.

The checker that holds measured rows against it is whirlo/checker.py.
"""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from whirlo.pdk import repo_root

ROW_KEYS = {"id", "name", "brief", "min", "max", "unit", "scope", "bench", "reason", "temp_c"}
ROW_REQUIRED = ("id", "name", "brief", "unit", "scope", "bench", "reason")
SCOPES = ("corner", "block")
# "block-extracted": post-layout blocks inside the schematic top (whirlo/verify/pex.py), an intermediate
# that is never reported as "extracted".
NETLISTS = ("schematic", "extracted", "block-extracted")
CSV_REQUIRED = ("row", "corner", "netlist", "value", "unit")
CORNER_RE = re.compile(r"^(?P<proc>[a-z]+(?:_mm)?)/(?P<temp>-?\d+(?:\.\d+)?)C/(?P<vdd>\d+(?:\.\d+)?)V$")
BLOCK_CORNER = "-"
SI_PREFIXED = {"V", "A", "s", "W", "J", "F", "ohm", "Hz"}
PREFIXES = ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M"))


def fmt_si(value: float, unit: str) -> str:
    """Format a value in its SI unit with an engineering prefix where the unit takes one (1.5e-4 A -> 150 uA)."""
    if unit not in SI_PREFIXED or value == 0 or value != value or abs(value) == float("inf"):
        return f"{value:.4g} {unit}"
    scale, prefix = PREFIXES[0]
    for s, p in PREFIXES:
        if abs(value) >= s * 0.9995:
            scale, prefix = s, p
    return f"{value / scale:.4g} {prefix}{unit}"


class SpecError(ValueError):
    """The spec table or a rows file is malformed."""


@dataclass(frozen=True)
class Row:
    """One specification row; limits in SI units (None where open)."""

    id: str
    name: str
    brief: str
    unit: str
    scope: str
    bench: str
    reason: str
    min: float | None = None
    max: float | None = None
    temp_c: float | None = None

    def passes(self, value: float) -> bool:
        """True when value lies within [min, max] (NaN never passes)."""
        if math.isnan(value):
            return False
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)

    def limit_text(self) -> str:
        """The frozen limit as text, e.g. '0.4 .. 0.8 V' or '<= 0.00015 A'."""
        lo = None if self.min is None else fmt_si(self.min, self.unit)
        hi = None if self.max is None else fmt_si(self.max, self.unit)
        if lo and hi:
            return f"{lo} .. {hi}"
        return f">= {lo}" if lo else f"<= {hi}"


@dataclass(frozen=True)
class Spec:
    """The whole table: design values and rows (in file order)."""

    design: dict
    rows: tuple[Row, ...]

    def row(self, row_id: str) -> Row:
        """Return the row with this id, or raise SpecError."""
        for r in self.rows:
            if r.id == row_id:
                return r
        raise SpecError(f"no spec row '{row_id}'")


def _parse_row(i: int, raw: dict) -> Row:
    """Validate one [[row]] table and build a Row."""
    where = f"spec row #{i + 1} ({raw.get('id', '?')})"
    missing = [k for k in ROW_REQUIRED if k not in raw]
    if missing:
        raise SpecError(f"{where}: missing {', '.join(missing)}")
    unknown = set(raw) - ROW_KEYS
    if unknown:
        raise SpecError(f"{where}: unknown keys {sorted(unknown)}")
    if raw["scope"] not in SCOPES:
        raise SpecError(f"{where}: scope must be one of {SCOPES}, got {raw['scope']!r}")
    for key in ("min", "max", "temp_c"):
        if key in raw and not (isinstance(raw[key], (int, float)) and not isinstance(raw[key], bool)
                               and math.isfinite(raw[key])):
            raise SpecError(f"{where}: {key} must be a finite number, got {raw[key]!r}")
    if "min" not in raw and "max" not in raw:
        raise SpecError(f"{where}: needs a min or a max limit")
    if "min" in raw and "max" in raw and raw["min"] > raw["max"]:
        raise SpecError(f"{where}: min {raw['min']} exceeds max {raw['max']}")
    fields = {k: raw[k] for k in ROW_KEYS if k in raw}
    for key in ("min", "max", "temp_c"):
        if key in fields:
            fields[key] = float(fields[key])
    return Row(**fields)


def load_spec(path: Path | None = None) -> Spec:
    """Read and validate spec/spec.toml (or another path); raise SpecError naming the fault."""
    path = Path(path or repo_root() / "spec" / "spec.toml")
    try:
        raw = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise SpecError(f"cannot read spec file {path}: {exc}") from exc
    if "design" not in raw or "row" not in raw:
        raise SpecError(f"spec file {path} needs a [design] table and [[row]] entries")
    rows = tuple(_parse_row(i, r) for i, r in enumerate(raw["row"]))
    ids = [r.id for r in rows]
    dup = {x for x in ids if ids.count(x) > 1}
    if dup:
        raise SpecError(f"spec file {path}: duplicate row ids {sorted(dup)}")
    return Spec(design=dict(raw["design"]), rows=rows)


def parse_corner(label: str) -> tuple[str, float, float]:
    """Split a corner label 'tt/27C/1.80V' into (process, temp_c, vdd_v); raise SpecError if malformed."""
    m = CORNER_RE.match(label)
    if not m:
        raise SpecError(f"corner label {label!r} is not of the form PROCESS/TEMPC/VDDV, e.g. tt/27C/1.80V")
    return m["proc"], float(m["temp"]), float(m["vdd"])
