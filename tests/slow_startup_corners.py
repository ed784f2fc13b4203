"""Start-up figures at the ci corners (make startup-corners): tb_negres + reduced-Q tb_startup_core per corner.

Writes build/results/startup_corners.json with Re(Z)/70 ohm, tau (full Q), predicted full-Q EN-to-valid,
boost current and energy per corner, and checks them against spec rows t_valid, e_start, rn_start_x_esr.
"""
import json

from test_bench_core import (ESR_MAX_OHM, SPEC, negres_job, predict_full, startup_figures, startup_job,
                             tau_reduced)
from whirlo.corners import load_set
from whirlo.pdk import build_dir
from whirlo.sim import run_many


def test_ci_corners():
    corners = load_set("ci")
    jobs = []
    for c in corners:
        jobs += [negres_job(f"cor_nr_{c.tag}", True, 0, corner=c), startup_job(f"cor_su_{c.tag}", corner=c)]
    res = run_many(jobs)
    table = {}
    for i, c in enumerate(corners):
        nr, su = res[2 * i], res[2 * i + 1]
        rez = nr.values["rez"]
        tau_r = tau_reduced(rez)
        fig = startup_figures(su, 100.0, c.vdd_v)
        pred = predict_full(fig, tau_r, 100.0, c.vdd_v)
        table[c.label] = {"rez_ohm": rez, "rn_x_esr": -rez / ESR_MAX_OHM, "tau_full_s": 100 * tau_r,
                          "im_kick_a": fig["im_kick_a"], "t_valid_r_s": fig["t_valid_s"],
                          "t_valid_full_s": pred["t_valid_full_s"], "i_boost_a": fig["i_boost_a"],
                          "i_steady_a": fig["i_steady_a"], "energy_full_j": pred["energy_full_j"]}
    (build_dir("results") / "startup_corners.json").write_text(json.dumps(table, indent=1))
    print(json.dumps(table, indent=1))
    for label, row in table.items():
        assert SPEC.row("rn_start_x_esr").passes(row["rn_x_esr"]), label
        assert SPEC.row("t_valid").passes(row["t_valid_full_s"]), label
        assert SPEC.row("e_start").passes(row["energy_full_j"]), label
