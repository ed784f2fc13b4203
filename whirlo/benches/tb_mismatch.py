"""tb_mismatch: Monte Carlo of detector, loop, comparator, mirror and squarer mismatch in short DC and
transient forms, anchored to one nominal closed-loop start-up. Rows: vxin_pp, i_steady, duty_pct and
vxin_valid_pp per seed; vxin_valid_pp alone at plain corners.

Why not a closed-loop start-up per seed: tb_startup takes minutes per run, 20 seeds would not fit CI.
What mismatch moves is static: the DET shift at which the loop balances and at which VALID asserts, the
branch currents, the squarer's trip point. So each seed runs two short decks (kit *_mm corner, one
`.options seed` per deck):
  * bench/tb_mc_op.spice (DC, ~3-9 s): DET shift at the loop's balance (amp_loop OTA output VC at its
    reference VB), DET shift at which VALID asserts (DET falling), branch currents of bias, detector,
    loop (without the core mirror, whose current the crystal sets) and comparator (VALID high);
  * bench/tb_mc_sq.spice (1.5 us tran): squarer duty and current on an ideal sine of the regulated swing.
and the set runs once, without mismatch at the same process/temperature/supply (shared_jobs):
  * bench/tb_detector.spice: the detector law DET(A), inverted to turn a DET shift into an XIN swing;
  * the same two short decks (the nominal static values);
  * tb_startup (reduced-Q closed-loop start-up, as the corner flow runs it): the nominal closed-loop
    vxin_pp, i_steady and duty_pct.
A seed's row is the closed-loop nominal plus its static change (whirlo.mismatch.anchored): vxin_pp =
vxin_pp(closed loop, nominal) + swing(seed setpoint) - swing(nominal setpoint); duty likewise from the
squarer deck. It holds while the loop's proportional static error (~0.015 Vpp, amp_loop.spice) does not
itself change with mismatch, which it does only through the core-mirror gain (second order). i_steady is
the seed's static branch currents plus the nominal closed loop's core share scaled with the seed's swing
(current-limited Pierce: swing ~ core current). vxin_valid_pp is absolute: the swing at which DET falls
to the comparator's assert point on the detector law.
Caveat: ngspice draws mismatch per deck, so the same seed in another deck (tb_startup, tb_detector) is
another sample, not the same die; only decks built from the same circuit text share a seed's draws.
The linearisation (DC shift on the nominal law) is checked against the full tb_detector transient for
seeds in tests/test_mc.py.
CI's form (tests/test_mc.py, shared_jobs(..., closed_loop=False)): the closed-loop start-up of the whole top
(~80 us, tens of CPU-minutes) is left to `make mc`; the seeds are anchored to the nominal static figures
instead: vxin_pp is the seed's loop set point on the nominal law (the closed loop sits ~0.015 Vpp below it,
the loop's proportional error), duty_pct the squarer deck's duty on the ideal sine, and i_steady, whose core
share only the closed loop gives, is not measured (ROWS_STATIC).
"""
from __future__ import annotations

from dataclasses import replace

import numpy as np

from whirlo import detector as d
from whirlo import measure as m
from whirlo import mismatch as mm
from whirlo.benches import Context, tb_startup
from whirlo.benches.common import seeded
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job
from whirlo.spec import load_spec

NAME = "tb_mismatch"
BENCH = repo_root() / "bench"
SQ_WINDOW_S = (0.5e-6, 1.5e-6)       # tb_mc_sq read window: after the input bias has settled
ROWS_MC = ("vxin_pp", "i_steady", "duty_pct", "vxin_valid_pp")
ROWS_STATIC = ("vxin_pp", "duty_pct", "vxin_valid_pp")     # without the closed-loop anchor (CI form)
# tb_mc_op's comparator ramp: DET + 15 mV down to DET - 45 mV (V). The top lies above every assert offset
# seen over 60 seeds (-31..+5 mV); a comparator still high there asserts with no swing at all.
XV_TOP_V = 15e-3
XV_SPAN_V = 60e-3
T_HOLD_S = 0.4e-6           # tb_mc_op: loop balanced and held, VALID low


def _job(deck: str, ctx: Context, tag: str, params: dict | None = None) -> Job:
    c = ctx.corner
    text = seeded((BENCH / deck).read_text(), c.seed)
    return Job(text, c.process, c.temp_c, c.vdd_v, tuple({**(params or {}), **ctx.base_params()}.items()),
               name=ctx.name(NAME, tag))


def op_job(ctx: Context) -> Job:
    """Loop balance, comparator assert offset and branch currents (bench/tb_mc_op.spice)."""
    return _job("tb_mc_op.spice", ctx, "op", {"XV_TOP": XV_TOP_V, "XV_SPAN": XV_SPAN_V})


