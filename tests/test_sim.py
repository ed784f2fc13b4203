"""The ngspice runner: a tiny deck runs, bad corners and non-converging decks raise."""
import numpy as np
import pytest

from whirlo.models import CornerError, slim_text
from whirlo.sim import Job, SimError, run, run_many

TINY = """tiny nfet + xhigh_po resistor
.include {MODELS}
.temp {TEMP}
XM1 d g 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XR1 d 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=10
Vd d 0 {VDD}
Vg g 0 0.9
.control
op
let idn = -i(vd)
echo "RESULT id $&idn"
dc Vg 0 1.8 0.1
write dc.raw v(g) i(vd)
.endc
.end
"""

SINGULAR = """two sources in parallel: singular matrix
V1 a 0 1
V2 a 0 2
R1 a 0 1k
.control
op
write op.raw all
.endc
.end
"""


def test_tiny_deck_runs_and_returns_values():
    res = run(Job(TINY, name="t_tiny"))
    # 113.7 uA nfet (TOOLCHAIN 2.3) + 1.8 V / 73.5 kohm = 24.5 uA resistor
    assert 130e-6 < res.values["id"] < 146e-6
    assert res.vec("dc", "v(g)").shape == res.vec("dc", "i(vd)").shape
    assert np.isclose(res.vec("dc", "v(v-sweep)")[-1], 1.8)


def test_corners_are_labelled_by_what_they_are():
    """Our sf = slow NMOS (kit's fs file), our fs = fast NMOS (TOOLCHAIN gotcha 4)."""
    jobs = [Job(TINY, corner=c, name=f"t_corner_{c}") for c in ("tt", "sf", "fs")]
    ids = {j.corner: r.values["id"] for j, r in zip(jobs, run_many(jobs))}
    assert ids["sf"] < ids["tt"] < ids["fs"]
    assert "parameters_fet_fs" in slim_text("sf")


def test_unknown_corner_raises():
    with pytest.raises(CornerError):
        run(Job(TINY, corner="xx", name="t_bad_corner"))


def test_unreplaced_placeholder_raises():
    with pytest.raises(SimError, match="FOO"):
        run(Job(TINY + "* {FOO}\n", name="t_placeholder"))


def test_non_converging_deck_raises_with_name():
    with pytest.raises(SimError, match="t_singular.*(singular matrix|timestep too small)"):
        run(Job(SINGULAR, name="t_singular"))


def test_deck_with_no_output_raises():
    with pytest.raises(SimError, match="no output"):
        run(Job("empty\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", name="t_empty"))


def test_singular_warning_inside_completed_stepping_is_not_a_failure():
    """The op search's own warning passes when the stepping completes; planted: the same warning with the
    stepping never completed, or outside any stepping, fails."""
    from whirlo.sim import _check_log
    ok = "Note: Starting source stepping\nWarning: singular matrix:  check node x.n1\nNote: Source stepping completed\n"
    _check_log("t", ok, 0)
    with pytest.raises(SimError, match="stepping never completed"):
        _check_log("t", "Note: Starting source stepping\nWarning: singular matrix:  check node x.n1\n", 0)
    with pytest.raises(SimError, match="singular matrix"):
        _check_log("t", "Warning: singular matrix:  check node x.n1\n", 0)
