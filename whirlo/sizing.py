"""Sizing as code: from the crystal model and spec/spec.toml [design] to build/sizing.json and docs/sizing.md.

`python -m whirlo.sizing` computes, asserts against the spec rows, and writes both files. SI units in the
JSON; the report prints engineering units. Every equation is in whirlo/pierce.py or whirlo/envelope.py.
"""
from __future__ import annotations

import json
import math
import sys

import numpy as np
from scipy.special import i0

from whirlo import chirp
from whirlo import envelope as env
from whirlo import pierce as pz
from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir
from whirlo.spec import Spec, load_spec

K_B = 1.380649e-23        # J/K
Q_E = 1.602176634e-19     # C
T_NOM_K = 300.15          # 27 C


class SizingError(AssertionError):
    """A sizing assert against the spec failed: the design does not meet a row on paper."""


def detector(d: dict, v_pp: float, temp_k: float = T_NOM_K) -> dict:
    """Detector at 16 MHz: coupling ratio A_CP = Cc / (Cc + Cg), gate amplitude, DC shift by the Bessel law.

    DC shift = n UT ln I0(A / (n UT)) for a diode-connected weak-inversion device at constant mean current
    (REFERENCE.md 3); it tends to A^2 / (4 n UT) for small A.
    """
    a_cp = d["det_c_couple_f"] / (d["det_c_couple_f"] + d["det_c_gate_f"])
    n_ut = d["det_n_slope"] * K_B * temp_k / Q_E
    amp = a_cp * v_pp / 2
    gm = d["det_i_bias_a"] / n_ut
    c_total = d["det_c_couple_f"] + d["det_c_gate_f"]
    return {"a_cp": a_cp, "gate_amp_v": amp, "n_ut_v": n_ut, "dv_dc_v": n_ut * math.log(i0(amp / n_ut)),
            "corner_hz": gm / (2 * math.pi * c_total),
            "c_added_f": d["det_c_couple_f"] * d["det_c_gate_f"] / c_total}


def loads(d: dict, xtal_c0_f: float) -> dict:
    """Load capacitances: C1, C2 at code 0 / mid / 31, C3, CL at each, and the MiM parts to draw."""
    n_codes = 2 ** d["trim_bits"] - 1
    c2 = {k: d["c2_min_f"] + code * d["trim_lsb_f"] for k, code in
          (("min", 0), ("mid", n_codes / 2), ("max", n_codes))}
    c3 = xtal_c0_f + d["c_pad_across_f"]
    cl = {k: pz.series_c(d["c1_f"], v) + d["c_pad_across_f"] for k, v in c2.items()}
    c_det = detector(d, d["vxin_target_pp_v"])["c_added_f"]
    # the bank's own wiring (extracted, without Magic's met4-over-plate term) is part of C1 and C2 too
    mim_c1 = d["c1_f"] - d["c_pin_f"] - d["c_dev_xin_f"] - c_det - d["c_bank_xin_par_f"]
    mim_c2_fixed = d["c2_min_f"] - d["c_pin_f"] - d["c_dev_xout_f"] - d["c_bank_xout_par_f"]
    mim_trim = n_codes * d["trim_lsb_f"]
    return {"c2": c2, "c3": c3, "cl": cl, "n_codes": n_codes, "mim_c1_f": mim_c1,
            "mim_c2_fixed_f": mim_c2_fixed, "mim_trim_f": mim_trim,
            "mim_det_f": d["det_c_couple_f"] + d["det_c_gate_f"]}


