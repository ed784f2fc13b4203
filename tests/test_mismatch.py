"""Pure Monte Carlo measurements (whirlo.mismatch, whirlo.mcstats) on synthetic data with known answers."""
import math

import numpy as np
import pytest

from whirlo import mcstats
from whirlo import mismatch as mm
from whirlo.checker import Measurement, judge
from whirlo.detector import bessel_shift
from whirlo.spec import load_spec

PP = np.linspace(0.0, 0.9, 10)                       # XIN swing steps, V pp
A_G = PP / 2 / 3                                      # gate peak through a 1/3 coupler
DET = 0.44 - bessel_shift(A_G, 1.4, 27.0)             # synthetic detector output, V


def test_law_inverts_a_known_detector():
    law = mm.shift_law(PP, DET)
    for pp in (0.35, 0.6, 0.77):
        shift = float(bessel_shift(pp / 6, 1.4, 27.0))
        assert mm.swing_for_shift(law, shift) == pytest.approx(pp, abs=2e-3)


def test_law_outside_the_sweep_is_nan_and_a_flat_detector_raises():
    law = mm.shift_law(PP, DET)
    assert math.isnan(mm.swing_for_shift(law, 0.5))   # 0.5 V of shift: beyond the 0.9 Vpp step
    assert mm.swing_for_shift(law, -3e-3) == 0.0       # balances (VALID asserts) with no swing
    with pytest.raises(ValueError, match="not invertible"):
        mm.shift_law(PP, np.full_like(PP, 0.44))     # planted: a detector that does not respond
    with pytest.raises(ValueError, match="not invertible"):
        mm.shift_law(PP[1:], DET[1:])                 # no zero-swing reference step


def test_first_rise_is_the_midpoint_of_the_trip_step():
    x = np.arange(4e-3, -4e-3, -0.1e-3)              # run order: DET falling
    y = np.where(x < -1.23e-3, 1.8, 0.0)
    trip = mm.first_rise(x, y, 0.9)
    assert -1.3e-3 < trip < -1.2e-3
    assert math.isnan(mm.first_rise(x, np.zeros_like(x), 0.9))          # never trips
    assert math.isnan(mm.first_rise(x, np.full_like(x, 1.8), 0.9))       # high from the start: no edge seen
    assert mm.value_at(x, np.arange(x.size), trip) == int(np.nonzero(x <= trip)[0][0])


def test_anchored():
    assert mm.anchored(0.583, 0.631, 0.624) == pytest.approx(0.590)


def _m(row, value, seed):
    return Measurement(row, "tt_mm/27C/1.80V", "schematic", value, load_spec().row(row).unit, str(seed))


def test_stats_worst_seed_and_every_seed_must_pass():
    spec = load_spec()
    row = spec.row("vxin_pp")                          # 0.4 .. 0.8 V
    ok = [_m("vxin_pp", v, s) for s, v in enumerate((0.58, 0.60, 0.62, 0.44), start=1)]
    st = mcstats.row_stats(row, ok)
    assert (st.seeds, st.worst_seed, st.all_pass) == (4, "4", True)
    assert st.mean == pytest.approx(0.56) and st.sigma == pytest.approx(np.std([0.58, 0.6, 0.62, 0.44], ddof=1))
    bad = ok + [_m("vxin_pp", 0.81, 5)]                # planted: one seed over the limit
    st = mcstats.row_stats(row, bad)
    assert (st.worst_seed, st.all_pass) == ("5", False)
    fails = [v for v in judge(spec, bad) if v.row == "vxin_pp" and v.status != "PASS"]
    assert [v.seed for v in fails] == ["5"]             # the checker holds the row at every seed
    nan = ok + [_m("vxin_pp", float("nan"), 6)]         # a seed that measured nothing is the worst
    st = mcstats.row_stats(row, nan)
    assert st.worst_seed == "6" and not st.all_pass and math.isnan(st.mean)
    assert "**FAIL**" in "\n".join(mcstats.table_lines(spec, [st]))
