"""Pierce load capacitor bank `cap_bank` (gdstk, um): layout generator and its netlist, both from the spec.

Ports XIN XOUT G0..G4 VSS (bench order). Every capacitor is a STACKED MiM: a cap_mim_m3_1 (met3 bottom,
capm, met4 top) under a cap_mim_m3_2 of the same size (met4 bottom, cap2m, met5 top); the kit models both
with the same Ca and dw, so the stack doubles the capacitance per area (the bank is the block's area).
  A2 (left): C2F + trim + dummies, interleaved in one common-centroid array of ONE unit size (the unit
      stack = trim LSB). Middle plates (met4) are one XOUT sheet; each unit's met3 and met5 plates are its
      own island pair (bottom net: VSS for C2F and dummies, ntk for trim bit k), joined by a via3/via4
      stack in a tab below the unit, whose via2 drops onto a met1 track of its net under the row.
      Bit k = 2^k units; its switch, an nfet_01v8 of W = 0.84 um * 2^k (gate Gk), grounds ntk.
  A1 (right): C1, a few large stacked plates: met3 and met5 sheets on VSS, the met4 sheet is XIN.
A2 is odd x odd with bit 0 in the centre and every other group in point-symmetric pairs, so every trim
bit's centroid is the array centre. A2 is ringed by dummy strips (all plates VSS). C1 is one fixed
capacitor (no ratio to hold), so it has no dummies.
Under the arrays only li/met1/met2 are used: A2 holds its tracks, A1's met3 VSS sheet shields the switch
column and leaves the rest of its footprint free for the top cell's circuits (Floor.free_under).
Pins, all on met2 at the bank's bottom edge: XIN (drop beside A1), XOUT (drops in A2's bottom row gap),
VSS (bus), G0..G4. `python -m whirlo.layout.cap_bank netlist` rewrites netlist/cap_bank.spice.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import EPS, Box, Drawn, bbox, cut_count, fmt, grow, label, rect, snap, snap_up
from whirlo.layout.mos import nfet_01v8

CELL = "cap_bank"
MIM = "sky130_fd_pr__cap_mim_m3_1"       # met3 - capm - met4
MIM2 = "sky130_fd_pr__cap_mim_m3_2"      # met4 - cap2m - met5
NFET = "sky130_fd_pr__nfet_01v8"
NETLIST_NAME = "cap_bank.spice"

# ---- device model and design choices ---------------------------------------------------------
MIM_DW_UM = 0.15          # sw_cap_mim_dw (combined/continuous/parameters_cap_nom.spice): C = Ca (W+dw)(L+dw)
C1_SIDE_MAX = 30.0        # largest MiM side: the kit's device generator limit (magic sky130A.tcl lmax/wmax)
SW_W_LSB_UM = 0.84        # bit-0 switch width; bit k is 2^k x so w*Ron*C (the bit's Q ~ 24) is the same for all
SW_FINGER_MAX_UM = 1.68   # finger width cap: keeps the switch cells short
SW_L_UM = R.POLY_MIN_W    # minimum L: lowest Ron per width
DUMMY_W = 2.6             # dummy strip width: holds a via4 with cap2m.4 and the met5 inset on either side
A2_WIDE = True            # A2 with more columns than rows (the bank is wider than tall)
C1_GRID = (2, 3)          # C1 plates, columns x rows (side from the spec's C1, at most C1_SIDE_MAX)

# ---- rules not in rules.py -----------------------------------------------------------------------
CAPM_VIA2_SPACE = 0.14    # capm.8: via2 to capm (Magic checks 0.10 from via2 grown by via2.4 0.04)

# ---- derived sizes (um) --------------------------------------------------------------------------
PAD4 = snap_up(R.VIA4 + 2 * R.M4_ENC_VIA4)                   # met4 pad round one via4 (via4.4)
M5_INSET = 0.5                                                # met5 island edge inside cap2m
V4_INSET = snap_up(M5_INSET + R.M5_ENC_VIA4)                 # via4 inside cap2m: met5 encloses it (m5.3)
VIA4_PITCH = 4.0                                              # sparse via4: plate R is negligible at 16 MHz
VIA3_PITCH = 1.2                                              # sparse via3 (mimcc) in capm
PLATE_VIA3_ENC = 2 * R.CAPM_ENC_VIA3                          # via3 well inside capm (capm.4 is 0.14)
CONTACT_KEEP = R.VIA3_SPACE                                   # via3 kept this far from any via4 (cap2m.8)
# Column gap of A2: separate met3 islands (capm.3 + capm.2b + capm.3; capm.3 + capm.11 Magic), a dummy's met4
# patch to its neighbour's cap2m (cap2m.3 + cap2m.11), met5 islands (m5.2 less two insets).
GAP_X = snap_up(max(2 * R.M3_ENC_CAPM + R.CAPM_2B_SPACE, R.M3_ENC_CAPM + R.CAPM_M3_SPACE,
                    R.M4_ENC_CAP2M + R.CAP2M_M4_SPACE, R.M5_SPACE - 2 * M5_INSET))
# Tab below an A2 unit: met4 pad at cap2m.11 from the unit's cap2m; via4, via3 and via2 stacked in it.
TAB_PAD_TOP = R.CAP2M_M4_SPACE                                # pad top below the unit's bottom edge
TAB_CENTRE = snap(TAB_PAD_TOP + PAD4 / 2)                     # via stack centre below the unit's bottom edge
TAB3_W = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR, R.M3_MIN_W))
TAB_M5_DEPTH = snap(TAB_CENTRE + R.VIA4 / 2 + R.M5_ENC_VIA4)  # met5 island bottom below the unit's bottom
# Row gap (tab side): pad to the next row's cap2m (cap2m.11), met5 island to the next island (m5.2), met3 tab
# to the next capm (capm.11 Magic).
GAP_TAB = snap_up(max(TAB_PAD_TOP + PAD4 + R.CAP2M_M4_SPACE, TAB_M5_DEPTH + R.M5_SPACE - M5_INSET,
                      TAB_CENTRE + TAB3_W / 2 + R.CAPM_M3_SPACE))
GAP_A1 = snap_up(max(R.CAPM_2A_SPACE, R.CAP2M_2A_SPACE))     # A1 plates share all sheets
# Ring: strip to array as a column gap; tie band outside the strip: plain via3 and via4 stacked on a met4
# ring, at capm.5 / cap2m.5 from the strip.
RING_GAP = GAP_X
TIE_C = snap_up(R.M5_ENC_VIA4 + R.VIA4 / 2)                 # tie stack centre from the band's outer edge
BAND = snap_up(TIE_C + R.VIA4 / 2 + max(R.CAPM_VIA3_SPACE, R.CAP2M_VIA4_SPACE))
# A1 tie band (met5 and met3 sheets joined through met4 pads): pads at cap2m.11 from the XIN sheet's cap2m.
A1_TIE = snap_up(R.CAP2M_M4_SPACE + PAD4 + R.M4_ENC_CAP2M)
A1_TIE_PITCH = 10.0                                           # pads along the band
# XIN drop beside A1: met4 strap past the met3 sheet to a met3 pad at capm.11 / capm.2b_a from it.
DROP = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR, R.M4_MIN_W,
                   math.sqrt(R.M3_MIN_AREA)))                # square met3 pad: m3.6 minimum area
DROP_CLEAR = snap_up(max(R.CAPM_M3_SPACE, R.CAPM_2B_SPACE + R.M3_ENC_CAPM))
# A2 routing under the rows: met1 tracks (one per bottom net) and met2 stubs / buses.
TRACK_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)
TRACK_PITCH = snap_up(TRACK_W + 2 * R.M1_SPACE)
TRACK_OFF = 0.5                            # first track above the row's plate bottom
STUB_W = snap_up(R.VIA2 + 2 * R.M2_ENC_VIA2_1DIR + 2 * R.GRID)  # met2 under via2 (via2.4a) and via1
BUS_W = STUB_W
BUS_PITCH = snap_up(BUS_W + 2 * R.M2_SPACE)
XOUT_W = 1.0                               # met2 XOUT drop width (several in parallel)
MARGIN = 1.0                               # clearance between blocks (arrays, bus column, switch column)
SW_GAP = 1.5                               # between stacked switch cells (implants, poly, met1 pads)
PIN_L = 1.0                                # pin shape length at the bank's bottom edge
PIN_DATATYPE = 16                          # xx/16: pin shapes of primitives, not copied into this cell
FF = 1e-15                                 # farad per fF (netlist header)
PF = 1e-12                                 # farad per pF (netlist header)


@dataclass(frozen=True)
class Plan:
    """Bank sizes from the spec: A2 unit side (um), unit C (F, both levels), counts, C1 plates, targets."""
    side_um: float
    c_unit_f: float
    n_c2f: int
    bits: int
    c1_grid: tuple
    c1_side_um: float
    mim_c1_f: float
    mim_c2_fixed_f: float
    trim_lsb_f: float

    @property
    def n_c1(self) -> int:
        return self.c1_grid[0] * self.c1_grid[1]

    @property
    def c1_f(self) -> float:
        return self.n_c1 * stack_c(self.c1_side_um)


GRID_ASPECT_MAX = 2         # A2 array long side / short side at most


def levels() -> int:
    """Stacked MiM levels from the spec (mim_levels): the netlist and drawing below hold two."""
    from whirlo.spec import load_spec

    n = int(load_spec().design["mim_levels"])
    if n != 2:
        raise ValueError(f"cap_bank draws m3_1 under m3_2 (2 levels); spec mim_levels = {n}")
    return n


def stack_c(side_um: float, ca: float | None = None) -> float:
    """C (F) of one stacked square of capm side `side_um`: levels x Ca (W + dw)^2 (kit model, tt)."""
    if ca is None:
        from whirlo.spec import load_spec
        ca = load_spec().design["mim_f_per_um2"]
    return levels() * ca * (side_um + MIM_DW_UM) ** 2


def plan() -> Plan:
    """Unit side so that one stacked unit = spec trim LSB; C2F count = round(MiM part / unit); C1 plates
    of C1_GRID with the side that gives the spec's MiM part of C1."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import loads
    from whirlo.spec import load_spec

    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    ca = d["mim_f_per_um2"]
    side = snap(math.sqrt(d["trim_lsb_f"] / (levels() * ca)) - MIM_DW_UM)
    c_unit = stack_c(side, ca)
    n1 = C1_GRID[0] * C1_GRID[1]
    s1 = snap(math.sqrt(ld["mim_c1_f"] / (n1 * levels() * ca)) - MIM_DW_UM)
    if s1 > C1_SIDE_MAX:
        raise ValueError(f"C1 plate side {s1} um above {C1_SIDE_MAX}: use more plates (C1_GRID)")
    return Plan(side, c_unit, round(ld["mim_c2_fixed_f"] / c_unit), int(d["trim_bits"]), C1_GRID, s1,
                ld["mim_c1_f"], ld["mim_c2_fixed_f"], d["trim_lsb_f"])


