"""Top cell whirlo_xo16m: every block of netlist/whirlo_xo16m.spice placed and routed (gdstk, um).

The instances, their cells and their nets are read from the top netlist (the one the benches simulate);
each cell is drawn by its own generator (whirlo.layout.<cell>.<cell>). Floorplan (FLOOR): the load bank on
top (its pins on its bottom edge face channel H0), then rows of blocks hanging from the channel above
them; channel routing by whirlo/layout/channels.py. Adding a block is one name in a FLOOR row (and its
instance line in the netlist).
Pins: VDD VSS XIN XOUT EN TRIM0..4 CLK VALID on met2 at the left edge (each at its track in the first
channel the net runs in); prBoundary on the die outline;
the substrate is labelled VSS.
`python -m whirlo.layout.whirlo_xo16m [layout|drc|lvs|all]` writes build/layout/whirlo_xo16m.gds and
signs it off (one line, as `make drc lvs` prints for the blocks).
"""
from __future__ import annotations

import importlib
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from whirlo.layout import channels as C
from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, label, rect, snap, sub_label
from whirlo.layout.netparse import netlist_path
from whirlo.verify.lvs import subckt_summary

CELL = "whirlo_xo16m"
CAP = "Xbank"                                   # above channel H0
# A row is a list of slots left to right; a slot is one instance or a tuple stacked top to bottom (blocks
# in a stack may have pins only on their left and right edges, except the top one's top and the bottom
# one's bottom edge).
FLOOR = (("Xkick", "Xcore", "Xboost"),         # row 0 (hangs from H0): the amplifier between its kick and boost
         ("Xdet", ("Xsq", "Xbias"), "Xctrl", "Xloop", "Xvalid"))   # row 1: detector left, clock far from it
FLIP_X = {"Xcore"}                              # mirrored: XOUT left (towards the bank's XOUT), XIN right
# Track widths (um) of the supply and crystal nets (others: C.TW). Track order in every channel from the
# top: the crystal nets first (under the bank's drops), the clock last, supplies between them and the
# detector nets.
WIDE = {"VDD": 1.2, "VSS": 1.2, "XIN": 0.8, "XOUT": 0.8}
ORDER = ("XOUT", "XIN", "VSS", "G0", "G1", "G2", "G3", "G4", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
         "DET", "REF", "REFV", "PBIAS", "NBIAS", "VBP", "BOOST", "ENB", "EN", "VALID", "VDD", "CLK")
MARGIN = 1.0                                    # die edge beyond the outermost shapes
STACK_GAP = 2 * C.CLEAR                         # between blocks stacked in one slot
IO_PAD = snap(C.CLEAR - 2 * C.SPACE)            # met2 pin pad at the left edge, clear of the trunk's tracks


def slot_names(slot) -> tuple:
    """The instance names of a FLOOR slot (one name or a stack)."""
    return (slot,) if isinstance(slot, str) else tuple(slot)


def row_names(row) -> list[str]:
    """Every instance name of a row, slot by slot."""
    return [n for slot in row for n in slot_names(slot)]


# ---- netlist -------------------------------------------------------------------------------------
def top_ports(netlist: Path | None = None) -> list[str]:
    """Ports of the top subcircuit, in netlist order."""
    return subckt_summary(netlist or netlist_path(CELL), CELL)[0]


def instances_of_netlist(netlist: Path | None = None) -> dict[str, tuple[str, dict]]:
    """{instance: (cell, {cell port: top net})} from the top netlist (default netlist/whirlo_xo16m.spice;
    the cells' own netlists are always read from netlist/)."""
    _, lines = subckt_summary(netlist or netlist_path(CELL), CELL)
    out = {}
    for line in lines:
        w = line.split()
        name, nets, cell = w[0], w[1:-1], w[-1]
        ports = subckt_summary(netlist_path(cell), cell)[0]
        if len(ports) != len(nets):
            raise ValueError(f"{name}: {len(nets)} nets for the {len(ports)} ports of {cell}")
        out[name] = (cell, dict(zip(ports, nets)))
    return out


