"""The primitive cells `make layout` writes and `make drc` / `make lvs` check.

Each entry is a generator call with the parameters to cover (single and multi finger, each device
kind). Generators of larger cells can add their own entries with `register`.
"""
from __future__ import annotations

from collections.abc import Callable
from pathlib import Path

import gdstk

from whirlo.layout.geom import Drawn
from whirlo.layout.mim import cap_mim_m3_1
from whirlo.layout.mos import nfet_01v8, nfet_01v8_lvt, pfet_01v8
from whirlo.layout.pnp import pnp_05v5_w3p40l3p40
from whirlo.layout.res_xhigh import res_xhigh_po
from whirlo.layout.tap import guard_ring, tap_cell
from whirlo.layout.via import via_stack
from whirlo.pdk import build_dir

ENTRIES: list[tuple[Callable[..., Drawn], dict]] = [
    (nfet_01v8, dict(w_um=0.42, l_um=0.15, nf=1)),
    (nfet_01v8, dict(w_um=2.0, l_um=0.15, nf=4)),
    (nfet_01v8_lvt, dict(w_um=1.0, l_um=1.0, nf=2)),
    (pfet_01v8, dict(w_um=1.0, l_um=0.15, nf=1)),
    (pfet_01v8, dict(w_um=2.0, l_um=0.5, nf=3)),
    (cap_mim_m3_1, dict(w_um=10.0, l_um=10.0)),
    (res_xhigh_po, dict(w_um=0.35, l_um=10.0)),
    (pnp_05v5_w3p40l3p40, {}),
    (via_stack, dict(w_um=0.6, h_um=0.6, bottom="li1", top="met4")),
    (tap_cell, dict(length=2.0, kind="p")),
    (guard_ring, dict(inner_w=5.0, inner_h=4.0, kind="p")),
]


def register(gen: Callable[..., Drawn], **params) -> None:
    """Add a generator call to the catalog (for cells built on the primitives)."""
    ENTRIES.append((gen, params))


def build() -> list[Drawn]:
    """Call every catalog entry; return the drawn cells (names are unique)."""
    cells = [gen(**params) for gen, params in ENTRIES]
    names = [c.cell.name for c in cells]
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate cell names in catalog: {names}")
    return cells


def library(cells: list[gdstk.Cell]) -> gdstk.Library:
    """A gdstk library (um units, nm precision) holding `cells` and everything they reference."""
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for top in cells:
        for c in [top, *top.dependencies(True)]:
            if c.name not in seen:
                seen.add(c.name)
                lib.add(c)
    return lib


def write(drawn: Drawn, folder: Path | None = None) -> tuple[Path, Path]:
    """Write build/layout/<cell>.gds and its reference netlist <cell>.spice; return both paths."""
    folder = folder or build_dir("layout")
    gds = folder / f"{drawn.cell.name}.gds"
    library([drawn.cell]).write_gds(gds)
    ref = folder / f"{drawn.cell.name}.spice"
    ref.write_text(drawn.spice)
    return gds, ref


def main() -> int:
    """`make layout`: write every catalog cell to build/layout/."""
    for d in build():
        gds, _ = write(d)
        print(f"wrote {gds.relative_to(build_dir().parent)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
