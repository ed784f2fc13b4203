"""Via stacks between li1 and met4 (one net), drawn into a cell or as a stand-alone cell.

Each level's metal is the given box; cuts are centred arrays with the larger of the two
one-direction enclosures on every side, so the stack is legal in any orientation.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, Drawn, cuts, height, label, rect, snap, subckt, width

METALS = ["li1", "met1", "met2", "met3", "met4"]
# cut between METALS[i] and METALS[i+1]: (layer, size, space, enclosure)
CUTS = [
    ("mcon", R.MCON, R.MCON_SPACE, R.M1_ENC_MCON_1DIR),                            # ct.2, m1.5
    ("via", R.VIA1, R.VIA1_SPACE, max(R.M1_ENC_VIA1_1DIR, R.M2_ENC_VIA1_1DIR)),    # via.5a, m2.5
    ("via2", R.VIA2, R.VIA2_SPACE, max(R.M2_ENC_VIA2_1DIR, R.M3_ENC_VIA2_1DIR)),   # via2.4a/.5
    ("via3", R.VIA3, R.VIA3_SPACE, max(R.M3_ENC_VIA3_1DIR, R.M4_ENC_VIA3)),        # via3.5, m4.3
]
MIN_AREA = {"li1": R.LI_MIN_AREA, "met1": R.M1_MIN_AREA, "met2": R.M2_MIN_AREA,
            "met3": R.M3_MIN_AREA, "met4": R.M4_MIN_AREA}


def draw_stack(cell: gdstk.Cell, box: Box, bottom: str = "li1", top: str = "met4") -> Box:
    """Draw metals bottom..top on `box` (um) with cut arrays between; return the snapped box.

    Raises ValueError if the box is below a layer's minimum area or holds no cut.
    """
    lo, hi = METALS.index(bottom), METALS.index(top)
    if hi <= lo:
        raise ValueError(f"via stack needs top above bottom ({bottom} -> {top})")
    for layer in METALS[lo:hi + 1]:
        if width(box) * height(box) < MIN_AREA[layer] - EPS:
            raise ValueError(f"via stack box {box} below {layer} minimum area {MIN_AREA[layer]}")
        b = rect(cell, layer, box)
    for layer, size, space, enc in CUTS[lo:hi]:
        cuts(cell, layer, b, size, space, enc, enc)
    return b


def via_stack(w_um: float = 0.6, h_um: float = 0.6, bottom: str = "met1", top: str = "met4",
              name: str | None = None) -> Drawn:
    """Stand-alone via stack cell of w_um x h_um; pins A (top metal) and A on the bottom metal.

    The reference subcircuit has port A only: a via stack holds no device.
    """
    name = name or f"via_{bottom}_{top}_{w_um:g}x{h_um:g}".replace(".", "p")
    cell = gdstk.Cell(name)
    box = draw_stack(cell, (0.0, 0.0, snap(w_um), snap(h_um)), bottom, top)
    pins = {"A": label(cell, "A", top, box)}
    return Drawn(cell, pins, subckt(name, ["A"], []))