def sq_job(ctx: Context) -> Job:
    """Squarer duty at the design's regulated swing (bench/tb_mc_sq.spice)."""
    return _job("tb_mc_sq.spice", ctx, "sq", {"XPP": load_spec().design["vxin_target_pp_v"]})


def det_job(ctx: Context) -> Job:
    """Detector law DET(A) (bench/tb_detector.spice)."""
    return _job("tb_detector.spice", ctx, "det")


def nominal(ctx: Context) -> Context:
    """The same point without mismatch: the *_mm process without its suffix, no seed."""
    c = ctx.corner
    return replace(ctx, corner=replace(c, process=c.process.removesuffix("_mm"), seed=None))


def jobs(ctx: Context) -> list[Job]:
    """Per seed: the DC deck and the squarer deck. At a plain corner: the detector law and the DC deck."""
    if ctx.corner.seed is None:
        return [det_job(ctx), op_job(ctx)]
    return [op_job(ctx), sq_job(ctx)]


def shared_jobs(ctxs: list[Context], closed_loop: bool = True) -> list[Job]:
    """Once per Monte Carlo set: the nominal detector law, DC and squarer decks and (closed_loop) the
    closed-loop start-up. None for a set of plain corners. ValueError if the seeds do not share one
    process/temperature/supply."""
    seeded_ctxs = [c for c in ctxs if c.corner.seed is not None]
    if not seeded_ctxs:
        return []
    points = {nominal(c).corner for c in seeded_ctxs}
    if len(points) != 1:
        raise ValueError(f"{NAME}: a Monte Carlo set must share one nominal point, got {sorted(map(str, points))}")
    n = nominal(seeded_ctxs[0])
    # run folders of their own: a corner flow running tb_startup at the same point must not share them
    top = [replace(j, name=f"{NAME}_{j.name}") for j in tb_startup.jobs(n)] if closed_loop else []
    return [det_job(n), op_job(n), sq_job(n), *top]


def law(det_result):
    """Inverse detector law (XIN V pp from DET shift V) from a tb_detector result."""
    return mm.shift_law(2 * d.TB_AMPS_V, d.tb_curves(det_result.values)["det"])


def static(op_result, detector_law, vdd_v: float) -> dict[str, float]:
    """Setpoint swing of the loop and assert swing of VALID (V pp) on the detector law, and the branch
    currents (A) of bias, detector, loop without the core mirror (at the loop's balance), and comparator
    (VALID high, as in regulation). VALID high from the ramp's start: it asserts with no swing (0 V)."""
    v, t = op_result.values, op_result.vec("mc", "time")
    valid, x = op_result.vec("mc", "v(valid)"), op_result.vec("mc", "xv_applied")
    x_assert = XV_TOP_V if valid[0] > vdd_v / 2 else mm.first_rise(x, valid, vdd_v / 2)
    # derived current vectors come back from the raw file typed as currents: named i(<let name>)
    cur = lambda name: op_result.vec("mc", f"i({name})")  # noqa: E731
    at = lambda name: float(np.interp(T_HOLD_S, t, cur(name)))  # noqa: E731
    i_valid = mm.value_at(x, cur("i_valid"), x_assert) if valid[-1] > vdd_v / 2 else np.nan
    return {"setpoint_pp": mm.swing_for_shift(detector_law, -v["x_loop"]),
            "vxin_valid_pp": mm.swing_for_shift(detector_law, -x_assert),
            "i_blocks": at("i_bias") + at("i_det") + at("i_loop") - at("i_md") + i_valid}


def squarer(sq_result, vdd_v: float) -> dict[str, float]:
    """CLK duty (%) and squarer supply current (A) over SQ_WINDOW_S; NaN duty if CLK does not toggle."""
    t = sq_result.vec("sq", "time")
    try:
        duty = 100 * m.duty_cycle(t, sq_result.vec("sq", "v(clk)"), *SQ_WINDOW_S, level=vdd_v / 2)
    except ValueError:
        duty = float("nan")
    return {"duty_pct": duty, "i_sq": m.mean(t, -sq_result.vec("sq", "i(vds)"), *SQ_WINDOW_S)}


def digest(ctxs: list[Context], shared) -> dict:
    """Nominal figures from the shared results: detector law, static and squarer values, closed loop (None
    when the set ran without it)."""
    det_n, op_n, sq_n, *top = shared
    n = nominal(next(c for c in ctxs if c.corner.seed is not None))
    dlaw = law(det_n)
    return {"law": dlaw, "static": static(op_n, dlaw, n.corner.vdd_v), "sq": squarer(sq_n, n.corner.vdd_v),
            "closed": tb_startup.figures(n, top) if top else None}


