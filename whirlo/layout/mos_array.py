"""Helpers of the first generators that squarer.py still uses (xo_boost, where they were written, moved to
the block generator and re-exports them): the netlist's device lines and finger counts, even resistor
splits, a resistor chain of primitive segments routed to a route_rows.Channel, a MiM plate stack.
"""
from __future__ import annotations

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, bbox, cuts, grow, rect, snap
from whirlo.layout.netparse import netlist_path
from whirlo.layout.route_rows import INST_GAP, PAD3, TRACK_W, Channel, place
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.verify.lvs import subckt_summary

CAP_VIA_CLEAR = 1.0               # via2 / via stacks kept this far from capm (capm.8 is 0.1)


# ---- netlist reading ------------------------------------------------------------------------------
def device_lines(cell: str, path=None) -> dict[str, dict]:
    """{instance: {'nodes': [...], 'model': str, params (lower-case keys, float values)}} of a
    subcircuit, resistors and caps included, m= and nf= read (the sizes are never retyped)."""
    _, lines = subckt_summary(path or netlist_path(cell), cell)
    out = {}
    for line in lines:
        w = line.split()
        model = next(x for x in w[1:] if "=" not in x and (x.startswith("sky130") or x == w[-1]))
        i = w.index(model)
        p = {k.lower(): float(v) for k, _, v in (x.partition("=") for x in w[i + 1:])}
        out[w[0]] = {"nodes": w[1:i], "model": model, **p}
    return out


def fingers(dev: dict) -> tuple[float, int]:
    """(finger width um, finger count) of a MOS line: W is the total per unit, m units."""
    nf, m = int(dev.get("nf", 1)), int(dev.get("m", 1))
    return snap(dev["w"] / nf), nf * m


def chain_segments(total_um: float, seg_max_um: float) -> tuple[int, float]:
    """(even segment count, segment length on grid) of a resistor of total_um drawn as equal series
    segments no longer than seg_max_um (even: both chain ends are top heads)."""
    n = 2
    while total_um / n > seg_max_um + 1e-9 or abs(snap(total_um / n) * n - total_um) > 1e-6:
        n += 2
        if n > 64:
            raise ValueError(f"no even split of {total_um} um into grid segments <= {seg_max_um}")
    return n, snap(total_um / n)


# ---- routing of placed devices --------------------------------------------------------------------
def res_chain(cell: gdstk.Cell, ch: Channel, prefix: str, w_um: float, seg_um: float, n: int,
              nets: tuple[str, str], x: float, rail_box: Box) -> tuple[float, list]:
    """n equal res_xhigh_po segments left to right from x on the rail; heads alternately joined by
    met2 jumpers (bottom, top, ...); both chain ends (top heads, n even) reach ch by met1; each
    segment's p-tap drops to the rail. Return (x after the chain, placed segment pins)."""
    d = res_xhigh_po(w_um, seg_um, name=f"{prefix}_seg")
    rb = bbox(d.cell)
    segs = []
    for _ in range(n):
        segs.append(place(cell, d, x - rb[0], rail_box[3] + R.M1_SPACE - rb[1]))
        x = snap(segs[-1]["bbox"][2] + INST_GAP)
        sub = segs[-1]["VSUB"]
        rect(cell, "met1", (sub[0], rail_box[1], sub[2], sub[1]))
    for i in range(n - 1):
        h = "R0" if i % 2 == 0 else "R1"
        a, b = segs[i][h], segs[i + 1][h]
        yc = snap((a[1] + a[3]) / 2)
        xa, xb = snap((a[0] + a[2]) / 2), snap((b[0] + b[2]) / 2)
        for xx in (xa, xb):
            rect(cell, "via", grow((xx, yc, xx, yc), R.VIA1 / 2))
        rect(cell, "met2", (xa - PAD3 / 2, yc - TRACK_W / 2, xb + PAD3 / 2, yc + TRACK_W / 2))
    for head, net in ((segs[0]["R1"], nets[0]), (segs[-1]["R1"], nets[1])):
        ch.stub(net, "met1", snap((head[0] + head[2]) / 2), head[3])
    return x, segs


def mim_plate(cell: gdstk.Cell, x: float, y: float, side: float) -> tuple[Box, Box, Box]:
    """capm side x side at (x, y), via3 array, met4 top plate, met3 bottom plate (capm.3);
    return (capm, met4, met3)."""
    capm = rect(cell, "capm", (x, y, x + side, y + side))
    cuts(cell, "via3", capm, R.VIA3, R.VIA3_SPACE, 2 * R.CAPM_ENC_VIA3, 2 * R.CAPM_ENC_VIA3)
    m4 = rect(cell, "met4", grow(capm, -R.CAPM_ENC_VIA3))
    return capm, m4, rect(cell, "met3", grow(capm, R.M3_ENC_CAPM))


def reach(devs: list) -> float:
    """Mirrored row: from the n-tap edge to the lowest shape (the tallest unit decides where the mirrored row starts)."""
    return snap(max(bbox(d.cell)[3] - d.pins["B"].box[3] for d in devs))


