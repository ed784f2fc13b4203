"""Planted faults CI must catch (`make faults`, issue 7).

Each fault is planted in a copy (netlists under build/faults/, layouts as new gdstk cells written under
build/faults/): the source tree is never touched. The checks that must catch it are the project's own (layout plants and checks: whirlo/faults_layout.py;
verdict types: whirlo/faults_verdict.py): the
flow benches' spec rows (judged by spec.Row.passes), KLayout + Magic DRC, netgen LVS and the guard-ring
check. Every check also runs on the CLEAN design (the control), so a check that fails whatever is drawn or
simulated cannot count as a catch:
  a check CATCHES its fault when it fails on the fault and passes on the clean design; where the clean
  design itself fails a row (a known failing row, e.g. t_valid at tt today) it catches only if the fault is
  strictly further outside the limit (nan, "never", counts as furthest) and the line says so.
A fault is CAUGHT when every check listed for it catches it; a check that errors counts as not catching.

Short forms (CI): every simulation at tt/27C/1.80V only; the start-up figures from smaller circuits than the
whole top (whirlo/faults_benches.py: t_valid predicted from the core start-up run, VALID from the valid cell's
bench through the real bias and detector); DRC/LVS on the smallest drawn cell holding the fault: xo_pair for
the ring, cap_bank for the MiM faults, the top cell whirlo_xo16m for the routing short and open (planted by
the top generator's plant_short / plant_open).

`python -m whirlo.faults` prints one line per fault and exits 1 if any escaped.
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from collections.abc import Callable
from dataclasses import replace
from pathlib import Path

from whirlo import faults_layout as fl
from whirlo.benches import Context
from whirlo.benches import tb_negres
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import default_workers, run
from whirlo.spec import fmt_si, load_spec
from whirlo.faults_benches import CoreStartup, TrimSteps, ValidFlag
from whirlo.faults_verdict import Catch, Outcome, Result


# ---- spec rows from the flow benches -----------------------------------------------------------------
def excess(row_id: str) -> Callable[[float], float]:
    """Relative distance (>= 0) of a value beyond the row's limits; nan (never measured) is infinite."""
    row = load_spec().row(row_id)

    def f(v: float) -> float:
        if math.isnan(v):
            return math.inf
        lo = 0.0 if row.min is None else (row.min - v) / abs(row.min or 1.0)
        hi = 0.0 if row.max is None else (v - row.max) / abs(row.max or 1.0)
        return max(lo, hi, 0.0)
    return f


def row_outcome(row_id: str, value: float) -> Outcome:
    """The spec row's verdict on a measured value."""
    row = load_spec().row(row_id)
    shown = "none (never reached)" if math.isnan(value) else fmt_si(value, row.unit)
    return Outcome(row_id, row.passes(value), value, f"{shown}, limit {row.limit_text()}")


SIM_CASES = {          # netlist case -> benches run on it (tt/27C/1.80V)
    "clean": ("tb_negres", "core_startup", "tb_valid", "tb_trim"),
    "nmos_shrunk": ("tb_negres", "core_startup"),
    "open_diode": ("tb_valid",),
    "msb_missized": ("tb_trim",),
}
BENCHES = {"tb_valid": ValidFlag, "core_startup": CoreStartup, "tb_trim": TrimSteps,
           "tb_negres": tb_negres}     # slowest first
def instance_line(file: str, inst: str) -> str:
    """The line of instance `inst` in netlist/<file> (exactly one; raises AssertionError otherwise)."""
    hits = [ln for ln in (repo_root() / "netlist" / file).read_text().splitlines() if ln.split()[:1] == [inst]]
    if len(hits) != 1:
        raise AssertionError(f"planted fault: {len(hits)} lines of instance {inst} in netlist/{file}")
    return hits[0]


def resized(file: str, inst: str, **scale: float) -> tuple[str, str, str]:
    """(file, line, line with each KEY=value multiplied by scale[KEY]) for instance `inst`; integer
    parameters (nf, m) stay integers (at least 1)."""
    line = instance_line(file, inst)
    words = []
    for w in line.split():
        k, _, v = w.partition("=")
        if k in scale:
            x = float(v) * scale.pop(k)
            w = f"{k}={max(1, round(x)) if k in ('nf', 'm') else float(f'{x:.4g}'):g}"
        words.append(w)
    if scale:
        raise AssertionError(f"planted fault: {inst} in {file} has no parameter {list(scale)}")
    return file, line, " ".join(words)