def chirp_figures(d: dict, x, xw, s: dict, supply) -> dict:
    """Chirp injection (whirlo/chirp.py): injected motional current at nominal and minimum supply, enable-to-valid
    (sweep, pin short, growth at the boost tau, detector) for the nominal crystal at 1.8 V and the max-ESR
    crystal at the minimum supply, and the sweep time constant that would minimise it."""
    rate, t_end, t_short = d["chirp_rate_hz_per_s"], d["chirp_t_end_s"], d["chirp_t_short_s"]
    v_nom = (supply.min + supply.max) / 2
    im = chirp.injected_current_a(chirp.drive_fundamental_v(v_nom), x.lm_h, rate)
    im_low = chirp.injected_current_a(chirp.drive_fundamental_v(supply.min), xw.lm_h, rate)
    out = {"chirp_v1_v": chirp.drive_fundamental_v(v_nom), "chirp_window_s": chirp.coherence_window_s(rate),
           "im_chirp_a": im, "im_chirp_low_a": im_low,
           "t_growth_s": env.growth_time_s(s["tau_start_s"], im, s["im_valid_a"]),
           "t_valid_est_s": chirp.t_valid_s(t_end, t_short, s["tau_start_s"], im, s["im_valid_a"], d["t_detect_s"]),
           "t_valid_worst_s": chirp.t_valid_s(t_end, t_short, s["tau_start_worst_s"], im_low, s["im_valid_a"],
                                              d["t_detect_s"])}
    # t_end ~ 0.55 tau_b of the VB ramp (trip at ~0.42 VDD): the best tau_b for this growth tau
    out["chirp_tau_b_best_s"] = chirp.best_sweep_time_s(s["tau_start_s"], 0.55)
    return out


