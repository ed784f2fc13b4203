"""trim_sw: the load bank's trim switches on the top-plate side (bench/tb_trim_sw.spice) at the ci corners.

A closed bit must cost no more than the bottom-plate switch it replaced (an nfet_01v8 from VSS, simulated
beside it in the same deck): Ron at XOUT's DC level and the bit's loss conductance at full swing; its
capacitance at full swing must stay within 2 % of the small-signal one (the switch must not open over the
crest). An open bit's plate must come to XOUT's DC level through the bleed and stay inside the rails with
XOUT swinging. Planted faults, each caught by the check named: the bleed opened (open plate), the pfet
cut off XOUT (large-signal C at 0.55 V), the nfet a quarter as wide (Ron)."""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
import pytest

from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.layout.cap_bank_plan import plan, switch_size
from whirlo.measure import fundamental
from whirlo.pdk import repo_root
from whirlo.sim import Job, run_many
from whirlo.spec import load_spec

F_HZ = load_spec().design["f_target_hz"]
VDC_V = 0.55                 # XOUT's DC level at regulation (tb_trim's operating point: 0.5-0.6 V)
AMPS_V = (0.3, 0.55)         # XOUT amplitude with bit 4 on (code 16, C1/C2 ~ 0.9) and with only bit 0 on
GOOD = ((0, AMPS_V[1]), (1, AMPS_V[0]), (1, AMPS_V[1]), (2, AMPS_V[1]))   # (ci corner index, amplitude)
RON_AT_V = (0.4, 0.5, 0.6)   # XOUT levels where Ron must be within the old budget (DC range at regulation)
SETTLE_TOL_V = 0.005         # an open plate at XOUT's DC level within this after 30 us (~6 tau)
RIPPLE_MAX_V = 0.1           # an open plate's swing while XOUT swings (it couples only through the open
                             # switch's C: 45 mV on T0 at 0.55 V, 2 mV on T4)
C_LARGE_TOL = 0.02           # closed bit's C at full swing within this of its small-signal C
RESID_MAX_F = 80e-15         # what the open switches add to XOUT (spec c_dev_xout_f carries it)
T0_S, T1_S = 0.25e-6, 0.75e-6  # window of the large-signal run: 8 periods after 4 (within 0.3 % of G and
                               # 0.05 % of C measured after 32 periods; after 2 periods G is still 8 % off)
BIT = 4


def _line(prefix: str) -> str:
    text = (repo_root() / "netlist" / "trim_sw.spice").read_text()
    return next(l for l in text.splitlines() if l.startswith(prefix))


_wn, _nfn, _, _ = switch_size(BIT)
FAULTS = {   # tag: (old, new, corner index, amplitude, parts run: (open, large))
    "no_bleed": ("XR4A XOUT ", "XR4A NBX4 ", 0, AMPS_V[0], (1, 0)),
    "no_pfet": ("XSP4 XOUT ", "XSP4 NPX4 ", 1, AMPS_V[1], (0, 1)),
    "narrow_nfet": (_line("XSN4 "), _line("XSN4 ").replace(f"W={_wn:g} ", f"W={_wn / 4:g} ")
                    .replace(f"nf={_nfn}", f"nf={_nfn // 4}"), 1, AMPS_V[0], (0, 0)),
}


@dataclass
class Case:
    corner: object
    amp: float
    res: object


def _job(corner, amp: float, folder, tag: str, parts: tuple = (1, 1)) -> Job:
    p = plan()
    c2, t4 = p.plate("C2P"), p.plate(f"T{BIT}")
    params = (("VDC", VDC_V), ("AMP", amp), ("C2P_W", c2.w), ("C2P_L", c2.h), ("T4_W", t4.w), ("T4_L", t4.h),
              ("NETLIST", str(folder)), ("OPEN", parts[0]), ("LARGE", parts[1]))
    return Job(repo_root() / "bench" / "tb_trim_sw.spice", corner.process, corner.temp_c, corner.vdd_v, params,
               name=f"test_trim_sw_{tag}_{corner.process}_{corner.temp_c:g}_{amp:g}")