def nmos_line() -> tuple[str, str, str]:
    """Fault 1: the core NMOS (xo_core XMN) shrunk 120x in width, one finger (a ~W 2 um device)."""
    return resized("xo_core.spice", "XMN", W=1 / 120, nf=1 / 48)


def diode_line() -> tuple[str, str, str]:
    """Fault 3: the sensing detector diode XM1's drain moved from its gate node G1 to a floating node."""
    line = instance_line("rms_det.spice", "XM1")
    if line.split()[1:3] != ["G1", "G1"]:
        raise AssertionError(f"planted fault: rms_det XM1 is not the G1 diode: {line}")
    return "rms_det.spice", line, line.replace("XM1 G1 G1", "XM1 NC1 G1", 1)


def msb_line() -> tuple[str, str, str]:
    """Schematic fault: the trim MSB plate (cap_bank XCT4, 16 LSB) drawn at half its width (~8 LSB)."""
    return resized("cap_bank.spice", "XCT4", W=0.5)


def nmos_shrunk() -> Path:
    return planted_netlist("faults_nmos_shrunk", *nmos_line())


def open_diode() -> Path:
    return planted_netlist("faults_open_diode", *diode_line())


def msb_missized() -> Path:
    return planted_netlist("faults_msb_missized", *msb_line())


def run_all(tasks: list[Callable[[], object]]) -> list[object]:
    """Run zero-argument tasks (ngspice jobs, Magic/KLayout/netgen checks) on default_workers() threads;
    return each task's result, or the exception it raised (reported on the fault's line, never dropped)."""
    def guarded(task):
        try:
            return task()
        except Exception as err:      # noqa: BLE001 - any failure is shown as that check's ERROR
            return err
    with ThreadPoolExecutor(max_workers=default_workers()) as pool:
        return list(pool.map(guarded, tasks))


def sim_tasks() -> tuple[list, Callable[[list], dict]]:
    """Tasks for every bench of SIM_CASES at tt, and a function turning their results into
    {case: {row or figure: value} | error text} (tb_valid gives valid_edge_s, nan when VALID never rises)."""
    corner = load_set("typ")[0]
    dirs = {"clean": repo_root() / "netlist", "nmos_shrunk": nmos_shrunk(), "open_diode": open_diode(),
            "msb_missized": msb_missized()}
    plan = []
    for b in BENCHES:                  # slowest bench first, so that the pool never waits on one long run
        for case in (c for c, benches in SIM_CASES.items() if b in benches):
            ctx = Context(corner, dirs[case], "schematic")
            jobs = [replace(j, name=f"faults_{case}_{j.name}") for j in BENCHES[b].jobs(ctx)]
            plan.append((case, b, ctx, jobs))
    tasks = [(lambda j=j: run(j)) for *_, jobs in plan for j in jobs]

    def rows(results: list) -> dict:
        out: dict = {case: {} for case in SIM_CASES}
        it = iter(results)
        for case, b, ctx, jobs in plan:
            res = [next(it) for _ in jobs]
            err = next((r for r in res if isinstance(r, Exception)), None)
            try:
                if err is not None:
                    raise err
                out[case].update({m.row: m.value for m in BENCHES[b].rows(ctx, res)})
            except Exception as e:    # noqa: BLE001 - a run or measurement that fails is that check's ERROR
                out[case][b] = f"{b}: {type(e).__name__}: {e}"
        return out
    return tasks, rows


ROW_BENCH = {"rn_start_x_esr": "tb_negres", "t_valid": "core_startup", "valid_edge_s": "tb_valid",
             "trim_nonmono": "tb_trim"}       # the bench whose run gives each figure used here


def sim_error(rows: dict, case: str, key: str) -> str:
    """The error that stopped the bench giving `key` on the clean or the planted netlist ('' if none)."""
    b = ROW_BENCH[key]
    return "; ".join(f"{c}: {rows[c][b]}" for c in ("clean", case) if b in rows[c])


def row_catch(rows: dict, case: str, row_id: str) -> Catch:
    """Catch of spec row `row_id`: clean vs `case` from sim_tasks' rows."""
    err = sim_error(rows, case, row_id)
    if err:
        return Catch(Outcome(row_id, False), None, error=err)
    return Catch(row_outcome(row_id, rows["clean"][row_id]), row_outcome(row_id, rows[case][row_id]),
                 excess(row_id))


def valid_catch(rows: dict, case: str) -> Catch:
    """Catch of 'VALID asserts' in the valid cell's bench (passes when VALID rises at all while EN is high)."""
    def outcome(c):
        t = rows[c]["valid_edge_s"]
        never = "never (tb_valid: EN high, XIN swing stepped through the valid band)"
        return Outcome("VALID asserts", not math.isnan(t), t, never if math.isnan(t) else f"at {t * 1e6:.2f} us")
    err = sim_error(rows, case, "valid_edge_s")
    if err:
        return Catch(Outcome("VALID asserts", False), None, error=err)
    return Catch(outcome("clean"), outcome(case))


