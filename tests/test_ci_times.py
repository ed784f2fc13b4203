"""Time per CI stage (whirlo/ci_times.py): per-file sums on hand-made durations."""
import pytest

from whirlo.ci_times import per_stage, stage_of, table


def test_stage_is_the_test_file():
    assert stage_of("tests/test_x.py::test_y[a::b]") == "tests/test_x.py"


def test_per_stage_sums_phases_and_sorts_slowest_first():
    d = [("tests/a.py::t1", 1.0), ("tests/a.py::t1", 2.0), ("tests/b.py::t", 5.0), ("tests/a.py::t2", 0.5)]
    assert per_stage(d) == [("tests/b.py", 5.0, 1), ("tests/a.py", 3.5, 3)]
    with pytest.raises(ValueError):
        per_stage([("tests/a.py::t", -1.0)])


def test_table_lines():
    lines = table([("tests/b.py", 6.0, 1), ("tests/a.py", 2.0, 3)], 9.5, (1.0, 2.0, 3.0))
    assert lines[0].split()[:4] == ["6.0", "s", "75.0", "%"] and lines[0].endswith("tests/b.py")
    assert "8.0 s summed" in lines[-1] and "wall 9.5 s" in lines[-1] and "load average 1.0 2.0 3.0" in lines[-1]
