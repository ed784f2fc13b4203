"""Substrate / well taps and guard rings.

A tap strip is one box where tap diffusion, li1 and met1 coincide; licons and mcons run along it.
Kind "p" = p+ tap (psdm) to the p-substrate, kind "n" = n+ tap (nsdm) to an nwell the caller draws.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, cuts, grow, height, label, rect, snap, subckt, width

# Strip width across: licon plus the tap enclosure on both long sides (licon.7).
TAP_STRIP_W = R.LICON + 2 * R.TAP_ENC_LICON_1DIR
# Enclosure of licon/mcon rows at the strip ends; li.5 (0.08) also keeps ring corners clear (ct.2).
TAP_END_ENC = R.LI_ENC_LICON_1DIR
IMPLANT = {"p": "psdm", "n": "nsdm"}


def tap_strip(cell: gdstk.Cell, box: Box, kind: str) -> Box:
    """Draw a contacted tap strip filling `box` (um) with tap, implant, licon, li1, mcon, met1.

    The strip runs along its longer side. Returns the implant box (tap grown by nsd/psd.5a).
    """
    if kind not in IMPLANT:
        raise ValueError(f"tap kind must be 'p' or 'n', not {kind!r}")
    along_x = width(box) >= height(box)
    ex, ey = (TAP_END_ENC, R.TAP_ENC_LICON_1DIR) if along_x else (R.TAP_ENC_LICON_1DIR, TAP_END_ENC)
    rect(cell, "tap", box)
    cuts(cell, "licon1", box, R.LICON, R.LICON_SPACE, ex, ey)
    rect(cell, "li1", box)
    cuts(cell, "mcon", box, R.MCON, R.MCON_SPACE, ex, ey)
    rect(cell, "met1", box)
    return rect(cell, IMPLANT[kind], grow(box, R.SDM_ENC_DIFF))


def ring_boxes(inner: Box, w: float = TAP_STRIP_W) -> list[Box]:
    """The four strips (bottom, top, left, right) of a ring of width w around `inner` (um)."""
    x0, y0, x1, y1 = inner
    return [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
            (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]


def draw_ring(cell: gdstk.Cell, inner: Box, kind: str, w: float = TAP_STRIP_W) -> Box:
    """Draw a continuous contacted tap ring around `inner`; return the ring's outer box (um).

    The implant ring (tap +0.125, nsd/psd.5a) is drawn as one frame; inside it the caller's own
    implant must abut or keep nsdm.1 spacing.
    """
    for b in ring_boxes(inner, w):
        tap_strip(cell, b, kind)
    return grow(inner, w)


def guard_ring(inner_w: float = 5.0, inner_h: float = 5.0, kind: str = "p",
               name: str | None = None) -> Drawn:
    """A p+ (kind "p", pin VSUB) or n+ (kind "n", pin VPWR, nwell drawn) guard ring cell.

    inner_w, inner_h: clear inside size in um (origin at its lower-left corner).
    Pin on met1 along the bottom strip. Reference subcircuit has the pin only (no devices).
    """
    inner = (0.0, 0.0, snap(inner_w), snap(inner_h))
    pin = "VSUB" if kind == "p" else "VPWR"
    name = name or f"guard_ring_{kind}_{_um(inner_w)}x{_um(inner_h)}"
    cell = gdstk.Cell(name)
    outer = draw_ring(cell, inner, kind)
    if kind == "n":
        rect(cell, "nwell", grow(outer, R.NWELL_ENC_NTAP))
    pins = {pin: label(cell, pin, "met1", ring_boxes(inner)[0])}
    return Drawn(cell, pins, subckt(name, [pin], []))


def tap_cell(length: float = 2.0, kind: str = "p", name: str | None = None) -> Drawn:
    """A stand-alone horizontal tap strip `length` um long; p: pin VSUB, n: pin VPWR (in nwell)."""
    box = (0.0, 0.0, snap(length), TAP_STRIP_W)
    pin = "VSUB" if kind == "p" else "VPWR"
    name = name or f"tap_{kind}_{_um(length)}"
    cell = gdstk.Cell(name)
    tap_strip(cell, box, kind)
    if kind == "n":
        rect(cell, "nwell", grow(box, R.NWELL_ENC_NTAP))
    pins = {pin: label(cell, pin, "met1", box)}
    return Drawn(cell, pins, subckt(name, [pin], []))


def _um(v: float) -> str:
    """Size for a cell name: 2.5 -> '2p5'."""
    return f"{v:g}".replace(".", "p")
