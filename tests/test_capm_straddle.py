"""capm.10 check (whirlo/verify/capm_straddle.py) on synthetic cells: a met1 strip across a plate edge is
found, one wholly under the plate or a met2 strip across the edge is not."""
import gdstk

from whirlo.layout.geom import rect
from whirlo.verify.capm_straddle import count, straddles


def _plate_with(layer: str, box) -> gdstk.Cell:
    c = gdstk.Cell(f"p_{layer}_{box[0]}")
    rect(c, "met3", (-1.0, -1.0, 11.0, 11.0))
    rect(c, "capm", (0.0, 0.0, 10.0, 10.0))
    rect(c, layer, box)
    return c


def test_met1_across_the_edge_is_found():
    s = straddles(_plate_with("met1", (5.0, 4.0, 12.0, 4.5)))
    assert list(s) == ["capm/met1"] and len(s["capm/met1"]) == 1


def test_met1_inside_or_met2_across_is_allowed():
    assert count(_plate_with("met1", (2.0, 4.0, 8.0, 4.5))) == 0
    assert count(_plate_with("met1", (11.0, 4.0, 14.0, 4.5))) == 0
    assert count(_plate_with("met2", (5.0, 4.0, 12.0, 4.5))) == 0


def test_poly_under_a_cap2m_edge_is_found():
    c = gdstk.Cell("p2")
    rect(c, "cap2m", (0.0, 0.0, 10.0, 10.0))
    rect(c, "poly", (9.0, 2.0, 10.5, 2.2))
    assert list(straddles(c)) == ["cap2m/poly"]
