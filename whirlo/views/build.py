"""`make views`: regenerate the hand-over views (symbol, behavioural Verilog) into views/.

The Verilog model's timing defaults come from build/results/rows.csv (typical corner, schematic); the
LEF comes from the top cell's layout (whirlo/views/lef.py) and is written only when every block of the
top is drawn (otherwise reported as not built, with the blocks it lacks).
"""
from __future__ import annotations

import sys

from whirlo.pdk import build_dir, repo_root
from whirlo.spec import SpecError
from whirlo.views import symbol, verilog
from whirlo.views.pins import TOP_CELL


def main() -> int:
    """Write views/<top>.sym, views/<top>.lef (from the drawn top) and views/<top>.v (from the measured rows);
    exit 1 if the rows the Verilog model needs are missing (the symbol and LEF are written first: they do
    not depend on measurements)."""
    out = repo_root() / "views"
    symbol.write(out / f"{TOP_CELL}.sym")
    print(f"views: wrote views/{TOP_CELL}.sym")
    from whirlo.layout.whirlo_xo16m import whirlo_xo16m
    from whirlo.views import lef

    top = whirlo_xo16m(strict=False)
    if top.missing or top.problems:
        print(f"views: LEF not built: the top cell lacks {' '.join(top.missing) or '-'}"
              f"{' and has routing problems' if top.problems else ''}")
    else:
        lef.write(top.drawn, top.boundary, out / f"{TOP_CELL}.lef")
        print(f"views: wrote views/{TOP_CELL}.lef")
    try:
        verilog.write(build_dir("results") / "rows.csv", out / f"{TOP_CELL}.v")
        print(f"views: wrote views/{TOP_CELL}.v")
    except (SpecError, OSError) as exc:
        print(f"views: Verilog model not written: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
