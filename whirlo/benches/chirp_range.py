"""Frequency range of the chirp oscillator per corner (bench/tb_startup_chirp_range.spice): cheap enough for all
45 corners (`make chirp-range`, tests/slow_chirp_range.py) and the ci corners in CI (tests/test_chirp_range.py).

Figures (SI units): f_lo_hz, the ring frequency at VB = 0 (start of the sweep); f_hi_hz, the last full period
before E1 trips (end of the sweep); vb_trip_v; vb_fs_v, the VB at which the ring passes the crystal's fs;
dfdvb_hz_per_v, the ring's slope there (the sweep rate is this times the ramp's dVB/dt).
"""
from __future__ import annotations

import numpy as np

from whirlo import chirp
from whirlo import measure as m
from whirlo.crystal import load_crystals
from whirlo.pdk import repo_root
from whirlo.sim import Job
from whirlo.spec import load_spec

T_RAMP_S = 5e-6            # forced VB ramp 0 -> VDD (the ring follows within a period)
SKIP_PERIODS = 3           # start-up periods of the ring discarded


def job(corner, name: str, netlist_dir=None) -> Job:
    """The range run at one corner (whirlo.corners.Corner)."""
    d = load_spec().design
    params = {"C1": d["c1_f"], "C2": d["c2_min_f"], "TR": T_RAMP_S}
    if netlist_dir is not None:
        params["NETLIST"] = netlist_dir
    return Job(repo_root() / "bench" / "tb_startup_chirp_range.spice", corner.process, corner.temp_c,
               corner.vdd_v, tuple(params.items()), name=name, timeout_s=3600)


def figures(res, vdd_v: float) -> dict[str, float]:
    """Range figures from one result (see the module text). Raises ValueError if the ring never passes fs."""
    t = res.vec("range", "time")
    vb = res.vec("range", "v(xchirp.vb)")
    t_trip = m.threshold_time(t, res.vec("range", "v(xchirp.e1)"), vdd_v / 2)
    tm, f = chirp.instantaneous_frequency(t, res.vec("range", "v(xchirp.r3)"), vdd_v / 2, t1=t_trip)
    tm, f = tm[SKIP_PERIODS:], f[SKIP_PERIODS:]
    vbm = np.interp(tm, t, vb)
    fs = load_crystals()["nominal"].fs_hz
    sweep = chirp.sweep_figures(vbm, f, fs, fit_span_s=0.1)      # "time" axis is VB here: slope in Hz/V
    return {"f_lo_hz": float(f[0]), "f_hi_hz": float(f[-1]), "vb_trip_v": float(np.interp(t_trip, t, vb)),
            "vb_fs_v": sweep["t_cross_s"], "dfdvb_hz_per_v": sweep["rate_hz_per_s"]}
