"""Run ngspice decks in batch, each in its own folder under build/, and return their vectors.

A deck is a text with placeholders in braces and UPPER case, replaced before the run:
  {MODELS}   the slim model include of the corner (write `.include {MODELS}`)
  {NETLIST}  the repository's netlist/ folder (write `.include {NETLIST}/xo_core.spice`)
  {TEMP}     temperature in deg C           {VDD}  supply in V
  {KEY}      any key of `params` (values written with repr-free `%g`-style formatting)
Lower-case braces ({vdd/2}) are ngspice expressions and are left alone. An unreplaced upper-case
placeholder raises SimError before ngspice starts.

Results: every `*.raw` the deck writes (`write name.raw v(a) v(b)` in .control, one analysis per file)
is read into numpy arrays; lines `RESULT <name> <value>` echoed by the deck are parsed into `values`.
Any non-convergence ("timestep too small", "singular matrix", "simulation(s) aborted", an `Error:`
line, a non-zero exit, a missing output) raises SimError naming the deck and the message.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from whirlo.models import check_corner, model_path, write_spiceinit
from whirlo.pdk import build_dir, repo_root, tool

_PLACEHOLDER = re.compile(r"\{([A-Z][A-Z0-9_]*)\}")
_RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$", re.M)
# Messages that mean the analysis did not (fully) run; checked case-insensitively, stdout+stderr.
_FAILURES = ("timestep too small", "singular matrix", "simulation(s) aborted", "solution failed",
             "no simulations run", "error:", "error during", "unknown subckt", "could not find")


class SimError(RuntimeError):
    """ngspice failed, did not converge, or produced no output for a deck."""


@dataclass
class SimResult:
    """Outcome of one run: folder, console text, raw vectors per raw file stem, RESULT values."""

    name: str
    folder: Path
    log: str
    raws: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)
    values: dict[str, float] = field(default_factory=dict)

    def vec(self, raw: str, name: str) -> np.ndarray:
        """Return vector `name` (e.g. 'v(xin)', 'time') from raw file stem `raw`; KeyError lists names."""
        vecs = self.raws[raw]
        key = name.lower()
        if key not in vecs:
            raise KeyError(f"{self.name}: no vector '{name}' in {raw}.raw; has {sorted(vecs)}")
        return vecs[key]


@dataclass(frozen=True)
class Job:
    """One deck run: deck text or path, corner, temperature (deg C), supply (V), extra placeholders."""

    deck: str | Path
    corner: str = "tt"
    temp_c: float = 27.0
    vdd_v: float = 1.8
    params: tuple[tuple[str, object], ...] = ()
    name: str | None = None
    timeout_s: float = 1200.0


def _fmt(value: object) -> str:
    """Format a substitution value for SPICE (floats in %.6g)."""
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def render(text: str, job: Job) -> str:
    """Replace the placeholders of a deck text for `job`; raise SimError on an unreplaced one."""
    subs = {"MODELS": str(model_path(job.corner)), "NETLIST": str(repo_root() / "netlist"),
            "TEMP": _fmt(float(job.temp_c)), "VDD": _fmt(float(job.vdd_v))}
    subs.update({k: _fmt(v) for k, v in job.params})
    out = _PLACEHOLDER.sub(lambda m: subs.get(m.group(1), m.group(0)), text)
    left = sorted(set(_PLACEHOLDER.findall(out)))
    if left:
        raise SimError(f"{job_name(job)}: placeholders not given: {left}")
    return out


def job_name(job: Job) -> str:
    """Run-folder name: given name, or deck stem + corner + temperature + supply."""
    if job.name:
        return job.name
    stem = Path(job.deck).stem if isinstance(job.deck, Path) else "deck"
    return f"{stem}_{job.corner}_{job.temp_c:g}C_{job.vdd_v:g}V"


def _read_raws(folder: Path) -> dict[str, dict[str, np.ndarray]]:
    """Read every raw file of a run folder into {stem: {vector name lower: array}}."""
    from spicelib import RawRead  # imported here: nothing heavy at import of whirlo.sim

    out = {}
    for path in sorted(folder.glob("*.raw")):
        raw = RawRead(str(path), verbose=False)
        names = raw.get_trace_names()
        vecs = {n.lower(): np.asarray(raw.get_trace(n).get_wave(0)) for n in names}
        vecs[names[0].lower()] = np.real(vecs[names[0].lower()])  # time or frequency axis, real
        out[path.stem] = vecs
    return out


def _check_log(name: str, log: str, rc: int) -> None:
    """Raise SimError if the console text or exit code shows a failed analysis.

    A singular-matrix warning met while ngspice steps gmin or the sources to find an operating point is part
    of that search: it counts only if the stepping does not end with "... stepping completed" (seen at
    ss/125C in tb_readback: a node of the disabled boost is singular at the first source step)."""
    stepping, pending = False, None
    for line in log.splitlines():
        low = line.lower()
        if "stepping" in low and "starting" in low:
            stepping, pending = True, None
            continue
        if stepping and "stepping completed" in low:
            stepping, pending = False, None
            continue
        if stepping and "singular matrix" in low and pending is None:
            pending = line
            continue
        if any(key in low for key in _FAILURES):
            raise SimError(f"deck {name}: ngspice reports '{line.strip()}'")
    if pending is not None:
        raise SimError(f"deck {name}: ngspice reports '{pending.strip()}' (stepping never completed)")
    if rc != 0:
        raise SimError(f"deck {name}: ngspice exit code {rc}; last lines:\n" + "\n".join(log.splitlines()[-8:]))


def run(job: Job) -> SimResult:
    """Run one deck in build/sim/<name>/ (cleaned first) and return its SimResult."""
    check_corner(job.corner)
    exe = tool("ngspice")
    name = job_name(job)
    text = job.deck.read_text() if isinstance(job.deck, Path) else job.deck
    folder = build_dir("sim") / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    write_spiceinit(folder)
    (folder / "deck.sp").write_text(render(text, job))
    try:
        # One thread per ngspice: OpenMP model evaluation changes the summation order between runs (the
        # same trnoise seed gave 0.2 % different jitter), and run_many already fills the cores.
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=job.timeout_s, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"deck {name}: no result within {job.timeout_s:g} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (folder / "ngspice.log").write_text(log)
    _check_log(name, log, proc.returncode)
    result = SimResult(name, folder, log, _read_raws(folder),
                       {k: float(v) for k, v in _RESULT.findall(proc.stdout)})
    if not result.raws and not result.values:
        raise SimError(f"deck {name}: ngspice produced no output (no raw file, no RESULT line)")
    return result


def default_workers() -> int:
    """Parallel ngspice processes: $WHIRLO_JOBS if set (a shared host), else nproc."""
    env = os.environ.get("WHIRLO_JOBS", "")
    if env:
        if not env.isdigit() or int(env) < 1:
            raise SimError(f"WHIRLO_JOBS must be a positive integer, not '{env}'")
        return int(env)
    return os.cpu_count() or 2


def run_many(jobs: list[Job], workers: int | None = None) -> list[SimResult]:
    """Run jobs in parallel (threads around ngspice processes, nproc by default); order kept.

    The first failing job's SimError is raised after all have finished.
    """
    names = [job_name(j) for j in jobs]
    if len(set(names)) != len(names):
        raise SimError(f"run folders would collide: {names}")
    workers = workers or default_workers()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, j) for j in jobs]
        errors = [f.exception() for f in futures]
    for err in errors:
        if err is not None:
            raise err
    return [f.result() for f in futures]
