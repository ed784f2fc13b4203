"""Geometric checks on drawn cells (pure functions of the gdstk cell; um): pins at the edge, MiMs
over the devices, outline layers. Used by the layout tests and the block sign-off."""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box


def layer_boxes(cell: gdstk.Cell, layer: str) -> list[Box]:
    """Bounding boxes of the shapes of drawing `layer` (a key of rules.DRAW)."""
    lay, dt = R.DRAW[layer]
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == (lay, dt):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def layers_above_met2(cell: gdstk.Cell) -> list[str]:
    """Layers above met2 that the cell draws (a cell with none may sit under a MiM array)."""
    return [k for k in ("via2", "met3", "via3", "met4", "capm") if layer_boxes(cell, k)]


def capm_boxes(cell: gdstk.Cell) -> list[Box]:
    return layer_boxes(cell, "capm")


def _overlap(a: Box, b: Box) -> float:
    w, h = min(a[2], b[2]) - max(a[0], b[0]), min(a[3], b[3]) - max(a[1], b[1])
    return w * h if w > 0 and h > 0 else 0.0


def device_outline(cell: gdstk.Cell) -> Box:
    """Bounding box of the cell's devices (diff, tap, poly): where a MiM costs no area of its own."""
    pts = [q for k in ("diff", "tap", "poly") for b in layer_boxes(cell, k) for q in (b[:2], b[2:])]
    return (min(q[0] for q in pts), min(q[1] for q in pts), max(q[0] for q in pts), max(q[1] for q in pts))


def covered_fraction(cell: gdstk.Cell, layer: str, cover: list[Box]) -> float:
    """Share of the area of `layer`'s shapes lying under the boxes `cover` (assumed disjoint)."""
    shapes = layer_boxes(cell, layer)
    total = sum((b[2] - b[0]) * (b[3] - b[1]) for b in shapes)
    if total == 0:
        raise ValueError(f"cell {cell.name} has no {layer}")
    return sum(_overlap(s, c) for s in shapes for c in cover) / total


# A pin counts as at the edge within the overhang of wells and implants past the metal outline
# (nwell over its n-tap 0.18 um, implant 0.125 um): metal can reach it from outside the block.
EDGE_TOL_UM = 0.5


def edge_pins_ok(drawn, ports: list[str]) -> list[str]:
    """Problems with a block's outline contract: pin names other than `ports`, a pin layer other
    than met1/met2, no single prBoundary, a pin farther than EDGE_TOL_UM inside the prBoundary.
    Empty list = fine."""
    out = []
    if sorted(drawn.pins) != sorted(ports):
        out.append(f"pins {sorted(drawn.pins)} != ports {sorted(ports)}")
    pr = layer_boxes(drawn.cell, "pr_boundary")
    if len(pr) != 1:
        return out + [f"{len(pr)} prBoundary shapes"]
    x0, y0, x1, y1 = pr[0]
    for n, p in drawn.pins.items():
        b = p.box
        if p.layer not in ("met1", "met2"):
            out.append(f"{n} on {p.layer}")
        if min(b[0] - x0, x1 - b[2], b[1] - y0, y1 - b[3]) > EDGE_TOL_UM:
            out.append(f"{n} not at the cell edge: {b}")
    return out


def above_met2_outside_mims(cell: gdstk.Cell) -> list[Box]:
    """Shapes above met2 (via2, met3, via3, met4, capm) outside every MiM's own zone: its capm grown
    by the bottom plate's enclosure (capm.3) and, on the right, by the gap where the block
    generator connects the plates (mim_row.CAP_GAP). Empty = the cell may sit under a MiM array
    but for its own caps."""
    from whirlo.layout.mim_row import CAP_GAP

    cell = cell.copy(f"{cell.name}_flat").flatten()
    zones = [(c[0] - R.M3_ENC_CAPM, c[1] - R.M3_ENC_CAPM, c[2] + CAP_GAP, c[3] + R.M3_ENC_CAPM)
             for c in capm_boxes(cell)]
    out = []
    for k in ("via2", "met3", "via3", "met4", "capm"):
        for b in layer_boxes(cell, k):
            if not any(z[0] - 1e-6 <= b[0] and z[1] - 1e-6 <= b[1] and b[2] <= z[2] + 1e-6
                       and b[3] <= z[3] + 1e-6 for z in zones):
                out.append(b)
    return out
