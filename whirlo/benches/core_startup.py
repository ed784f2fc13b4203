"""The core start-up run and its enable-to-valid prediction: CI's short form of the t_valid row.

bench/tb_startup_core.spice holds the amplifier (xo_core, xo_boost), the chirp cell and the load with the
full-Q nominal crystal, biased by bench sources (no amplitude loop, bias block or detector): 45 us from EN
cover the chirp (~25 us), the hand-over and ~20 us of growth, about 1 CPU-min against hours for the whole top
(tests/slow_tb_startup.py measures the row directly there, `make sim-benches`). From the run:
  t_valid = t_rel + tau ln(Im_valid / Im_rel) + t_detect
with the release t_rel (the chirp cell's E2), the growth time constant tau fitted after it, the motional
current Im_rel left at the release, Im_valid the motional current of the VALID swing (w C1 V, spec
vxin_valid_pp_v) and t_detect the detector and valid delay (spec t_detect_s). Times in s from EN, currents A.
The core run leaves out the bias block's start-up, the boost's real reference and the loop, so it is
optimistic: at tt/27C/1.80V it predicts 180 us where the whole top measures 250.6 us (x1.39; ss/125C/1.62V
top 271.3 us). TOP_OVER_CORE carries that with margin when CI holds the row on the prediction.
"""
from __future__ import annotations

import math
from pathlib import Path

from whirlo import chirp
from whirlo.benches.common import crystal_include
from whirlo.benches.startup_core import F_HZ, growth_figures, handover_s
from whirlo.benches.tb_negres import I_BST_A, I_REG_A
from whirlo.envelope import motional_current_a
from whirlo.pdk import repo_root
from whirlo.sim import Job
from whirlo.spec import load_spec

T_EN_S, T_STOP_S = 0.1e-6, 45e-6    # chirp to ~25 us, then ~20 us of growth at full Q
T_MAX_S = 1e-9                      # max step: 62 points per period
E2 = "v(xchirp.e2)"                 # the chirp cell's release node in the core deck
TOP_OVER_CORE = 1.5                 # whole top / core prediction: 1.39 measured at tt (module docstring)


def job(name: str, netlist: Path | None = None, corner=None) -> Job:
    """tb_startup_core job at `corner` (whirlo.corners.Corner; default tt/27C/1.8V), optionally on a netlist
    folder (a planted copy)."""
    vdd = corner.vdd_v if corner else 1.8
    params = {"CRYSTAL": crystal_include("nominal"), "TEN": T_EN_S, "TSTOP": T_STOP_S, "TMAX": T_MAX_S,
              "IREG": I_REG_A, "IBST": I_BST_A}
    if netlist is not None:
        params["NETLIST"] = netlist
    pvt = {"corner": corner.process, "temp_c": corner.temp_c, "vdd_v": vdd} if corner else {}
    return Job(repo_root() / "bench" / "tb_startup_core.spice", params=tuple(params.items()), name=name,
               timeout_s=7200, **pvt)


def im_valid_a() -> float:
    """Motional current (A) of the VALID swing on XIN: w C1 Vpk with spec c1_f and vxin_valid_pp_v / 2."""
    d = load_spec().design
    return motional_current_a(F_HZ, d["c1_f"], d["vxin_valid_pp_v"] / 2)


def t_valid_predicted_s(t_rel_s: float, tau_s: float, im_rel_a: float) -> float:
    """EN to VALID (s) from the release t_rel_s, growth time constant tau_s and current im_rel_a (A) at the
    release; nan when the envelope does not grow (tau not positive and finite: no start-up, the row fails)."""
    if not (math.isfinite(tau_s) and tau_s > 0 and im_rel_a > 0):
        return math.nan
    t_detect = load_spec().design["t_detect_s"]
    if im_rel_a >= im_valid_a():
        return t_rel_s + t_detect
    return chirp.t_valid_s(t_rel_s, 0.0, tau_s, im_rel_a, im_valid_a(), t_detect)


def prediction(res, vdd_v: float = 1.8) -> dict[str, float]:
    """{t_rel_s, tau_fit_s, im_rel_a, t_valid_s} of a core run; t_valid_s nan when nothing grows after the
    release. Raises ValueError if the release never happens (E2 never rises: the chirp cell is broken)."""
    t_rel = handover_s(res, E2, vdd_v, T_EN_S)
    try:
        g = growth_figures(res, t_rel, T_EN_S)
    except ValueError:                # flat or empty envelope: nothing grows
        g = {"tau_fit_s": math.nan, "im_rel_a": 0.0}
    return {"t_rel_s": t_rel, **g, "t_valid_s": t_valid_predicted_s(t_rel, g["tau_fit_s"], g["im_rel_a"])}
