"""Row frame and drawing pieces shared by the static CMOS logic cells (lg_inv, lg_nor2), gdstk, um.

A logic cell is one row, origin at its lower-left corner, gates vertical:
  VSS rail (p-tap + met1, y 0..RAIL_H) | nfet diffusion (top at y_n1) | gap: poly input pads |
  pfet diffusion (bottom at y_p0, in the nwell) | VDD rail (n-tap + met1).
Every cell of the family has the same rail heights (ROW_WN_UM, ROW_WP_UM), and keeps diff, poly and
met2 half a spacing from its left/right edges, so cells abut into one row (xo_ctrl) with merged
rails, wells and implants. Inputs and outputs leave on vertical met2 strips that reach the top
edge; only poly crosses the gap between the two diffusions, so every signal is on a distinct track.
"""
from __future__ import annotations

from typing import NamedTuple

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, cuts, grow, rect, snap, snap_up
from whirlo.layout.tap import TAP_STRIP_W

ROW_WN_UM = 0.42                  # widest nfet of the family (lg_inv, lg_nor2): fixes the row height
ROW_WP_UM = 1.68                  # widest pfet of the family (lg_nor2 series pair)
RAIL_H = TAP_STRIP_W              # contacted tap under each met1 rail (licon.7)
EDGE_DIFF = R.DIFF_SPACE / 2      # difftap.3 split between two abutted cells
EDGE_POLY = R.POLY_SPACE / 2      # poly.2 split between two abutted cells
EDGE_M2 = R.M2_SPACE / 2          # m2.2 split between two abutted cells
RAIL_CUT_END = snap_up(max(R.LICON_SPACE, R.MCON_SPACE) / 2)   # licon.2 / ct.2 across a cell joint
COL_HALF = R.LICON / 2 + R.DIFF_ENC_LICON_1DIR    # contact column centre to diff end (licon.5c)
SD_GAP = R.LICON / 2 + R.LICON_GATE_SPACE         # contact column centre to gate edge (licon.11)
PAD_HALF_X = R.LICON / 2 + R.POLY_ENC_LICON_1DIR  # pad licon centre to pad poly end (licon.8a)
# Pad li: licon + li.5 enclosure, and long enough for li.6 area (one grid step above, so that
# rounding never decides the check).
PAD_LI_X = max(R.LICON / 2 + R.LI_ENC_LICON_1DIR, snap_up(R.LI_MIN_AREA / R.LICON) / 2 + R.GRID)
PAD_DY = R.POLY_LICON_DIFF_SPACE  # licon.14: pad licon bottom above the nfet diffusion
PDIFF_DY = PAD_DY + R.LICON + R.POLY_LICON_PDIFF_SPACE   # nfet diff top to pfet diff bottom
NWELL_DY = PDIFF_DY - R.NWELL_ENC_PDIFF                 # nfet diff top to nwell edge (difftap.8)
NPC_LO = PAD_DY - R.NPC_ENC_POLY_LICON                  # npc band above the nfet diff (licon.15)
M1_PAD_W = snap_up(max(R.MCON + 2 * R.M1_ENC_MCON_1DIR, R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR))
M1_PAD_H = snap_up(max(R.MCON + 2 * R.M1_ENC_MCON, R.VIA1 + 2 * R.M1_ENC_VIA1,
                       R.M1_MIN_AREA / M1_PAD_W))       # m1.4/5, via.4a/5a, m1.6
M2_W = snap_up(R.VIA1 + 2 * R.M2_ENC_VIA1)              # met2 strip width (m2.4)
M2_END = snap_up(R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR)       # strip end beyond the via centre (m2.5)
TRACK_MIN = M2_W + R.M2_SPACE     # closest met2 strip pitch (m2.2)


class Frame(NamedTuple):
    """Heights of a logic row (um): nfet diff bottom/top, pad licon bottom, pfet diff bottom, rails."""
    width: float
    y_n0: float
    y_n1: float
    y_pad: float
    y_p0: float
    vss: Box
    vdd: Box


def check_widths(wn_um: float, wp_um: float) -> None:
    """Raise ValueError if a device does not fit the family's row (or is below difftap.2)."""
    if not R.FET_MIN_W <= wn_um <= ROW_WN_UM or not R.FET_MIN_W <= wp_um <= ROW_WP_UM:
        raise ValueError(f"logic row holds nfet {R.FET_MIN_W}..{ROW_WN_UM} um and pfet "
                         f"{R.FET_MIN_W}..{ROW_WP_UM} um, not {wn_um} / {wp_um}")


def _rail(cell: gdstk.Cell, box: Box, implant: str) -> Box:
    """Contacted tap rail across the full cell width; cuts stay RAIL_CUT_END from the ends."""
    rect(cell, "tap", box)
    cuts(cell, "licon1", box, R.LICON, R.LICON_SPACE, RAIL_CUT_END, R.TAP_ENC_LICON_1DIR)
    rect(cell, "li1", box)
    cuts(cell, "mcon", box, R.MCON, R.MCON_SPACE, RAIL_CUT_END, R.TAP_ENC_LICON_1DIR)
    return rect(cell, "met1", box)