def seed_figures(ctx: Context, results, nom: dict) -> dict[str, float]:
    """Row values of one seed, anchored to the nominal closed loop (see the module docstring)."""
    op, sq = results
    vdd = ctx.corner.vdd_v
    s, q = static(op, nom["law"], vdd), squarer(sq, vdd)
    sn, qn, cl = nom["static"], nom["sq"], nom["closed"]
    if cl is None:                    # CI form: anchored to the nominal static figures (module docstring)
        return {"vxin_pp": s["setpoint_pp"], "duty_pct": q["duty_pct"], "vxin_valid_pp": s["vxin_valid_pp"]}
    vxin = mm.anchored(cl["vxin_pp"], s["setpoint_pp"], sn["setpoint_pp"])
    # the core: what the closed loop draws beyond the static blocks, scaled with the swing (current-limited
    # Pierce: swing ~ core current), so a seed regulating higher also draws more
    core = (cl["i_steady"] - sn["i_blocks"] - qn["i_sq"]) * vxin / cl["vxin_pp"]
    return {"vxin_pp": vxin,
            "i_steady": s["i_blocks"] + q["i_sq"] + core,
            "duty_pct": mm.anchored(cl["duty_pct"], q["duty_pct"], qn["duty_pct"]),
            "vxin_valid_pp": s["vxin_valid_pp"]}


def rows(ctx: Context, results, shared: dict | None = None) -> list:
    """Seeded: the four ROWS_MC; plain corner: vxin_valid_pp on this corner's own detector law."""
    if ctx.corner.seed is None:
        det, op = results
        value = static(op, law(det), ctx.corner.vdd_v)["vxin_valid_pp"]
        return [measurement("vxin_valid_pp", ctx.corner, ctx.netlist_kind, value)]
    fig = seed_figures(ctx, results, shared)
    return [measurement(r, ctx.corner, ctx.netlist_kind, fig[r]) for r in ROWS_MC if r in fig]


# --- check of the linearisation on the same die: tb_mc_op's circuit with tb_detector's stepped sine -----

def check_deck() -> str:
    """tb_mc_op's circuit text (hence the same mismatch draws for a seed) with XIN driven by tb_detector's
    stepped 16 MHz sine instead of DC, the loop input DET itself (HL held at 0) and the comparator's too;
    per step k it echoes det_k, ref_k, refv_k (V), vcvb_k (amp_loop VC - VB, V) and valid_k (V, averaged),
    over the step's last 0.5 us like tb_detector."""
    op = (BENCH / "tb_mc_op.spice").read_text()
    det = (BENCH / "tb_detector.spice").read_text().splitlines()
    first = next(i for i, line in enumerate(det) if line.startswith("Vst amp 0 pwl("))
    last = next(i for i, line in enumerate(det) if line.startswith("Bx xin 0"))
    swaps = {"VXI xin 0 0.6\n": "\n".join(det[first:last + 1]) + "\n",
             "VFB fb 0 pwl(0 1 0.5u 1 0.51u 0)\n": "VFB fb 0 0\n",
             "BV detv 0 v = v(det) + {XV_TOP} - {XV_SPAN}*v(ramp)\n": "BV detv 0 v = v(det)\n"}
    for old, new in swaps.items():
        if old not in op:
            raise ValueError(f"tb_mc_op.spice changed: '{old.strip()}' not found for the check deck")
        op = op.replace(old, new)
    control = op[op.index(".control"):]
    return op.replace(control, """.control
tran 1n 52u
meas tran det0 find v(det) at=0.4u
echo "RESULT det0 $&det0"
let vcvb = v(xl.vc) - v(xl.vb)
foreach k 0 1 2 3 4 5 6 7 8 9
let t1 = 4u*$k + 15.9u
let t0 = t1 - 0.5u
meas tran d avg v(det) from=$&t0 to=$&t1
meas tran r avg v(ref) from=$&t0 to=$&t1
meas tran rv avg v(refv) from=$&t0 to=$&t1
meas tran e avg vcvb from=$&t0 to=$&t1
meas tran va avg v(valid) from=$&t0 to=$&t1
echo "RESULT det_$k $&d"
echo "RESULT ref_$k $&r"
echo "RESULT refv_$k $&rv"
echo "RESULT vcvb_$k $&e"
echo "RESULT valid_$k $&va"
end
.endc
.end
""")


def check_job(ctx: Context) -> Job:
    """The check deck for one seed."""
    c = ctx.corner
    return Job(seeded(check_deck(), c.seed), c.process, c.temp_c, c.vdd_v, tuple(ctx.base_params().items()),
               name=ctx.name(NAME, "check"))


def check_figures(res) -> dict[str, float]:
    """The seed's own loop setpoint (VC = VB) and first step with VALID high, as XIN V pp."""
    pp = 2 * d.TB_AMPS_V
    vcvb = [res.values[f"vcvb_{k}"] for k in range(len(pp))]
    valid = [res.values[f"valid_{k}"] for k in range(len(pp))]
    return {"setpoint_pp": d.crossing(pp, vcvb), "valid": valid, "pp": pp, "det0": res.values["det0"]}
