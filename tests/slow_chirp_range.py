"""Chirp oscillator range over all 45 corners of spec/corners.toml [full] (make chirp-range; ~45 short runs).

At every corner the sweep must pass the crystal's fs with margin: f_lo <= 0.85 fs and f_hi >= 1.1 fs (the
margins leave room for the resistor's process spread, which the corner set does not vary). Writes
build/results/chirp_range.json (per corner: f_lo, f_hi in Hz, VB at the trip and at fs, slope there).
"""
import json

from test_chirp_range import MARGIN_HI, MARGIN_LO, FS_HZ
from whirlo.benches import chirp_range as cr
from whirlo.corners import load_set
from whirlo.pdk import build_dir
from whirlo.sim import run_many


def test_full_set():
    corners = load_set("full")
    res = run_many([cr.job(c, f"chirp_range_{c.tag}") for c in corners])
    table = {c.label: cr.figures(r, c.vdd_v) for c, r in zip(corners, res)}
    (build_dir("results") / "chirp_range.json").write_text(json.dumps(table, indent=1))
    lo = min(table.items(), key=lambda kv: kv[1]["f_hi_hz"])
    hi = max(table.items(), key=lambda kv: kv[1]["f_lo_hz"])
    print(f"lowest f_hi {lo[1]['f_hi_hz'] / 1e6:.3f} MHz at {lo[0]}; highest f_lo {hi[1]['f_lo_hz'] / 1e6:.3f} MHz "
          f"at {hi[0]}")
    bad = {k: v for k, v in table.items() if not (v["f_lo_hz"] <= MARGIN_LO * FS_HZ and v["f_hi_hz"] >= MARGIN_HI * FS_HZ)}
    assert not bad, bad
