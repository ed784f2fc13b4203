"""Layout faults planted in copies of drawn cells (gdstk, um), and the DRC / LVS / guard-ring checks run on
them and on the clean cells (tasks for whirlo.faults). The generators and the source tree are never
changed. Each function returns a new Drawn whose reference netlist is the CLEAN one, so LVS compares the
faulted geometry with what should have been drawn.
"""
from __future__ import annotations

import math
from collections.abc import Callable
from contextlib import contextmanager
from dataclasses import replace as _replace

import gdstk

from whirlo.layout import cap_bank as cb
from whirlo.layout import rules as R
from whirlo.faults_verdict import Catch, Outcome
from whirlo.layout.geom import Drawn, snap

MISSIZE_FRACTION = 0.9          # mis-sized MiM unit: side drawn at this fraction (keeps every spacing rule)
SPACE_CUT_FRACTION = 0.5        # MiM generator spacing cut: capm-to-capm gap at this fraction of capm.2a


def _layer(cell: gdstk.Cell, name: str) -> list[gdstk.Polygon]:
    """Top-level polygons of `cell` on the drawing layer `name` (a key of rules.DRAW)."""
    return [p for p in cell.polygons if (p.layer, p.datatype) == R.DRAW[name]]


def _touching(polys: list[gdstk.Polygon], box: tuple) -> list[gdstk.Polygon]:
    """The polygons of `polys` that overlap the box (x0, y0, x1, y1)."""
    rect = gdstk.rectangle(box[:2], box[2:])
    return [p for p in polys if gdstk.boolean(p, rect, "and")]


def renamed(d: Drawn, name: str) -> tuple[gdstk.Cell, Drawn]:
    """A copy of d's cell named `name` (reference netlist unchanged, still the clean subcircuit)."""
    cell = d.cell.copy(name)
    return cell, Drawn(cell, d.pins, d.spice)


def guard_ring_deleted(d: Drawn, name: str) -> Drawn:
    """Every p+ tap polygon (tap AND psdm, outside the nwell) of a flat cell removed: the NMOS ring is gone."""
    cell, out = renamed(d, name)
    psdm = _layer(cell, "psdm")
    nwell = _layer(cell, "nwell")
    ring = [p for p in _layer(cell, "tap")
            if gdstk.boolean(p, psdm, "and") and not gdstk.boolean(p, nwell, "and")]
    if not ring:
        raise AssertionError(f"planted fault: no p+ ring polygon found in {d.cell.name}")
    cell.remove(*ring)
    return out


def net_shorted(d: Drawn, name: str, a: str, b: str) -> Drawn:
    """An L-shaped bar on pin a's metal from pin a's pad to pin b's pad: nets a and b shorted."""
    pa, pb = d.pins[a], d.pins[b]
    if pa.layer != pb.layer:
        raise ValueError(f"short {a}-{b}: pins on {pa.layer} and {pb.layer}, need one layer")
    cell, out = renamed(d, name)
    lay, dt = R.DRAW[pa.layer]
    (ax0, ay0, ax1, ay1), (bx0, by0, bx1, by1) = pa.box, pb.box
    cell.add(gdstk.rectangle((min(ax0, bx0), ay0), (max(ax1, bx1), ay1), layer=lay, datatype=dt))
    cell.add(gdstk.rectangle((bx0, min(ay0, by0)), (bx1, max(ay1, by1)), layer=lay, datatype=dt))
    return out


def net_opened(d: Drawn, name: str, pin: str, via_layer: str) -> Drawn:
    """Every `via_layer` cut under the metal polygons that touch pin's pad removed: the pin's wire stays,
    but no longer reaches the devices below it."""
    p = d.pins[pin]
    cell, out = renamed(d, name)
    wire = _touching(_layer(cell, p.layer), p.box)
    cuts = [c for c in _layer(cell, via_layer) if gdstk.boolean(c, wire, "and")]
    if not cuts:
        raise AssertionError(f"planted fault: no {via_layer} under pin {pin}'s wire")
    cell.remove(*cuts)
    return out


def mim_missized(group: str, name: str) -> Drawn:
    """cap_bank with one plate of `group` (C1: a XIN load unit) drawn MISSIZE_FRACTION of the unit side."""
    f = cb.floorplan(cb.plan())
    i = next(i for i, u in enumerate(f.units) if u.group == group and not u.ring)
    x0, y0, x1, _ = f.units[i].box
    side = snap((x1 - x0) * MISSIZE_FRACTION)
    f.units[i] = _replace(f.units[i], box=(x0, y0, snap(x0 + side), snap(y0 + side)))
    d = cb.draw(f, name)
    return Drawn(d.cell, d.pins, cb.cap_bank().spice)


@contextmanager
def _gap_shared(gap_um: float):
    """The bank generator's capm-to-capm gap on a shared bottom plate (GAP_SHARED, read by floorplan from
    its own module, wherever that lives) set to gap_um for the block, restored after."""
    where = cb.floorplan.__globals__
    old = where["GAP_SHARED"]
    where["GAP_SHARED"] = gap_um
    try:
        yield
    finally:
        where["GAP_SHARED"] = old