# ---- layout: DRC, LVS, guard ring on copies of drawn cells --------------------------------------------
# ---- the faults ----------------------------------------------------------------------------------------
def swap(line: tuple[str, str, str]) -> str:
    """Planted text of a netlist fault (file, old, new)."""
    file, old, new = line
    a, b = old.split(), new.split()
    if len(a) == len(b):             # name the instance and only the words that changed
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        old, new = f"{a[0]} {' '.join(x for x, _ in diff)}", " ".join(y for _, y in diff)
    return f"netlist copy {file}: {old} -> {new}"


def pulling_catch(outcomes) -> Catch:
    """Catch of the pulling check from extraction (whirlo/verify/pex_faults.py): (clean, planted) outcomes,
    or the exception that stopped it."""
    if isinstance(outcomes, Exception):
        return Catch(Outcome("pulling from extraction", False), None,
                     error=f"{type(outcomes).__name__}: {outcomes}")
    return Catch(*outcomes)


def pulling_task(cells: dict) -> Callable[[], object]:
    """The task extracting the clean and the mis-sized bank and judging the C1 pulling line on each."""
    from whirlo.pdk import build_dir
    from whirlo.verify.pex_faults import pulling_outcomes

    def task():
        clean = cells["cap_bank"]
        planted = fl.mim_missized("cap_bank")          # the same fault, drawn under the bank's own name
        return pulling_outcomes(clean, planted, build_dir("faults", "pex"))
    return task


def results(rows: dict, lay: dict, pull_out=None) -> list[Result]:
    """One Result per planted fault, in the brief's order."""
    pull = pulling_catch(pull_out if pull_out is not None else RuntimeError("pulling check not run"))
    return [
        Result("F1 core NMOS shrunk", swap(nmos_line()),
               [row_catch(rows, "nmos_shrunk", "rn_start_x_esr"),
                row_catch(rows, "nmos_shrunk", "t_valid")]),
        Result("F2 load MiM mis-sized in layout", f"cap_bank: XIN load plate {fl.MISSIZED_PLATE} drawn {fl.MISSIZE_FRACTION:g} x its width",
               [fl.layout_catch(lay, "LVS", "cap_bank", "mim_missized"), pull]),
        Result("F3 detector diode opened", swap(diode_line()),
               [valid_catch(rows, "open_diode")]),
        Result("F4 MiM generator spacing cut", f"cap_bank generator: plate gap ROW_GAP = capm.2a x {fl.SPACE_CUT_FRACTION:g}",
               [fl.layout_catch(lay, "KLayout DRC", "cap_bank", "mim_space_cut"),
                fl.layout_catch(lay, "Magic DRC", "cap_bank", "mim_space_cut")]),
        Result("F5 guard ring deleted", "xo_pair: every p+ guard-ring tap removed",
               [fl.layout_catch(lay, "guard ring", "xo_pair", "ring_deleted")]),
        Result("F6 net shorted in layout", f"top: met2 bar joining pins {' and '.join(fl.TOP_SHORT)}",
               [fl.layout_catch(lay, "LVS", "top", "top_shorted")]),
        Result("F7 net opened in layout", f"top: longest met1 channel track of {fl.TOP_OPEN} removed",
               [fl.layout_catch(lay, "LVS", "top", "top_opened")]),
        Result("F8 key device mis-sized (schematic)", swap(msb_line()),
               [row_catch(rows, "msb_missized", "trim_nonmono")]),
    ]


def run_faults() -> list[Result]:
    """Plant every fault, run all checks (clean controls included) in one parallel batch, judge them."""
    cells = fl.layout_cells()
    st, sim_rows = sim_tasks()
    lt, lay_out = fl.layout_tasks(cells)
    done = run_all([pulling_task(cells)] + st + lt)
    return results(sim_rows(done[1:1 + len(st)]), lay_out(done[1 + len(st):]), done[0])


def main(argv: list[str] | None = None) -> int:
    """CLI: one line per fault; exit 1 if any escaped."""
    res = run_faults()
    for r in res:
        print(r.line())
    escaped = [r.name for r in res if not r.caught]
    print(f"{len(res) - len(escaped)}/{len(res)} faults caught" + (f"; ESCAPED: {', '.join(escaped)}" if escaped else ""))
    return 1 if escaped else 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
