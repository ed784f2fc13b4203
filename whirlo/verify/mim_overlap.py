"""Magic counts met4-over-met3 area capacitance across MiM plates: a C-only extraction double-counts a MiM.

sky130A.tech places the MiM layers in a plane of their own ("MiM cap layers have been purposely put out of
order"), so capm does not shield met3 from met4 in the extraction: every um^2 of met4 over a plate adds the
defaultoverlap allm4-allm3 value (84.03 aF/um^2 in the default style) between the plate's two nets, on top
of the MiM device itself. Physically the top plate (capm, tied to that met4 by via3) lies between them and
terminates that field; the term is not there. Measured: one 56 x 60 um plate extracts the device plus
0.284 pF, of which 0.280 pF is this term (met4 0.14 um inside the plate), 4.6 fF fringe.

Pure functions: the coefficient from the tech file, the met4-over-plate areas of a cell, and an extracted
SPICE netlist with the term taken out of its C lines (so the physical wiring parasitic is what is left).
"""
from __future__ import annotations

import re
from pathlib import Path

import gdstk

from whirlo.layout import rules as R

OVERLAP_RE = re.compile(r"^\s*defaultoverlap\s+allm4\s+metal4\s+allm3\s+metal3\s+([0-9.eE+-]+)", re.M)
AF = 1e-18
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
C_LINE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpna]?)\s*$")


def overlap_f_per_um2(tech: Path) -> float:
    """The met4-over-met3 area capacitance (F/um^2) of the first (default) extract style of a Magic tech
    file; raise if the file has none."""
    text = Path(tech).read_text()
    start = text.find("\nextract")
    m = OVERLAP_RE.search(text, start if start >= 0 else 0)
    if not m:
        raise ValueError(f"{tech}: no 'defaultoverlap allm4 metal4 allm3 metal3' in its extract section")
    return float(m.group(1)) * AF


def met4_over(cell: gdstk.Cell, box: tuple) -> float:
    """Area (um^2) of the cell's met4 (references flattened) inside `box`."""
    lay, dt = R.DRAW["met4"]
    m4 = gdstk.boolean(cell.get_polygons(layer=lay, datatype=dt), [], "or")
    clip = gdstk.boolean(m4, [gdstk.rectangle(box[:2], box[2:])], "and")
    return sum(p.area() for p in clip)


def _value(num: str, unit: str) -> float:
    return float(num) * UNITS.get(unit, 1.0)


def remove_overlap(text: str, pairs: dict) -> str:
    """Extracted SPICE text with pairs {(net a, net b): farads} subtracted from the C line between a and b
    (either order). Raise if a pair has no C line or the line holds less than the amount (the term was
    not where it should be: the netlist is not the one the amounts were computed for)."""
    left = {tuple(sorted(k)): v for k, v in pairs.items() if v > 0}
    out = []
    for line in text.splitlines():
        m = C_LINE.match(line)
        key = tuple(sorted((m.group(2), m.group(3)))) if m else None
        if key in left:
            c = _value(m.group(4), m.group(5))
            sub = left.pop(key)
            if sub > c:
                raise ValueError(f"{line!r}: holds {c:.4g} F, less than the overlap term {sub:.4g} F")
            line = f"{m.group(1)} {m.group(2)} {m.group(3)} {c - sub:.6e}"
        out.append(line)
    if left:
        raise ValueError(f"no C line between {sorted(left)} in the extracted netlist")
    return "\n".join(out) + "\n"
