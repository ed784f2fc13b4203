"""Corner sets from spec/corners.toml: process, temperature and supply points with their row labels."""
from __future__ import annotations

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from whirlo.models import CornerError, check_corner
from whirlo.pdk import repo_root


@dataclass(frozen=True)
class Corner:
    """One PVT point: process name (tt, ss, ff, sf, fs, *_mm), temperature in C, supply in V, MC seed."""

    process: str
    temp_c: float
    vdd_v: float
    seed: int | None = None

    @property
    def label(self) -> str:
        """Row label 'tt/27C/1.80V' (the seed goes in its own column)."""
        return f"{self.process}/{self.temp_c:g}C/{self.vdd_v:.2f}V"

    @property
    def tag(self) -> str:
        """File-name-safe tag, unique per point and seed."""
        seed = f"_s{self.seed}" if self.seed is not None else ""
        return f"{self.process}_{self.temp_c:g}C_{self.vdd_v:.2f}V{seed}".replace("-", "m")


def _corner(process: str, temp_c: float, vdd_v: float, seed: int | None = None) -> Corner:
    check_corner(process)
    return Corner(process, float(temp_c), float(vdd_v), seed)


def load_set(name: str, path: Path | None = None) -> list[Corner]:
    """Return the corners of set `name` (ci, full, typ, mc, mc-full); raise CornerError if unknown."""
    path = path or repo_root() / "spec" / "corners.toml"
    sets = tomllib.loads(Path(path).read_text())
    key = "mc" if name in ("mc", "mc-full") else name
    if key not in sets:
        raise CornerError(f"unknown corner set '{name}'; known: {', '.join(sorted(sets))}, mc-full")
    s = sets[key]
    if key == "mc":
        n = s["seeds_full"] if name == "mc-full" else s["seeds_ci"]
        return [_corner(s["process"], s["temp_c"], s["vdd_v"], seed) for seed in range(1, n + 1)]
    if "points" in s:
        return [_corner(*p) for p in s["points"]]
    return [_corner(p, t, v) for p, t, v in itertools.product(s["process"], s["temp_c"], s["vdd_v"])]
