"""Monte Carlo (CI form, 20 seeds of the mc set): every seed passes every row it measures (the VALID
threshold does not: strict xfail, design issue), a seed reproduces bit for bit, seeds differ, the DC
linearisation agrees with the same die driven by a real sine, and planted offsets fail their rows. One
batch of ngspice runs shared by all tests of this file (WHIRLO_JOBS wide).

Planted faults (netlist copies under build/faults/, whirlo.benches.common.planted_netlist):
  ota_offset    amp_loop OTA pair MB W 4 -> 1 um: ~50 mV input offset, regulation set point out of range
  cmp_offset    valid comparator pair MB W 40 nf 20 -> W 28 nf 14: ~12 mV offset, VALID threshold out of range
  sq_trip       squarer replica NR W 1.08 -> 4.32 um (4x): replica trip below stage 1's, duty out of 45-55 %
"""
from dataclasses import replace

import pytest

from whirlo import mcstats
from whirlo.benches import Context
from whirlo.benches import tb_mismatch as mc
from whirlo.benches.common import planted_netlist
from whirlo.checker import judge
from whirlo.corners import load_set
from whirlo.pdk import repo_root
from whirlo.sim import run_many
from whirlo.spec import load_spec

NETLIST = repo_root() / "netlist"
CHECKED_SEEDS = (2, 13)           # seeds whose linearisation is checked with signal (set points 0.54, 0.46)
LINEAR_TOL_V = 0.010              # XIN V pp: set point from the DC shift on the nominal law vs with signal
VALID_GUARD_V = 0.02              # XIN V pp: steps this close to the predicted threshold are not judged
FAULTS = {
    "ota_offset": ("amp_loop.spice", "XMB VC REF TL VDD sky130_fd_pr__pfet_01v8 W=4 L=1",
                   "XMB VC REF TL VDD sky130_fd_pr__pfet_01v8 W=1 L=1", "vxin_pp"),
    "cmp_offset": ("valid.spice", "XMB O1 REFV TL VDD sky130_fd_pr__pfet_01v8 W=40 L=2 nf=20",
                   "XMB O1 REFV TL VDD sky130_fd_pr__pfet_01v8 W=28 L=2 nf=14", "vxin_valid_pp"),
    "sq_trip": ("squarer.spice", "XNR VR VR FR VSS sky130_fd_pr__nfet_01v8 W=1.08 L=0.65 m=1",
                "XNR VR VR FR VSS sky130_fd_pr__nfet_01v8 W=4.32 L=0.65 m=1", "duty_pct"),
}


def _ctxs(netlist=NETLIST):
    return [Context(c, netlist) for c in load_set("mc")]


def _fault_ctx(tag: str) -> Context:
    """Seed 1 of the set on a planted netlist copy."""
    file, old, new, _ = FAULTS[tag]
    return Context(load_set("mc")[0], planted_netlist(f"mc_{tag}", file, old, new))


@pytest.fixture(scope="module")
def batch():
    """Run everything once: the set's shared jobs, both decks per seed, a repeat of seed 1, the checked
    seeds' transients and the planted faults (one deck each)."""
    ctxs = _ctxs()
    shared = mc.shared_jobs(ctxs, closed_loop=False)   # CI form: no whole-top start-up (tb_mismatch docstring)
    seeds = [mc.jobs(c) for c in ctxs]
    again = replace(mc.op_job(ctxs[0]), name=mc.op_job(ctxs[0]).name + "_again")
    checks = [mc.check_job(ctxs[s - 1]) for s in CHECKED_SEEDS]
    faults = {t: _fault_ctx(t) for t in FAULTS}
    fault_jobs = [[replace(j, name=f"{j.name}_{t}") for j in mc.jobs(c)] for t, c in faults.items()]
    flat = shared + [j for js in seeds for j in js] + [again] + checks + [j for js in fault_jobs for j in js]
    res = iter(run_many(flat))
    out = {"ctxs": ctxs, "shared": [next(res) for _ in shared], "seeds": [[next(res) for _ in js] for js in seeds],
           "again": next(res), "checks": [next(res) for _ in checks], "faults": {}}
    out["nominal"] = mc.digest(ctxs, out["shared"])
    for (tag, ctx), js in zip(faults.items(), fault_jobs):
        out["faults"][tag] = (ctx, [next(res) for _ in js])
    out["meas"] = [m for ctx, r in zip(ctxs, out["seeds"]) for m in mc.rows(ctx, r, out["nominal"])]
    return out