def draw_cell(cell: str) -> Drawn:
    """The block's own generator: whirlo.layout.<cell>.<cell>()."""
    return getattr(importlib.import_module(f"whirlo.layout.{cell}"), cell)()


@dataclass
class Top:
    """The drawn top: Drawn (cell, pins, reference text), instances, missing blocks, router shapes."""
    drawn: Drawn
    insts: dict
    missing: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)
    boundary: Box = (0.0, 0.0, 0.0, 0.0)
    shapes: list = field(default_factory=list)      # routing shapes (channels.Shape), net-tagged


def load_instances(strict: bool = True, netlist: Path | None = None) -> tuple[dict, dict]:
    """Draw every instance of the netlist. strict: raise on a block that cannot be drawn; else return it
    in `missing` ({instance: reason})."""
    insts, missing = {}, {}
    placed = {CAP, *[n for row in FLOOR for n in row_names(row)]}
    for name, (cell, nets) in instances_of_netlist(netlist).items():
        if name not in placed:
            raise ValueError(f"instance {name} ({cell}) is not in the floorplan FLOOR")
        try:
            d = draw_cell(cell)
        except Exception as err:       # noqa: BLE001 - the reason is reported, never swallowed
            if strict:
                raise RuntimeError(f"{name}: cell {cell} cannot be drawn: {err!r}") from err
            missing[name] = f"{cell}: {err!r}"
            continue
        used = {p: n for p, n in nets.items() if p in d.pins}
        unpinned = [p for p in nets if p not in d.pins]
        if unpinned and strict:
            raise ValueError(f"{name}: ports {unpinned} of {cell} have no layout pin")
        insts[name] = C.Inst(name, d, used, flip_x=name in FLIP_X)
    return insts, missing


# ---- channel plan --------------------------------------------------------------------------------
def _order(nets) -> list[str]:
    """Nets in track order, low to high across a channel (ORDER is top to bottom / right to left)."""
    rank = {n: i for i, n in enumerate(ORDER)}
    return sorted(set(nets), key=lambda n: (-rank.get(n, len(ORDER)), n))


def _h_order(nets, came: dict) -> list[str]:
    """H channel track order, low to high: nets reached only from below, then from both sides (or only by
    the trunk), then only from above. A stub then crosses only tracks of its own side's group, so stubs
    from above and below can meet only in the middle group (check() names any that do)."""
    group = {n: (0 if came.get(n) == {"below"} else 2 if came.get(n) == {"above"} else 1) for n in nets}
    return sorted(_order(nets), key=lambda n: group[n])


@dataclass
class Plan:
    """Channel assignment: H channels 0..rows, V channels {(row, i)}, the trunk; pins per channel."""
    h: list
    v: dict
    trunk: C.Chan
    pin_chan: dict            # (inst, pin) -> channel
    rises: dict               # (row, i) -> nets whose V track rises into H[row]
    trunk_span: dict          # net -> (first, last) H channel index
    io_chan: dict             # port -> H channel index of its pin (the first channel the net is on)


