"""A row of MiM caps (cap_mim_m3_1) over a band of the block generator, each connected to the
band's channel tracks in the gap on its right (gdstk, um).

Per cap: capm W x L, met3 bottom plate (capm.3), via3 array and met4 top plate inside capm.
Gap right of the cap (the cap's own connection room):
  bottom plate : a met3 tab from the plate at its track's height, via2 down onto the track,
                 via2 kept capm.8 outside the capm;
  top plate    : a met4 strap from the top plate at its track's height to a via3 / met3 pad / via2
                 stack whose pad keeps capm.11 (Magic 1.34 um) from this cap and the next one.
Nothing else of the block uses met3 or met4, so the caps may cover every device and track.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, cuts, grow, rect, snap, snap_up

MARGIN = 0.05                                        # beyond a spacing rule, so rounding never decides
VIA3_INSET = 2 * R.CAPM_ENC_VIA3                     # via3 array inside capm (capm.4 with margin)
M4_INSET = R.CAPM_ENC_VIA3                           # met4 top plate inside capm
PAD3 = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, R.M3_MIN_AREA ** 0.5))    # via3.5, m3.6
STRAP4_W = snap_up(max(R.VIA3 + 2 * R.M4_ENC_VIA3, R.M4_MIN_W))               # m4.3, m4.1
TAB_H = snap_up(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR)    # via2.5
VIA2_X = snap_up(R.CAPM_VIA2_SPACE + MARGIN + R.VIA2 / 2)   # via2 centre past capm (capm.8)
PAD_X = snap_up(R.CAPM_M3_SPACE + MARGIN + PAD3 / 2)  # pad centre past capm (capm.11)
CAP_GAP = snap_up(2 * (R.CAPM_M3_SPACE + MARGIN) + PAD3)   # capm to the next capm in a row
# a track must lie this far inside the capm's y span: the strap within the met4 plate
TRACK_INSET = snap_up(M4_INSET + STRAP4_W / 2 + MARGIN)
CAP_HALO = snap_up((R.CAPM_M3_SPACE + R.M3_ENC_CAPM) / 2 + MARGIN)   # half the capm gap across bands


def landing_xs(caps: list, x0: float) -> list:
    """[(net, x)] of the via2 landings of caps [(name, w, l, top net, bottom net)] placed from x0
    (what cap_row will draw; the channel packs its tracks with them)."""
    out, x = [], x0
    for _, w, _, net_t, net_b in caps:
        x1 = snap(x + w)
        out += [(net_b, snap(x1 + VIA2_X)), (net_t, snap(x1 + PAD_X))]
        x = snap(x1 + CAP_GAP)
    return out


def cap_row(cell: gdstk.Cell, caps: list, x0: float, ys: dict, y_centre: float,
            y_floor: float) -> tuple[list, float, float]:
    """Draw caps [(name, w, l, top net, bottom net)] from x0 with their connections to tracks at
    ys {net: y}; each cap centred on y_centre, moved to cover its two tracks, never below y_floor.
    Return (landings [(net, x)] on the tracks, x after the row, top y of the highest capm)."""
    landings, x, y_top = [], x0, y_floor
    for name, w, l, net_t, net_b in caps:
        yt, yb = ys[net_t], ys[net_b]
        lo, hi = min(yt, yb) - TRACK_INSET, max(yt, yb) + TRACK_INSET
        if hi - lo > l:
            raise ValueError(f"{name}: its tracks span {hi - lo:.2f} um, more than its side {l}")
        y0 = snap(max(min(max(y_centre - l / 2, hi - l), lo), y_floor))
        if y0 > lo + 1e-6:
            raise ValueError(f"{name}: no room above the band floor for its tracks")
        capm = rect(cell, "capm", (x, y0, x + w, y0 + l))
        cuts(cell, "via3", capm, R.VIA3, R.VIA3_SPACE, VIA3_INSET, VIA3_INSET)
        m4 = rect(cell, "met4", grow(capm, -M4_INSET))
        rect(cell, "met3", grow(capm, R.M3_ENC_CAPM))
        xv = snap(capm[2] + VIA2_X)
        rect(cell, "met3", (capm[2], yb - TAB_H / 2, xv + R.VIA2 / 2 + R.M3_ENC_VIA2_1DIR, yb + TAB_H / 2))
        _sq(cell, "via2", xv, yb, R.VIA2)
        xp = snap(capm[2] + PAD_X)
        rect(cell, "met4", (m4[2] - R.GRID, yt - STRAP4_W / 2, xp + PAD3 / 2, yt + STRAP4_W / 2))
        _sq(cell, "met3", xp, yt, PAD3)
        _sq(cell, "via3", xp, yt, R.VIA3)
        _sq(cell, "via2", xp, yt, R.VIA2)
        landings += [(net_b, xv), (net_t, xp)]
        x = snap(capm[2] + CAP_GAP)
        y_top = max(y_top, capm[3])
    return landings, x, y_top


def _sq(cell: gdstk.Cell, layer: str, x: float, y: float, size: float) -> Box:
    return rect(cell, layer, (x - size / 2, y - size / 2, x + size / 2, y + size / 2))
