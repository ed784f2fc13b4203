"""The cells `make layout` writes and `make drc` / `make lvs` check: the primitives (ENTRIES, one call
per device kind and finger form) and the blocks of the oscillator (BLOCKS, one generator per cell file,
each sized from the netlist it is checked against).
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


# Block generators: module whirlo.layout.<name> with a function of the same name (imported on use, so
# that nothing heavy happens at import of the catalog).
BLOCKS = ("lg_inv", "lg_nor2", "xo_ctrl", "xo_pair", "xo_boost", "xo_kick", "ptat_bias", "rms_det",
          "amp_loop", "valid", "squarer", "cap_bank", "trim_sw", "xo_core")


def blocks(names: tuple[str, ...] = BLOCKS) -> list[Drawn]:
    """Draw the named blocks; raise ValueError for an unknown name."""
    import importlib

    out = []
    for name in names:
        if name not in BLOCKS:
            raise ValueError(f"unknown block '{name}'; known: {' '.join(BLOCKS)}")
        out.append(getattr(importlib.import_module(f"whirlo.layout.{name}"), name)())
    return out


def build(with_blocks: bool = False) -> list[Drawn]:
    """Call every primitive entry (and, with_blocks, every block); return the drawn cells."""
    cells = [gen(**params) for gen, params in ENTRIES] + (blocks() if with_blocks else [])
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
    """`make layout`: write every catalog cell (primitives and blocks) and the top cell to build/layout/
    (the top with the blocks that can be drawn; the ones that cannot are named)."""
    for d in build(with_blocks=True):
        gds, _ = write(d)
        print(f"wrote {gds.relative_to(build_dir().parent)}")
    from whirlo.layout.whirlo_xo16m import whirlo_xo16m

    top = whirlo_xo16m(strict=False)
    gds, _ = write(top.drawn)
    print(f"wrote {gds.relative_to(build_dir().parent)}" + (f" (PARTIAL: missing {' '.join(top.missing)})"
                                                             if top.missing else ""))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
