"""One command that checks a set of drawn cells: KLayout DRC, Magic DRC, extraction + LVS.

`python -m whirlo.verify.signoff drc|lvs|all` checks the layout catalog (primitives and blocks) and
prints one line per cell: cell, KLayout DRC count, Magic DRC count, LVS result, area (um^2), plus the
core pair's guard-ring continuity; exit 1 on any error.
KLayout costs ~3 s of start-up per run, so all cells are placed side by side in one tile cell and
checked in one run; only if that run finds something is each cell re-run alone to attribute it.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from whirlo.layout.catalog import build, library
from whirlo.layout.geom import Drawn, bbox
from whirlo.pdk import build_dir
from whirlo.verify.drc_klayout import drc_klayout
from whirlo.verify.drc_magic import drc_magic
from whirlo.verify.extract import extract
from whirlo.verify.lvs import LvsResult, lvs

TILE = "whirlo_tile"
TILE_GAP_UM = 10.0                 # far beyond any spacing rule between separate cells


@dataclass
class Row:
    """Sign-off figures of one cell (None = not run)."""
    cell: str
    area_um2: float
    klayout: int | None = None
    magic: int | None = None
    lvs: LvsResult | None = None

    @property
    def ok(self) -> bool:
        return (self.klayout in (None, 0) and self.magic in (None, 0)
                and (self.lvs is None or self.lvs.ok))

    def line(self) -> str:
        k = "-" if self.klayout is None else str(self.klayout)
        m = "-" if self.magic is None else str(self.magic)
        v = "-" if self.lvs is None else ("match" if self.lvs.ok else "FAIL")
        return f"{self.cell:32s} klayout={k:>4s} magic={m:>4s} lvs={v:5s} area={self.area_um2:9.2f}"


def tile(cells: list[gdstk.Cell]) -> gdstk.Cell:
    """A cell holding references to `cells` in one row, TILE_GAP_UM apart."""
    top, x = gdstk.Cell(TILE), 0.0
    for c in cells:
        x0, y0, x1, _ = bbox(c)
        top.add(gdstk.Reference(c, (x - x0, -y0)))
        x += x1 - x0 + TILE_GAP_UM
    return top


def write_set(drawn: list[Drawn], tag: str) -> Path:
    """Write all cells plus the tile into build/signoff/<tag>.gds; return the path."""
    path = build_dir("signoff") / f"{tag}.gds"
    library([tile([d.cell for d in drawn]), *[d.cell for d in drawn]]).write_gds(path)
    return path


def run_drc(drawn: list[Drawn], rows: dict[str, Row], tag: str = "catalog") -> None:
    """Fill klayout and magic counts of `rows` for `drawn` (one KLayout run if all are clean)."""
    gds = write_set(drawn, tag)
    names = [d.cell.name for d in drawn]
    total = drc_klayout(gds, TILE, tag=f"{tag}_tile").count
    for n in names:
        rows[n].klayout = 0 if total == 0 else drc_klayout(gds, n, tag=n).count
    for n, res in drc_magic(gds, names, tag=tag).items():
        rows[n].magic = res.count


def run_lvs(drawn: list[Drawn], rows: dict[str, Row], tag: str = "catalog") -> None:
    """Extract every cell (one Magic run) and compare each with its reference netlist."""
    gds = write_set(drawn, tag)
    nets = extract(gds, [d.cell.name for d in drawn], "lvs")
    refs = build_dir("signoff", "ref")
    for d in drawn:
        ref = refs / f"{d.cell.name}.spice"
        ref.write_text(d.spice)
        rows[d.cell.name].lvs = lvs(nets[d.cell.name], d.cell.name, ref)


def signoff(drawn: list[Drawn], do_drc: bool, do_lvs: bool, tag: str = "catalog") -> list[Row]:
    """Run the requested checks on `drawn`; return one Row per cell."""
    rows = {}
    for d in drawn:
        x0, y0, x1, y1 = bbox(d.cell)
        rows[d.cell.name] = Row(d.cell.name, round((x1 - x0) * (y1 - y0), 2))
    if do_drc:
        run_drc(drawn, rows, tag)
    if do_lvs:
        run_lvs(drawn, rows, tag)
    return list(rows.values())


def main(argv: list[str]) -> int:
    """CLI: signoff drc | lvs | all on the layout catalog; prints the table, exit 1 on error."""
    what = argv[0] if argv else "all"
    if what not in ("drc", "lvs", "all"):
        print("usage: python -m whirlo.verify.signoff drc|lvs|all", file=sys.stderr)
        return 2
    from whirlo.verify.guard_ring import check_cell

    drawn = build(with_blocks=True)
    rows = signoff(drawn, what in ("drc", "all"), what in ("lvs", "all"))
    for r in rows:
        print(r.line())
        for reason in ([] if r.lvs is None else r.lvs.reasons):
            print(f"    {reason}")
    bad = [r.cell for r in rows if not r.ok]
    pair = next(d for d in drawn if d.cell.name == "xo_pair")
    for ring in check_cell(pair.cell):
        print(f"xo_pair guard ring: {ring.line()}")
        if not ring.ok:
            bad.append(f"xo_pair {ring.kind}+ ring")
    bad += top_line(what)
    print(f"{len(rows) + 1 - len(bad)}/{len(rows) + 1} cells clean" + (f"; FAIL: {' '.join(bad)}" if bad else ""))
    return 1 if bad else 0


def top_line(what: str) -> list[str]:
    """Sign off the top cell (drawn with every block that can be drawn); print its line, the blocks it
    lacks and any routing problem; return ['whirlo_xo16m'] unless it is complete and clean."""
    from whirlo.layout.whirlo_xo16m import whirlo_xo16m

    top = whirlo_xo16m(strict=False)
    row = signoff([top.drawn], what in ("drc", "all"), what in ("lvs", "all"), tag=top.drawn.cell.name)[0]
    print(row.line() + (" PARTIAL" if top.missing else ""))
    for name, why in top.missing.items():
        print(f"    missing block {name}: {why}")
    for p in top.problems:
        print(f"    routing: {p}")
    for reason in ([] if row.lvs is None else row.lvs.reasons):
        print(f"    {reason}")
    return [] if row.ok and not top.missing and not top.problems else [top.drawn.cell.name]


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
