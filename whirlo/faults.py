"""Planted faults CI must catch (`make faults`, issue 7).

Each fault is planted in a copy (netlists under build/faults/, layouts as new gdstk cells written under
build/faults/): the source tree is never touched. The checks that must catch it are the project's own: the
flow benches' spec rows (judged by spec.Row.passes), KLayout + Magic DRC, netgen LVS and the guard-ring
check. Every check also runs on the CLEAN design (the control), so a check that fails whatever is drawn or
simulated cannot count as a catch:
  a check CATCHES its fault when it fails on the fault and passes on the clean design; where the clean
  design itself fails a row (a known failing row, e.g. t_valid at tt today) it catches only if the fault is
  strictly further outside the limit (nan, "never", counts as furthest) and the line says so.
A fault is CAUGHT when every check listed for it catches it; a check that errors counts as not catching.

Short forms (CI): every simulation at tt/27C/1.80V only; DRC/LVS on the smallest drawn cell holding the
fault (xo_pair for the ring, short and open; cap_bank for the MiM faults) until the top cell is drawn.

`python -m whirlo.faults` prints one line per fault and exits 1 if any escaped.
"""
from __future__ import annotations

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from collections.abc import Callable
from dataclasses import dataclass, field, replace
from pathlib import Path

from whirlo.benches import Context
from whirlo.benches import tb_negres, tb_startup, tb_trim
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import default_workers, run
from whirlo.spec import fmt_si, load_spec


@dataclass(frozen=True)
class Outcome:
    """One check on one design: did it pass, the measured figure (nan = never / none) and a short text."""
    check: str
    passed: bool
    value: float = math.nan
    text: str = ""


@dataclass
class Catch:
    """One check of a fault: the clean control and the planted outcome (or the error that stopped it)."""
    clean: Outcome
    fault: Outcome | None
    excess: Callable[[float], float] | None = None    # distance beyond the limit, for known failing rows
    error: str = ""

    @property
    def caught(self) -> bool:
        if self.error or self.fault is None or self.fault.passed:
            return False
        if self.clean.passed:
            return True
        return self.excess is not None and self.excess(self.fault.value) > self.excess(self.clean.value)

    def line(self) -> str:
        if self.error:
            return f"{self.clean.check} ERROR ({self.error})"
        verdict = "FAIL" if not self.fault.passed else "pass"
        note = "" if self.clean.passed else " [clean fails too]"
        return f"{self.clean.check} {verdict} ({self.fault.text}; clean {self.clean.text}){note}"


@dataclass
class Result:
    """A fault's line: what was planted, its checks, checks still to be added (named, not run)."""
    name: str
    planted: str
    catches: list[Catch] = field(default_factory=list)
    pending: list[str] = field(default_factory=list)

    @property
    def caught(self) -> bool:
        return bool(self.catches) and all(c.caught for c in self.catches)

    def line(self) -> str:
        checks = "; ".join(c.line() for c in self.catches)
        todo = f"; not yet run: {', '.join(self.pending)}" if self.pending else ""
        return f"{self.name}: {self.planted} | {checks}{todo} | {'CAUGHT' if self.caught else 'ESCAPED'}"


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
    return Outcome(row_id, row.passes(value), value, f"{fmt_si(value, row.unit)}, limit {row.limit_text()}")


SIM_CASES = {          # netlist case -> benches run on it (tt/27C/1.80V)
    "clean": ("tb_negres", "tb_startup", "tb_trim"),
    "nmos_shrunk": ("tb_negres", "tb_startup"),
    "open_diode": ("tb_startup",),
    "c1_missized": ("tb_trim",),
}
BENCHES = {"tb_startup": tb_startup, "tb_trim": tb_trim, "tb_negres": tb_negres}     # slowest first
NMOS_LINE = ("xo_core.spice", "XMN XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 W=240 L=0.6 nf=48",
             "XMN XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.6 nf=1")