def frame(cell: gdstk.Cell, width: float) -> Frame:
    """Draw rails, implant bands, nwell and the npc band of a row `width` um wide."""
    w = snap(width)
    y_n0 = RAIL_H + R.DIFF_SPACE
    y_n1 = y_n0 + ROW_WN_UM
    y_p0 = y_n1 + PDIFF_DY
    y_t0 = y_p0 + ROW_WP_UM + R.DIFF_SPACE
    vss = _rail(cell, (0.0, 0.0, w, RAIL_H), "psdm")
    vdd = _rail(cell, (0.0, y_t0, w, y_t0 + RAIL_H), "nsdm")
    # Implant bands abut one another (no nsdm/psdm.1 spacing to meet) and run past both edges.
    e = R.SDM_ENC_DIFF
    y_nw = y_n1 + NWELL_DY
    rect(cell, "psdm", (-e, -e, w + e, RAIL_H + e))
    rect(cell, "nsdm", (-e, RAIL_H + e, w + e, y_nw))
    rect(cell, "psdm", (-e, y_nw, w + e, y_t0 - e))
    rect(cell, "nsdm", (-e, y_t0 - e, w + e, vdd[3] + e))
    rect(cell, "nwell", (-R.NWELL_ENC_NTAP, y_nw, w + R.NWELL_ENC_NTAP, vdd[3] + R.NWELL_ENC_NTAP))
    # One npc band over all poly pads: abutted cells' bands merge (npc.2 spacing never arises).
    rect(cell, "npc", (0.0, y_n1 + NPC_LO, w, y_n1 + PAD_DY + R.LICON + R.NPC_ENC_POLY_LICON))
    return Frame(w, y_n0, y_n1, y_n1 + PAD_DY, y_p0, vss, vdd)


def diffusion(cell: gdstk.Cell, cols: list[float], y0: float, w_um: float) -> Box:
    """Diffusion from the first to the last contact column (centres `cols`), w_um high at y0."""
    return rect(cell, "diff", (cols[0] - COL_HALF, y0, cols[-1] + COL_HALF, y0 + w_um))


def column(cell: gdstk.Cell, xc: float, diff: Box, rail: Box | None = None) -> Box:
    """Licon column at xc in `diff` with its li strip (joined to `rail` if given); return li box."""
    col = (xc - R.LICON / 2, diff[1], xc + R.LICON / 2, diff[3])
    lic = cuts(cell, "licon1", col, R.LICON, R.LICON_SPACE, 0.0, R.DIFF_ENC_LICON_1DIR)
    li = grow(lic, 0.0, R.LI_ENC_LICON_1DIR)
    if rail is not None:
        li = (li[0], min(li[1], rail[1] + RAIL_H / 2), li[2], max(li[3], rail[3] - RAIL_H / 2))
    return rect(cell, "li1", li)


def gate(cell: gdstk.Cell, x0: float, l_um: float, fr: Frame) -> Box:
    """Vertical poly gate from below the nfet to above the pfet row (poly.8 endcaps)."""
    return rect(cell, "poly", (x0, fr.y_n1 - ROW_WN_UM - R.POLY_ENDCAP, x0 + l_um,
                               fr.y_p0 + ROW_WP_UM + R.POLY_ENDCAP))


def m1_via(cell: gdstk.Cell, xc: float, yc: float, mcon: bool = True, via: bool = True) -> Box:
    """met1 pad at (xc, yc) with an mcon down to li and a via1 up to met2 (each optional)."""
    c = (xc, yc, xc, yc)
    if mcon:
        rect(cell, "mcon", grow(c, R.MCON / 2))
    if via:
        rect(cell, "via", grow(c, R.VIA1 / 2))
    return rect(cell, "met1", grow(c, M1_PAD_W / 2, M1_PAD_H / 2))


def centre_y(box: Box) -> float:
    """y centre of a box, on the grid."""
    return snap((box[1] + box[3]) / 2)


def input_pad(cell: gdstk.Cell, g: Box, xc: float, fr: Frame) -> float:
    """Poly pad from gate `g` to a licon centred at xc in the gap, up to met1 + via1.

    Returns the y centre of the via (the input's met2 strip starts there).
    """
    y0 = fr.y_pad
    lic = rect(cell, "licon1", (xc - R.LICON / 2, y0, xc + R.LICON / 2, y0 + R.LICON))
    rect(cell, "poly", (min(g[0], xc - PAD_HALF_X), y0 - R.POLY_ENC_LICON,
                        max(g[2], xc + PAD_HALF_X), lic[3] + R.POLY_ENC_LICON))
    rect(cell, "li1", (xc - PAD_LI_X, y0, xc + PAD_LI_X, lic[3]))
    yc = snap(y0 + R.LICON / 2)
    m1_via(cell, xc, yc)
    return yc


def m2_strip(cell: gdstk.Cell, xc: float, y_via: float, y_top: float) -> Box:
    """Vertical met2 strip at xc from just below a via centred at y_via up to y_top."""
    return rect(cell, "met2", (xc - M2_W / 2, y_via - M2_END, xc + M2_W / 2, y_top))


def first_column(l_um: float) -> tuple[float, float]:
    """(x of the A input pad, x of contact column 0) for a cell whose gate 0 takes input A.

    The pad sits left of gate 0; column 1 (the output track) must be TRACK_MIN right of it.
    """
    x_pad = max(EDGE_POLY + PAD_HALF_X, EDGE_M2 + M2_W / 2, R.M1_SPACE / 2 + M1_PAD_W / 2)
    c0 = max(EDGE_DIFF + COL_HALF, x_pad + TRACK_MIN - pitch(l_um))
    return snap_up(x_pad), snap_up(c0)


def pitch(l_um: float) -> float:
    """Contact column pitch for gate length l_um."""
    return snap(2 * SD_GAP + l_um)
