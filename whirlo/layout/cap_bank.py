"""Pierce load capacitor bank: the plates of cell cap_bank and the netlists of the bank (gdstk, um).

Every plate (cap_bank_plan.py: C1a C1b on XIN, C2P on XOUT, T0..T4 on NT0..NT4) is one cap_mim_m3_1 with
its met3 bottom plate on VSS, drawn whole with its two drops in a strip above it (cap_bank_draw.py). The
top cell (whirlo_xo16m) makes each plate a frame of its floorplan with circuit islands under it and draws
the plates straight into itself (draw_plates); the trim switches are the separate block trim_sw.
Standalone (cell cap_bank, for its own DRC / LVS): the plates in one row on one met3 sheet, C1a and C1b
bridged on met4, one pin per net.
`python -m whirlo.layout.cap_bank netlist` rewrites netlist/cap_bank.spice, trim_sw.spice and xo_load.spice
(they depend on the spec and the plan only, never on where the top cell puts the plates).
"""
from __future__ import annotations

import sys

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.cap_bank_draw import M4_INSET, bottom, drop_xs, drops, plate, poly
from whirlo.layout.cap_bank_net import bank_ports, bank_text, load_text, sw_text
from whirlo.layout.cap_bank_plan import (ASPECT_MAX, CELL, LOAD_NETLIST_NAME, MIM_DW_UM, NETLIST_NAME, SW_NETLIST_NAME,
                                         Plan, Plate, dnl_errors, plan, plate_c, switch_size)
from whirlo.layout.geom import EPS, Box, Drawn, label, snap, sub_label

__all__ = ["ASPECT_MAX", "MIM_DW_UM", "Plan", "Plate", "cap_bank", "dnl_errors", "draw_plates", "plan", "plate_c",
           "switch_size"]

ROW_GAP = 3.0             # standalone: between neighbouring plates (capm.2a, met4 space and the bridge)
BRIDGE_W = 2.0            # standalone: met4 bridge C1a-C1b and the met3 sheet's links between plates


def draw_plates(cell: gdstk.Cell, p: Plan, boxes: dict, xs: dict | None = None, sides: dict | None = None,
                strict: bool = True) -> dict:
    """Draw every plate at its capm box ({name: box}) with its drops at xs {name: (x top, x VSS)} (default:
    drop_xs of the plate alone) in its strip on sides {name: "T" | "B"} (default T). Return {name: {net:
    met2 pin box}} with the plate's top net and VSS. strict: a box must be its plate's planned size (tests
    plant mis-sized plates with strict=False)."""
    out = {}
    for q in p.plates:
        b = boxes[q.name]
        if strict and (abs((b[2] - b[0]) - q.w) > EPS or abs((b[3] - b[1]) - q.h) > EPS):
            raise ValueError(f"plate {q.name} placed {b}, planned {q.w} x {q.h}")
        plate(cell, b)
        poly(cell, "met3", [bottom(b)])
        xt, xv = (xs or {}).get(q.name) or drop_xs(b, [])
        pt, pv = drops(cell, b, xt, xv, (sides or {}).get(q.name, "T"))
        out[q.name] = {q.top: pt, "VSS": pv}
    return out


def row_boxes(p: Plan) -> dict:
    """Standalone placement: the plates left to right in plan order, bottoms on y = 0, ROW_GAP apart."""
    out, x = {}, 0.0
    for q in p.plates:
        out[q.name] = (x, 0.0, snap(x + q.w), q.h)
        x = snap(x + q.w + ROW_GAP)
    return out


def link_shapes(p: Plan, boxes: dict) -> tuple[list, list]:
    """Standalone: met3 links joining neighbouring plates' bottom plates along their bottoms (one VSS sheet)
    and met4 bridges between neighbours of the same top net (C1a-C1b)."""
    order = [q.name for q in p.plates]
    links, bridges = [], []
    for a, b in zip(order, order[1:]):
        ba, bb = boxes[a], boxes[b]
        links.append((ba[2], ba[1] - R.M3_ENC_CAPM, bb[0], snap(ba[1] + BRIDGE_W)))
        if p.plate(a).top == p.plate(b).top:
            bridges.append((snap(ba[2] - M4_INSET), snap(ba[1] + M4_INSET), snap(bb[0] + M4_INSET),
                            snap(ba[1] + M4_INSET + BRIDGE_W)))
    return links, bridges


def cap_bank(name: str = CELL, boxes: dict | None = None, strict: bool = True) -> Drawn:
    """The standalone bank cell: plates in a row (or at `boxes`), one met3 sheet (links along the bottom),
    C1a-C1b met4 bridge; one pin per net on its first drop (XIN on C1a's)."""
    p = plan()
    boxes = boxes or row_boxes(p)
    cell = gdstk.Cell(name)
    pins = draw_plates(cell, p, boxes, strict=strict)
    links, bridges = link_shapes(p, boxes)
    poly(cell, "met3", links)
    if bridges:
        poly(cell, "met4", bridges)
    drawn = {}
    for q in p.plates:
        for net, box in pins[q.name].items():
            if net not in drawn:
                drawn[net] = label(cell, net, "met2", box)
    v = drawn["VSS"].box                       # the substrate under the bank is VSS (no floating VSUBS)
    sub_label(cell, "VSS", v)
    return Drawn(cell, {n: drawn[n] for n in bank_ports(p)}, bank_text(p, name))


def overlap_pairs(cell: gdstk.Cell, boxes: dict, f_per_um2: float) -> dict:
    """{(top net, "VSS"): F} of met4-over-plate area capacitance that Magic adds to each plate
    (whirlo/verify/mim_overlap.py), from the cell's met4 inside each plate's capm box."""
    from whirlo.verify.mim_overlap import met4_over

    out: dict = {}
    for q in plan().plates:
        key = (q.top, "VSS")
        out[key] = out.get(key, 0.0) + met4_over(cell, boxes[q.name]) * f_per_um2
    return out


def write_netlists() -> list[str]:
    """Rewrite netlist/cap_bank.spice, trim_sw.spice and xo_load.spice; return their names."""
    from whirlo.pdk import repo_root

    p = plan()
    out = []
    for fname, text in ((NETLIST_NAME, bank_text(p)), (SW_NETLIST_NAME, sw_text(p)), (LOAD_NETLIST_NAME, load_text(p))):
        (repo_root() / "netlist" / fname).write_text(text)
        out.append(fname)
    return out


def main(argv: list[str]) -> int:
    """netlist: rewrite the bank's netlists; layout: build/layout/cap_bank.gds; drc | lvs | all: sign off
    cap_bank alone."""
    from whirlo.layout.catalog import write

    what = argv[0] if argv else "netlist"
    if what == "netlist":
        for f in write_netlists():
            print(f"wrote netlist/{f}")
        return 0
    if what == "layout":
        gds, _ = write(cap_bank())
        print(f"wrote {gds.name}")
        return 0
    from whirlo.verify.signoff import signoff

    rows = signoff([cap_bank()], what in ("drc", "all"), what in ("lvs", "all"), tag=CELL)
    for r in rows:
        print(r.line())
        for reason in ([] if r.lvs is None else r.lvs.reasons):
            print(f"    {reason}")
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
