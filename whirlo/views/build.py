"""`make views`: regenerate the hand-over views (symbol, behavioural Verilog) into views/.

The Verilog model's timing defaults come from build/results/rows.csv (typical corner, schematic); the
LEF needs the top cell's layout, which does not exist yet, and is reported as not built.
"""
from __future__ import annotations

import sys

from whirlo.pdk import build_dir, repo_root
from whirlo.spec import SpecError
from whirlo.views import symbol, verilog
from whirlo.views.pins import TOP_CELL


def main() -> int:
    """Write views/<top>.sym and views/<top>.v; exit 1 if the measured rows needed are missing."""
    out = repo_root() / "views"
    symbol.write(out / f"{TOP_CELL}.sym")
    print(f"views: wrote views/{TOP_CELL}.sym")
    try:
        verilog.write(build_dir("results") / "rows.csv", out / f"{TOP_CELL}.v")
        print(f"views: wrote views/{TOP_CELL}.v")
    except (SpecError, OSError) as exc:
        print(f"views: Verilog model not written: {exc}", file=sys.stderr)
        return 1
    print(f"views: LEF not built: there is no top-cell layout of {TOP_CELL} yet")
    return 0


if __name__ == "__main__":
    sys.exit(main())
