"""tb_linestep flow bench (whirlo/benches/tb_linestep.py) at tt/27C/1.80V: the regulated top cell (reduced-Q
crystal) through 1.8 -> 1.98 -> 1.62 -> 1.98 V steps with 1 us edges, and the static pushing decks. The three
added rows pass (limits from spec/spec.toml).
Planted fault (netlist copy in build/faults/): a 1000 x 1 um pfet gate (~8.5 pF MOS capacitor) from XOUT to VDD,
a decap wired to the crystal pin, whose capacitance moves with the supply: line_freq_push_ppm fails (measured
1.52 ppm at tt; small-signal decks only, so the fault costs seconds, not a second transient).
The transient figures (VALID drops, swing excursion, regulation check) are checked on synthetic waveforms."""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pytest

from whirlo.benches import Context
from whirlo.benches import tb_linestep as ls
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run_many
from whirlo.spec import load_spec

SPEC = load_spec()
VARACTOR = ("xo_core.spice", ".ends xo_core",
            "XFV VDD XOUT VDD VDD sky130_fd_pr__pfet_01v8 W=1000 L=1\n.ends xo_core")


@pytest.fixture(scope="module")
def runs():
    """{"nominal": (ctx, figures)} from all four decks, {"varactor": pushing figures} from its three."""
    corner = load_set("typ")[0]
    nominal = Context(corner, repo_root() / "netlist")
    fault = Context(corner, planted_netlist("tbls_varactor", *VARACTOR), "fault")
    jn = [replace(j, name=f"test_{j.name}") for j in ls.jobs(nominal)]
    jf = [replace(j, name=f"test_{j.name}") for j in ls.jobs(fault)[1:]]
    res = run_many(jn + jf)
    vdds = tuple(pc.corner.vdd_v for pc in ls._push_ctxs(fault))
    return {"nominal": (nominal, res[:len(jn)], ls.figures(nominal, res[:len(jn)])),
            "varactor": ls.pushing_ppm(res[len(jn):], vdds)}


def test_rows_pass_at_tt(runs):
    ctx, results, fig = runs["nominal"]
    assert "reason" not in fig, fig.get("reason")
    meas = {m.row: m.value for m in ls.rows(ctx, results)}
    assert set(meas) == set(ls.ROWS)
    for row, value in meas.items():
        assert SPEC.row(row).passes(value), (row, value)


def test_regulated_swing_before_the_steps_is_in_its_row(runs):
    _, _, fig = runs["nominal"]
    assert SPEC.row("vxin_pp").passes(fig["ref_pp_v"]), fig["ref_pp_v"]


def test_fault_supply_varactor_fails_pushing(runs):
    fig = runs["varactor"]
    assert not SPEC.row("line_freq_push_ppm").passes(fig["line_freq_push_ppm"]), fig


F = 16e6


def _run(t_end=40e-6, dt=1e-9, pp_of_t=lambda t: 0.6, valid_of_t=lambda t: 1.8):
    """Synthetic XIN (16 MHz, envelope pp_of_t) and VALID on a 1 ns grid."""
    t = np.arange(0, t_end, dt)
    pp = np.vectorize(pp_of_t)(t)
    return t, 0.5 + pp / 2 * np.sin(2 * np.pi * F * t), np.vectorize(valid_of_t)(t)


STEPS = [(20e-6, 28e-6, 1.98), (28e-6, 36e-6, 1.62), (36e-6, 40e-6, 1.98)]


def test_line_figures_clean_dip_and_glitch():
    t, x, v = _run()
    fig = ls.line_figures(t, x, v, 1.8, STEPS, 100.0)
    assert fig["line_valid_glitch"] == 0 and fig["line_swing_dev_pct"] < 0.5
    # a 15 % dip for 2 us after the second step, and VALID dropping for 0.1 us
    dip = lambda s: 0.6 * (0.85 if 28e-6 <= s < 30e-6 else 1.0)
    drop = lambda s: 0.0 if 29e-6 <= s < 29.1e-6 else 1.8
    t, x, v = _run(pp_of_t=dip, valid_of_t=drop)
    fig = ls.line_figures(t, x, v, 1.8, STEPS, 100.0)
    assert fig["line_valid_glitch"] == 1
    assert fig["line_swing_dev_pct"] == pytest.approx(15, abs=0.5)
    assert fig["t_settle_s"][1] == pytest.approx(2e-6, abs=0.1e-6)


def test_line_figures_refuse_an_unregulated_start():
    t, x, v = _run(pp_of_t=lambda s: 0.3 + 0.3 * s / 20e-6 if s < 20e-6 else 0.6)
    with pytest.raises(ValueError, match="not regulated"):
        ls.line_figures(t, x, v, 1.8, STEPS, 100.0)
    t, x, v = _run(valid_of_t=lambda s: 0.0 if s < 21e-6 else 1.8)
    with pytest.raises(ValueError, match="VALID is not high"):
        ls.line_figures(t, x, v, 1.8, STEPS, 100.0)


def test_settle_time_cases():
    tc = np.linspace(0, 10e-6, 101)
    assert ls.settle_time(tc, np.full(101, 0.6), 0.6, 0, 10e-6, 0.02) == 0.0
    pp = np.where(tc < 3e-6, 0.5, 0.6)
    assert ls.settle_time(tc, pp, 0.6, 0, 10e-6, 0.02) == pytest.approx(3e-6)
    assert math.isnan(ls.settle_time(tc, np.full(101, 0.5), 0.6, 0, 10e-6, 0.02))


def test_schedule_levels_follow_the_supply_row():
    row = SPEC.row("supply_v")
    for vdd, first in ((1.62, row.max), (1.80, row.max), (1.98, row.min)):
        pwl, steps, t_stop = ls.schedule(vdd)
        pts = np.array(pwl.split(), dtype=float)
        tt, vv = pts[0::2], pts[1::2]
        assert np.interp(ls.T_REG_S - 1e-9, tt, vv) == pytest.approx(vdd)
        assert [s[2] for s in steps][0] == first
        assert {s[2] for s in steps} == {row.min, row.max}
        for a, b, lvl in steps:
            assert np.interp(a + ls.T_EDGE_S, tt, vv) == pytest.approx(lvl)
        assert t_stop == pytest.approx(ls.T_REG_S + 3 * ls.T_DWELL_S)