def size(spec: Spec) -> dict:
    """Run the whole hand analysis; return the sizing dict (SI units)."""
    d = spec.design
    xtals = load_crystals()
    x, xw = xtals[d["crystal"]], xtals[d["crystal_worst"]]
    f = d["f_target_hz"]
    ld = loads(d, x.c0_f)
    c1, c3 = d["c1_f"], ld["c3"]
    c2_start, c2_mid, c2_max = ld["c2"]["min"], ld["c2"]["mid"], ld["c2"]["max"]
    s = {"f_hz": f, "rm_ohm": x.rm_ohm, "rm_worst_ohm": xw.rm_ohm, "lm_h": x.lm_h, "cm_f": x.cm_f,
         "c0_f": x.c0_f, "c1_f": c1, "c2_f": c2_mid, "c2_start_f": c2_start, "c2_max_f": c2_max, "c3_f": c3}
    # Oscillation condition at the regulated (mid) load and at the heaviest load with the worst crystal.
    s["gm_crit_s"] = pz.gm_crit(xw.rm_ohm, f, c1, c2_mid, c3)
    s["gm_crit_code31_s"] = pz.gm_crit(xw.rm_ohm, f, c1, c2_max, c3)
    s["gm_opt_s"] = pz.gm_opt(f, c1, c2_mid, c3)
    s["rn_max_ohm"] = pz.rn_max(f, c1, c2_mid, c3)
    # Start-up: boost on, trim held at code 0 (reduced start-up load).
    s["gm_start_s"] = d["gm_boost_s"]
    s["gm_opt_start_s"] = pz.gm_opt(f, c1, c2_start, c3)
    s["rn_max_start_ohm"] = pz.rn_max(f, c1, c2_start, c3)
    s["rn_start_ohm"] = float(-pz.re_zc(d["gm_boost_s"], f, c1, c2_start, c3))
    s["rn_start_x_esr"] = s["rn_start_ohm"] / xw.rm_ohm
    s["tau_start_s"] = pz.tau_growth(x.lm_h, s["rn_start_ohm"], x.rm_ohm)
    s["tau_start_worst_s"] = pz.tau_growth(xw.lm_h, s["rn_start_ohm"], xw.rm_ohm)
    s["tau_min_s"] = pz.tau_growth(x.lm_h, s["rn_max_start_ohm"], x.rm_ohm)
    s["gm_reg_s"] = d["gm_over_crit_reg"] * s["gm_crit_code31_s"]
    s["rn_reg_ohm"] = float(-pz.re_zc(s["gm_reg_s"], f, c1, c2_mid, c3))
    s["tau_reg_s"] = pz.tau_growth(x.lm_h, s["rn_reg_ohm"], x.rm_ohm)
    # Enable to valid without injection (the former kick): kick -> valid swing at tau_start.
    s["im_kick_a"] = env.kick_current_a(d["kick_step_v"], x.lm_h, x.cm_f)
    s["im_valid_a"] = env.motional_current_a(f, c1, d["vxin_valid_pp_v"] / 2)
    s["t_growth_kick_s"] = env.growth_time_s(s["tau_start_s"], s["im_kick_a"], s["im_valid_a"])
    s["t_valid_floor_s"] = env.growth_time_s(s["tau_min_s"], s["im_kick_a"], s["im_valid_a"])
    s.update(chirp_figures(d, x, xw, s, spec.row("supply_v")))
    # Pulling and trim.
    cl_mid = ld["cl"]["mid"]
    s["cl_f"] = cl_mid
    s["pulling_ppm_per_pf"] = pz.pulling_ppm_per_pf(x.cm_f, x.c0_f, cl_mid)
    off = {k: pz.load_offset_ppm(x.cm_f, x.c0_f, v) for k, v in ld["cl"].items()}
    s["trim_range_ppm"] = off["min"] - off["max"]
    codes = np.arange(ld["n_codes"] + 1)
    cl_codes = pz.series_c(c1, d["c2_min_f"] + codes * d["trim_lsb_f"]) + d["c_pad_across_f"]
    ppm_codes = np.array([pz.load_offset_ppm(x.cm_f, x.c0_f, v) for v in cl_codes])
    steps = -np.diff(ppm_codes)
    s["trim_lsb_ppm"] = float(steps.mean())
    s["trim_lsb_max_ppm"] = float(steps.max())
    s["trim_lsb_min_ppm"] = float(steps.min())
    s["f_offset_mid_ppm"] = float(off["mid"] - pz.load_offset_ppm(x.cm_f, x.c0_f, x.cl_f))
    rel = ppm_codes - pz.load_offset_ppm(x.cm_f, x.c0_f, x.cl_f)     # ppm from the nominal-load frequency
    s["trim_up_ppm"], s["trim_down_ppm"] = float(rel[0]), float(rel[-1])
    inside = np.abs(rel[:-1]) <= d["trim_window_ppm"]                 # steps that start inside the window
    s["trim_lsb_window_ppm"] = float(steps[inside].max())
    s["code_for_nominal_cl"] = int(np.argmin(np.abs(cl_codes - x.cl_f)))
    # Drive level at the regulated target and at the top of the swing row.
    s["drive_uw"] = pz.drive_level_w(x.rm_ohm, f, c1, d["vxin_target_pp_v"] / 2) * 1e6
    s["drive_max_swing_w"] = pz.drive_level_w(xw.rm_ohm, f, c1, spec.row("vxin_pp").max / 2)
    # Detector.
    for vpp in (0.4, 0.8):
        det = detector(d, vpp)
        s[f"det_dv_{int(vpp * 10)}_v"] = det["dv_dc_v"]
    det = detector(d, d["vxin_target_pp_v"])
    s.update(det_a_cp=det["a_cp"], det_corner_hz=det["corner_hz"], det_c_added_f=det["c_added_f"],
             det_i_bias_a=d["det_i_bias_a"], det_n_ut_v=det["n_ut_v"])
    # Current and area budgets.
    s["i_boost_a"] = d["gm_boost_s"] / d["gm_over_id_boost"]
    s["i_reg_a"] = s["gm_reg_s"] / d["gm_over_id_reg"]
    s["i_steady_est_a"] = s["i_reg_a"] + 2 * d["det_i_bias_a"] + d["i_bias_other_a"]
    vdd = spec.row("supply_v")
    # chirp drivers: both pin loads charged rail to rail once per period during the sweep (C V f)
    s["i_chirp_drive_a"] = (c1 + c2_start) * vdd.max * f
    s["e_start_est_j"] = vdd.max * ((s["i_boost_a"] + s["i_steady_est_a"]) * s["t_valid_est_s"]
                                    + s["i_chirp_drive_a"] * d["chirp_t_end_s"])
    mim_total = ld["mim_c1_f"] + ld["mim_c2_fixed_f"] + ld["mim_trim_f"] + ld["mim_det_f"]
    s.update(mim_c1_f=ld["mim_c1_f"], mim_c2_fixed_f=ld["mim_c2_fixed_f"], mim_trim_f=ld["mim_trim_f"],
             mim_total_f=mim_total)
    s["area_mim_mm2"] = mim_total / d["mim_f_per_um2"] / d["mim_array_efficiency"] * 1e-6
    s["area_mm2_est"] = s["area_mim_mm2"] + d["area_other_mm2"]
    return s