def trim_group(k: int) -> str:
    return f"T{k}"


def switch_size(k: int) -> tuple[float, int]:
    """Finger width (um) and finger count of bit k's switch (total W = SW_W_LSB_UM * 2^k)."""
    total = SW_W_LSB_UM * 2 ** k
    nf = max(1, math.ceil(round(total / SW_FINGER_MAX_UM, 6)))
    return snap(total / nf), nf


# ---- placement ---------------------------------------------------------------------------------
def odd_grid(n: int) -> tuple[int, int]:
    """Smallest odd x odd grid (cols <= rows, most square, rows at most GRID_ASPECT_MAX x cols) with at
    least n slots (1 x n is always an odd grid, so without the aspect bound a prime n gave a single row)."""
    best = None
    for slots in range(n, 4 * n + 9):
        for c in range(1, int(math.isqrt(slots)) + 1, 2):
            if slots % c == 0 and (slots // c) % 2 == 1 and slots // c <= GRID_ASPECT_MAX * c:
                best = (c, slots // c)
        if best:
            return best
    raise ValueError(f"no odd grid for {n}")


def assign_c2(cols: int, rows: int, counts: dict[str, int],
              pitch: tuple[float, float] = (1.0, 1.0)) -> dict[tuple[int, int], str]:
    """Slots (i, j) about the centre (0, 0) -> group. counts: T0 (must be 1), other groups; rest "D".

    T0 takes the centre; every group takes point-symmetric pairs spread over the array by largest
    deficit in row-major order; the odd units left over pair up on the slots nearest the centre.
    """
    if counts.get("T0") != 1:
        raise ValueError("bit 0 must be one unit, in the centre")
    total = sum(counts.values())
    free = cols * rows - total
    if free < 0:
        raise ValueError(f"{total} units do not fit {cols} x {rows}")
    groups = {g: n for g, n in counts.items() if g != "T0"}
    if free:
        groups["D"] = free
    half = [(i, j) for j in range(rows // 2, -1, -1) for i in range(-(cols // 2), cols // 2 + 1)
            if j > 0 or i > 0]
    odd = [g for g, n in groups.items() if n % 2]
    near = sorted(half, key=lambda s: math.hypot(s[0] * pitch[0], s[1] * pitch[1]))
    out = {(0, 0): "T0"}
    for a, b in zip(odd[0::2], odd[1::2]):
        s = near.pop(0)
        out[s], out[(-s[0], -s[1])] = a, b
    rest = [s for s in half if s not in out]
    need = {g: n // 2 for g, n in groups.items()}
    got = dict.fromkeys(need, 0)
    for t, s in enumerate(rest):
        g = max((g for g in need if got[g] < need[g]),
                key=lambda g: need[g] * (t + 1) / len(rest) - got[g])
        got[g] += 1
        out[s] = out[(-s[0], -s[1])] = g
    return out


# ---- floorplan ---------------------------------------------------------------------------------
@dataclass
class Unit:
    """One stacked plate (capm = cap2m box, um): group (C1, C2F, Tk, D = dummy), array, dummy-ring flag."""
    box: Box
    group: str
    array: str
    ring: bool = False


@dataclass
class Floor:
    """Everything placed: plates, array boxes, A2 slot assignment, bus column, switch column, free area."""
    plan: Plan
    units: list = field(default_factory=list)
    a2_active: Box = (0.0, 0.0, 0.0, 0.0)
    a1_active: Box = (0.0, 0.0, 0.0, 0.0)
    a2_outer: Box = (0.0, 0.0, 0.0, 0.0)
    a1_outer: Box = (0.0, 0.0, 0.0, 0.0)
    a2_grid: tuple = (0, 0)
    a2_slots: dict = field(default_factory=dict)
    bottom: float = 0.0                    # the bank's bottom edge (pins end there)
    sw_box: Box = (0.0, 0.0, 0.0, 0.0)     # switch column (under A1)

    @property
    def free_under(self) -> Box:
        """Part of A1's footprint that the bank leaves empty below met3 (for the top cell's circuits)."""
        return (snap(self.sw_box[2] + MARGIN), self.a1_outer[1], self.a1_outer[2], self.a1_outer[3])


def _dummy_ring(active: Box, gaps: tuple[float, float, float, float], array: str) -> list[Unit]:
    """Four dummy strips around `active` at gaps (left, bottom, right, top): bottom/top full width."""
    gl, gb, gr, gt = gaps
    x0, x1 = active[0] - gl - DUMMY_W, active[2] + gr + DUMMY_W
    boxes = [(x0, active[1] - gb - DUMMY_W, x1, active[1] - gb), (x0, active[3] + gt, x1, active[3] + gt + DUMMY_W),
             (x0, active[1], active[0] - gl, active[3]), (active[2] + gr, active[1], x1, active[3])]
    return [Unit(tuple(snap(v) for v in b), "D", array, ring=True) for b in boxes]


def _strips_box(ring: list[Unit]) -> Box:
    xs = [u.box for u in ring]
    return (min(b[0] for b in xs), min(b[1] for b in xs), max(b[2] for b in xs), max(b[3] for b in xs))


def a2_shape(p: Plan) -> tuple[int, int]:
    """A2 columns x rows (odd x odd, long side along x when A2_WIDE)."""
    counts = 1 + p.n_c2f + sum(2 ** k for k in range(1, p.bits))
    c, r = odd_grid(counts)
    return (r, c) if A2_WIDE else (c, r)


def floorplan(p: Plan) -> Floor:
    """Place A2 (C2F + trim) at the origin, the bus column right of it, A1 (C1) right of that, top-aligned,
    and the switch column under A1's lower-left corner; return the Floor."""
    f = Floor(p)
    u = p.side_um
    counts = {"C2F": p.n_c2f, **{trim_group(k): 2 ** k for k in range(p.bits)}}
    cols, rows = a2_shape(p)
    px, py = snap(u + GAP_X), snap(u + GAP_TAB)
    f.a2_grid, f.a2_slots = (cols, rows), assign_c2(cols, rows, counts, (px, py))
    for (i, j), g in f.a2_slots.items():
        x, y = (i + cols // 2) * px, (j + rows // 2) * py
        f.units.append(Unit((x, y, snap(x + u), snap(y + u)), g, "A2"))
    f.a2_active = (0.0, 0.0, snap((cols - 1) * px + u), snap((rows - 1) * py + u))
    ring2 = _dummy_ring(f.a2_active, (RING_GAP, GAP_TAB, RING_GAP, RING_GAP), "A2")
    f.units += ring2
    f.a2_outer = grow(_strips_box(ring2), BAND)
    c1c, c1r = p.c1_grid
    s1, q = p.c1_side_um, snap(p.c1_side_um + GAP_A1)
    w1, h1 = snap((c1c - 1) * q + s1), snap((c1r - 1) * q + s1)
    x0 = snap(f.a2_outer[2] + 2 * MARGIN + len(bus_nets(p)) * BUS_PITCH + R.M3_ENC_CAPM)
    y1 = snap(f.a2_outer[3] - A1_TIE)
    f.a1_active = (x0, snap(y1 - h1), snap(x0 + w1), y1)
    for i in range(c1c):
        for j in range(c1r):
            x, y = snap(x0 + i * q), snap(f.a1_active[1] + j * q)
            f.units.append(Unit((x, y, snap(x + s1), snap(y + s1)), "C1", "A1"))
    a = grow(f.a1_active, R.M3_ENC_CAPM)
    f.a1_outer = (a[0], a[1], a[2], snap(f.a1_active[3] + A1_TIE))
    f.bottom = snap(min(f.a2_outer[1], f.a1_outer[1] - 2 * DROP_CLEAR - DROP) - PIN_L)
    return f


def bus_nets(p: Plan) -> list[str]:
    """Bottom-plate nets of A2 in bus order (left to right): VSS, nt0 .. nt{bits-1}."""
    return ["VSS"] + [f"nt{k}" for k in range(p.bits)]


def bottom_net(group: str) -> str:
    """Net of a plate's met3 and met5 plates by group."""
    return f"nt{group[1:]}" if group.startswith("T") else "VSS"


def top_net(group: str) -> str:
    """Net of a plate's middle (capm top / cap2m bottom, met4) by group."""
    return {"C1": "XIN", "D": "VSS"}.get(group, "XOUT")


# ---- drawing: contacts ---------------------------------------------------------------------------
def _grid(box: Box, cut: float, pitch: float, enc: float) -> list[Box]:
    """Square cuts of size `cut` at `pitch`, centred in `box` shrunk by `enc` (at least one)."""
    inner = grow(box, -enc)
    nx = max(1, cut_count(inner[2] - inner[0], cut, pitch - cut))
    ny = max(1, cut_count(inner[3] - inner[1], cut, pitch - cut))
    x0 = snap((inner[0] + inner[2]) / 2 - ((nx - 1) * pitch + cut) / 2)
    y0 = snap((inner[1] + inner[3]) / 2 - ((ny - 1) * pitch + cut) / 2)
    return [(snap(x0 + i * pitch), snap(y0 + j * pitch), snap(x0 + i * pitch + cut), snap(y0 + j * pitch + cut))
            for i in range(nx) for j in range(ny)]


def _overlaps(a: Box, b: Box) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def plate_contacts(box: Box, m5_inset: float = M5_INSET) -> tuple[list[Box], list[Box]]:
    """(via3 boxes in capm, via4 boxes in cap2m) of one stacked plate; no via3 under a via4 (Magic cap2m.8)."""
    v4 = _grid(box, R.VIA4, VIA4_PITCH, snap_up(m5_inset + R.M5_ENC_VIA4))
    keep = [grow(b, CONTACT_KEEP) for b in v4]
    v3 = [b for b in _grid(box, R.VIA3, VIA3_PITCH, PLATE_VIA3_ENC) if not any(_overlaps(b, k) for k in keep)]
    return v3, v4


def _plate(cell: gdstk.Cell, box: Box, m5_inset: float = M5_INSET) -> None:
    """capm and cap2m on `box` with their contact arrays (met3/met4/met5 are drawn by the caller)."""
    rect(cell, "capm", box)
    rect(cell, "cap2m", box)
    v3, v4 = plate_contacts(box, m5_inset)
    for b in v3:
        rect(cell, "via3", b)
    for b in v4:
        rect(cell, "via4", b)


def _stack(cell: gdstk.Cell, cx: float, cy: float, with_via2: bool = True) -> Box:
    """via2 (optional), via3 and via4 stacked at (cx, cy) with a met4 pad; return the pad box."""
    if with_via2:
        rect(cell, "via2", (cx - R.VIA2 / 2, cy - R.VIA2 / 2, cx + R.VIA2 / 2, cy + R.VIA2 / 2))
    rect(cell, "via3", (cx - R.VIA3 / 2, cy - R.VIA3 / 2, cx + R.VIA3 / 2, cy + R.VIA3 / 2))
    rect(cell, "via4", (cx - R.VIA4 / 2, cy - R.VIA4 / 2, cx + R.VIA4 / 2, cy + R.VIA4 / 2))
    return (snap(cx - PAD4 / 2), snap(cy - PAD4 / 2), snap(cx + PAD4 / 2), snap(cy + PAD4 / 2))


def _poly(cell: gdstk.Cell, layer: str, shapes: list, minus: list | None = None) -> None:
    """Draw the union of boxes `shapes` minus boxes `minus` on `layer` (grid-snapped polygons)."""
    a = [gdstk.rectangle(b[:2], b[2:]) for b in shapes]
    out = gdstk.boolean(a, [gdstk.rectangle(b[:2], b[2:]) for b in (minus or [])], "not")
    lay, dt = R.DRAW[layer]
    for poly in out:
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in poly.points], layer=lay, datatype=dt))


# ---- drawing: A2 ---------------------------------------------------------------------------------
def _tab(cell: gdstk.Cell, u: Unit) -> tuple[float, float, list]:
    """Islands (met3, met5), tab stack and, for a dummy, its met4 patch. Return (via2 x, via2 y, boxes
    to cut out of the XOUT sheet)."""
    x0, y0, x1, y1 = u.box
    cx, cy = snap((x0 + x1) / 2), snap(y0 - TAB_CENTRE)
    pad = _stack(cell, cx, cy)
    _poly(cell, "met3", [grow(u.box, R.M3_ENC_CAPM), (cx - TAB3_W / 2, cy - TAB3_W / 2, cx + TAB3_W / 2, y0)])
    rect(cell, "met5", (x0 + M5_INSET, snap(y0 - TAB_M5_DEPTH), x1 - M5_INSET, y1 - M5_INSET))
    if u.group == "D":
        patch = grow(u.box, R.M4_ENC_CAP2M)
        _poly(cell, "met4", [patch, pad, (pad[0], pad[1], pad[2], patch[1])])
        return cx, cy, [grow(u.box, R.CAP2M_M4_SPACE), grow(pad, R.CAP2M_2B_SPACE)]
    rect(cell, "met4", pad)
    return cx, cy, [grow(pad, R.M4_WIDE_SPACE)]


def track_y(p: Plan, row_y0: float, net: str) -> float:
    """Bottom y of the met1 track of `net` under an A2 row whose plates start at row_y0."""
    return snap(row_y0 + TRACK_OFF + bus_nets(p).index(net) * TRACK_PITCH)


def bus_x(f: Floor, net: str) -> float:
    """Left x of the vertical met2 bus of `net`."""
    return snap(f.a2_outer[2] + MARGIN + bus_nets(f.plan).index(net) * BUS_PITCH)


def _via1(cell: gdstk.Cell, cx: float, cy: float) -> None:
    rect(cell, "via", (cx - R.VIA1 / 2, cy - R.VIA1 / 2, cx + R.VIA1 / 2, cy + R.VIA1 / 2))


def xout_drops(f: Floor) -> list[float]:
    """Centre x of the XOUT drops: in the bottom row gap, between two bottom-row units that are not dummies
    (a dummy's met4 patch cuts the XOUT sheet round it), clear of the tab stubs."""
    cols, rows = f.a2_grid
    u = f.plan.side_um
    px = snap(u + GAP_X)
    bottom = [f.a2_slots.get((i - cols // 2, -(rows // 2)), "D") for i in range(cols)]
    out = [snap(i * px + u + GAP_X / 2) for i in range(cols - 1) if "D" not in bottom[i:i + 2]]
    if not out:
        raise ValueError("no XOUT drop: every bottom-row gap is next to a dummy")
    return out


def draw_a2(cell: gdstk.Cell, f: Floor) -> dict:
    """C2F + trim array with its routing to the buses; return {net: (lowest, highest) track bottom y}."""
    p = f.plan
    units = [u for u in f.units if u.array == "A2"]
    holes, spans, rows = [], {}, {}
    for u in units:
        if u.ring:
            continue
        _plate(cell, u.box)
        cx, cy, hole = _tab(cell, u)
        holes += hole
        net = bottom_net(u.group)
        rows.setdefault(u.box[1], set()).add(net)
        ty = track_y(p, u.box[1], net)
        rect(cell, "met2", (cx - STUB_W / 2, cy - STUB_W / 2, cx + STUB_W / 2, ty + TRACK_W))
        _via1(cell, cx, snap(ty + TRACK_W / 2))
    for y0, nets in rows.items():
        for net in nets:
            ty = track_y(p, y0, net)
            rect(cell, "met1", (f.a2_active[0], ty, bus_x(f, net) + BUS_W, ty + TRACK_W))
            _via1(cell, snap(bus_x(f, net) + BUS_W / 2), snap(ty + TRACK_W / 2))
            lo, hi = spans.get(net, (ty, ty))
            spans[net] = (min(lo, ty), max(hi, ty))
    ring = [u for u in units if u.ring]
    _draw_ring(cell, ring, f.a2_outer)
    sheet = grow(f.a2_active, R.M4_ENC_CAP2M)
    # XOUT drops: met4 sheet tongue down into the bottom row gap, via3 to a met3 pad, via2 to met2
    ymid = snap(f.a2_active[1] - GAP_TAB / 2)
    tongues = []
    for x in xout_drops(f):
        pad = (x - DROP / 2, ymid - DROP / 2, x + DROP / 2, ymid + DROP / 2)
        tongues.append((pad[0], pad[1], pad[2], sheet[1]))
        rect(cell, "met3", pad)
        rect(cell, "via3", (x - R.VIA3 / 2, ymid - R.VIA3 / 2, x + R.VIA3 / 2, ymid + R.VIA3 / 2))
        rect(cell, "via2", (x - R.VIA2 / 2, ymid - R.VIA2 / 2, x + R.VIA2 / 2, ymid + R.VIA2 / 2))
        rect(cell, "met2", (x - XOUT_W / 2, f.bottom, x + XOUT_W / 2, ymid + STUB_W / 2))
    _poly(cell, "met4", [sheet, *tongues], holes)
    return spans


def _draw_ring(cell: gdstk.Cell, ring: list[Unit], outer: Box) -> None:
    """Dummy strips (capm + cap2m, contacted) with met3, met4 and met5 frames on VSS; the frames are tied
    in the band outside the strips by stacked plain via3 + via4."""
    strips = _strips_box(ring)
    inner = grow(strips, -DUMMY_W)
    _frame(cell, outer, grow(inner, -R.M3_ENC_CAPM), "met3")
    _frame(cell, outer, grow(inner, -R.M4_ENC_CAP2M), "met4")
    _frame(cell, outer, grow(inner, M5_INSET), "met5")
    for u in ring:
        _plate(cell, u.box, m5_inset=snap((DUMMY_W - R.VIA4) / 2 - R.M5_ENC_VIA4))
    # tie stacks in the band, centred across it, every VIA4_PITCH along it
    c = TIE_C
    for (x0, y0, x1, y1), along_x in (((outer[0] + c, outer[1] + c, outer[2] - c, outer[1] + c), True),
                                      ((outer[0] + c, outer[3] - c, outer[2] - c, outer[3] - c), True),
                                      ((outer[0] + c, outer[1] + c, outer[0] + c, outer[3] - c), False),
                                      ((outer[2] - c, outer[1] + c, outer[2] - c, outer[3] - c), False)):
        span = (x1 - x0) if along_x else (y1 - y0)
        n = max(2, int(span // VIA4_PITCH) + 1)
        for i in range(1, n - 1) if not along_x else range(n):
            t = i * span / (n - 1)
            _stack(cell, snap(x0 + t) if along_x else x0, y0 if along_x else snap(y0 + t), with_via2=False)


def _frame(cell: gdstk.Cell, outer: Box, inner: Box, layer: str) -> None:
    """A rectangular ring of `layer` between inner and outer boxes (one polygon)."""
    _poly(cell, layer, [outer], [inner])


# ---- drawing: A1 ---------------------------------------------------------------------------------
def draw_a1(cell: gdstk.Cell, f: Floor) -> Box:
    """C1: met3 and met5 sheets (VSS) tied by met4 pads in the top band, met4 XIN sheet; XIN drop below the
    lower-left corner. Return the XIN pin box (met2)."""
    for u in f.units:
        if u.array == "A1":
            _plate(cell, u.box)
    rect(cell, "met3", f.a1_outer)
    rect(cell, "met5", (f.a1_outer[0], f.a1_outer[1], f.a1_outer[2], f.a1_outer[3]))
    sheet = grow(f.a1_active, R.M4_ENC_CAP2M)
    yc = snap(f.a1_active[3] + R.CAP2M_M4_SPACE + PAD4 / 2)
    span = f.a1_active[2] - f.a1_active[0] - PAD4
    n = max(2, int(span // A1_TIE_PITCH) + 1)
    for i in range(n):
        pad = _stack(cell, snap(f.a1_active[0] + PAD4 / 2 + i * span / (n - 1)), yc, with_via2=False)
        rect(cell, "met4", pad)
    # XIN: met4 tongue down from the sheet's lower-left corner past the met3 sheet to a met3 pad
    x = snap(f.a1_active[0] + DROP / 2)
    yd = snap(f.a1_outer[1] - DROP_CLEAR - DROP / 2)
    _poly(cell, "met4", [sheet, (x - DROP / 2, yd - DROP / 2, x + DROP / 2, sheet[1])])
    rect(cell, "met3", (x - DROP / 2, yd - DROP / 2, x + DROP / 2, yd + DROP / 2))
    rect(cell, "via3", (x - R.VIA3 / 2, yd - R.VIA3 / 2, x + R.VIA3 / 2, yd + R.VIA3 / 2))
    rect(cell, "via2", (x - R.VIA2 / 2, yd - R.VIA2 / 2, x + R.VIA2 / 2, yd + R.VIA2 / 2))
    return rect(cell, "met2", (x - XOUT_W / 2, f.bottom, x + XOUT_W / 2, yd + STUB_W / 2))


# ---- drawing: switches -------------------------------------------------------------------------
def _copy(cell: gdstk.Cell, src: gdstk.Cell, dx: float, dy: float) -> None:
    """Copy the drawing polygons of `src` (not pin shapes, not labels) into `cell`, moved by dx, dy."""
    for poly in src.get_polygons():
        if poly.datatype != PIN_DATATYPE:
            cell.add(gdstk.Polygon([(snap(x + dx), snap(y + dy)) for x, y in poly.points],
                                   layer=poly.layer, datatype=poly.datatype))


def _move(box: Box, dx: float, dy: float) -> Box:
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def track_bands(f: Floor) -> list[tuple[float, float]]:
    """y ranges (um) taken by the met1 tracks of the A2 rows (with m1.2 spacing on both sides)."""
    n = len(bus_nets(f.plan))
    rows = sorted({u.box[1] for u in f.units if u.array == "A2" and not u.ring})
    return [(snap(track_y(f.plan, y0, "VSS") - R.M1_SPACE),
             snap(track_y(f.plan, y0, "VSS") + (n - 1) * TRACK_PITCH + TRACK_W + R.M1_SPACE)) for y0 in rows]


def _clear_of_tracks(f: Floor, ys: list[float]) -> float:
    """Smallest upward shift (um) that moves every met1 link centred at ys out of the A2 track bands."""
    half = TRACK_W / 2
    for band in track_bands(f):
        for y in ys:
            if y + half > band[0] + EPS and y - half < band[1] - EPS:
                return snap(band[1] + half - y)
    return 0.0


def switch_x(f: Floor) -> float:
    """Left x of the switch column: right of the D-link landing column."""
    return snap(link_x(f) + BUS_W + MARGIN)


def link_x(f: Floor) -> float:
    """Left x of the met2 landing where the D links step from met1 to met2 (right of the buses)."""
    return snap(bus_x(f, bus_nets(f.plan)[-1]) + BUS_PITCH + MARGIN)


def _place_switches(cell: gdstk.Cell, f: Floor) -> list:
    """Switch cells stacked bottom (bit 0) to top under A1's lower-left corner, each moved up until its
    met1 links (D and B) clear the A2 track bands; return [(k, pins, box)]."""
    x_left = switch_x(f)
    y = snap(f.a1_outer[1] + MARGIN)
    placed = []
    for k in range(f.plan.bits):
        w, nf = switch_size(k)
        d = nfet_01v8(w, SW_L_UM, nf)
        x0, y0, x1, y1 = bbox(d.cell)
        dx, dy = snap(x_left - x0), snap(y - y0)
        links = [(d.pins["D"].box[1] + d.pins["D"].box[3]) / 2, (d.pins["B"].box[1] + d.pins["B"].box[3]) / 2]
        while (shift := _clear_of_tracks(f, [snap(v + dy) for v in links])) > 0:
            dy = snap(dy + shift)
        _copy(cell, d.cell, dx, dy)
        placed.append((k, {n: _move(pin.box, dx, dy) for n, pin in d.pins.items()},
                       _move((x0, y0, x1, y1), dx, dy)))
        y = snap(dy + y1 + SW_GAP)
    return placed


def draw_switches(cell: gdstk.Cell, f: Floor, spans: dict) -> dict:
    """Switch column under A1, linked to the buses; draws the buses. Return the G and VSS pin boxes.

    D: bus -> via1 -> met1 across the other buses -> via1 -> met2 into the D plate.
    S and B: met1 joined; B by met1 left across the buses to the VSS bus (via1).
    G: met1 right to its own met2 lane, which runs down to the bank's bottom edge.
    spans: {net: (lowest, highest) track bottom y} from the A2 routing.
    """
    placed = _place_switches(cell, f)
    right = max(b[2] for _, _, b in placed)
    f.sw_box = (min(b[0] for _, _, b in placed), min(b[1] for _, _, b in placed),
                snap(right + MARGIN + f.plan.bits * BUS_PITCH), max(b[3] for _, _, b in placed))
    x_land = link_x(f)
    pins, lo = {}, dict(spans)
    for k, pn, box in placed:
        s, b, g, dr = pn["S"], pn["B"], pn["G"], pn["D"]
        rect(cell, "met1", (s[0], b[3], s[2], s[1]))                      # S to body tap
        vb = snap((b[1] + b[3]) / 2)
        bv = bus_x(f, "VSS")
        rect(cell, "met1", (bv, vb - TRACK_W / 2, b[0] + TRACK_W, vb + TRACK_W / 2))
        _via1(cell, snap(bv + BUS_W / 2), vb)
        yc = snap((dr[1] + dr[3]) / 2)
        bx = bus_x(f, f"nt{k}")
        rect(cell, "met1", (bx, yc - TRACK_W / 2, x_land + BUS_W, yc + TRACK_W / 2))
        _via1(cell, snap(bx + BUS_W / 2), yc)
        _via1(cell, snap(x_land + BUS_W / 2), yc)
        rect(cell, "met2", (x_land, yc - BUS_W / 2, dr[0] + BUS_W, yc + BUS_W / 2))
        lo[f"nt{k}"] = (min(lo[f"nt{k}"][0], yc - TRACK_W / 2), lo[f"nt{k}"][1])
        lane = snap(right + MARGIN + k * BUS_PITCH)
        gy = snap((g[1] + g[3]) / 2)
        rect(cell, "met1", (g[2] - R.M1_MIN_W, gy - TRACK_W / 2, lane + BUS_W, gy + TRACK_W / 2))
        _via1(cell, snap(lane + BUS_W / 2), gy)
        pins[f"G{k}"] = rect(cell, "met2", (lane, f.bottom, lane + BUS_W, gy + BUS_W / 2))
    for net, (y0, y1) in lo.items():
        bx = bus_x(f, net)
        top = max(y1 + TRACK_W, f.a1_outer[3]) if net == "VSS" else y1 + TRACK_W
        rect(cell, "met2", (bx, f.bottom if net == "VSS" else y0, bx + BUS_W, top))
    pins["VSS"] = (bus_x(f, "VSS"), f.bottom, bus_x(f, "VSS") + BUS_W, snap(f.bottom + PIN_L))
    return pins


def draw_joint(cell: gdstk.Cell, f: Floor) -> None:
    """met3 from the A2 frame over the bus column to A1's met3 sheet (VSS), via2 onto the VSS bus."""
    j = (f.a2_outer[2] - BAND, f.a1_outer[1], f.a1_outer[0] + R.M3_ENC_CAPM, f.a1_outer[3])
    rect(cell, "met3", j)
    bx = bus_x(f, "VSS")
    for b in _grid((bx, j[1], bx + BUS_W, j[3]), R.VIA2, VIA4_PITCH, R.M2_ENC_VIA2_1DIR):
        rect(cell, "via2", b)


# ---- the cell ----------------------------------------------------------------------------------
def cap_bank(name: str = CELL) -> Drawn:
    """The bank cell from the spec. Pins on met2 at the bottom edge: XIN XOUT G0..G4 VSS."""
    return draw(floorplan(plan()), name)


def draw(f: Floor, name: str = CELL) -> Drawn:
    """Draw a floorplan (tests plant faults by editing one); the reference netlist comes from f.plan."""
    p = f.plan
    cell = gdstk.Cell(name)
    spans = draw_a2(cell, f)
    xin = draw_a1(cell, f)
    draw_joint(cell, f)
    sw = draw_switches(cell, f, spans)
    xd = xout_drops(f)[len(xout_drops(f)) // 2]
    pins = {"XIN": label(cell, "XIN", "met2", (xin[0], xin[1], xin[2], xin[1] + PIN_L)),
            "XOUT": label(cell, "XOUT", "met2", (xd - XOUT_W / 2, f.bottom, xd + XOUT_W / 2, f.bottom + PIN_L))}
    for k in range(p.bits):
        g = sw[f"G{k}"]
        pins[f"G{k}"] = label(cell, f"G{k}", "met2", (g[0], g[1], g[2], g[1] + PIN_L))
    pins["VSS"] = label(cell, "VSS", "met2", sw["VSS"])
    return Drawn(cell, pins, netlist_text(p, f, name))


def ports(p: Plan) -> list[str]:
    return ["XIN", "XOUT", *[f"G{k}" for k in range(p.bits)], "VSS"]


def dummy_sizes(f: Floor) -> list[tuple[float, float]]:
    """(W, L) in um of every dummy plate, W along x."""
    return [(snap(u.box[2] - u.box[0]), snap(u.box[3] - u.box[1])) for u in f.units if u.group == "D"]


def area_figures(f: Floor, drawn_box: Box) -> dict:
    """Capacitor (active plate) area, dummy plate area, drawn bbox area (um^2), the efficiency (plate
    footprint over drawn area) and the capacitance density (F/um^2 of drawn area)."""
    plates = sum((u.box[2] - u.box[0]) * (u.box[3] - u.box[1]) for u in f.units if u.group != "D")
    dummies = sum(w * l for w, l in dummy_sizes(f))
    drawn = (drawn_box[2] - drawn_box[0]) * (drawn_box[3] - drawn_box[1])
    p = f.plan
    c = p.c1_f + (p.n_c2f + 2 ** p.bits - 1) * p.c_unit_f
    return {"cap_um2": plates, "dummy_um2": dummies, "drawn_um2": drawn, "efficiency": plates / drawn,
            "c_total_f": c, "f_per_um2": c / drawn}


def netlist_text(p: Plan, f: Floor, name: str = CELL) -> str:
    """The bank's SPICE subcircuit (netlist/cap_bank.spice), with the sizing in the header comment."""
    u, s1 = fmt(p.side_um), fmt(p.c1_side_um)
    cu = p.c_unit_f
    n_trim = 2 ** p.bits - 1
    cols, rows = f.a2_grid
    head = [
        f"* {name}: Pierce load capacitors: C1 on XIN (fixed), C2 on XOUT (fixed part + {p.bits}-bit binary trim).",
        "* GENERATED by whirlo/layout/cap_bank.py from spec/spec.toml [design] -- do not edit;",
        "* rewrite with `python -m whirlo.layout.cap_bank netlist` (tests/test_cap_bank.py checks it is current).",
        "*",
        "* Ports: XIN XOUT crystal pins; G0..G4 trim-bit switch gates (high = bit's capacitor connected to VSS;",
        "*        the control logic holds them low while the boost is on, so start-up sees code 0); VSS ground.",
        "* Every capacitor is a stack: cap_mim_m3_1 (met3-capm-met4) under cap_mim_m3_2 (met4-cap2m-met5) of the",
        "*   same size; the middle plate (met4) is XIN or XOUT, the outer plates (met3, met5) VSS or ntk.",
        f"* A2 unit: W = L = {u} um per level, C = 2 Ca (W + dw)^2 = {cu / FF:.1f} fF "
        f"(Ca {cu / levels() / (p.side_um + MIM_DW_UM) ** 2 / FF:.2f} fF/um^2, dw {MIM_DW_UM} um, kit tt);",
        f"*   spec trim LSB {p.trim_lsb_f / FF:.1f} fF.",
        f"* C1  = {p.n_c1} stacked plates of {s1} um = {p.c1_f / PF:.3f} pF (spec MiM part of C1 "
        f"{p.mim_c1_f / PF:.3f} pF).",
        f"* C2F = {p.n_c2f} units = {p.n_c2f * cu / PF:.3f} pF (spec MiM part of C2 at code 0 "
        f"{p.mim_c2_fixed_f / PF:.3f} pF), outer plates on VSS.",
        f"* Trim: bit k = 2^k units, middle plate on XOUT, outer plates on ntk; code {n_trim} adds "
        f"{n_trim * cu / PF:.3f} pF.",
        f"*   Switch k: nfet_01v8 W = {fmt(SW_W_LSB_UM)} um * 2^k, L = {fmt(SW_L_UM)} (equal w Ron C for all bits).",
        f"* Layout: C2F + trim interleaved in a {cols} x {rows} common-centroid array (bit 0 in the centre, every",
        "*   bit's centroid on the centre) ringed by dummy strips; interior dummies fill the array (all dummy",
        "*   plates VSS). Dummies are listed so that LVS sees every plate.",
    ]
    lines = [f"XC1 XIN VSS {MIM} W={s1} L={s1} m={p.n_c1}",
             f"XC1U VSS XIN {MIM2} W={s1} L={s1} m={p.n_c1}",
             f"XC2F XOUT VSS {MIM} W={u} L={u} m={p.n_c2f}",
             f"XC2FU VSS XOUT {MIM2} W={u} L={u} m={p.n_c2f}"]
    for k in range(p.bits):
        lines += [f"XCT{k} XOUT nt{k} {MIM} W={u} L={u} m={2 ** k}",
                  f"XCT{k}U nt{k} XOUT {MIM2} W={u} L={u} m={2 ** k}"]
    sizes: dict[tuple[float, float], int] = {}
    for s in dummy_sizes(f):
        sizes[s] = sizes.get(s, 0) + 1
    for i, ((w, l), n) in enumerate(sorted(sizes.items())):
        lines += [f"XD{i} VSS VSS {MIM} W={fmt(w)} L={fmt(l)} m={n}",
                  f"XD{i}U VSS VSS {MIM2} W={fmt(w)} L={fmt(l)} m={n}"]
    for k in range(p.bits):
        w, nf = switch_size(k)
        lines.append(f"XS{k} nt{k} G{k} VSS VSS {NFET} W={fmt(w * nf)} L={fmt(SW_L_UM)} nf={nf}")
    body = [f".subckt {name} {' '.join(ports(p))}", *lines, f".ends {name}"]
    return "\n".join(head + body) + "\n"


def main(argv: list[str]) -> int:
    """netlist: rewrite netlist/cap_bank.spice; layout: build/layout/cap_bank.gds (+ area figures);
    drc | lvs | all: sign off cap_bank alone (the catalog's other cells are checked by `make drc`)."""
    from whirlo.layout.catalog import write
    from whirlo.pdk import repo_root

    what = argv[0] if argv else "netlist"
    if what == "netlist":
        d = cap_bank()
        (repo_root() / "netlist" / NETLIST_NAME).write_text(d.spice)
        print(f"wrote netlist/{NETLIST_NAME}")
        return 0
    if what == "layout":
        d = cap_bank()
        gds, _ = write(d)
        fig = area_figures(floorplan(plan()), bbox(d.cell))
        print(f"wrote {gds.name}: drawn {fig['drawn_um2']:.0f} um^2, plates {fig['cap_um2']:.0f} um^2, "
              f"efficiency {fig['efficiency']:.3f}, {fig['c_total_f'] / PF:.2f} pF, "
              f"{fig['f_per_um2'] / FF:.2f} fF/um^2 drawn")
        return 0
    from whirlo.verify.signoff import signoff

    rows = signoff([cap_bank()], what in ("drc", "all"), what in ("lvs", "all"), tag=CELL)
    for r in rows:
        print(r.line())
        for reason in ([] if r.lvs is None else r.lvs.reasons):
            print(f"    {reason}")
    return 0 if all(r.ok for r in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
