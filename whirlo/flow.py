"""Run benches over a corner set in parallel and write their measured rows (build/results/parts/).

`python -m whirlo.flow --set ci --benches tb_negres,tb_startup [--netlist extracted --netlist-dir DIR]`
prints the wall time of each stage. A post-layout folder (whirlo/verify/pex.py) carries its kind in
MANIFEST.json; the flow refuses to label rows with another kind than the folder's (a folder with schematic
blocks in it is never reported as netlist=extracted).
A failing simulation stops the run with the deck's name: no result is
silently dropped.
"""
from __future__ import annotations

import argparse
import importlib
import sys
import time
from dataclasses import replace
from pathlib import Path

from whirlo import mcstats
from whirlo.benches import Context
from whirlo.corners import load_set
from whirlo.pdk import build_dir, repo_root
from whirlo.rows import merge, write_part
from whirlo.sim import Job, SimError, run_many
from whirlo.spec import NETLISTS, fmt_si, load_spec

# A post-layout netlist has ~10x the elements of the schematic (R+C networks, every finger its own device):
# tb_startup's first microsecond took 28 s on the schematic and 263 s with the extracted blocks (tt, one core).
POSTLAYOUT_TIMEOUT_FACTOR = 12


def all_benches() -> list[str]:
    """Every corner flow bench: the modules of whirlo/benches/ that define NAME (not the MC_ONLY ones)."""
    folder = Path(__file__).parent / "benches"
    names = []
    for path in sorted(folder.glob("tb_*.py")):
        mod = load_bench(path.stem)
        if hasattr(mod, "NAME") and not getattr(mod, "MC_ONLY", False):
            names.append(path.stem)
    return names


def load_bench(name: str):
    """Import whirlo.benches.<name>; raise SystemExit-worthy ValueError if there is no such bench."""
    try:
        return importlib.import_module(f"whirlo.benches.{name}")
    except ModuleNotFoundError as exc:
        raise ValueError(f"unknown bench '{name}' (no whirlo/benches/{name}.py)") from exc


def _drop_superseded(bench: str, kind: str, corner_set: str) -> None:
    """Remove this bench's older part files of the same family (corner sets or MC sets): the new run
    replaces them, so typ and ci results of one bench never both claim the tt corner."""
    is_mc = corner_set.startswith("mc")
    for part in build_dir("results", "parts").glob(f"{bench}_{kind}_*.csv"):
        if part.stem.rsplit("_", 1)[-1].startswith("mc") == is_mc:
            part.unlink()


def run(bench_names: list[str], corner_set: str, netlist_kind: str = "schematic",
        netlist_dir: Path | None = None, short: bool = True) -> list:
    """Run the benches at every corner of the set; write one part file per bench; return all measurements."""
    netlist_dir = Path(netlist_dir or repo_root() / "netlist").resolve()   # decks run in their own folder
    corners = load_set(corner_set)
    benches = [load_bench(b) for b in bench_names]
    check_kind(netlist_kind, netlist_dir, benches)
    ctxs = [Context(corner, netlist_dir, netlist_kind, short) for corner in corners]
    plan: list[tuple[object, Context | None, list[Job]]] = []
    for bench in benches:
        # a bench may add jobs run once per set (e.g. the nominal anchor of a Monte Carlo set): ctx None
        if hasattr(bench, "shared_jobs"):
            plan.append((bench, None, bench.shared_jobs(ctxs)))
        plan += [(bench, ctx, bench.jobs(ctx)) for ctx in ctxs]
    if netlist_kind != "schematic":
        plan = [(b, c, [replace(j, timeout_s=j.timeout_s * POSTLAYOUT_TIMEOUT_FACTOR) for j in jobs])
                for b, c, jobs in plan]
    t0 = time.monotonic()
    flat = [job for _, _, jobs in plan for job in jobs]
    results = iter(run_many(flat))
    print(f"flow: {len(flat)} simulations over {len(corners)} corners in {time.monotonic() - t0:.1f} s wall")
    by_step = [(b, ctx, [next(results) for _ in jobs]) for b, ctx, jobs in plan]
    everything = []
    for bench in benches:
        meas, shared = [], None
        for b, ctx, res in by_step:
            if b is not bench:
                continue
            if ctx is None:
                shared = bench.digest(ctxs, res) if res else None
            elif hasattr(bench, "shared_jobs"):
                meas += bench.rows(ctx, res, shared)
            else:
                meas += bench.rows(ctx, res)
        _drop_superseded(bench.NAME, netlist_kind, corner_set)
        write_part(f"{bench.NAME}_{netlist_kind}_{corner_set}", meas)
        everything += meas
    print_mc_summary(everything)
    return everything


def check_kind(netlist_kind: str, netlist_dir: Path, benches: list | None = None) -> None:
    """Raise ValueError unless every bench's rows on the folder are of the kind they will be labelled with
    (a post-layout folder's manifest says which: whirlo.verify.pex.bench_kind)."""
    if netlist_kind == "schematic":
        if (Path(netlist_dir) / "MANIFEST.json").is_file():
            raise ValueError(f"{netlist_dir} is a post-layout folder; run it with --netlist "
                             "extracted or block-extracted")
        return
    from whirlo.verify.pex import PexError, read_kind

    for bench in benches or []:
        try:
            kind = read_kind(netlist_dir, bench)
        except PexError as exc:
            raise ValueError(f"{bench.NAME}: {exc}") from exc
        if kind != netlist_kind:
            raise ValueError(f"--netlist {netlist_kind}, but {bench.NAME} on {netlist_dir} gives {kind} rows")


def print_mc_summary(meas: list) -> None:
    """Mean, sigma and worst seed of every row measured over Monte Carlo seeds (nothing if none)."""
    spec = load_spec()
    for s in mcstats.all_stats(spec, meas):
        row = spec.row(s.row)
        print(f"mc: {s.row:14s} {s.netlist:10s} {s.seeds:3d} seeds  mean {fmt_si(s.mean, row.unit):>11s}  "
              f"sigma {fmt_si(s.sigma, row.unit):>11s}  worst seed {s.worst_seed} ({fmt_si(s.worst, row.unit)})"
              f"  limit {row.limit_text()}  {'pass' if s.all_pass else 'FAIL'}")


def main(argv: list[str] | None = None) -> int:
    """Command line entry."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--set", default="typ")
    ap.add_argument("--benches", required=True, help="comma-separated bench names, or 'all'")
    ap.add_argument("--netlist", default="schematic", choices=NETLISTS)
    ap.add_argument("--netlist-dir", type=Path, default=None)
    ap.add_argument("--long", action="store_true", help="sign-off transients instead of the CI form")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    try:
        names = all_benches() if args.benches == "all" else args.benches.split(",")
        meas = run(names, args.set, args.netlist, args.netlist_dir, not args.long)
        merge()
    except (SimError, ValueError) as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return 2
    print(f"flow: {len(meas)} measurements from {args.benches} at set '{args.set}' "
          f"in {time.monotonic() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