def plan(insts: dict, rows: list[list[str]], io: list[str]) -> Plan:
    """Assign every pin to a channel, decide risers and trunk nets, fill the channels' net lists."""
    n = len(rows)
    h = [C.Chan(f"H{r}", "H") for r in range(n + 1)]
    v = {(r, i): C.Chan(f"V{r}_{i}", "V") for r, row in enumerate(rows) for i in range(len(row) + 1)}
    trunk = C.Chan("trunk", "V")
    pin_chan, h_nets, v_pins = {}, [set() for _ in h], {}
    came: list[dict] = [{} for _ in h]             # per H channel: net -> {"above", "below"} of its stubs
    for p in insts[CAP].pins():
        if p.side != "B":
            raise ValueError(f"{CAP}.{p.pin} is on side {p.side}; the bank's pins must face H0 (bottom)")
        pin_chan[(CAP, p.pin)] = h[0]
        h_nets[0].add(p.net)
        came[0].setdefault(p.net, set()).add("above")
    net_places: dict[str, set] = {}
    for r, row in enumerate(rows):
        for i, slot in enumerate(row):
            for j, name in enumerate(slot):
                for p in insts[name].pins():
                    if (p.side == "T" and j > 0) or (p.side == "B" and j < len(slot) - 1):
                        raise ValueError(f"{name}.{p.pin} on side {p.side} inside the stack {slot}")
                    key = {"L": ("v", (r, i)), "R": ("v", (r, i + 1)), "T": ("h", r), "B": ("h", r + 1)}[p.side]
                    if key[0] == "h":
                        pin_chan[(name, p.pin)] = h[key[1]]
                        h_nets[key[1]].add(p.net)
                        came[key[1]].setdefault(p.net, set()).add("below" if p.side == "T" else "above")
                    else:
                        pin_chan[(name, p.pin)] = v[key[1]]
                        v_pins.setdefault(key[1], []).append(p)
                    net_places.setdefault(p.net, set()).add(key)
    for p in insts[CAP].pins():
        net_places.setdefault(p.net, set()).add(("h", 0))
    for net in io:
        net_places.setdefault(net, set()).add(("io",))     # a port always leaves its V channel
    rises = {}
    for key, ps in v_pins.items():
        for p in ps:
            if net_places[p.net] != {("v", key)}:           # the net leaves this V channel
                rises.setdefault(key, set()).add(p.net)
                h_nets[key[0]].add(p.net)
                came[key[0]].setdefault(p.net, set()).add("below")
    span = {}
    for net in set().union(*h_nets):
        idx = [k for k, s in enumerate(h_nets) if net in s]
        if len(idx) > 1:
            span[net] = (min(idx), max(idx))
            for k in range(min(idx), max(idx) + 1):
                h_nets[k].add(net)
    for k, c in enumerate(h):
        c.nets = _h_order(h_nets[k], came[k])
    for key, c in v.items():
        c.nets = _order({p.net for p in v_pins.get(key, [])})
    trunk.nets = _order(set(span).union(*(v[(r, 0)].nets for r in range(n))))
    io_chan = {}
    for net in io:
        k = next((k for k, s in enumerate(h_nets) if net in s), None)
        if k is None:
            raise ValueError(f"port {net} reaches no channel (no block pin on it)")
        io_chan[net] = k
    return Plan(h, v, trunk, pin_chan, rises, span, io_chan)


# ---- placement -------------------------------------------------------------------------------------
def place(insts: dict, rows: list[list[str]], pl: Plan) -> Box:
    """Set every instance origin and channel position; return the die box (lower-left at 0, 0)."""
    w = WIDE
    trunk_w = pl.trunk.size(w)
    # y from the top (0) downward, shifted at the end
    cap = insts[CAP]
    cw, ch = cap.size
    y = snap(-MARGIN - ch)
    cap_y = y
    y = snap(y - pl.h[0].size(w))
    pl.h[0].at = y
    row_x1 = []
    for r, row in enumerate(rows):
        hmax = 0.0
        x = trunk_w
        for i, slot in enumerate(row):
            if i > 0:
                pl.v[(r, i)].at = x
                x = snap(x + pl.v[(r, i)].size(w))
            yc = y
            for nm in slot:
                bw, bh = insts[nm].size
                insts[nm].origin = (x, snap(yc - bh))
                yc = snap(yc - bh - STACK_GAP)
            hmax = max(hmax, snap(y - yc - STACK_GAP))
            x = snap(x + max(insts[nm].size[0] for nm in slot))
        pl.v[(r, len(row))].at = x
        if pl.v[(r, len(row))].nets:
            x = snap(x + pl.v[(r, len(row))].size(w))
        row_x1.append(x)
        y = snap(y - hmax - pl.h[r + 1].size(w))
        pl.h[r + 1].at = y
    # bank: its crystal pins above the amplifier's, inside the die
    core = [nm for row in rows for nm in row_names(row) if nm == "Xcore"]
    cx = 0.0
    if core:
        a = {p.net: p.box for p in insts[core[0]].pins()}
        cap.origin = (0.0, cap_y)
        b = {p.net: p.box for p in cap.pins()}
        cx = snap(sum((a[n][0] + a[n][2]) / 2 - (b[n][0] + b[n][2]) / 2 for n in ("XIN", "XOUT")) / 2)
    x1 = max(row_x1)
    cx = min(max(cx, trunk_w), max(x1 - cw, trunk_w))
    cap.origin = (cx, cap_y)
    x1 = max(x1, snap(cx + cw))
    dy = -y
    for inst in insts.values():
        inst.origin = (inst.origin[0], snap(inst.origin[1] + dy))
    for c in pl.h:
        c.at = snap(c.at + dy)
    pl.trunk.at = 0.0
    return (0.0, 0.0, snap(x1 + MARGIN), snap(dy))


