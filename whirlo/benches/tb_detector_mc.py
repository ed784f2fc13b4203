"""tb_detector_mc: Monte Carlo of detector and bias mismatch (kit *_mm corners, fixed seed per run).

Each seed runs bench/tb_detector.spice (ptat_bias + rms_det, a 16 MHz sine stepped in amplitude at XIN)
with `.options seed=N`, which fixes ngspice's AGAUSS draws (TOOLCHAIN.md 2.4; `set rndseed` does not).
Row: vxin_pp, the XIN swing at which DET falls to REF, i.e. the swing the replica-referenced loop holds
(static: the error amplifier's own offset is not in this bench).
"""
from __future__ import annotations

from whirlo import detector as d
from whirlo.benches import Context
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job

NAME = "tb_detector_mc"
MC_ONLY = True          # run on the mc sets only: at plain corners tb_startup measures vxin_pp in closed loop
DECK = repo_root() / "bench" / "tb_detector.spice"


def deck_text(seed: int | None) -> str:
    """tb_detector with the Monte Carlo seed fixed in the deck."""
    text = DECK.read_text()
    return text if seed is None else text.replace(".include {MODELS}", f".options seed={seed}\n.include {{MODELS}}", 1)


def jobs(ctx: Context) -> list[Job]:
    """One run per corner and seed."""
    c = ctx.corner
    return [Job(deck_text(c.seed), c.process, c.temp_c, c.vdd_v, tuple(ctx.base_params().items()),
                name=ctx.name(NAME))]


def rows(ctx: Context, results) -> list:
    """The regulated swing implied by DET = REF for this seed (NaN if never crossed: fails the row)."""
    c = d.tb_curves(results[0].values)
    return [measurement("vxin_pp", ctx.corner, ctx.netlist_kind, d.regulated_vpp(d.TB_AMPS_V, c["det"], c["ref"]))]
