"""The top cell's plates: every plate of the load bank is a frame (frames.py) with circuit islands under it,
a slot of the channel router like any block; after placement the plates are drawn straight into the top
cell at their frames (gdstk, um).
"""
from __future__ import annotations

import gdstk

from whirlo.layout import channels as C
from whirlo.layout.cap_bank import draw_plates, plan
from whirlo.layout.frames import Frame, above_met2


def frames(insts: dict, bank: C.Inst, canopy: dict, strips: dict, width_of: dict) -> dict:
    """{plate name: Frame} for every plate of the bank's plan, holding the blocks named in `canopy`
    ({plate: (instance, ...)}) with its drop strip on strips.get(plate, "T"); the plate's pins carry the
    bank instance's nets. A block that draws anything above met2 cannot lie under a plate (named in the
    error), nor can a name that is no plate."""
    p = plan()
    names = {q.name for q in p.plates}
    bad = [n for n in [*canopy, *strips] if n not in names]
    if bad:
        raise ValueError(f"canopy frames {bad}: no such plate in the bank's plan ({sorted(names)})")
    out = {}
    for q in p.plates:
        ms = [insts[m] for m in canopy.get(q.name, ()) if m in insts]
        for m in ms:
            hit = above_met2(m.drawn.cell)
            if hit:
                raise ValueError(f"{m.name} draws {hit}: it cannot lie under plate {q.name} (capm.10, shield)")
        nets = {"top": bank.nets[q.top], "VSS": bank.nets["VSS"]}
        out[q.name] = Frame(q.name, q.w, q.h, ms, nets, strips.get(q.name, "T"), width_of=dict(width_of))
    return out


def router_insts(insts: dict, bank: str, fr: dict) -> dict:
    """What the router places: every block not under a plate (the bank itself is its frames), and the frames."""
    inside = {m.name for f in fr.values() for m in f.members}
    out = {n: i for n, i in insts.items() if n not in inside and n != bank}
    out.update(fr)
    return out


def draw_bank(top: gdstk.Cell, fr: dict) -> dict:
    """Draw every plate at its frame into `top` (cap_bank.draw_plates); return the drop pins
    {plate: {net: box}}."""
    boxes = {n: f.plate_box() for n, f in fr.items()}
    xs = {n: f.drops() for n, f in fr.items()}
    sides = {n: f.strip for n, f in fr.items()}
    return draw_plates(top, plan(), boxes, xs, sides)
