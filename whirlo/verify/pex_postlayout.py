"""`make postlayout`: extraction, the post-layout report and the benches on the extracted netlist.

Stages (wall time printed for each): 1. whirlo.verify.pex writes build/pex/netlist/ (LVS-gated); 2. the
pex_report (loads, trim, C3, added loss, pulling against the sizing table); 3. every bench of `--benches`
at the corner set `--set` (default ci: tt, ss/hot, ff/cold) on that folder, one flow run per bench so that a
failing bench (e.g. a probe of a node the layout does not label) is named and the others still give rows;
rows labelled with the folder's kind (extracted, or block-extracted while the top is not drawn); 4. the
checker prints every post-layout row beside the schematic one. Exit 1 if any stage failed or any cell
could not be extracted: nothing is skipped silently.
"""
from __future__ import annotations

import argparse
import sys
import time
from collections.abc import Callable

from whirlo.pdk import build_dir


def stage(name: str, fn: Callable[[], int], log: list) -> int:
    """Run one stage, print its wall time and status; record (name, seconds, rc)."""
    t0 = time.monotonic()
    try:
        rc = fn()
    except Exception as exc:         # a stage's crash is reported as its failure, the others still run
        print(f"postlayout: {name}: error: {type(exc).__name__}: {exc}", file=sys.stderr)
        rc = 2
    dt = time.monotonic() - t0
    log.append((name, dt, rc))
    print(f"postlayout: stage {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {dt:.1f} s", flush=True)
    return rc


def _refuse(exc: Exception) -> int:
    print(f"postlayout: {exc}", file=sys.stderr)
    return 2


def main(argv: list[str] | None = None) -> int:
    """CLI entry; see the module docstring."""
    from whirlo import checker, flow
    from whirlo.rows import merge
    from whirlo.verify import pex, pex_report

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--set", default="ci")
    ap.add_argument("--benches", default="all", help="comma-separated bench names, or 'all'")
    ap.add_argument("--skip-extract", action="store_true", help="reuse build/pex/netlist as it is")
    args = ap.parse_args(argv)
    folder = build_dir("pex", "netlist")
    log: list = []
    if not args.skip_extract:
        stage("extract", lambda: pex.main(["--out", str(folder)]), log)
    stage("report", lambda: pex_report.main(["--netlist-dir", str(folder)]), log)
    names = flow.all_benches() if args.benches == "all" else args.benches.split(",")
    for b in names:
        try:
            kind = pex.read_kind(folder, flow.load_bench(b))
        except pex.PexError as exc:
            stage(f"bench {b}", lambda exc=exc: _refuse(exc), log)
            continue
        stage(f"bench {b} ({kind}, set {args.set})",
              lambda b=b, kind=kind: flow.main(["--set", args.set, "--benches", b, "--netlist", kind,
                                                "--netlist-dir", str(folder)]), log)
    merge()
    stage("check", lambda: checker.main([]), log)
    total = sum(dt for _, dt, _ in log)
    failed = [n for n, _, rc in log if rc != 0]
    print(f"postlayout: {len(log)} stages in {total:.0f} s" + (f"; FAILED: {'; '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
