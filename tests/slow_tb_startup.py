"""tb_startup flow bench (whirlo/benches/tb_startup.py), long form: the top cell from EN at tt/27C/1.80V.

Run by `make sim-benches` (part of `make`), not by `make test`: the whole top costs ~13 s of one core per
simulated us (~300 top devices), so the full-Q run to VALID, the 80 us reduced-Q run and the 500 us fault run
take hours of CPU. CI's short form is the core run with its t_valid prediction (tests/test_bench_core.py).

t_valid and e_start from the full-Q run (EN to VALID, nominal crystal, no scaling); the steady rows from the
reduced-Q run. Every row passes its limits from spec/spec.toml (load_spec, never typed here); the loop settles
(final XIN envelope moves < 10 % over the last 6 us); the detector has recovered from the chirp (VALR low)
before the chirp cell's fallback timer fires.
Planted fault: the chirp never enabled (xo_chirp's CHIRP gate tied off) in a netlist copy -> only negative
resistance is left, VALID does not rise within the t_valid limit, the row is nan and fails. The fault run
stops at the row's limit. The three runs go in parallel (see the report for their wall time).
"""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import pytest

from whirlo.benches import Context
from whirlo.benches import tb_startup as tb
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run_many
from whirlo.spec import load_spec

CHIRP_OFF = ("xo_chirp.spice", "XCH ENB E1 CHIRP VDD VSS lg_nor2_ll", "XCH VDD E1 CHIRP VDD VSS lg_nor2_ll")
SETTLE_MAX = 0.1


def within(row_id: str, value: float) -> bool:
    """True if value meets the spec row's limits (nan never does)."""
    row = load_spec().row(row_id)
    if math.isnan(value):
        return False
    return (row.min is None or value >= row.min) and (row.max is None or value <= row.max)


def fault_job(ctx: Context):
    """The full-Q run of a fault context, stopped at the t_valid limit (VALID later than that fails anyway)."""
    job = tb.jobs(ctx)[0]
    limit = load_spec().row("t_valid").max
    params = tuple((k, tb.T_EN_S + limit if k == "TSTOP" else v) for k, v in job.params)
    return replace(job, params=params)


@pytest.fixture(scope="module")
def runs():
    """Figures of the nominal block (both runs) and the full-Q run of the chirp-off block at tt/27C/1.80V."""
    corner = load_set("typ")[0]
    nominal = Context(corner, repo_root() / "netlist")
    fault = Context(corner, planted_netlist("tbsu_chirp_off", *CHIRP_OFF), "fault")
    jobs = tb.jobs(nominal) + [fault_job(fault)]
    full, reduced, bad = run_many(jobs)
    bad_valid = tb.valid_edge_s(bad, corner.vdd_v)
    return {"nominal": (nominal, tb.figures(nominal, [full, reduced])),
            "chirp_off_t_valid": bad_valid - tb.T_EN_S}


def test_rows_pass_at_tt(runs):
    _, fig = runs["nominal"]
    failed = {r: fig[r] for r in tb.ROWS if not within(r, fig[r])}
    assert not failed, failed


BRIEF_T_VALID_S = 250e-6      # the brief's own figure (spec row t_valid, field brief); the frozen limit is 500 us


@pytest.mark.xfail(strict=True, reason="the chirp gives 250.6 us at tt/27C/1.80V and 271.3 us at ss/125C/1.62V "
                   "(flow run of tb_startup at the ci corners): inside the 500 us row, not the brief's 250 us "
                   "with 10 % margin")
def test_t_valid_meets_the_brief_with_margin(runs):
    """The brief's 250 us with >= 10 % margin at tt (the row's frozen limit is 500 us; see its reason)."""
    _, fig = runs["nominal"]
    assert fig["t_valid"] <= 0.9 * BRIEF_T_VALID_S, fig["t_valid"]


def test_detector_recovers_before_the_fallback(runs):
    """VALR falls (the detector no longer sees the chirp) well before the fallback timer E3 would arm VALID."""
    _, fig = runs["nominal"]
    assert fig["valr_low_after_rel_s"] < 0.5 * fig["e3_after_rel_s"], fig


def test_loop_settles(runs):
    _, fig = runs["nominal"]
    assert abs(fig["late_drift"]) < SETTLE_MAX, fig["late_drift"]


def test_rows_are_written(runs):
    ctx, fig = runs["nominal"]
    meas = tb.rows_from(ctx, fig)
    assert [m.row for m in meas] == list(tb.ROWS)
    assert all(m.unit == load_spec().row(m.row).unit for m in meas)


def test_fault_chirp_off_fails_t_valid(runs):
    value = runs["chirp_off_t_valid"]
    assert math.isnan(value), value
    assert not within("t_valid", value)


def test_planted_fault_changes_the_copy_only():
    folder = planted_netlist("tbsu_chirp_off_check", *CHIRP_OFF)
    assert CHIRP_OFF[2] in (folder / CHIRP_OFF[0]).read_text()
    assert CHIRP_OFF[1] in (Path(repo_root()) / "netlist" / CHIRP_OFF[0]).read_text()
