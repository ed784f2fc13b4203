"""Precision poly resistor sky130_fd_pr__res_xhigh_po (~2 kohm/sq) as Magic recognises it.

Recognition (libs.tech/magic/sky130A.tech, cifinput "uhrpoly"/"xpc", extract "res_xhigh_po"):
poly under urpm (79/20), npc and psdm; the body is marked with poly_res (66/13); poly outside
poly_res is the contact head (xpc), grown 0.08 into the body; Magic reports l = body + 0.16, which
equals the drawn poly_res length. So the reference L is the poly_res length, W the poly width.
Resistor runs along y: head R0 at the bottom, head R1 at the top; p-tap strip VSUB on the right.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import (EPS, Drawn, cut_count, cuts, fmt, grow, label, rect, snap, subckt)
from whirlo.layout.tap import TAP_STRIP_W, tap_strip

MODEL = "sky130_fd_pr__res_xhigh_po"   # + _0p35 ... width suffix


def _head(cell: gdstk.Cell, w: float, y0: float, y1: float) -> tuple:
    """Contact head poly (x 0..w, y0..y1): licon slots, li1, mcon, met1; return the met1 box."""
    head = rect(cell, "poly", (0.0, y0, w, y1))
    e = R.RES_HEAD_ENC_LICON
    n = cut_count(w - 2 * e, R.RES_LICON_W, R.RES_LICON_SPACE)
    pitch = R.RES_LICON_W + R.RES_LICON_SPACE
    x = snap(w / 2 - ((n - 1) * pitch + R.RES_LICON_W) / 2)
    for i in range(n):
        rect(cell, "licon1", (x + i * pitch, y0 + e, x + i * pitch + R.RES_LICON_W, y1 - e))
    li = rect(cell, "li1", head)
    cuts(cell, "mcon", li, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON_1DIR, R.M1_ENC_MCON_1DIR)
    return rect(cell, "met1", head)


def res_xhigh_po(w_um: float = 0.35, l_um: float = 10.0, name: str | None = None) -> Drawn:
    """res_xhigh_po of width w_um (one of the kit widths) and length l_um (poly_res length).

    Pins R0 (bottom head, met1), R1 (top head, met1), VSUB (p-tap, met1).
    """
    if not any(abs(w_um - a) < EPS for a in R.RES_W_ALLOWED):
        raise ValueError(f"res_xhigh_po width {w_um} not in kit widths {R.RES_W_ALLOWED}")
    if l_um < 2 * R.RES_HEAD_ENC_LICON + R.POLY_MIN_W:
        raise ValueError(f"res_xhigh_po length {l_um} um too short")
    w, l = snap(w_um), snap(l_um)
    name = name or f"res_xhigh_w{fmt(w)}_l{fmt(l)}".replace(".", "p")
    cell = gdstk.Cell(name)
    ov = R.RES_HEAD_ENC_LICON          # head poly reaches this far under poly_res (Magic xpc)
    m1_r0 = _head(cell, w, ov - R.RES_HEAD_L, ov)
    m1_r1 = _head(cell, w, l - ov, l - ov + R.RES_HEAD_L)
    rect(cell, "poly", (0.0, ov, w, l - ov))
    rect(cell, "poly_res", (0.0, 0.0, w, l))
    poly = (0.0, ov - R.RES_HEAD_L, w, l - ov + R.RES_HEAD_L)
    rect(cell, "npc", grow(poly, R.NPC_ENC_RES))
    psdm = rect(cell, "psdm", grow(poly, R.PSDM_ENC_RES))
    urpm = grow(poly, max(R.URPM_ENC_POLY, (R.URPM_MIN_W - w) / 2), R.URPM_ENC_POLY)
    urpm = rect(cell, "urpm", urpm)
    # tap: poly.9 from the resistor, its psdm (tap + psd.5a) psdm.1 from the resistor's psdm
    x0 = snap(max(w + R.RES_DIFF_SPACE, psdm[2] + R.SDM_SPACE + R.SDM_ENC_DIFF, urpm[2]))
    sub = (x0, poly[1], x0 + TAP_STRIP_W, poly[3])
    tap_strip(cell, sub, "p")
    pins = {"R0": label(cell, "R0", "met1", m1_r0), "R1": label(cell, "R1", "met1", m1_r1),
            "VSUB": label(cell, "VSUB", "met1", sub)}
    # Magic extracts the width-specific kit subcircuit (e.g. _0p35), whose only size is L.
    line = f"XR1 R0 R1 VSUB {MODEL}_{fmt(w).replace('.', 'p')} L={fmt(l)}"
    return Drawn(cell, pins, subckt(name, ["R0", "R1", "VSUB"], [line]))
