"""Chirp oscillator range (whirlo/benches/chirp_range.py, bench/tb_startup_chirp_range.spice) at the ci corners.

The sweep must pass the crystal's fs with margin at each corner: f_lo <= MARGIN_LO fs and f_hi >= MARGIN_HI fs
(room for the resistor's +/-15 % process spread, not varied by the corner set). All 45 corners: make
chirp-range. Planted fault: the ring resistors shortened to 20 um (frequency x ~1.7) -> the sweep starts above
fs and the measurement refuses it ("never passes").
"""
import pytest

from whirlo.benches import chirp_range as cr
from whirlo.benches.common import planted_netlist
from whirlo.corners import load_set
from whirlo.crystal import load_crystals
from whirlo.sim import run_many

FS_HZ = load_crystals()["nominal"].fs_hz
MARGIN_LO, MARGIN_HI = 0.85, 1.1
RING_R = "X{0} o{1} r{1} VSS sky130_fd_pr__res_xhigh_po_0p35 L={2}"


def short_r_netlist():
    """All three ring resistors at 20 um instead of 35 um."""
    folder = None
    for k in (1, 2, 3):
        folder = planted_netlist(f"chirp_short_r{k}", "xo_chirp.spice", RING_R.format(f"R{k}", k, 35),
                                 RING_R.format(f"R{k}", k, 20), src=folder)
    return folder


@pytest.fixture(scope="module")
def results():
    corners = load_set("ci")
    jobs = [cr.job(c, f"chirp_range_ci_{c.tag}") for c in corners]
    jobs.append(cr.job(corners[0], "chirp_range_fault_short_r", short_r_netlist()))
    res = run_many(jobs)
    return [(c, r) for c, r in zip(corners, res)], res[-1]


def test_range_covers_fs_at_ci_corners(results):
    for corner, res in results[0]:
        fig = cr.figures(res, corner.vdd_v)
        assert fig["f_lo_hz"] <= MARGIN_LO * FS_HZ, (corner.label, fig)
        assert fig["f_hi_hz"] >= MARGIN_HI * FS_HZ, (corner.label, fig)
        assert 0 < fig["vb_fs_v"] < fig["vb_trip_v"], (corner.label, fig)


def test_planted_fast_ring_misses_fs(results):
    with pytest.raises(ValueError, match="never passes"):
        cr.figures(results[1], load_set("ci")[0].vdd_v)