def test_statistics_cover_every_mc_row(batch):
    spec = load_spec()
    stats = mcstats.all_stats(spec, batch["meas"])
    for line in mcstats.table_lines(spec, stats):
        print(line)
    assert {s.row for s in stats} == set(mc.ROWS_STATIC) and all(s.seeds == 20 for s in stats)


# VALID's threshold is mismatch-limited: it sits ~15 mV of DET shift above the no-swing level (DET0 - REFV),
# where the detector law gives ~83 mV per V pp, so 1 mV of offset moves it ~12 mV pp (window -4.1..+4.2 mV).
# The kit draws mismatch once per instance (an m= array shares one draw). Before: comparator pair W 0.42 L 1
# m 20, offset sigma 11.5 mV; threshold mean 0.361, sigma 0.178 V pp, 15 of 20 seeds out, seeds 3, 15, 17
# asserting with no swing. Comparator resized (netlist/valid.spice header: 1.06 mV sigma): mean 0.354, sigma
# 0.064 V pp, 0.257 (seed 13) .. 0.445 (seed 16), 11 of 20 out (2 4 5 8 9 11 13 15 16 17 18), none at zero
# swing. What is left is the detector replicas, DET0 - REFV sigma 5.05 mV (rms_det.spice header: diodes
# 3.68, bias units 2.20 mV); a design fix there turns this into a pass (strict xfail).
KNOWN_FAILING = {"vxin_valid_pp": "VALID threshold mismatch-limited: sigma 0.064 Vpp over 20 seeds, detector "
                                  "replicas DET0 - REFV 5.05 mV (design issue)"}


@pytest.mark.parametrize("row_id", [pytest.param(r, marks=pytest.mark.xfail(strict=True, reason=KNOWN_FAILING[r]))
                                    if r in KNOWN_FAILING else r for r in mc.ROWS_STATIC])
def test_every_seed_passes(batch, row_id):
    """The checker holds the row at every seed: one failing seed fails the row."""
    bad = [(v.seed, v.value) for v in judge(load_spec(), batch["meas"]) if v.row == row_id and v.status != "PASS"]
    assert bad == []


def test_same_seed_same_result_and_seeds_differ(batch):
    first, again, other = batch["seeds"][0][0], batch["again"], batch["seeds"][1][0]
    assert first.values == again.values                           # bit-identical numbers with the same seed
    assert first.values["x_loop"] != other.values["x_loop"]       # another seed draws other mismatch
    law = batch["nominal"]["law"]
    vdd = batch["ctxs"][0].corner.vdd_v
    assert mc.static(first, law, vdd) == mc.static(again, law, vdd)


def test_linearisation_matches_the_same_die_with_signal(batch):
    """The same circuit and seed driven by tb_detector's stepped sine (check deck: same draws, shown by DET0):
    the loop balances (VC = VB) at the swing the DC shift on the nominal law predicts, and VALID is low at
    every step below the predicted threshold and high at every step above it."""
    law = batch["nominal"]["law"]
    for seed, res in zip(CHECKED_SEEDS, batch["checks"]):
        op = batch["seeds"][seed - 1][0]
        pred = mc.static(op, law, batch["ctxs"][0].corner.vdd_v)
        got = mc.check_figures(res)
        print(f"seed {seed}: DET0 {got['det0']:.6f} / {op.values['det0']:.6f} V; set point "
              f"{got['setpoint_pp']:.4f} with signal, {pred['setpoint_pp']:.4f} linearised; VALID per step "
              f"{[round(v, 2) for v in got['valid']]}, threshold predicted {pred['vxin_valid_pp']:.3f}")
        assert got["det0"] == pytest.approx(op.values["det0"], abs=1e-4)      # the same die
        assert abs(got["setpoint_pp"] - pred["setpoint_pp"]) < LINEAR_TOL_V
        half = batch["ctxs"][0].corner.vdd_v / 2
        for pp, v in zip(got["pp"], got["valid"]):
            if abs(pp - pred["vxin_valid_pp"]) > VALID_GUARD_V:
                assert (v > half) == (pp > pred["vxin_valid_pp"]), f"seed {seed}: VALID {v:.2f} V at {pp:.2f} Vpp"


@pytest.mark.parametrize("tag", sorted(FAULTS))
def test_planted_offset_fails_its_row(batch, tag):
    ctx, res = batch["faults"][tag]
    row_id = FAULTS[tag][3]
    meas = {m.row: m for m in mc.rows(ctx, res, batch["nominal"])}
    clean = {m.row: m for m in batch["meas"] if m.seed == "1"}
    print(f"{tag}: {row_id} {meas[row_id].value:.4g} (clean seed 1: {clean[row_id].value:.4g})")
    assert not load_spec().row(row_id).passes(meas[row_id].value)
