"""Electromigration sizing of wide nets: metal width and via-cut count for a current (A -> um, cuts).

The kit ships no electromigration rules (sky130A: neither the periphery rules nor libs.tech state a
current density). The figure used is the open_pdks maintainers' estimate for SkyWater's aluminium
met1/met2 (0.36 um thick), pro-rated from processes of the same metal: 0.65 mA per um of width
(T. Edwards, open_pdks, sheet "Layer Resistances and Capacitances", "electromigration rules
(estimated)"; quoted on the open-source-silicon forum, 2022-02-19). It is applied to the larger of the
net's DC current and its 16 MHz RMS current, which is conservative: RMS limits (Joule heating) are
higher than the DC (drift) limit for the same line.
For a via cut no estimate exists either; a cut is credited with the current of a line of its own side
(via1 0.15 um -> 0.098 mA, via2 0.20 um -> 0.13 mA), i.e. a cut never carries more than the metal
around it at the line limit: conservative against the usual ~0.1-0.2 mA per cut of 0.15-0.2 um
plugged vias in aluminium processes.
"""
from __future__ import annotations

import math

from whirlo.layout import rules as R

J_M12_A_PER_UM = 0.65e-3           # met1 / met2 line limit (open_pdks estimate, see above)
CUT_SIDE = {"via": R.VIA1, "via2": R.VIA2}
WIDE_W_MAX = 3.0                   # m1.3 / m2.3: wider metal needs the wide-metal spacing (not drawn)


def wire_w(i_a: float, w_min: float) -> float:
    """Width (um, on grid) of a met1/met2 line carrying i_a (A; DC or RMS, the larger), at least
    w_min; ValueError beyond WIDE_W_MAX (the wide-metal spacing rules are not drawn)."""
    if i_a < 0:
        raise ValueError(f"negative current {i_a} A")
    w = max(w_min, even_up(i_a / J_M12_A_PER_UM))
    if w > WIDE_W_MAX:
        raise ValueError(f"{i_a * 1e3:.2f} mA needs a {w:.2f} um line, above the {WIDE_W_MAX} um drawn here")
    return w


def even_up(v: float) -> float:
    """v (um) rounded up to an even number of grid steps, so that a line centred on the grid has
    its edges on the grid too."""
    return round(math.ceil(v / (2 * R.GRID) - 1e-6) * 2 * R.GRID, 4)


def cuts_needed(i_a: float, via: str = "via") -> int:
    """Via cuts (of layer `via`: "via" = via1, "via2") that carry i_a (A) at the line limit."""
    return max(1, math.ceil(i_a / (J_M12_A_PER_UM * CUT_SIDE[via]) - 1e-9))