# ---- routing ---------------------------------------------------------------------------------------
def _width(net: str) -> float:
    return WIDE.get(net, C.TW)


def route(top: gdstk.Cell, insts: dict, rows: list[list[str]], pl: Plan, die: Box,
          io: list[str]) -> tuple[C.Router, dict]:
    """Draw every track, stub and via; return the router (shapes) and the top-level pin boxes."""
    rt = C.Router(top)
    for c in [*pl.h, *pl.v.values(), pl.trunk]:
        c.lay(WIDE)
    reach: dict[tuple[str, str], list] = {}        # (H channel, net) -> x ranges touching it

    def touch(c: C.Chan, net: str, x0: float, x1: float) -> None:
        reach.setdefault((c.name, net), []).append((x0, x1))

    # vertical stubs of T/B pins into their H channel
    for name, inst in insts.items():
        for p in inst.pins():
            c = pl.pin_chan[(name, p.pin)]
            if c.kind == "H":
                _vstub(rt, p, c)
                touch(c, p.net, p.box[0], p.box[2])
    # V channels: horizontal stubs, tracks, risers
    trunk_lo: dict[str, float] = {}
    for (r, i), c in pl.v.items():
        chan = pl.trunk if i == 0 else c
        ys: dict[str, list] = {}
        for nm in row_names(rows[r]):
            for p in insts[nm].pins():
                if pl.pin_chan[(nm, p.pin)] is c:
                    ys.setdefault(p.net, []).append(_hstub(rt, p, chan))
        for net, spans in ys.items():
            if i == 0 and net in pl.trunk_span:     # drawn with the trunk, down to this pin
                trunk_lo[net] = min(trunk_lo.get(net, spans[0][0]), *(s[0] for s in spans))
                continue
            lo = min(s[0] for s in spans)
            hi = max(s[1] for s in spans)
            if net in pl.rises.get((r, i), set()):
                hc = pl.h[r]
                hi = max(hi, hc.tracks[net][1])
                x0, x1 = chan.tracks[net]
                touch(hc, net, x0, x1)
                rt.via1((x0, hc.tracks[net][0], x1, hc.tracks[net][1]), net)
            x0, x1 = chan.tracks[net]
            rt.box("met2", (x0, lo, x1, hi), net)
    # trunk: from the lowest to the highest H channel of each multi-channel net (and its trunk pins)
    for net, (a, b) in pl.trunk_span.items():
        x0, x1 = pl.trunk.tracks[net]
        hi, lo = pl.h[a].tracks[net][1], min(pl.h[b].tracks[net][0], trunk_lo.get(net, pl.h[b].tracks[net][0]))
        for k in range(a, b + 1):
            t = pl.h[k].tracks[net]
            touch(pl.h[k], net, x0, x1)
            rt.via1((x0, t[0], x1, t[1]), net)
        rt.box("met2", (x0, lo, x1, hi), net)
    # top-level pins: met2 from the last channel's track down to the bottom edge
    pins = _io_pins(rt, pl, die, io, insts, rows, touch)
    # H tracks over everything that touches them
    for c in pl.h:
        for net in c.nets:
            xs = reach.get((c.name, net), [])
            if not xs:
                raise ValueError(f"{c.name}: net {net} has a track but nothing touches it")
            y0, y1 = c.tracks[net]
            rt.box("met1", (min(x[0] for x in xs), y0, max(x[1] for x in xs), y1), net)
    return rt, pins


