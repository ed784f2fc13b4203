"""Layout faults planted in copies of drawn cells (gdstk, um): the generators and the source tree are never
changed. Each function returns a new Drawn whose reference netlist is the CLEAN one, so LVS compares the
faulted geometry with what should have been drawn.
"""
from __future__ import annotations

from contextlib import contextmanager
from dataclasses import replace as _replace

import gdstk

from whirlo.layout import cap_bank as cb
from whirlo.layout import rules as R
from whirlo.layout.geom import Drawn, snap

MISSIZE_FRACTION = 0.9          # mis-sized MiM unit: side drawn at this fraction (keeps every spacing rule)
SPACE_CUT_FRACTION = 0.5        # MiM generator spacing cut: capm-to-capm gap at this fraction of capm.2a


def _layer(cell: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    """Top-level polygons of `cell` on the drawing layer `name` (a key of rules.DRAW)."""
    return [p for p in cell.polygons if (p.layer, p.datatype) == R.DRAW[name]]


def _touching(polys: list[gdstk.Polygon], box: tuple) -> list[gdstk.Polygon]:
    """The polygons of `polys` that overlap the box (x0, y0, x1, y1)."""
    rect = gdstk.rectangle(box[:2], box[2:])
    return [p for p in polys if gdstk.boolean(p, rect, "and")]


def renamed(d: Drawn, name: str) -> tuple[gdstk.Cell, Drawn]:
    """A copy of d's cell named `name` (reference netlist unchanged, still the clean subcircuit)."""
    cell = d.cell.copy(name)
    return cell, Drawn(cell, d.pins, d.spice)


def guard_ring_deleted(d: Drawn, name: str) -> Drawn:
    """Every p+ tap polygon (tap AND psdm, outside the nwell) of a flat cell removed: the NMOS ring is gone."""
    cell, out = renamed(d, name)
    psdm = _layer(cell, "psdm")
    nwell = _layer(cell, "nwell")
    ring = [p for p in _layer(cell, "tap")
            if gdstk.boolean(p, psdm, "and") and not gdstk.boolean(p, nwell, "and")]
    if not ring:
        raise AssertionError(f"planted fault: no p+ ring polygon found in {d.cell.name}")
    cell.remove(*ring)
    return out


def net_shorted(d: Drawn, name: str, a: str, b: str) -> Drawn:
    """An L-shaped bar on pin a's metal from pin a's pad to pin b's pad: nets a and b shorted."""
    pa, pb = d.pins[a], d.pins[b]
    if pa.layer != pb.layer:
        raise ValueError(f"short {a}-{b}: pins on {pa.layer} and {pb.layer}, need one layer")
    cell, out = renamed(d, name)
    lay, dt = R.DRAW[pa.layer]
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = pa.box, pb.box
    cell.add(gdstk.rectangle((min(ax0, bx0), ay0), (max(ax1, bx1), ay1), layer=lay, datatype=dt))
    cell.add(gdstk.rectangle((bx0, min(ay0, by0)), (bx1, max(ay1, by1)), layer=lay, datatype=dt))
    return out


def net_opened(d: Drawn, name: str, pin: str, via_layer: str) -> Drawn:
    """Every `via_layer` cut under the metal polygons that touch pin's pad removed: the pin's wire stays,
    but no longer reaches the devices below it."""
    p = d.pins[pin]
    cell, out = renamed(d, name)
    wire = _touching(_layer(cell, p.layer), p.box)
    cuts = [c for c in _layer(cell, via_layer) if gdstk.boolean(c, wire, "and")]
    if not cuts:
        raise AssertionError(f"planted fault: no {via_layer} under pin {pin}'s wire")
    cell.remove(*cuts)
    return out


def mim_missized(group: str, name: str) -> Drawn:
    """cap_bank with one plate of `group` (C1: a XIN load unit) drawn MISSIZE_FRACTION of the unit side."""
    f = cb.floorplan(cb.plan())
    i = next(i for i, u in enumerate(f.units) if u.group == group and not u.ring)
    x0, y0, x1, _ = f.units[i].box
    side = snap((x1 - x0) * MISSIZE_FRACTION)
    f.units[i] = _replace(f.units[i], box=(x0, y0, snap(x0 + side), snap(y0 + side)))
    d = cb.draw(f, name)
    return Drawn(d.cell, d.pins, cb.cap_bank().spice)


@contextmanager
def _gap_shared(gap_um: float):
    """The bank generator's capm-to-capm gap on a shared bottom plate (GAP_SHARED, read by floorplan from
    its own module, wherever that lives) set to gap_um for the block, restored after."""
    where = cb.floorplan.__globals__
    old = where["GAP_SHARED"]
    where["GAP_SHARED"] = gap_um
    try:
        yield
    finally:
        where["GAP_SHARED"] = old


def mim_spacing_cut(name: str) -> Drawn:
    """cap_bank drawn by its generator with the C1 array's capm gap (GAP_SHARED, capm.2a) cut by
    SPACE_CUT_FRACTION, as if the rule constant had been mistyped."""
    with _gap_shared(snap(R.CAPM_2A_SPACE * SPACE_CUT_FRACTION)):
        return cb.draw(cb.floorplan(cb.plan()), name)
