"""Guard-ring continuity from GDS polygons: every device diffusion must sit in a closed tap loop.

DRC cannot see a broken guard ring (a ring with a gap still taps the well within the LU.2
distance), so this check works on geometry: for each tap type,
  ring  = tap AND implant (p+: psdm, substrate; n+: nsdm inside the nwell),
  devs  = the diffusion that ring type must guard (n-diff for the p+ ring, p-diff for the n+ ring),
  free  = (bounding frame of the ring, grown by FRAME_MARGIN_UM) NOT ring.
A device is enclosed when the piece of `free` that contains it does not reach the frame, i.e. the
ring closes around it. One gap anywhere joins the inside to the outside and fails the check.

`python -m whirlo.verify.guard_ring GDS CELL` prints one line per ring type, exit 1 on failure.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from whirlo.layout import rules as R
from whirlo.pdk import ToolError

FRAME_MARGIN_UM = 1.0             # frame beyond the ring: any positive size works
EPS = 1e-6                        # um, float comparison (not a rule)


@dataclass
class RingCheck:
    """One ring type: devices found, devices enclosed by a closed ring of that tap type."""
    kind: str
    devices: int
    enclosed: int
    open_at: list = field(default_factory=list)   # (x, y) um of each device not enclosed

    @property
    def ok(self) -> bool:
        return self.devices > 0 and self.enclosed == self.devices

    def line(self) -> str:
        state = "closed" if self.ok else "OPEN"
        return f"{self.kind}+ ring: {self.enclosed}/{self.devices} device diffusions enclosed ({state})"


def _layer(polys: list, name: str) -> list:
    lay, dt = R.DRAW[name]
    return [p for p in polys if p.layer == lay and p.datatype == dt]


def _and(a: list, b: list) -> list:
    return gdstk.boolean(a, b, "and") if a and b else []


def _not(a: list, b: list) -> list:
    return gdstk.boolean(a, b, "not") if b else list(a)


def _point_in(poly: gdstk.Polygon) -> tuple[float, float]:
    """A point inside a (rectangular or convex) diffusion polygon: its bounding-box centre."""
    (x0, y0), (x1, y1) = poly.bounding_box()
    pt = ((x0 + x1) / 2, (y0 + y1) / 2)
    if not gdstk.inside([pt], [poly])[0]:
        raise ToolError(f"diffusion polygon at {pt} is not convex; cannot pick an inside point")
    return pt


def enclosure(ring: list, devs: list, kind: str) -> RingCheck:
    """Check that every polygon of `devs` lies in a hole of the merged `ring` polygons."""
    if not ring or not devs:
        return RingCheck(kind, len(devs), 0, [_point_in(d) for d in devs])
    boxes = [p.bounding_box() for p in ring]
    fx0 = min(b[0][0] for b in boxes) - FRAME_MARGIN_UM
    fy0 = min(b[0][1] for b in boxes) - FRAME_MARGIN_UM
    fx1 = max(b[1][0] for b in boxes) + FRAME_MARGIN_UM
    fy1 = max(b[1][1] for b in boxes) + FRAME_MARGIN_UM
    free = gdstk.boolean(gdstk.rectangle((fx0, fy0), (fx1, fy1)), ring, "not")
    enclosed, open_at = 0, []
    for d in devs:
        pt = _point_in(d)
        piece = next((f for f in free if gdstk.inside([pt], [f])[0]), None)
        if piece is None:
            raise ToolError(f"{kind}+ ring check: diffusion at {pt} lies on the ring itself")
        (px0, py0), (px1, py1) = piece.bounding_box()
        if px0 > fx0 + EPS and py0 > fy0 + EPS and px1 < fx1 - EPS and py1 < fy1 - EPS:
            enclosed += 1
        else:
            open_at.append(pt)
    return RingCheck(kind, len(devs), enclosed, open_at)


def check_cell(cell: gdstk.Cell) -> list[RingCheck]:
    """Guard-ring continuity of a cell (flattened copy), p+ ring round n-diff, n+ round p-diff."""
    flat = cell.copy(cell.name + "_flat").flatten()
    polys = flat.polygons
    tap, diff, nwell = _layer(polys, "tap"), _layer(polys, "diff"), _layer(polys, "nwell")
    psdm, nsdm = _layer(polys, "psdm"), _layer(polys, "nsdm")
    p_ring = _not(_and(tap, psdm), nwell)
    n_ring = _and(_and(tap, nsdm), nwell)
    n_diff = _not(_and(diff, nsdm), nwell)
    p_diff = _and(_and(diff, psdm), nwell)
    return [enclosure(p_ring, n_diff, "p"), enclosure(n_ring, p_diff, "n")]


def check_gds(gds: Path, cell: str) -> list[RingCheck]:
    """Guard-ring continuity of `cell` in the GDS file `gds`."""
    path = Path(gds)
    if not path.is_file():
        raise ToolError(f"GDS not found: {path}")
    lib = gdstk.read_gds(str(path))
    found = [c for c in lib.cells if c.name == cell]
    if not found:
        raise ToolError(f"no cell {cell} in {path}")
    return check_cell(found[0])


def main(argv: list[str]) -> int:
    """CLI: guard_ring GDS CELL -> one line per ring type; exit 1 if any device is not enclosed."""
    if len(argv) != 2:
        print("usage: python -m whirlo.verify.guard_ring GDS CELL", file=sys.stderr)
        return 2
    results = check_gds(Path(argv[0]), argv[1])
    for r in results:
        print(r.line())
    return 0 if all(r.ok for r in results) else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
