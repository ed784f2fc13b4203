"""The block's pin list: the one definition that every view is generated from and checked against."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Pin:
    """One pin: name (bus bits as TRIM0..TRIM4), direction, kind (power, analog, digital) and use."""

    name: str
    direction: str
    kind: str
    description: str


TOP_CELL = "whirlo_xo16m"
PINS = (
    Pin("VDD", "inout", "power", "1.8 V supply (1.62-1.98 V)"),
    Pin("VSS", "inout", "ground", "ground"),
    Pin("XIN", "inout", "analog", "crystal pin 1: amplifier input, load C1"),
    Pin("XOUT", "inout", "analog", "crystal pin 2: amplifier output, load C2 with the trim"),
    Pin("EN", "input", "digital", "enable, high = run; low = power-down (leakage row)"),
    *(Pin(f"TRIM{k}", "input", "digital", f"load trim code bit {k} (binary weight {2 ** k} LSB)")
      for k in range(5)),
    Pin("CLK", "output", "digital", "16 MHz square-wave clock"),
    Pin("VALID", "output", "digital", "clock-valid: high once the swing is regulated; low at once when EN falls"),
)


def pin_names() -> list[str]:
    """Pin names in order (SPICE order of the top subcircuit)."""
    return [p.name for p in PINS]
