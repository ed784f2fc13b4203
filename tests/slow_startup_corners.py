"""Start-up at the ci corners and with the max-ESR crystal (make startup-corners; long: full-Q runs to VALID).

tb_startup (full-Q run to VALID and reduced-Q run to regulation) at each ci corner, plus the full-Q run with the
max-ESR crystal (spec/crystals.toml [max_esr], 70 ohm) at tt/27C/1.80V, which must also start and reach VALID
within the t_valid row. Writes build/results/startup_corners.json with every figure per run.
"""
import json
import math
from dataclasses import replace

from whirlo.benches import Context
from whirlo.benches import tb_startup as tb
from whirlo.benches.common import crystal_include
from whirlo.corners import load_set
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import run_many
from whirlo.spec import load_spec

SPEC = load_spec()


def max_esr_job(ctx: Context):
    """The full-Q run of ctx with the max-ESR crystal instead of the nominal one."""
    job = tb.jobs(ctx)[0]
    params = tuple((k, crystal_include("max_esr") if k == "CRYSTAL" else v) for k, v in job.params)
    return replace(job, params=params, name=ctx.name(tb.NAME, "fullq_maxesr"))


def test_ci_corners_and_max_esr():
    ctxs = [Context(c, repo_root() / "netlist", short=False) for c in load_set("ci")]
    plan = [tb.jobs(ctx) for ctx in ctxs]
    jobs = [j for js in plan for j in js] + [max_esr_job(ctxs[0])]
    res = run_many(jobs)
    table = {}
    for i, ctx in enumerate(ctxs):
        table[ctx.corner.label] = tb.figures(ctx, res[2 * i: 2 * i + 2])
    table["max_esr " + ctxs[0].corner.label] = tb.full_q(res[-1], ctxs[0].corner.vdd_v)
    (build_dir("results") / "startup_corners.json").write_text(json.dumps(table, indent=1))
    print(json.dumps(table, indent=1))
    for label, fig in table.items():
        assert not math.isnan(fig["t_valid"]), label
        assert SPEC.row("t_valid").passes(fig["t_valid"]), (label, fig["t_valid"])
        assert SPEC.row("e_start").passes(fig["e_start"]), (label, fig["e_start"])
        assert fig["valr_low_after_rel_s"] < fig["e3_after_rel_s"], label
