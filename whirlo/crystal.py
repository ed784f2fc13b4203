"""Crystal models (Butterworth-Van Dyke) loaded from spec/crystals.toml and validated.

A BVD crystal is a motional arm Rm (ohm), Lm (H), Cm (F) in series, shunted by C0 (F).
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from whirlo.pdk import repo_root

F_NOMINAL_HZ = 16e6
FS_TOLERANCE = 1e-3          # fs within 0.1 % of 16 MHz (issue 2)
Q_MIN_CRYSTAL = 1e4          # below this it is not a quartz crystal (REFERENCE.md 1)
Q_MAX_CRYSTAL = 3e6          # AT-cut at 16 MHz: Q * f <~ 1.6e13 Hz (material limit) -> Q < 1e6; 3e6 is generous
Q_MIN_REDUCED = 500          # a reduced-Q CI model must still be a resonator much sharper than the load tank
REQUIRED = ("part", "source", "rm_ohm", "lm_h", "cm_f", "c0_f", "cl_f", "drive_max_w")


class CrystalError(ValueError):
    """A crystal file or case is malformed or physically implausible."""


@dataclass(frozen=True)
class Crystal:
    """One BVD crystal case. q_scale > 1 marks a reduced-Q model derived from a full-Q one."""

    name: str
    part: str
    source: str
    rm_ohm: float
    lm_h: float
    cm_f: float
    c0_f: float
    cl_f: float
    drive_max_w: float
    q_scale: float = 1.0

    @property
    def fs_hz(self) -> float:
        """Series resonance 1 / (2 pi sqrt(Lm Cm)), Hz (of the model as simulated)."""
        return 1.0 / (2 * math.pi * math.sqrt(self.sim_lm_h * self.sim_cm_f))

    @property
    def sim_lm_h(self) -> float:
        """Motional inductance used in simulation (Lm / q_scale), H."""
        return self.lm_h / self.q_scale

    @property
    def sim_cm_f(self) -> float:
        """Motional capacitance used in simulation (Cm * q_scale), F."""
        return self.cm_f * self.q_scale

    @property
    def q(self) -> float:
        """Quality factor of the simulated model, w Lm / Rm."""
        return 2 * math.pi * self.fs_hz * self.sim_lm_h / self.rm_ohm

    @property
    def q_full(self) -> float:
        """Quality factor of the physical part (before any reduction)."""
        return self.q * self.q_scale

    def spice(self, xin: str = "xin", xout: str = "xout", tag: str = "xtal") -> str:
        """SPICE lines of the BVD model between nodes xin and xout (benches only: ideal R, L, C)."""
        mid1, mid2 = f"{tag}_m1", f"{tag}_m2"
        return "\n".join([
            f"* crystal {self.name}: {self.part} (Q = {self.q:.4g})",
            f"R{tag}m {xin} {mid1} {self.rm_ohm:.6g}",
            f"L{tag}m {mid1} {mid2} {self.sim_lm_h:.8g}",
            f"C{tag}m {mid2} {xout} {self.sim_cm_f:.8g}",
            f"C{tag}0 {xin} {xout} {self.c0_f:.6g}",
        ])


def _check(c: Crystal) -> None:
    """Raise CrystalError unless the case is physical."""
    for field in ("rm_ohm", "lm_h", "cm_f", "c0_f", "cl_f", "drive_max_w", "q_scale"):
        value = getattr(c, field)
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CrystalError(f"crystal '{c.name}': {field} must be a positive number, got {value!r}")
    fs_full = 1.0 / (2 * math.pi * math.sqrt(c.lm_h * c.cm_f))
    if abs(fs_full / F_NOMINAL_HZ - 1) > FS_TOLERANCE:
        raise CrystalError(f"crystal '{c.name}': fs = {fs_full / 1e6:.5f} MHz is not within 0.1 % of 16 MHz")
    if not Q_MIN_CRYSTAL <= c.q_full <= Q_MAX_CRYSTAL:
        raise CrystalError(f"crystal '{c.name}': Q = {c.q_full:.3g} is outside the physical range "
                           f"{Q_MIN_CRYSTAL:.0e}..{Q_MAX_CRYSTAL:.0e} for a quartz crystal")
    if c.q < Q_MIN_REDUCED:
        raise CrystalError(f"crystal '{c.name}': simulated Q = {c.q:.3g} is below {Q_MIN_REDUCED} (q_scale too large)")


def load_crystals(path: Path | None = None) -> dict[str, Crystal]:
    """Read and validate every case of a crystals TOML file; raise CrystalError naming the fault."""
    path = path or repo_root() / "spec" / "crystals.toml"
    try:
        raw = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise CrystalError(f"cannot read crystal file {path}: {exc}") from exc
    if not raw:
        raise CrystalError(f"crystal file {path} holds no cases")
    cases = {}
    for name, table in raw.items():
        if not isinstance(table, dict):
            raise CrystalError(f"crystal file {path}: '{name}' is not a table")
        missing = [k for k in REQUIRED if k not in table]
        if missing:
            raise CrystalError(f"crystal '{name}' in {path} lacks {', '.join(missing)}")
        unknown = set(table) - set(REQUIRED) - {"q_scale"}
        if unknown:
            raise CrystalError(f"crystal '{name}' in {path} has unknown keys {sorted(unknown)}")
        crystal = Crystal(name=name, **table)
        _check(crystal)
        cases[name] = crystal
    return cases
