"""xschem symbol of whirlo_xo16m, generated from the pin list (views/whirlo_xo16m.sym).

Inputs and power on the left, crystal pins on the top, outputs on the right; TRIM[4:0] is drawn as five
bit pins TRIM0..TRIM4 so that the SPICE pin order is the netlist's. Coordinates in xschem units (10 = grid).
"""
from __future__ import annotations

from pathlib import Path

from whirlo.views.pins import PINS, TOP_CELL

PITCH = 20          # vertical pin pitch
STUB = 20           # pin stub length
HALF_W = 140        # half the body width
PIN_BOX = 2.5       # half size of the pin box


def _pin(name: str, direction: str, x: float, y: float, side: int) -> list[str]:
    """One pin: stub line, pin box and label; side -1 = left, +1 = right."""
    xs = x + side * STUB
    d = {"input": "in", "output": "out", "inout": "inout"}[direction]
    anchor = 0 if side < 0 else 1
    return [
        f"L 7 {min(x, xs)} {y} {max(x, xs)} {y} {{}}",
        f"B 5 {xs - PIN_BOX} {y - PIN_BOX} {xs + PIN_BOX} {y + PIN_BOX} {{name={name} dir={d}}}",
        f"T {{{name}}} {x - side * 5} {y - 6} 0 {anchor} 0.2 0.2 {{}}",
    ]


def render() -> str:
    """The .sym text."""
    left = [p for p in PINS if p.direction != "output"]
    right = [p for p in PINS if p.direction == "output"]
    height = PITCH * (len(left) + 1)
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
             "V {}", "S {}", "E {}",
             f"P 4 5 {-HALF_W} 0 {HALF_W} 0 {HALF_W} {height} {-HALF_W} {height} {-HALF_W} 0 {{}}"]
    for i, p in enumerate(left, start=1):
        lines += _pin(p.name, p.direction, -HALF_W, i * PITCH, -1)
    for i, p in enumerate(right, start=1):
        lines += _pin(p.name, p.direction, HALF_W, i * PITCH, +1)
    lines += [f"T {{@symname}} -40 {height + 5} 0 0 0.3 0.3 {{}}", f"T {{@name}} -40 -25 0 0 0.3 0.3 {{}}"]
    return "\n".join(lines) + "\n"


def write(out: Path) -> Path:
    """Write the symbol; the file name must be <cell>.sym for xschem's @symname."""
    if out.stem != TOP_CELL:
        raise ValueError(f"symbol file must be named {TOP_CELL}.sym, not {out.name}")
    out.write_text(render())
    return out
