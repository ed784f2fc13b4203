"""Magic's met4-over-MiM term in a post-layout netlist: which C lines hold it and how much, for any cell.

whirlo/verify/mim_overlap.py gives the coefficient (tech file), the met4 area over a box and the subtraction
from an extracted netlist; this module finds, for every MiM device of a flat R+C extraction, its capm
polygon in the drawn cell (by its w x l) and the nets its plates are on, so the term is taken out of the
C line between the plate's two nets, once per plate, in the bench netlist and therefore in pex_report too
(one correction, mim_overlap's). Pure functions on text and gdstk cells; sizes in um, capacitance in F.
"""
from __future__ import annotations

import re
from collections import defaultdict

import gdstk

from whirlo.layout import rules as R
from whirlo.verify.mim_overlap import met4_over

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
SUBNODE = re.compile(r"\.[tn]\d+$")        # extresist's sub-nodes of a net: XIN.t1, VSS.n12
SIZE_EPS_UM = 0.005                        # one grid step: capm drawn to the 5 nm grid
AREA_EPS_UM2 = 1.0                         # equal-size plates must carry the same met4 within this


class MimMatchError(ValueError):
    """A MiM device of the netlist and the capm shapes of the cell do not pair up."""


def net_of(node: str) -> str:
    """The net a Magic node belongs to (extresist sub-node suffix removed)."""
    return SUBNODE.sub("", node)


def mim_devices(lines: list[str]) -> list[tuple[str, str, float, float]]:
    """(top net, bottom net, w, l) of every MiM device line (X... top bottom MIM_MODEL w= l=)."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3] == MIM_MODEL:
            kv = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
            out.append((net_of(words[1]), net_of(words[2]), float(kv["w"]), float(kv["l"])))
    return out


def capm_areas(cell: gdstk.Cell) -> list[tuple[float, float, float]]:
    """(w, l, met4 um^2 over it) for every capm polygon of the cell, references flattened."""
    flat = cell.copy(f"{cell.name}__pexmim", deep_copy=True).flatten()
    lay, dt = R.DRAW["capm"]
    capm = gdstk.boolean(flat.get_polygons(layer=lay, datatype=dt), [], "or")
    out = []
    for p in capm:
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((x1 - x0, y1 - y0, met4_over(flat, (x0, y0, x1, y1))))
    return out


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= SIZE_EPS_UM


def overlap_pairs(devices: list[tuple[str, str, float, float]], plates: list[tuple[float, float, float]],
                  f_per_um2: float) -> dict[tuple[str, str], float]:
    """{(top net, bottom net): F} of the met4-over-plate term of every device. Devices and capm polygons
    pair up by size (w x l, either orientation); plates of one size must carry the same met4 area (else
    which device has which cannot be told from the netlist). Raise MimMatchError when counts differ."""
    left = list(plates)
    out: dict = defaultdict(float)
    for top, bottom, w, l in devices:
        fits = [i for i, (pw, pl, _) in enumerate(left) if (_same(pw, w) and _same(pl, l)) or
                (_same(pw, l) and _same(pl, w))]
        if not fits:
            raise MimMatchError(f"MiM {w} x {l} um ({top}/{bottom}) has no capm polygon of that size in the cell")
        areas = [left[i][2] for i in fits]
        if max(areas) - min(areas) > AREA_EPS_UM2:
            raise MimMatchError(f"MiMs of {w} x {l} um carry different met4 areas {areas}: cannot assign")
        out[(top, bottom)] += left.pop(fits[0])[2] * f_per_um2
    if left:
        raise MimMatchError(f"{len(left)} capm polygons without a MiM device in the netlist: "
                            f"{[(round(a, 3), round(b, 3)) for a, b, _ in left]}")
    return dict(out)