def asserts(s: dict, spec: Spec) -> list[tuple[str, bool, str]]:
    """Paper checks of the sizing against the spec rows: (row or check, holds, explanation)."""
    r = spec.row
    lsb_half = s["trim_lsb_window_ppm"] / 2
    return [
        ("rn_start_x_esr", s["rn_start_x_esr"] >= r("rn_start_x_esr").min,
         f"|Rn| at boost {s['rn_start_ohm']:.0f} ohm = {s['rn_start_x_esr']:.1f}x the {s['rm_worst_ohm']:.0f} ohm max ESR"),
        ("t_valid", s["t_valid_worst_s"] <= r("t_valid").max,
         f"estimated enable-to-valid {s['t_valid_est_s'] * 1e6:.0f} us (max-ESR {s['t_valid_worst_s'] * 1e6:.0f} us)"),
        ("i_steady", s["i_steady_est_a"] <= r("i_steady").max,
         f"steady current estimate {s['i_steady_est_a'] * 1e6:.0f} uA"),
        ("area_mm2", s["area_mm2_est"] <= r("area_mm2").max, f"area estimate {s['area_mm2_est']:.4f} mm2"),
        ("drive_w", s["drive_max_swing_w"] <= r("drive_w").max,
         f"drive at 0.8 Vpp with max ESR {s['drive_max_swing_w'] * 1e6:.1f} uW"),
        ("trim_range_ppm", s["trim_range_ppm"] >= r("trim_range_ppm").min,
         f"trim range {s['trim_range_ppm']:.1f} ppm"),
        ("f_err_trim_ppm", lsb_half <= r("f_err_trim_ppm").max,
         f"half the largest LSB within +/-{spec.design['trim_window_ppm']:g} ppm: {lsb_half:.2f} ppm"),
        ("trim window", min(s["trim_up_ppm"], -s["trim_down_ppm"]) >= spec.design["trim_window_ppm"],
         f"trim reaches {s['trim_up_ppm']:+.1f} / {s['trim_down_ppm']:+.1f} ppm around the nominal load"),
        ("e_start", s["e_start_est_j"] <= r("e_start").max, f"start-up energy {s['e_start_est_j'] * 1e9:.0f} nJ"),
        ("regulated gm", s["gm_reg_s"] < s["gm_opt_s"], "regulated gm below gm_opt (on the rising side of |Rn|)"),
        ("nominal CL in trim range", 0 < s["code_for_nominal_cl"] < 2 ** spec.design["trim_bits"] - 1,
         f"CL = 10 pF at code {s['code_for_nominal_cl']}"),
        ("detector corner", s["det_corner_hz"] < s["f_hz"] / 10,
         f"detector gate corner {s['det_corner_hz'] / 1e3:.0f} kHz, far below 16 MHz"),
    ]


def main() -> int:
    """Compute, assert, write build/sizing.json and docs/sizing.md; exit 1 if an assert fails."""
    from whirlo.sizing_report import write_report

    spec = load_spec()
    s = size(spec)
    checks = asserts(s, spec)
    out = build_dir() / "sizing.json"
    out.write_text(json.dumps(s, indent=1, sort_keys=True) + "\n")
    write_report(s, checks, spec)
    for name, ok, text in checks:
        print(f"sizing: {'PASS' if ok else 'FAIL'} {name}: {text}")
    print(f"sizing: wrote build/sizing.json and docs/sizing.md")
    return 0 if all(ok for _, ok, _ in checks) else 1


if __name__ == "__main__":
    sys.exit(main())
