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
from whirlo.layout import top_canopy as TC
from whirlo.layout import top_floor as F
from whirlo.layout import rules as R
from whirlo.layout.em import wire_w
from whirlo.layout.geom import EPS, Box, Drawn, label, rect, snap, sub_label
from whirlo.layout.xo_chirp import CURRENTS as CHIRP_I
from whirlo.layout.netparse import netlist_path
from whirlo.verify.lvs import subckt_summary

CELL = "whirlo_xo16m"
CAP = "Xbank"                                   # the load bank: its plates are frames (top_canopy.py)
# Where the islands go and why: under C1b (XIN) the amplitude loop and the PTAT bias (quiet analog, slow
# nodes); under C1a (XIN) the core amplifier, whose gate is XIN; under C2P (XOUT) the valid comparator;
# under T4 the boost (off in steady state); under T3 trim_sw (static gates, next to the plates it switches).
# Outside the plates: the detectors rms_det and rms_sense (their MiM strips), the chirp cell and the squarer
# (their MiMs) and xo_ctrl (met3). The squarer (CLK, the one 16 MHz digital edge) sits at the top edge of
# the top row, on the detector's stack (both mirrored: their pins face the V channel they share with the
# trim plates T2/T1, whose only pins are their strips), CLK leaving along H0 (the die's top channel); its
# neighbours are the chirp cell (static after the hand-over), T2 and the detector's device rows; no XIN
# plate is beside it. rms_sense (the readback, test only) sits in the bottom row between trim_sw and C1a.
# valid and trim_sw are mirrored: their pins share a V channel with the next block's (C1b, rms_sense).
# Rows are packed for area (docs/layout_top.md): row heights ~128 / 87 / 48 um, each row ~202-212 um wide.
# Every island lies under its plate's VSS bottom plate, which shields it from the plate's top.
# A row is a list of slots left to right; a slot is one instance, a plate of the bank (a frame, with the
# blocks CANOPY puts under it) or a tuple stacked top to bottom (blocks in a stack may have pins only on
# their left and right edges, except the top one's top and the bottom one's bottom edge; a plate's drops
# are on its strip's edge, STRIPS). A block drops in under a plate by naming it in CANOPY (it must draw
# nothing above met2; frames.py), anywhere else by naming it in FLOOR.
CANOPY = {"T4": ("Xboost",), "C1b": ("Xloop", "Xbias"), "C1a": ("Xcore",), "C2P": ("Xvalid",), "T3": ("Xtsw",)}
STRIPS = {"T1": "B", "T0": "B", "T4": "B"}
FLOOR = (("Xchirp", ("Xsq", "Xdet"), ("T2", "T1")),
         ("T4", "C2P", "C1b"),
         (("Xctrl", "T0"), "T3", "Xdeto", "C1a"))
FLIP_X = {"Xsq", "Xdet", "Xvalid", "Xtsw"}
# Track widths (um) of the supply, crystal and trim-plate nets (others: C.TW): NTk carries bit k's 16 MHz
# current (0.6 mA peak for bit 4) in series with its switch (Ron 33-74 ohm), so its tracks are wide.
# Track order in every channel from the top: the crystal and plate nets first, the clock last, supplies
# between them and the detector nets.
# XIN carries xo_chirp's pin drivers while the chirp runs (their mean current, xo_chirp.CURRENTS).
WIDE = {"VDD": 1.2, "VSS": 1.2, "XIN": max(0.8, wire_w(max(CHIRP_I["XPA"], CHIRP_I["XNA"]), 0.0)), "XOUT": 1.2,
        "NT4": 2.0, "NT3": 1.2, "NT2": 0.8}
ORDER = ("XOUT", "NT4", "NT3", "NT2", "NT1", "NT0", "XIN", "VSS", "G0", "G1", "G2", "G3", "G4", "TRIM0", "TRIM1",
         "TRIM2", "TRIM3", "TRIM4", "DET", "REF", "REFV", "PBIAS", "NBIAS", "VBP", "BOOST", "ENB", "EN", "VALID",
         "VDD", "CLK")
MARGIN = 1.0                                    # die edge beyond the outermost shapes
STACK_GAP = 2 * C.CLEAR                         # between blocks stacked in one slot
IO_PAD = snap(C.CLEAR - 2 * C.SPACE)            # met2 pin pad at the left edge, clear of the trunk's tracks
MM2_PER_UM2 = 1e-6
STYLE = F.Style(None, "Xcore", ORDER, WIDE, MARGIN, STACK_GAP, IO_PAD)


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
    footprints: dict = field(default_factory=dict)  # what the router placed: blocks and the plates' frames
                                                    # (blocks under a plate inside theirs)
    frames: dict = field(default_factory=dict)      # plate name -> Frame (frames.py)


def load_instances(strict: bool = True, netlist: Path | None = None) -> tuple[dict, dict]:
    """Draw every instance of the netlist. strict: raise on a block that cannot be drawn; else return it
    in `missing` ({instance: reason})."""
    insts, missing = {}, {}
    placed = {CAP, *[n for row in FLOOR for n in F.row_names(row)], *[m for ms in CANOPY.values() for m in ms]}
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


# ---- the cell --------------------------------------------------------------------------------------
def whirlo_xo16m(strict: bool = True, netlist: Path | None = None) -> Top:
    """Draw the top cell of `netlist` (default netlist/whirlo_xo16m.spice). strict: every block must draw
    (else RuntimeError naming it); not strict: blocks that cannot be drawn are left out and listed."""
    insts, missing = load_instances(strict, netlist)
    if CAP not in insts:
        raise RuntimeError(f"the bank {CAP} cannot be drawn: {missing.get(CAP)}")
    fr = TC.frames(insts, insts[CAP], CANOPY, STRIPS, WIDE)
    rinsts = TC.router_insts(insts, CAP, fr)
    rows = [[s for s in (tuple(n for n in F.slot_names(slot) if n in rinsts) for slot in row) if s]
            for row in FLOOR]
    io = top_ports(netlist)
    for inst in rinsts.values():
        inst.origin = (0.0, 0.0)
    pl = F.plan(rinsts, rows, io, STYLE)
    F.place(rinsts, rows, pl, STYLE)
    F.share(rinsts, rows, pl, io, STYLE)
    die = F.place(rinsts, rows, pl, STYLE)
    top = gdstk.Cell(CELL)
    for inst in rinsts.values():
        inst.place(top)
    TC.draw_bank(top, fr)
    rt, io_boxes = F.route(top, rinsts, rows, pl, die, io, STYLE)
    outlines = {n: i.outline() for n, i in rinsts.items()}
    pin_boxes = [(n, p.box) for n, i in rinsts.items() for p in i.pins()]
    problems = C.check(rt.shapes, outlines, pin_boxes)
    problems += [f"two different cells named {n} in the blocks" for n in
                 C.same_name_conflicts([i.drawn.cell for n, i in insts.items() if n != CAP])]
    rect(top, "pr_boundary", die)
    sub_label(top, "VSS", (die[0], die[1], die[0] + C.PIN_LEN, die[1] + C.PIN_LEN))
    pins = {net: label(top, net, "met2", b) for net, b in io_boxes.items()}
    drawn = Drawn(top, pins, reference_text(netlist))
    return Top(drawn, insts, missing, problems, die, rt.shapes, outlines, fr)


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
           and all(abs(u - v) < EPS for u, v in zip((*p.bounding_box()[0], *p.bounding_box()[1]), track.box))]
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
          f"{(b[2] - b[0]) * (b[3] - b[1]) * MM2_PER_UM2:.4f} mm2")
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
