"""Time per CI stage: a pytest plugin that sums each test's setup + call + teardown per test file.

`make test` loads it (`pytest -p whirlo.ci_times`); at the end of the run it prints one line per test file
(the stage: module fixtures run their simulations in setup, so they are counted), slowest first, with the
wall total and the host's load average, and writes the same table to build/ci/times.json.
Module fixtures run in the setup of a file's first test, so the per-file sum is that file's whole cost.
"""
from __future__ import annotations

import json
import os
import time
from collections import defaultdict

from whirlo.pdk import build_dir


def stage_of(nodeid: str) -> str:
    """Stage name of a pytest node id: its file ('tests/test_x.py::test_y[a]' -> 'tests/test_x.py')."""
    return nodeid.split("::", 1)[0]


def per_stage(durations: list[tuple[str, float]]) -> list[tuple[str, float, int]]:
    """[(stage, seconds, phases)] from [(nodeid, seconds)] of every phase, slowest stage first."""
    total: dict[str, float] = defaultdict(float)
    count: dict[str, int] = defaultdict(int)
    for nodeid, sec in durations:
        if sec < 0:
            raise ValueError(f"negative duration {sec} s for {nodeid}")
        total[stage_of(nodeid)] += sec
        count[stage_of(nodeid)] += 1
    return sorted(((s, total[s], count[s]) for s in total), key=lambda r: (-r[1], r[0]))


def table(rows: list[tuple[str, float, int]], wall_s: float, load: tuple[float, ...]) -> list[str]:
    """Printable lines: one per stage (seconds, share of the summed time), then sum, wall and load."""
    summed = sum(r[1] for r in rows) or 1.0
    lines = [f"{sec:8.1f} s {100 * sec / summed:5.1f} %  {stage}" for stage, sec, _ in rows]
    lines.append(f"{sum(r[1] for r in rows):8.1f} s summed over stages; wall {wall_s:.1f} s; "
                 f"load average {' '.join(f'{x:.1f}' for x in load)}; WHIRLO_JOBS={os.environ.get('WHIRLO_JOBS', '-')}")
    return lines


_DURATIONS: list[tuple[str, float]] = []
_START: list[float] = []


def pytest_sessionstart(session) -> None:
    _START.append(time.monotonic())


def pytest_runtest_logreport(report) -> None:
    _DURATIONS.append((report.nodeid, report.duration))


def pytest_terminal_summary(terminalreporter) -> None:
    wall = time.monotonic() - _START[0] if _START else 0.0
    rows = per_stage(_DURATIONS)
    load = os.getloadavg()
    terminalreporter.section("time per stage (test file)")
    for line in table(rows, wall, load):
        terminalreporter.write_line(line)
    out = build_dir("ci") / "times.json"
    out.write_text(json.dumps({"wall_s": wall, "load_avg": load, "whirlo_jobs": os.environ.get("WHIRLO_JOBS"),
                               "stages": [{"stage": s, "seconds": t, "phases": n} for s, t, n in rows]},
                              indent=1))