@pytest.fixture(scope="module")
def cases():
    corners = load_set("ci")
    good = repo_root() / "netlist"
    keys, jobs = [], []
    for ci, a in GOOD:
        keys.append(("good", corners[ci], a))
        jobs.append(_job(corners[ci], a, good, "good"))
    for tag, (old, new, ci, amp, parts) in FAULTS.items():
        folder = planted_netlist(f"trim_sw_{tag}", "trim_sw.spice", old, new)
        keys.append((tag, corners[ci], amp))
        jobs.append(_job(corners[ci], amp, folder, tag, parts))
    out: dict = {}
    for (tag, c, a), r in zip(keys, run_many(jobs)):
        out.setdefault(tag, []).append(Case(c, a, r))
    return out


def ron_ok(case: Case) -> tuple[bool, dict]:
    """Ron of the closed bit 4 at RON_AT_V against the replaced switch's Ron (same corner)."""
    r = case.res
    v = np.real(r.vec("ron", "v(v-sweep)"))
    ron = np.interp(RON_AT_V, v, np.real(r.vec("ron", "ron4")))
    ref = float(np.real(r.vec("ron", "rref"))[0])
    return bool(np.all(ron <= ref)), {"ron_ohm": ron.round(1).tolist(), "ref_ohm": round(ref, 1)}


def large_signal(case: Case) -> dict:
    """Closed bit 4 at full swing: C and G (less code 0's), the small-signal C, the reference's G."""
    r, w = case.res, 2 * math.pi * F_HZ
    t = r.vec("large", "time")

    def y(v, i):
        return -fundamental(t, np.real(r.vec("large", i)), F_HZ, T0_S, T1_S) / \
            fundamental(t, np.real(r.vec("large", v)), F_HZ, T0_S, T1_S)

    yn, yr = y("v(xout)", "i(vxo)"), y("v(xr)", "i(vxr)")
    c0, g0 = r.values["c0"], r.values["g0"]
    c_small = r.values["csmall"] - c0
    c_large = yn.imag / w - c0
    return {"c_small": c_small, "c_large": c_large, "dc_rel": c_large / c_small - 1,
            "g_bit": yn.real - g0, "g_ref": yr.real, "q_bit": c_large * w / (yn.real - g0)}


def open_ok(case: Case) -> bool:
    v = case.res.values
    vdd = case.corner.vdd_v
    settled = all(abs(v[f"nt{k}_end"] - VDC_V) < SETTLE_TOL_V for k in (0, BIT))
    rails = all(0 <= v[f"nt{k}_min"] and v[f"nt{k}_max"] <= vdd for k in (0, BIT))
    ripple = all(v[f"nt{k}_max"] - v[f"nt{k}_min"] < RIPPLE_MAX_V for k in (0, BIT))
    return settled and rails and ripple


def test_closed_bit_within_the_old_switch_budget(cases):
    for c in cases["good"]:
        ok, fig = ron_ok(c)
        ls = large_signal(c)
        print(c.corner, c.amp, fig, {k: f"{v:.4g}" for k, v in ls.items()})
        assert ok, (c.corner, fig)
        assert ls["g_bit"] <= ls["g_ref"], (c.corner, c.amp, ls)
        assert abs(ls["dc_rel"]) < C_LARGE_TOL, (c.corner, c.amp, ls)


def test_open_bit_sits_at_xout_dc_inside_the_rails(cases):
    for c in cases["good"]:
        print(c.corner, c.amp, {k: v for k, v in c.res.values.items() if k.startswith("nt")})
        assert open_ok(c), (c.corner, c.res.values)


def test_open_switches_add_little_to_xout(cases):
    d = load_spec().design
    for c in cases["good"]:
        assert 0 < c.res.values["cres"] < RESID_MAX_F, (c.corner, c.res.values["cres"])
    assert RESID_MAX_F < d["c_dev_xout_f"]


def test_planted_faults_are_caught(cases):
    assert not open_ok(cases["no_bleed"][0])
    assert abs(large_signal(cases["no_pfet"][0])["dc_rel"]) >= C_LARGE_TOL
    assert not ron_ok(cases["narrow_nfet"][0])[0]
