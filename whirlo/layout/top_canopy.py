"""The top cell's canopy: blocks under the load bank's large plates (frames), the row alignment that puts the
bank's XOUT drop over plate C2P and the amplifier's crystal pins under the bank's, and the bank redrawn with
its plates on the frames (gdstk, um).
"""
from __future__ import annotations

from whirlo.layout import channels as C
from whirlo.layout.cap_bank import cap_bank, plan
from whirlo.layout.frames import Frame, above_met2
from whirlo.layout.geom import snap


def frames(insts: dict, canopy: dict, width_of: dict) -> dict:
    """{plate name: Frame} holding the drawn blocks named in `canopy` ({plate: (instance, ...)}); a block
    that draws anything above met2 cannot lie under a plate (named in the error)."""
    sizes = {q.name: q for q in plan().plates}
    out = {}
    for name, members in canopy.items():
        if name not in sizes:
            raise ValueError(f"canopy frame {name}: no such plate in the bank's plan ({list(sizes)})")
        ms = [insts[m] for m in members if m in insts]
        for m in ms:
            bad = above_met2(m.drawn.cell)
            if bad:
                raise ValueError(f"{m.name} draws {bad}: it cannot lie under plate {name} (capm.10, shield)")
        out[name] = Frame(name, sizes[name].w, sizes[name].h, ms, width_of=dict(width_of))
    return out


def router_insts(insts: dict, fr: dict) -> dict:
    """What the router places: every block not under a plate, and the frames."""
    inside = {m.name for f in fr.values() for m in f.members}
    out = {n: i for n, i in insts.items() if n not in inside}
    out.update(fr)
    return out


def _mid(pins, nets=("XIN", "XOUT")) -> float:
    xs = {p.net: (p.box[0] + p.box[2]) / 2 for p in pins if p.net in nets}
    if set(xs) != set(nets):
        raise ValueError(f"no {nets} pins among {[p.net for p in pins]}")
    return sum(xs.values()) / len(xs)


def row_shift(rinsts: dict, cap: str, align: str, fr: dict) -> float:
    """How far right (um) the canopy row must move so that the frame holding `align` has its crystal pins
    centred under the bank's (negative: the bank's row must move instead)."""
    holder = next((f for f in fr.values() if any(m.name == align for m in f.members)), None)
    if holder is None:
        raise ValueError(f"{align} is under no canopy plate")
    return snap(_mid(rinsts[cap].pins()) - _mid(holder.pins()))


def ties(fr: dict) -> list:
    """(x, plate edge y, side) in top coordinates of every island VSS pin on a plate's top or bottom edge:
    the router's met2 stub from it crosses the edge, so the canopy's VSS sheet can drop onto it there."""
    out = []
    for f in fr.values():
        o = f.outline()
        for p in f.pins():
            if p.net == "VSS" and p.side in "TB":
                out.append((snap((p.box[0] + p.box[2]) / 2), o[1] if p.side == "B" else o[3], p.side))
    return out


def draw_bank(bank: C.Inst, fr: dict) -> list:
    """Redraw the bank with its plates on the frames and its VSS ties (top coordinates -> the bank's cell
    coordinates); return the ties' via2 boxes in top coordinates (the caller checks its stubs hold them)."""
    from whirlo.layout.cap_bank_canopy import tie_via

    canopy = {}
    for name, f in fr.items():
        o = f.outline()
        x0, y0 = bank.to_cell(o[0], o[1])
        x1, y1 = bank.to_cell(o[2], o[3])
        canopy[name] = (x0, y0, x1, y1)
    tt = ties(fr)
    bank.drawn = cap_bank(canopy=canopy, ties=[(*bank.to_cell(x, y), s) for x, y, s in tt])
    return [tie_via(x, y, s) for x, y, s in tt]


def uncovered(vias: list, shapes: list) -> list:
    """Tie vias not inside a met2 VSS routing shape (a tie must land on the island's own stub)."""
    return [v for v in vias if not any(s.layer == "met2" and s.net == "VSS" and s.box[0] <= v[0] and s.box[1] <= v[1]
                                       and v[2] <= s.box[2] and v[3] <= s.box[3] for s in shapes)]
