"""Sign-off of the control logic and core pair cells (lg_inv, lg_nor2, xo_ctrl, xo_pair).

`python -m whirlo.verify.signoff_cells drc|lvs|all`: the signoff table (KLayout DRC, Magic DRC,
LVS, area um^2) for these cells plus the guard-ring continuity of xo_pair; exit 1 on any error.
"""
from __future__ import annotations

import sys

from whirlo.layout.catalog import write
from whirlo.layout.lg_inv import lg_inv
from whirlo.layout.lg_nor2 import lg_nor2
from whirlo.layout.xo_ctrl import xo_ctrl
from whirlo.layout.xo_pair import xo_pair
from whirlo.verify.guard_ring import check_cell
from whirlo.verify.signoff import signoff


def main(argv: list[str]) -> int:
    """CLI: see module docstring."""
    what = argv[0] if argv else "all"
    if what not in ("drc", "lvs", "all"):
        print("usage: python -m whirlo.verify.signoff_cells drc|lvs|all", file=sys.stderr)
        return 2
    cells = [lg_inv(), lg_nor2(), xo_ctrl(), xo_pair()]
    for d in cells:
        write(d)
    rows = signoff(cells, what in ("drc", "all"), what in ("lvs", "all"), tag="cells")
    bad = [r.cell for r in rows if not r.ok]
    for r in rows:
        print(r.line())
        for reason in ([] if r.lvs is None else r.lvs.reasons):
            print(f"    {reason}")
    rings = check_cell(cells[-1].cell)
    for r in rings:
        print(f"xo_pair {r.line()}")
    bad += [f"xo_pair {r.kind}+ ring" for r in rings if not r.ok]
    print(f"{len(rows)} cells checked, " + (f"FAIL: {', '.join(bad)}" if bad else "all clean"))
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