def _across(a: float, b: float, net: str) -> tuple[float, float]:
    """A stub's extent across its run, centred on the pin's (a, b): the pin's own size, but at least what
    holds a via1 and at most the net's track width (a pin along a whole rail needs no wider stub)."""
    w = min(max(b - a, C.STUB_MIN), max(_width(net), C.STUB_MIN))
    c = (a + b) / 2
    return snap(c - w / 2), snap(c + w / 2)


def _vstub(rt: C.Router, p: C.PinRef, c: C.Chan) -> None:
    """met2 from a top/bottom pin to its H track (via1 on a met1 pin and at the track)."""
    y0, y1 = c.tracks[p.net]
    x0, x1 = _across(p.box[0], p.box[2], p.net)
    if p.side == "B":
        b = (x0, y0, x1, p.box[3])
    else:
        b = (x0, p.box[1], x1, y1)
    if p.layer == "met1":
        rt.box("met2", (x0, p.box[1], x1, p.box[3]), p.net)
        rt.via1((x0, p.box[1], x1, p.box[3]), p.net)
    elif p.layer != "met2":
        raise ValueError(f"{p.inst}.{p.pin}: top/bottom pin on {p.layer} (met1/met2 only)")
    rt.box("met2", b, p.net)
    rt.via1((x0, y0, x1, y1), p.net)


def _hstub(rt: C.Router, p: C.PinRef, c: C.Chan) -> tuple[float, float]:
    """met1 (or met4) from a left/right pin to its V track; return the stub's y span."""
    x0, x1 = c.tracks[p.net]
    y0, y1 = _across(p.box[1], p.box[3], p.net)
    span = (x0, p.box[2]) if p.side == "L" else (p.box[0], x1)
    if span[1] <= span[0]:
        raise ValueError(f"{p.inst}.{p.pin} ({p.side}) {p.box}: track {c.name} {c.tracks[p.net]} on the wrong side")
    if p.layer == "met4":
        rt.box("met4", (span[0], y0, span[1], y1), p.net)
        rt.stack4(snap((x0 + x1) / 2), snap((y0 + y1) / 2), p.net)
        return y0, y1
    if p.layer == "met2":
        rt.box("met2", (p.box[0], y0, p.box[2], y1), p.net)
        rt.via1((p.box[0], y0, p.box[2], y1), p.net)
    elif p.layer != "met1":
        raise ValueError(f"{p.inst}.{p.pin}: left/right pin on {p.layer}")
    rt.box("met1", (span[0], y0, span[1], y1), p.net)
    rt.via1((x0, y0, x1, y1), p.net)
    return y0, y1


def _io_pins(rt: C.Router, pl: Plan, die: Box, io: list[str], insts: dict, rows, touch) -> dict:
    """Top-level pins on met2 at the left edge: each port's track in its first channel runs out to the
    edge, where a via1 lifts it onto a met2 pad (left of the trunk, C.CLEAR wide). Return {port: box}."""
    out = {}
    for net in io:
        c = pl.h[pl.io_chan[net]]
        y0, y1 = c.tracks[net]
        b = (die[0], y0, snap(die[0] + IO_PAD), y1)
        rt.box("met2", b, net)
        rt.via1(b, net)
        touch(c, net, die[0], b[2])
        out[net] = b
    return out


# ---- the cell --------------------------------------------------------------------------------------
def whirlo_xo16m(strict: bool = True, netlist: Path | None = None) -> Top:
    """Draw the top cell of `netlist` (default netlist/whirlo_xo16m.spice). strict: every block must draw
    (else RuntimeError naming it); not strict: blocks that cannot be drawn are left out and listed."""
    insts, missing = load_instances(strict, netlist)
    rows = [[s for s in (tuple(n for n in slot_names(slot) if n in insts) for slot in row) if s]
            for row in FLOOR]
    io = top_ports(netlist)
    for inst in insts.values():
        inst.origin = (0.0, 0.0)
    pl = plan(insts, rows, io)
    die = place(insts, rows, pl)
    top = gdstk.Cell(CELL)
    for inst in insts.values():
        inst.place(top)
    rt, io_boxes = route(top, insts, rows, pl, die, io)
    outlines = {n: i.outline() for n, i in insts.items()}
    pin_boxes = [(n, p.box) for n, i in insts.items() for p in i.pins()]
    problems = C.check(rt.shapes, outlines, pin_boxes)
    rect(top, "pr_boundary", die)
    sub_label(top, "VSS", (die[0], die[1], die[0] + C.PIN_LEN, die[1] + C.PIN_LEN))
    pins = {net: label(top, net, "met2", b) for net, b in io_boxes.items()}
    drawn = Drawn(top, pins, reference_text(netlist))
    return Top(drawn, insts, missing, problems, die, rt.shapes)


