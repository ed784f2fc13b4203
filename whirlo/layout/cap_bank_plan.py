"""cap_bank sizes and floorplan from the spec (no drawing): unit and plate sizes, the common-centroid
assignment of A2, the placement of every plate, the rule-derived gaps. Drawn by cap_bank_draw.py; the cell
and its netlist are whirlo/layout/cap_bank.py.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, grow, snap, snap_up

CELL = "cap_bank"
MIM = "sky130_fd_pr__cap_mim_m3_1"       # met3 (bottom) - capm - met4 (top)
NFET = "sky130_fd_pr__nfet_01v8"
NETLIST_NAME = "cap_bank.spice"

# ---- device model and design choices ---------------------------------------------------------
MIM_DW_UM = 0.15          # sw_cap_mim_dw (combined/continuous/parameters_cap_nom.spice): C = Ca (W+dw)(L+dw)
C1_SIDE_MAX = 30.0        # largest MiM side: the kit's device generator limit (magic sky130A.tcl lmax/wmax)
SW_W_LSB_UM = 0.84        # bit-0 switch width; bit k is 2^k x so w*Ron*C (the bit's Q ~ 24) is the same for all
SW_FINGER_MAX_UM = 1.68   # finger width cap: keeps the switch cells short
SW_L_UM = R.POLY_MIN_W    # minimum L: lowest Ron per width
DUMMY_W = 2.0             # dummy strip width: gives edge units a capm neighbour at the array gap at little area
A2_GRID = (7, 7)          # A2 columns x rows (odd x odd, >= the units): square, as wide as A1 is tall
C1_GRID = (2, 5)          # C1 plates, columns x rows (side from the spec's C1, at most C1_SIDE_MAX)
MAX_TRACKS = 6            # bottom-plate nets of A2 (VSS + one per trim bit): the row gap holds their tracks

# ---- rules not in rules.py -----------------------------------------------------------------------
CAPM_VIA2_SPACE = 0.14    # capm.8: via2 to capm (Magic checks 0.10 from via2 grown by via2.4 0.04)

# ---- derived sizes (um) --------------------------------------------------------------------------
VIA3_PITCH = 1.2                                              # sparse via3 (mimcc) in capm
PLATE_VIA3_ENC = 2 * R.CAPM_ENC_VIA3                          # via3 well inside capm (capm.4 is 0.14)
M4_INSET = R.CAPM_ENC_VIA3                                    # met4 sheet edge inside the outer plates
# Column gap of A2: separate met3 islands (capm.3 + capm.2b + capm.3; capm.3 + capm.11 Magic).
GAP_X = snap_up(max(2 * R.M3_ENC_CAPM + R.CAPM_2B_SPACE, R.M3_ENC_CAPM + R.CAPM_M3_SPACE))
# Tab below an A2 unit: via2 at capm.8 from the plate (m3 enclosure via2.5), or a dummy's via3 at capm.5.
TAB_DEPTH = snap_up(max(CAPM_VIA2_SPACE + R.VIA2 + R.M3_ENC_VIA2_1DIR,
                        R.CAPM_VIA3_SPACE + R.VIA3 + R.M3_ENC_VIA3_1DIR))
TAB_W = snap_up(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR + 2 * R.GRID)   # via2 with via2.5 enclosure across
DUMMY_VIA3_DX = snap_up(TAB_W / 2 + R.M3_SPACE)                 # interior dummy's tie via3, right of via2
# A2 routing: met1 tracks (one per bottom net) in the row gaps, where no plate is above them (capm.10).
TRACK_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)
TRACK_PITCH = snap_up(TRACK_W + R.M1_SPACE)
TRACK_MARGIN = 0.2                                            # tracks from the plate edges above and below
# Row gap (tab side): tab to the next plate (capm.11), tab to the next bottom plate (capm.2b), the tracks.
GAP_TAB = snap_up(max(TAB_DEPTH + R.CAPM_M3_SPACE, TAB_DEPTH + R.CAPM_2B_SPACE + R.M3_ENC_CAPM,
                      (MAX_TRACKS - 1) * TRACK_PITCH + TRACK_W + 2 * TRACK_MARGIN))
GAP_A1 = R.CAPM_2A_SPACE                                      # A1 plates share the met3 sheet
# Ring: strip to array as a column gap; tie band outside the strip: via3 at capm.5, met3 via3.5 around it.
RING_GAP = GAP_X
BAND = snap_up(R.CAPM_VIA3_SPACE + R.VIA3 + R.M3_ENC_VIA3_1DIR)
# XIN / XOUT drops: met4 tongue to a met3 pad at capm.11 / capm.2b_a from the plates and sheets, via2 down.
DROP = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR, R.M4_MIN_W,
                   math.sqrt(R.M3_MIN_AREA)))                # square met3 pad: m3.6 minimum area
DROP_CLEAR = snap_up(max(R.CAPM_M3_SPACE, R.CAPM_2B_SPACE + R.M3_ENC_CAPM))
GAP_DROP = snap_up(max(GAP_TAB, 2 * DROP_CLEAR + DROP))      # A2's bottom row gap holds the XOUT drops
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
    """Bank sizes from the spec: A2 unit side (um), unit C (F), counts, C1 plates, targets."""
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
        return self.n_c1 * unit_c(self.c1_side_um)


GRID_ASPECT_MAX = 2         # A2 array long side / short side at most (odd_grid)


def unit_c(side_um: float, ca: float | None = None) -> float:
    """C (F) of one square MiM of capm side `side_um`: Ca (W + dw)^2 (kit model, tt)."""
    if ca is None:
        from whirlo.spec import load_spec
        ca = load_spec().design["mim_f_per_um2"]
    return ca * (side_um + MIM_DW_UM) ** 2


def plan() -> Plan:
    """Unit side so that one unit = spec trim LSB; C2F count = round(MiM part / unit); C1 plates of C1_GRID
    with the side that gives the spec's MiM part of C1."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import loads
    from whirlo.spec import load_spec

    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    ca = d["mim_f_per_um2"]
    side = snap(math.sqrt(d["trim_lsb_f"] / ca) - MIM_DW_UM)
    c_unit = unit_c(side, ca)
    n1 = C1_GRID[0] * C1_GRID[1]
    s1 = snap(math.sqrt(ld["mim_c1_f"] / (n1 * ca)) - MIM_DW_UM)
    if s1 > C1_SIDE_MAX:
        raise ValueError(f"C1 plate side {s1} um above {C1_SIDE_MAX}: use more plates (C1_GRID)")
    if int(d["trim_bits"]) + 1 > MAX_TRACKS:
        raise ValueError(f"{d['trim_bits']} trim bits need more than the {MAX_TRACKS} tracks of a row gap")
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
    """One plate (capm box, um): group (C1, C2F, Tk, D = dummy), array, dummy-ring flag."""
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
    """A2 columns x rows: A2_GRID (odd x odd) if the units fit it, else the smallest odd grid."""
    counts = 1 + p.n_c2f + sum(2 ** k for k in range(1, p.bits))
    c, r = A2_GRID
    if c % 2 and r % 2 and c * r >= counts:
        return c, r
    return odd_grid(counts)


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
    ring2 = _dummy_ring(f.a2_active, (RING_GAP, GAP_DROP, RING_GAP, RING_GAP), "A2")
    f.units += ring2
    f.a2_outer = grow(_strips_box(ring2), BAND)
    c1c, c1r = p.c1_grid
    s1, q = p.c1_side_um, snap(p.c1_side_um + GAP_A1)
    w1, h1 = snap((c1c - 1) * q + s1), snap((c1r - 1) * q + s1)
    # bus column, then the landing column where links step from met1 to met2 before A1's plate edge
    x0 = snap(f.a2_outer[2] + 3 * MARGIN + len(bus_nets(p)) * BUS_PITCH + BUS_W + R.M3_ENC_CAPM)
    y1 = snap(f.a2_outer[3] - R.M3_ENC_CAPM)
    f.a1_active = (x0, snap(y1 - h1), snap(x0 + w1), y1)
    for i in range(c1c):
        for j in range(c1r):
            x, y = snap(x0 + i * q), snap(f.a1_active[1] + j * q)
            f.units.append(Unit((x, y, snap(x + s1), snap(y + s1)), "C1", "A1"))
    f.a1_outer = grow(f.a1_active, R.M3_ENC_CAPM)
    f.bottom = snap(min(f.a2_outer[1], f.a1_outer[1] - 2 * DROP_CLEAR - DROP) - PIN_L)
    return f


def bus_nets(p: Plan) -> list[str]:
    """Bottom-plate nets of A2 in bus order (left to right): VSS, nt0 .. nt{bits-1}."""
    return ["VSS"] + [f"nt{k}" for k in range(p.bits)]


def bottom_net(group: str) -> str:
    """Net of a plate's bottom (met3) by group."""
    return f"nt{group[1:]}" if group.startswith("T") else "VSS"


def top_net(group: str) -> str:
    """Net of a plate's top (capm, met4) by group."""
    return {"C1": "XIN", "D": "VSS"}.get(group, "XOUT")
