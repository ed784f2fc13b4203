"""Sizing: required keys, paper checks hold for the design, and fail when the design is broken."""
import dataclasses
import json

import pytest

from whirlo import sizing
from whirlo.pdk import repo_root
from whirlo.spec import load_spec

KEYS = ("f_hz rm_ohm lm_h cm_f c0_f c1_f c2_f c3_f gm_crit_s gm_opt_s rn_max_ohm gm_start_s rn_start_ohm "
        "tau_start_s t_valid_est_s pulling_ppm_per_pf trim_range_ppm trim_lsb_ppm drive_uw area_mm2_est").split()


def test_main_writes_json_and_report():
    """main() writes both files and exits 1 exactly when a paper check fails."""
    spec = load_spec()
    failed = [n for n, ok, _ in sizing.asserts(sizing.size(spec), spec) if not ok]
    assert sizing.main() == (1 if failed else 0)
    data = json.loads((repo_root() / "build" / "sizing.json").read_text())
    missing = [k for k in KEYS if k not in data]
    assert not missing
    assert (repo_root() / "docs" / "sizing.md").read_text().startswith("# Whirlo sizing")


def test_area_is_the_one_open_paper_check():
    """spec area_other_mm2 comes from the drawn top (0.0606 mm2): the area estimate fails the 0.04 mm2 row and
    every other paper check holds. When the drawn area closes, area_other_mm2 drops with it and this test
    fails: the design then passes every check again (assert `failed == []`)."""
    spec = load_spec()
    failed = [n for n, ok, _ in sizing.asserts(sizing.size(spec), spec) if not ok]
    assert failed == ["area_mm2"]


def test_key_figures_in_range():
    s = sizing.size(load_spec())
    assert 0.3e-3 < s["gm_crit_s"] < 0.4e-3          # hand: 4 Rm w^2 (C0 + CL')^2 ~ 0.34 mS
    assert 1900 < s["rn_start_ohm"] < 2100
    assert 50e-6 < s["tau_start_s"] < 60e-6          # REFERENCE.md hand estimate ~50 us
    assert s["t_valid_est_s"] <= load_spec().row("t_valid").max
    assert 2 < s["drive_uw"] < 5                   # Rm (w C1 0.3 V)^2 / 2 = 3.0 uW


def _with_design(**changes):
    spec = load_spec()
    return dataclasses.replace(spec, design={**spec.design, **changes})


@pytest.mark.parametrize("changes, failing", [
    ({"gm_boost_s": 0.8e-3}, {"rn_start_x_esr", "t_valid"}),              # boost too weak
    ({"c1_f": 40e-12}, {"area_mm2"}),                                       # far too much MiM
    ({"trim_lsb_f": 0.2e-12}, {"trim_range_ppm"}),                          # trim range too small
    ({"gm_over_id_reg": 5.0}, {"i_steady"}),                                # regulated core in strong inversion
])
def test_asserts_fail_on_a_broken_design(changes, failing):
    spec = _with_design(**changes)
    checks = sizing.asserts(sizing.size(spec), spec)
    failed = {name for name, ok, _ in checks if not ok}
    assert failing <= failed