def mim_spacing_cut(name: str) -> Drawn:
    """cap_bank drawn by its generator with the C1 array's capm gap (GAP_SHARED, capm.2a) cut by
    SPACE_CUT_FRACTION, as if the rule constant had been mistyped."""
    with _gap_shared(snap(R.CAPM_2A_SPACE * SPACE_CUT_FRACTION)):
        return cb.draw(cb.floorplan(cb.plan()), name)


LAYOUT = "faults_layout"        # build/faults_layout/: GDS, references and extractions of this run


def drc_outcome(tool: str, res) -> Outcome:
    """KLayout or Magic DRC verdict: passes with zero violations; text names the worst rules."""
    rules = ", ".join(sorted(res.by_rule, key=res.by_rule.get, reverse=True)[:2])
    return Outcome(f"{tool} DRC", res.count == 0, float(res.count), f"{res.count} errors {rules}".strip())


def lvs_outcome(res) -> Outcome:
    """netgen LVS verdict: passes on a unique match without property errors."""
    return Outcome("LVS", res.ok, math.nan, "match" if res.ok else res.reasons[0])


def ring_outcome(checks) -> Outcome:
    """Guard-ring continuity verdict over both ring types."""
    bad = [r.line() for r in checks if not r.ok]
    return Outcome("guard ring", not bad, math.nan, bad[0] if bad else "closed")


def layout_cells() -> dict:
    """The clean cells and their planted copies, {tag: Drawn}."""
    from whirlo.layout.xo_pair import xo_pair

    pair, bank = xo_pair(), cb.cap_bank()
    return {"xo_pair": pair, "cap_bank": bank,
            "ring_deleted": guard_ring_deleted(pair, "fault_ring_deleted"),
            "net_shorted": net_shorted(pair, "fault_net_shorted", "XIN", "XOUT"),
            "net_opened": net_opened(pair, "fault_net_opened", "XIN", "via"),
            "mim_missized": mim_missized("C1", "fault_mim_missized"),
            "mim_space_cut": mim_spacing_cut("fault_mim_space_cut")}


LVS_CASES = {"xo_pair": "xo_pair", "net_shorted": "xo_pair", "net_opened": "xo_pair",
             "cap_bank": "cap_bank", "mim_missized": "cap_bank"}       # tag -> reference subcircuit
DRC_CASES = ("cap_bank", "mim_space_cut")


def layout_tasks(cells: dict) -> tuple[list, Callable[[list], dict]]:
    """Tasks: LVS of LVS_CASES (own folder each), KLayout DRC of each DRC case, one Magic DRC run of both;
    and a function giving {(check, tag): Outcome | Exception}."""
    from whirlo.layout.catalog import library
    from whirlo.pdk import build_dir
    from whirlo.verify.cell_check import lvs_cell
    from whirlo.verify.drc_klayout import drc_klayout
    from whirlo.verify.drc_magic import drc_magic

    gds = build_dir(LAYOUT) / "drc_cases.gds"
    library([cells[t].cell for t in DRC_CASES]).write_gds(gds)
    names = {t: cells[t].cell.name for t in DRC_CASES}
    keys, tasks = [], []
    for tag, ref in LVS_CASES.items():
        keys.append(("LVS", tag))
        tasks.append(lambda tag=tag, ref=ref: lvs_outcome(lvs_cell(cells[tag], LAYOUT, tag, ref)))
    for tag in DRC_CASES:
        keys.append(("KLayout DRC", tag))
        tasks.append(lambda tag=tag: drc_outcome("KLayout", drc_klayout(gds, names[tag], tag=f"{LAYOUT}_{tag}")))
    keys.append(("Magic DRC", "*"))
    tasks.append(lambda: drc_magic(gds, list(names.values()), tag=LAYOUT))

    def outcomes(results: list) -> dict:
        out = dict(zip(keys, results))
        magic = out.pop(("Magic DRC", "*"))
        for tag in DRC_CASES:
            out[("Magic DRC", tag)] = magic if isinstance(magic, Exception) else drc_outcome("Magic", magic[names[tag]])
        for tag in ("xo_pair", "ring_deleted"):
            out[("guard ring", tag)] = ring_outcome(check_rings(cells[tag].cell))
        return out
    return tasks, outcomes


def check_rings(cell):
    """Guard-ring check of a cell (whirlo.verify.guard_ring)."""
    from whirlo.verify.guard_ring import check_cell
    return check_cell(cell)


def layout_catch(out: dict, check: str, clean: str, fault: str) -> Catch:
    """Catch of a layout check: clean cell vs planted copy."""
    c, f = out[(check, clean)], out[(check, fault)]
    for tag, o in ((clean, c), (fault, f)):
        if isinstance(o, Exception):
            return Catch(Outcome(check, False), None, error=f"{tag}: {type(o).__name__}: {o}")
    return Catch(c, f)
