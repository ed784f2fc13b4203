"""MiM capacitor unit sky130_fd_pr__cap_mim_m3_1 (capm over met3), with a substrate tap.

Top plate C1 = capm contacted by a via3 array to met4; bottom plate C0 = met3 (capm + capm.3),
extended on the left for the C0 pin. A p-tap strip below the cell is pin VSUB, so that Magic's
extraction names the substrate instead of leaving a floating node (TOOLCHAIN 11).
Reference device: XC1 C1 C0 sky130_fd_pr__cap_mim_m3_1 W=w L=l (um; first terminal = top).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Drawn, cuts, fmt, grow, label, rect, snap, snap_up, subckt
from whirlo.layout.tap import TAP_STRIP_W, tap_strip

# Bottom-plate pin tab: met3 beyond the plate on the left, wide enough for a via2/via3 landing.
C0_TAB = snap_up(2 * R.M3_MIN_W)
# via3 array kept well inside capm (capm.4 is 0.14; more margin is free on a large plate).
VIA3_INSET = 2 * R.CAPM_ENC_VIA3
# met4 top plate inside capm edge (met4 encloses via3 by m4.3, stays clear of the capm edge).
M4_INSET = R.CAPM_ENC_VIA3


def cap_mim_m3_1(w_um: float = 10.0, l_um: float = 10.0, name: str | None = None) -> Drawn:
    """MiM unit of capm w_um x l_um (x, y). Pins C1 (met4, top), C0 (met3, bottom), VSUB (met1)."""
    if min(w_um, l_um) < R.CAPM_MIN_W:
        raise ValueError(f"MiM side < {R.CAPM_MIN_W} um (capm.1)")
    w, l = snap(w_um), snap(l_um)
    name = name or f"mim_w{fmt(w)}_l{fmt(l)}".replace(".", "p")
    cell = gdstk.Cell(name)
    capm = rect(cell, "capm", (0.0, 0.0, w, l))
    m3 = grow(capm, R.M3_ENC_CAPM)
    m3 = rect(cell, "met3", (m3[0] - C0_TAB, m3[1], m3[2], m3[3]))
    cuts(cell, "via3", capm, R.VIA3, R.VIA3_SPACE, VIA3_INSET, VIA3_INSET)
    m4 = rect(cell, "met4", grow(capm, -M4_INSET))
    tab = (m3[0], m3[1], m3[0] + C0_TAB, m3[3])
    y1 = snap(m3[1] - R.M3_SPACE)
    sub = (m3[0], y1 - TAP_STRIP_W, m3[2], y1)
    tap_strip(cell, sub, "p")
    pins = {"C1": label(cell, "C1", "met4", m4), "C0": label(cell, "C0", "met3", tab),
            "VSUB": label(cell, "VSUB", "met1", sub)}
    line = f"XC1 C1 C0 sky130_fd_pr__cap_mim_m3_1 W={fmt(w)} L={fmt(l)}"
    return Drawn(cell, pins, subckt(name, ["C1", "C0", "VSUB"], [line]))