DIODE_LINE = ("rms_det.spice", "XM1 G1 G1 VS VSS", "XM1 NC1 G1 VS VSS")
C1_LINE = ("cap_bank.spice", "XC1 XIN VSS sky130_fd_pr__cap_mim_m3_1 W=17.88 L=17.88 m=24",
           "XC1 XIN VSS sky130_fd_pr__cap_mim_m3_1 W=17.88 L=17.88 m=12")


def nmos_shrunk() -> Path:
    """Fault 1: the core NMOS (xo_core XMN) shrunk from W 240 nf 48 to W 2 nf 1."""
    return planted_netlist("faults_nmos_shrunk", *NMOS_LINE)


def open_diode() -> Path:
    """Fault 3: the sensing detector diode XM1 opened (its drain on a floating node instead of G1)."""
    return planted_netlist("faults_open_diode", *DIODE_LINE)


def c1_missized() -> Path:
    """Schematic fault: the XIN load bank C1 (cap_bank XC1) mis-sized, 24 units -> 12."""
    return planted_netlist("faults_c1_missized", *C1_LINE)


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


# Short form of the top-level start-up: the reduced-Q run stopped SHORT_TSTOP_S after EN instead of the bench's
# 36 us (the steady rows are not used here). t_valid only reads the run up to VALID plus the 3 us hand-over
# window after it (startup_core.startup_figures); the clean cell's VALID rises at 9.55 us at tt (measured, run
# of the full bench on this host: 707 s of CPU), so 14 us gives the same t_valid at ~40 % of the cost, and
# "never" means "not within 14 us", 1.5x the clean time.
SHORT_TSTOP_S = 14e-6


def short_startup(jobs: list) -> list:
    """tb_startup's jobs with the transient's TSTOP placeholder cut to SHORT_TSTOP_S (other jobs unchanged).
    Raises ValueError if no job has a TSTOP (the bench changed: the short form must be revisited)."""
    out = [replace(j, params=tuple((k, SHORT_TSTOP_S if k == "TSTOP" else v) for k, v in j.params)) for j in jobs]
    if not any(k == "TSTOP" for j in jobs for k, _ in j.params):
        raise ValueError("tb_startup jobs have no TSTOP placeholder: revisit faults.SHORT_TSTOP_S")
    return out


def sim_tasks() -> tuple[list, Callable[[list], dict]]:
    """Tasks for every bench of SIM_CASES at tt, and a function turning their results into
    {case: {row: value} | error text} (tb_startup also gives valid_edge_s, nan when VALID never rises)."""
    corner = load_set("typ")[0]
    dirs = {"clean": repo_root() / "netlist", "nmos_shrunk": nmos_shrunk(), "open_diode": open_diode(),
            "c1_missized": c1_missized()}
    plan = []
    for b in BENCHES:                  # slowest bench first, so that the pool never waits on one long run
        for case in (c for c, benches in SIM_CASES.items() if b in benches):
            ctx = Context(corner, dirs[case], "schematic")
            jobs = [replace(j, name=f"faults_{case}_{j.name}") for j in BENCHES[b].jobs(ctx)]
            plan.append((case, b, ctx, short_startup(jobs) if b == "tb_startup" else jobs))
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
                if b == "tb_startup":
                    out[case]["valid_edge_s"] = tb_startup.valid_edge_s(res[0], ctx.corner.vdd_v)
            except Exception as e:    # noqa: BLE001 - a run or measurement that fails is that check's ERROR
                out[case][b] = f"{b}: {type(e).__name__}: {e}"
        return out
    return tasks, rows


ROW_BENCH = {"rn_start_x_esr": "tb_negres", "t_valid": "tb_startup", "valid_edge_s": "tb_startup",
             "f_err_trim_ppm": "tb_trim"}       # the bench whose run gives each figure used here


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
    """Catch of 'VALID asserts' in the top-level start-up run (passes when VALID rises at all)."""
    def outcome(c):
        t = rows[c]["valid_edge_s"]
        never = f"never (run of {SHORT_TSTOP_S * 1e6:g} us)"
        return Outcome("VALID asserts", not math.isnan(t), t, never if math.isnan(t) else f"at {t * 1e6:.2f} us")
    err = sim_error(rows, case, "valid_edge_s")
    if err:
        return Catch(Outcome("VALID asserts", False), None, error=err)
    return Catch(outcome("clean"), outcome(case))