def plant_short(t: Top, a: str, b: str, name: str = "fault_short") -> gdstk.Cell:
    """Copy of the top cell with a met2 bar joining the pins of ports `a` and `b` (both on the left edge):
    a planted short for LVS (issue 7)."""
    c = t.drawn.cell.copy(name)
    pa, pb = t.drawn.pins[a].box, t.drawn.pins[b].box
    rect(c, "met2", (pa[0], min(pa[1], pb[1]), pa[2], max(pa[3], pb[3])))
    return c


def plant_open(t: Top, net: str, name: str = "fault_open") -> gdstk.Cell:
    """Copy of the top cell without the longest channel track (met1) of `net`: a planted open (issue 7)."""
    c = t.drawn.cell.copy(name)
    track = max((s for s in t.shapes if s.net == net and s.layer == "met1"), key=lambda s: s.box[2] - s.box[0])
    lay, dt = R.DRAW["met1"]
    hit = [p for p in c.polygons if (p.layer, p.datatype) == (lay, dt)
           and all(abs(u - v) < 1e-6 for u, v in zip((*p.bounding_box()[0], *p.bounding_box()[1]), track.box))]
    if len(hit) != 1:
        raise ValueError(f"{net}: {len(hit)} polygons match its track {track.box}; cannot plant the open")
    c.remove(*hit)
    return c


def reference_text(netlist: Path | None = None) -> str:
    """The LVS reference: the top netlist and every subcircuit it uses (netlist/ files, as simulated)."""
    seen, order = set(), []

    def visit(cell: str) -> None:
        if cell in seen:
            return
        seen.add(cell)
        _, lines = subckt_summary(path(cell), cell)
        for line in lines:
            last = [w for w in line.split() if "=" not in w][-1]
            if not last.startswith("sky130_"):
                visit(last)
        order.append(cell)

    def path(cell: str) -> Path:
        return Path(netlist) if (cell == CELL and netlist) else netlist_path(cell)

    visit(CELL)
    return "".join(path(c).read_text() + "\n" for c in order)


def main(argv: list[str]) -> int:
    """layout: write build/layout/whirlo_xo16m.gds; drc | lvs | all: also sign it off (one line)."""
    from whirlo.layout.catalog import write
    from whirlo.pdk import build_dir

    what = argv[0] if argv else "layout"
    t = whirlo_xo16m(strict="--partial" not in argv)
    for name, why in t.missing.items():
        print(f"{CELL}: MISSING block {name}: {why}")
    for p in t.problems:
        print(f"{CELL}: ROUTING {p}")
    gds, _ = write(t.drawn)
    b = t.boundary
    print(f"wrote {gds.relative_to(build_dir().parent)}: {b[2] - b[0]:.2f} x {b[3] - b[1]:.2f} um = "
          f"{(b[2] - b[0]) * (b[3] - b[1]) * 1e-6:.4f} mm2")
    if what == "layout":
        return 1 if t.problems or t.missing else 0
    from whirlo.verify.signoff import signoff

    rows = signoff([t.drawn], what in ("drc", "all"), what in ("lvs", "all"), tag=CELL)
    for r in rows:
        print(r.line())
        for reason in ([] if r.lvs is None else r.lvs.reasons):
            print(f"    {reason}")
    return 0 if all(r.ok for r in rows) and not t.problems and not t.missing else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
