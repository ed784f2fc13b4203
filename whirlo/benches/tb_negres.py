"""tb_negres as a flow bench: small-signal Re(Z) across the crystal pins at 16 MHz with the boost on and the
trim at code 0 (the start-up operating point), divided by the worst crystal's ESR -> row rn_start_x_esr.

The amplifier is biased as at start-up: boost reference I_BST_A (the bias block's 50 units) and the core
PMOS at I_REG_A (the amplitude loop starts at its current limit, ~60-100 uA)."""
from __future__ import annotations

from whirlo.benches import Context
from whirlo.benches.common import for_netlist, gates
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.rows import measurement
from whirlo.sim import Job, SimError
from whirlo.spec import load_spec

NAME = "tb_negres"
I_REG_A = 60e-6          # core PMOS current at start-up (amp_loop limit, lower end)
I_BST_A = 10e-6          # boost reference: 50 units of ~0.2 uA (x80 mirror -> ~0.8 mA)


def jobs(ctx: Context) -> list[Job]:
    """One AC run at the boost operating point, trim code 0."""
    c = ctx.corner
    params = {"C0": load_crystals()["nominal"].c0_f, "BOOST": c.vdd_v, "IREG": I_REG_A, "IBST": I_BST_A,
              **gates(0, c.vdd_v), **ctx.base_params()}
    deck = for_netlist((repo_root() / "bench" / "tb_negres.spice").read_text(), ctx.netlist_kind)
    return [Job(deck, c.process, c.temp_c, c.vdd_v,
                tuple(params.items()), name=ctx.name(NAME))]


def check_op(res, vdd_v: float) -> None:
    """Raise SimError if the DC pins sit outside the rails: a non-physical operating point."""
    for node in ("vxin", "vxout"):
        v = res.values[node]
        if not -0.1 <= v <= vdd_v + 0.1:
            raise SimError(f"deck {res.name}: non-physical operating point, {node[1:]} = {v:.3g} V")


def rows(ctx: Context, results) -> list:
    """Re(Z) at 16 MHz over the max-ESR crystal's Rm (positive when the amplifier supplies energy)."""
    worst = load_crystals()[load_spec().design["crystal_worst"]]
    check_op(results[0], ctx.corner.vdd_v)
    rez = results[0].values["rez"]
    return [measurement("rn_start_x_esr", ctx.corner, ctx.netlist_kind, -rez / worst.rm_ohm)]