# ---- layout: DRC, LVS, guard ring on copies of drawn cells --------------------------------------------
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
    """The clean cells and their planted copies, {tag: Drawn}."""
    from whirlo import faults_layout as fl
    from whirlo.layout.cap_bank import cap_bank
    from whirlo.layout.xo_pair import xo_pair

    pair, bank = xo_pair(), cap_bank()
    return {"xo_pair": pair, "cap_bank": bank,
            "ring_deleted": fl.guard_ring_deleted(pair, "fault_ring_deleted"),
            "net_shorted": fl.net_shorted(pair, "fault_net_shorted", "XIN", "XOUT"),
            "net_opened": fl.net_opened(pair, "fault_net_opened", "XIN", "via"),
            "mim_missized": fl.mim_missized("C1", "fault_mim_missized"),
            "mim_space_cut": fl.mim_spacing_cut("fault_mim_space_cut")}


LVS_CASES = {"xo_pair": "xo_pair", "net_shorted": "xo_pair", "net_opened": "xo_pair",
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


# ---- the faults ----------------------------------------------------------------------------------------
def swap(line: tuple[str, str, str]) -> str:
    """Planted text of a netlist fault (file, old, new)."""
    file, old, new = line
    a, b = old.split(), new.split()
    if len(a) == len(b):             # name the instance and only the words that changed
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        old, new = f"{a[0]} {' '.join(x for x, _ in diff)}", " ".join(y for _, y in diff)
    return f"netlist copy {file}: {old} -> {new}"


def results(rows: dict, lay: dict) -> list[Result]:
    """One Result per planted fault, in the brief's order."""
    from whirlo import faults_layout as fl

    return [
        Result("F1 core NMOS shrunk", swap(NMOS_LINE),
               [row_catch(rows, "nmos_shrunk", "rn_start_x_esr"), row_catch(rows, "nmos_shrunk", "t_valid")]),
        Result("F2 load MiM mis-sized in layout", f"cap_bank: one C1 unit drawn {fl.MISSIZE_FRACTION:g} x its side",
               [layout_catch(lay, "LVS", "cap_bank", "mim_missized")],
               pending=["pulling row from extraction (helper pex's report, not on main yet)"]),
        Result("F3 detector diode opened", swap(DIODE_LINE),
               [valid_catch(rows, "open_diode"), row_catch(rows, "open_diode", "t_valid")]),
        Result("F4 MiM generator spacing cut", f"cap_bank generator: GAP_SHARED (capm.2a) x {fl.SPACE_CUT_FRACTION:g}",
               [layout_catch(lay, "KLayout DRC", "cap_bank", "mim_space_cut"),
                layout_catch(lay, "Magic DRC", "cap_bank", "mim_space_cut")]),
        Result("F5 guard ring deleted", "xo_pair: every p+ guard-ring tap removed",
               [layout_catch(lay, "guard ring", "xo_pair", "ring_deleted")]),
        Result("F6 net shorted in layout", "xo_pair: met2 bar from the XIN pad to the XOUT pad",
               [layout_catch(lay, "LVS", "xo_pair", "net_shorted")]),
        Result("F7 net opened in layout", "xo_pair: every via under the XIN met2 wire removed",
               [layout_catch(lay, "LVS", "xo_pair", "net_opened")]),
        Result("F8 key device mis-sized (schematic)", swap(C1_LINE),
               [row_catch(rows, "c1_missized", r) for r in ("f_err_trim_ppm",)]),
    ]


def run_faults() -> list[Result]:
    """Plant every fault, run all checks (clean controls included) in one parallel batch, judge them."""
    cells = layout_cells()
    st, sim_rows = sim_tasks()
    lt, lay_out = layout_tasks(cells)
    done = run_all(st + lt)
    return results(sim_rows(done[:len(st)]), lay_out(done[len(st):]))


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
