"""Envelope-scaling check (make startup-q10, not in the default suite: ~1 min of simulation).

Runs the start-up at q_scale 100 and at q_scale 10 and checks that whirlo.startup_pred, fed with the q100
run and the q100 small-signal tau from tb_negres, predicts the q10 EN-to-valid within 10 %. Also reports the
plain exponential model (whirlo.envelope.full_q_growth_s) for comparison. Writes build/results/q10_check.json.
"""
import json

import pytest

from test_bench_core import (negres_job, predict_full, startup_figures, startup_job, tau_reduced)
from whirlo import startup_pred as sp
from whirlo.envelope import full_q_growth_s
from whirlo.pdk import build_dir
from whirlo.sim import run_many

TOLERANCE = 0.10


def test_q10_predicted_from_q100():
    jobs = [negres_job("q10chk_nr", True, 0), startup_job("q10chk_q100"), startup_job("q10chk_q10", q_scale=10.0)]
    nr, r100, r10 = run_many(jobs)
    tau100 = tau_reduced(nr.values["rez"], 100.0)
    f100, f10 = startup_figures(r100, 100.0), startup_figures(r10, 10.0)
    pred = sp.rescale(f100["t_rel_s"], f100["t_valid_s"], tau100, f100["im_kick_a"], f100["im_rel_a"], 100, 10)
    exp_model = f100["t_rel_s"] + full_q_growth_s(f100["tau_fit_s"], f100["im0_en_a"], f100["im_valid_a"], 10.0)
    out = {"t_valid_q100_s": f100["t_valid_s"], "t_valid_q10_s": f10["t_valid_s"], "pred_q10_s": pred,
           "pred_q10_exp_model_s": exp_model, "err": pred / f10["t_valid_s"] - 1,
           "kick_q100_a": f100["im_kick_a"], "kick_q10_a": f10["im_kick_a"],
           "full_from_q100_s": predict_full(f100, tau100, 100.0)["t_valid_full_s"],
           "full_from_q10_s": predict_full(f10, tau_reduced(nr.values["rez"], 10.0), 10.0)["t_valid_full_s"]}
    (build_dir("results") / "q10_check.json").write_text(json.dumps(out, indent=1))
    print(json.dumps(out, indent=1))
    assert f10["im_kick_a"] == pytest.approx(f100["im_kick_a"] / 10, rel=0.05)   # kick scales as 1/k
    assert abs(out["err"]) < TOLERANCE
