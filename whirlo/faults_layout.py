"""Layout faults planted in copies of drawn cells (gdstk, um), and the DRC / LVS / guard-ring checks run on
them and on the clean cells (tasks for whirlo.faults). The generators and the source tree are never
changed. Each function returns a new Drawn whose reference netlist is the CLEAN one, so LVS compares the
faulted geometry with what should have been drawn.
"""
from __future__ import annotations

import math
from collections.abc import Callable
from contextlib import contextmanager

import gdstk

from whirlo.layout import cap_bank as cb
from whirlo.layout import rules as R
from whirlo.faults_verdict import Catch, Outcome
from whirlo.layout.geom import Drawn, snap

MISSIZED_PLATE = "C1a"          # the XIN load plate drawn at the wrong size
MISSIZE_FRACTION = 0.9          # its width drawn at this fraction (keeps every spacing rule)
SPACE_CUT_FRACTION = 0.5        # MiM generator spacing cut: plate-to-plate gap at this fraction of capm.2a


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


TOP_SHORT = ("XIN", "XOUT")     # top-level short: the crystal pins bridged at the left edge
TOP_OPEN = "DET"                # top-level open: the detector output's longest channel track removed


def top_faults() -> dict:
    """The top cell and two planted copies by the top generator's own plant_short / plant_open,
    {tag: Drawn} with the clean top's reference netlist."""
    from whirlo.layout import whirlo_xo16m as T

    top = T.whirlo_xo16m()
    if top.missing or top.problems:
        raise RuntimeError(f"top cell incomplete: missing {list(top.missing)}, problems {top.problems[:3]}")
    d = top.drawn
    return {"top": d, "top_shorted": Drawn(T.plant_short(top, *TOP_SHORT, name="fault_top_short"), d.pins, d.spice),
            "top_opened": Drawn(T.plant_open(top, TOP_OPEN, name="fault_top_open"), d.pins, d.spice)}


def mim_missized(name: str) -> Drawn:
    """cap_bank drawn with its plate MISSIZED_PLATE (part of C1 on XIN) MISSIZE_FRACTION of its planned width
    (strict size check off, as a slip in a placement would be); the reference stays the clean bank's netlist."""
    p = cb.plan()
    if MISSIZED_PLATE not in {q.name for q in p.plates}:
        raise AssertionError(f"planted fault: no plate {MISSIZED_PLATE} in the bank's plan")
    boxes = cb.row_boxes(p)
    x0, y0, x1, y1 = boxes[MISSIZED_PLATE]
    boxes[MISSIZED_PLATE] = (x0, y0, snap(x0 + (x1 - x0) * MISSIZE_FRACTION), y1)
    d = cb.cap_bank(name, boxes=boxes, strict=False)
    return Drawn(d.cell, d.pins, cb.cap_bank().spice)


@contextmanager
def _constant(fn, name: str, value: float):
    """Module constant `name` as read by function `fn` (its own module's globals) set to value, restored after."""
    where = fn.__globals__
    old = where[name]
    where[name] = value
    try:
        yield
    finally:
        where[name] = old


def mim_spacing_cut(name: str) -> Drawn:
    """cap_bank drawn by its generator with the gap between neighbouring plates (ROW_GAP, which must hold
    capm.2a) mistyped as SPACE_CUT_FRACTION of capm.2a."""
    with _constant(cb.row_boxes, "ROW_GAP", snap(R.CAPM_2A_SPACE * SPACE_CUT_FRACTION)):
        return cb.cap_bank(name)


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
    """The clean cells and their planted copies, {tag: Drawn}: the ring and MiM faults in the smallest cell
    holding them (xo_pair, cap_bank), the routing short and open in the top (the only cell with that routing)."""
    from whirlo.layout.xo_pair import xo_pair

    pair, bank = xo_pair(), cb.cap_bank()
    return {"xo_pair": pair, "cap_bank": bank,
            "ring_deleted": guard_ring_deleted(pair, "fault_ring_deleted"),
            "mim_missized": mim_missized("fault_mim_missized"),
            "mim_space_cut": mim_spacing_cut("fault_mim_space_cut"), **top_faults()}


LVS_CASES = {"top": "whirlo_xo16m", "top_shorted": "whirlo_xo16m", "top_opened": "whirlo_xo16m",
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
