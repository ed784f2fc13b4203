"""Short-form benches of the planted-fault flow (whirlo/faults.py) where the flow bench is the whole top.

A whole-top transient costs ~13 s of one core per simulated us, and VALID comes ~0.2 ms after EN at full Q,
so the fault flow reads the two start-up figures from smaller circuits, each with the bench interface of
whirlo.benches (jobs(ctx), rows(ctx, results) -> objects with .row and .value):
  core_startup  t_valid predicted from the core start-up run (whirlo/benches/core_startup.py): the amplifier,
                chirp and load with the full-Q crystal, times TOP_OVER_CORE; nan when nothing grows after
                the release.
  valid_flag    valid_edge_s: the first rise of VALID (s from EN) in bench/tb_valid.spice, the valid cell
                through the real ptat_bias and rms_det with a 16 MHz XIN swing stepped and ramped through the
                valid band (0.25 -> 0.8 Vpp); nan when VALID never rises while EN is high.
  trim_steps    trim_nonmono judged on the trim's frequency: the wrong-way steps of the oscillation frequency
                over the 32 codes (tb_trim, small-signal, seconds) instead of the detector readback of the
                whole top (tb_readback, the row's own bench, tens of CPU-minutes); a code step that lowers the
                load instead of raising it shows in both.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from whirlo import measure as m
from whirlo.benches import Context
from whirlo.benches import core_startup as cs
from whirlo.benches import tb_trim
from whirlo.pdk import repo_root
from whirlo.sim import Job
from whirlo.spec import load_spec

VALID_BENCH = "tb_valid.spice"
VALID_EN_ON_S, VALID_EN_OFF_S = 1e-6, 96e-6       # EN window of bench/tb_valid.spice (its header)


@dataclass(frozen=True)
class Figure:
    """One figure of a short-form run: a spec row id (or a named figure) and its value in SI units."""
    row: str
    value: float


class CoreStartup:
    """t_valid predicted from the core start-up run."""
    NAME = "core_startup"

    @staticmethod
    def jobs(ctx: Context) -> list[Job]:
        return [cs.job(ctx.name(CoreStartup.NAME), ctx.netlist_dir, ctx.corner)]

    @staticmethod
    def rows(ctx: Context, results) -> list[Figure]:
        return [Figure("t_valid", cs.prediction(results[0], ctx.corner.vdd_v)["t_valid_s"] * cs.TOP_OVER_CORE)]


class ValidFlag:
    """First rise of VALID in the valid cell's bench (valid_edge_s, s from EN; nan if never)."""
    NAME = "tb_valid"

    @staticmethod
    def jobs(ctx: Context) -> list[Job]:
        c = ctx.corner
        return [Job(repo_root() / "bench" / VALID_BENCH, corner=c.process, temp_c=c.temp_c, vdd_v=c.vdd_v,
                    params=tuple(ctx.base_params().items()), name=ctx.name(ValidFlag.NAME))]

    @staticmethod
    def rows(ctx: Context, results) -> list[Figure]:
        res = results[0]
        t = res.vec("val", "time")
        up = m.crossings(t, res.vec("val", "v(valid)"), ctx.corner.vdd_v / 2, rising=True,
                         t0=VALID_EN_ON_S, t1=VALID_EN_OFF_S)
        return [Figure("valid_edge_s", float(up[0]) - VALID_EN_ON_S if len(up) else math.nan)]


class TrimSteps:
    """trim_nonmono from the frequency's wrong-way steps over the codes (tb_trim's diagnostic)."""
    NAME = tb_trim.NAME

    @staticmethod
    def jobs(ctx: Context) -> list[Job]:
        return tb_trim.jobs(ctx)

    @staticmethod
    def rows(ctx: Context, results) -> list[Figure]:
        tb_trim.check_op(results[0], ctx.corner.vdd_v)
        fig = tb_trim.figures(tb_trim.freqs_hz(results[0]), load_spec().design["f_target_hz"])
        return [Figure("trim_nonmono", fig["trim_nonmono_freq"])]
