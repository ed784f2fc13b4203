"""Vertical PNP sky130_fd_pr__pnp_05v5_W3p40L3p40 as Magic's extraction recognises it.

Recognition (libs.tech/magic/sky130A.tech): nwell under the pnp marker (82/44) becomes layer "pnp"
(the base); p+ diffusion inside it is the emitter; the substrate is the collector. The device
name is chosen by emitter area: 11.55 < a < 11.57 um^2 -> W3p40L3p40, i.e. a 3.40 um square.
Drawn here: emitter square (contacted), n-tap base ring in the marked nwell, p-tap collector
ring around the nwell. Implants of neighbouring rings keep nsdm/psdm.1 spacing.
Pins: E (met1, emitter), B (met1, base ring bottom), C (met1, collector ring bottom = substrate).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Drawn, cuts, grow, label, rect, subckt
from whirlo.layout.tap import TAP_STRIP_W, draw_ring, ring_boxes

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
# Diffusion-to-diffusion gap so that the two implants (each diff + psd/nsd.5a) keep nsdm.1 space.
RING_GAP = 2 * R.SDM_ENC_DIFF + R.SDM_SPACE


def pnp_05v5_w3p40l3p40(name: str | None = None) -> Drawn:
    """The 3.40 x 3.40 um vertical PNP (the kit's only large size). Pins C B E."""
    name = name or "pnp_05v5_w3p40l3p40"
    cell = gdstk.Cell(name)
    s = R.PNP_EMITTER
    em = rect(cell, "diff", (0.0, 0.0, s, s))
    rect(cell, "psdm", grow(em, R.SDM_ENC_DIFF))
    cuts(cell, "licon1", em, R.LICON, R.LICON_SPACE, R.DIFF_ENC_LICON_1DIR, R.DIFF_ENC_LICON_1DIR)
    rect(cell, "li1", em)
    cuts(cell, "mcon", em, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON_1DIR, R.M1_ENC_MCON_1DIR)
    rect(cell, "met1", em)
    base_in = grow(em, RING_GAP)
    base_out = draw_ring(cell, base_in, "n")
    well = rect(cell, "nwell", grow(base_out, R.NWELL_ENC_NTAP))
    rect(cell, "pnp_id", well)
    coll_in = grow(base_out, RING_GAP)
    draw_ring(cell, coll_in, "p")
    pins = {"E": label(cell, "E", "met1", em),
            "B": label(cell, "B", "met1", ring_boxes(base_in, TAP_STRIP_W)[0]),
            "C": label(cell, "C", "met1", ring_boxes(coll_in, TAP_STRIP_W)[0])}
    return Drawn(cell, pins, subckt(name, ["C", "B", "E"], [f"XQ1 C B E {MODEL}"]))
