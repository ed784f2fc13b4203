"""Pierce load capacitor bank `cap_bank` (gdstk, um): layout generator and its netlist, both from the spec.

Ports XIN XOUT G0..G4 VSS (bench order). Content, all cap_mim_m3_1 of ONE unit size (trim LSB):
  C1  = n_c1 units XIN-VSS            (array A1, right; one shared met3 bottom plate on VSS, 0.84 um gaps)
  C2F = n_c2f units XOUT-VSS          (array A2, left, interleaved with the trim)
  bit k = 2^k units XOUT-ntk, ntk switched to VSS by an nfet_01v8 of W = 0.84 um * 2^k (gate Gk).
Numbers: unit side from spec trim_lsb_f and the kit's C = Ca (W + dw)(L + dw); counts = round(part / unit)
of whirlo.sizing.loads(). `python -m whirlo.layout.cap_bank netlist` rewrites netlist/cap_bank.spice.

A2 is odd x odd with bit 0 in the centre and every other group placed in point-symmetric pairs, so every
trim bit's centroid is the array centre (C2F's one odd unit pairs with an interior dummy next to the
centre). Each A2 unit has its own met3 island (1.48 um gaps, capm.2b) with a tab below it (via2 at capm.8
from the plate) whose met2 stub drops on a met1 track of its net under the row; tracks run right to
vertical met2 buses (VSS, nt0..nt4), which turn right into the switch drains under A1. Top plates: one
met4 sheet per array (XOUT, XIN). Both arrays are ringed by narrow dummy capm strips, both plates on VSS
(top tied through via3 to the met3 frame outside the strip). Switches sit in a p-tap guard ring.
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, cuts, fmt, grow, label, rect, snap, snap_up
from whirlo.layout.mos import nfet_01v8
from whirlo.layout.tap import TAP_STRIP_W, draw_ring, ring_boxes

CELL = "cap_bank"
MIM = "sky130_fd_pr__cap_mim_m3_1"
NFET = "sky130_fd_pr__nfet_01v8"
NETLIST_NAME = "cap_bank.spice"

# ---- device model and design choices ---------------------------------------------------------
MIM_DW_UM = 0.15          # sw_cap_mim_dw (combined/continuous/parameters_cap_nom.spice): C = Ca (W+dw)(L+dw)
SW_W_LSB_UM = 0.84        # bit-0 switch width; bit k is 2^k x so w*Ron*C (the bit's Q ~ 24) is the same for all
SW_FINGER_MAX_UM = 1.68   # finger width cap: keeps the switch cells short beside the array
SW_L_UM = R.POLY_MIN_W    # minimum L: lowest Ron per width
DUMMY_W = 2.0             # dummy strip width: gives edge units a capm neighbour at the array gap at little area

# ---- rules not in rules.py -----------------------------------------------------------------------
CAPM_VIA2_SPACE = 0.14    # capm.8: via2 to capm (Magic checks 0.10 from via2 grown by via2.4 0.04)
M4_WIDE_SPACE = 0.40      # m4.5ab: spacing of met4 wider than 3 um

# ---- derived spacings (um) -----------------------------------------------------------------------
GAP_SHARED = R.CAPM_2A_SPACE                                   # capm.2a, same met3 bottom plate
GAP_SEPARATE = snap_up(max(2 * R.M3_ENC_CAPM + R.CAPM_2B_SPACE,  # capm.3 + capm.2b + capm.3
                           R.M3_ENC_CAPM + R.CAPM_M3_SPACE))     # capm.3 + capm.11 (Magic)
# Tab below an A2 unit: via2 at capm.8 from the plate (m3 enclosure via2.5), or via3 at capm.5 (via3.5).
TAB_DEPTH = snap_up(max(CAPM_VIA2_SPACE + R.VIA2 + R.M3_ENC_VIA2_1DIR,
                        R.CAPM_VIA3_SPACE + R.VIA3 + R.M3_ENC_VIA3_1DIR))
# Row gap on the tab side: tab to the next plate capm.11, tab to the next bottom plate capm.2b.
GAP_TAB = snap_up(max(TAB_DEPTH + R.CAPM_M3_SPACE, TAB_DEPTH + R.CAPM_2B_SPACE + R.M3_ENC_CAPM))
TAB_W = snap_up(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR + 2 * R.GRID)   # via2 with via2.5 enclosure across
DUMMY_VIA3_DX = snap_up(TAB_W / 2 + R.M3_SPACE)                 # interior dummy's tie via3, right of via2
# Frame band outside a dummy strip: tie via3 at capm.5 from the strip, met3 via3.5 around it.
BAND = snap_up(R.CAPM_VIA3_SPACE + R.VIA3 + R.M3_ENC_VIA3_1DIR)
PLATE_VIA3_ENC = 2 * R.CAPM_ENC_VIA3      # via3 well inside the plate (capm.4 is 0.14)
PLATE_VIA3_SPACE = 1.0                     # sparse via3 in the plates: the plate R is negligible at 16 MHz
M4_INSET = R.CAPM_ENC_VIA3                 # met4 sheet edge inside the outer plates
# A2 routing under the rows: met1 tracks (one per bottom net) and met2 stubs / buses.
TRACK_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)             # via1 with via.5a across the track
TRACK_PITCH = snap_up(TRACK_W + 2 * R.M1_SPACE)
TRACK_OFF = 0.5                            # first track above the row's plate bottom (clear of the tab)
STUB_W = snap_up(R.VIA2 + 2 * R.M2_ENC_VIA2_1DIR + 2 * R.GRID)  # met2 under via2 (via2.4a) and via1
BUS_W = STUB_W
BUS_PITCH = snap_up(BUS_W + 2 * R.M2_SPACE)
MARGIN = 1.0                               # clearance between blocks (arrays, bus column, switch ring)
SW_GAP = 1.5                               # between stacked switch cells (implants, poly, met1 pads)
PIN_L = 1.0                                # pin pad length outside the guard ring
PIN_DATATYPE = 16                          # xx/16: pin shapes of primitives, not copied into this cell
FF = 1e-15                                 # farad per fF (netlist header)
PF = 1e-12                                 # farad per pF (netlist header)


@dataclass(frozen=True)
class Plan:
    """Bank sizes from the spec: unit side (um), unit C (F), counts, MiM targets (F), trim bits."""
    side_um: float
    c_unit_f: float
    n_c1: int
    n_c2f: int
    bits: int
    mim_c1_f: float
    mim_c2_fixed_f: float
    trim_lsb_f: float


GRID_ASPECT_MAX = 2         # C2 array rows / cols at most
C1_ASPECT_MAX = 2          # C1 array rows / cols at most (compact, fits beside the C2 array)


def plan() -> Plan:
    """Unit side so that one unit = spec trim LSB; C1 / C2-fixed counts = round(MiM part / unit)."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import loads
    from whirlo.spec import load_spec

    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    ca = d["mim_f_per_um2"]
    side = snap(math.sqrt(d["trim_lsb_f"] / ca) - MIM_DW_UM)
    c_unit = ca * (side + MIM_DW_UM) ** 2
    return Plan(side, c_unit, c1_count(ld["mim_c1_f"] / c_unit), round(ld["mim_c2_fixed_f"] / c_unit),
                int(d["trim_bits"]), ld["mim_c1_f"], ld["mim_c2_fixed_f"], d["trim_lsb_f"])


def c1_count(target_units: float) -> int:
    """C1 unit count: the count nearest the target whose array is at most C1_ASPECT_MAX : 1 (the C1 array
    is a full rectangle on one VSS sheet; a prime count would make it a single row)."""
    ok = [n for n in range(max(1, math.floor(target_units) - 4), math.ceil(target_units) + 5)
          if (lambda c: n // c <= C1_ASPECT_MAX * c)(_c1_grid(n)[0])]
    return min(ok, key=lambda n: (abs(n - target_units), n))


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
    """One capm plate: box (um), group (C1, C2F, Tk, D = dummy), array name, whether in the dummy ring."""
    box: Box
    group: str
    array: str
    ring: bool = False


@dataclass
class Floor:
    """Everything placed: plates, array boxes, A2 slot assignment, pitches."""
    plan: Plan
    units: list = field(default_factory=list)
    a2_active: Box = (0.0, 0.0, 0.0, 0.0)
    a1_active: Box = (0.0, 0.0, 0.0, 0.0)
    a2_outer: Box = (0.0, 0.0, 0.0, 0.0)
    a1_outer: Box = (0.0, 0.0, 0.0, 0.0)
    a2_grid: tuple = (0, 0)
    a2_slots: dict = field(default_factory=dict)


def _dummy_ring(active: Box, gaps: tuple[float, float, float, float], array: str) -> list[Unit]:
    """Four dummy strips around `active` at gaps (left, bottom, right, top): bottom/top full width."""
    gl, gb, gr, gt = gaps
    x0, x1 = active[0] - gl - DUMMY_W, active[2] + gr + DUMMY_W
    boxes = [(x0, active[1] - gb - DUMMY_W, x1, active[1] - gb), (x0, active[3] + gt, x1, active[3] + gt + DUMMY_W),
             (x0, active[1], active[0] - gl, active[3]), (active[2] + gr, active[1], x1, active[3])]
    return [Unit(tuple(snap(v) for v in b), "D", array, ring=True) for b in boxes]


def _outer(ring: list[Unit]) -> Box:
    """Met3 frame outer box: the dummy strips' bbox grown by the tie band."""
    xs = [u.box for u in ring]
    return grow((min(b[0] for b in xs), min(b[1] for b in xs), max(b[2] for b in xs), max(b[3] for b in xs)),
                snap_up(BAND))


def floorplan(p: Plan) -> Floor:
    """Place A2 (C2F + trim) at the origin and A1 (C1) to its right, top-aligned; return the Floor."""
    f = Floor(p)
    u = p.side_um
    counts = {"C2F": p.n_c2f, **{trim_group(k): 2 ** k for k in range(p.bits)}}
    cols, rows = odd_grid(sum(counts.values()))
    px, py = snap(u + GAP_SEPARATE), snap(u + GAP_TAB)
    f.a2_grid, f.a2_slots = (cols, rows), assign_c2(cols, rows, counts, (px, py))
    for (i, j), g in f.a2_slots.items():
        x, y = (i + cols // 2) * px, (j + rows // 2) * py
        f.units.append(Unit((x, y, snap(x + u), snap(y + u)), g, "A2"))
    f.a2_active = (0.0, 0.0, snap((cols - 1) * px + u), snap((rows - 1) * py + u))
    ring2 = _dummy_ring(f.a2_active, (GAP_SEPARATE, GAP_TAB, GAP_SEPARATE, GAP_SEPARATE), "A2")
    f.units += ring2
    f.a2_outer = _outer(ring2)
    c1_cols, c1_rows = _c1_grid(p.n_c1)
    q = snap(u + GAP_SHARED)
    w1, h1 = snap((c1_cols - 1) * q + u), snap((c1_rows - 1) * q + u)
    edge = snap(GAP_SHARED + DUMMY_W + BAND)
    x0 = snap(f.a2_outer[2] + 2 * MARGIN + len(bus_nets(p)) * BUS_PITCH + edge)
    y1 = snap(f.a2_outer[3] - edge)
    f.a1_active = (x0, snap(y1 - h1), snap(x0 + w1), y1)
    for i in range(c1_cols):
        for j in range(c1_rows):
            x, y = snap(x0 + i * q), snap(f.a1_active[1] + j * q)
            f.units.append(Unit((x, y, snap(x + u), snap(y + u)), "C1", "A1"))
    ring1 = _dummy_ring(f.a1_active, (GAP_SHARED,) * 4, "A1")
    f.units += ring1
    f.a1_outer = _outer(ring1)
    return f


def _c1_grid(n: int) -> tuple[int, int]:
    """C1 array cols x rows = n, most square with rows >= cols (tall, beside the tall A2)."""
    c = max(c for c in range(1, math.isqrt(n) + 1) if n % c == 0)
    return c, n // c


def bus_nets(p: Plan) -> list[str]:
    """Bottom-plate nets of A2 in bus order (left to right): VSS, nt0 .. nt{bits-1}."""
    return ["VSS"] + [f"nt{k}" for k in range(p.bits)]


def bottom_net(group: str) -> str:
    """Net of a plate's bottom (met3) by group."""
    return f"nt{group[1:]}" if group.startswith("T") else "VSS"


def top_net(group: str) -> str:
    """Net of a plate's top (capm/met4) by group."""
    return {"C1": "XIN", "D": "VSS"}.get(group, "XOUT")


# ---- drawing: arrays ---------------------------------------------------------------------------
def _plate(cell: gdstk.Cell, box: Box) -> None:
    """capm with its sparse via3 array."""
    rect(cell, "capm", box)
    cuts(cell, "via3", box, R.VIA3, PLATE_VIA3_SPACE, PLATE_VIA3_ENC, PLATE_VIA3_ENC)


def _frame(cell: gdstk.Cell, outer: Box, inner: Box, layer: str) -> None:
    """A rectangular ring of `layer` between inner and outer boxes (four rectangles)."""
    rect(cell, layer, (outer[0], outer[1], outer[2], inner[1]))
    rect(cell, layer, (outer[0], inner[3], outer[2], outer[3]))
    rect(cell, layer, (outer[0], inner[1], inner[0], inner[3]))
    rect(cell, layer, (inner[2], inner[1], outer[2], inner[3]))


def _ring_tie(cell: gdstk.Cell, ring: list[Unit], outer: Box, inner_m3: Box | None) -> None:
    """Dummy strips: met3 frame (unless a sheet covers it: inner_m3 None), met4 frame over strips and
    band, tie via3 in the band at capm.5 from the strips."""
    strips = (min(u.box[0] for u in ring), min(u.box[1] for u in ring),
              max(u.box[2] for u in ring), max(u.box[3] for u in ring))
    if inner_m3 is not None:
        _frame(cell, outer, inner_m3, "met3")
    _frame(cell, outer, grow(strips, -DUMMY_W + M4_INSET), "met4")
    b = grow(strips, R.CAPM_VIA3_SPACE - R.M3_ENC_VIA3_1DIR)
    e, e_end = R.M3_ENC_VIA3_1DIR, R.M3_ENC_VIA3_1DIR + R.VIA3_SPACE
    for box, ex, ey in (((outer[0], outer[1], outer[2], b[1]), e, e), ((outer[0], b[3], outer[2], outer[3]), e, e),
                        ((outer[0], b[1], b[0], b[3]), e, e_end), ((b[2], b[1], outer[2], b[3]), e, e_end)):
        cuts(cell, "via3", box, R.VIA3, PLATE_VIA3_SPACE, ex, ey)
    for u in ring:
        _plate(cell, u.box)


def draw_a1(cell: gdstk.Cell, f: Floor) -> Box:
    """C1 array: one met3 sheet (VSS) under everything, XIN met4 sheet; return the XIN sheet box."""
    units = [u for u in f.units if u.array == "A1"]
    rect(cell, "met3", f.a1_outer)
    for u in units:
        if not u.ring:
            _plate(cell, u.box)
    _ring_tie(cell, [u for u in units if u.ring], f.a1_outer, None)
    return rect(cell, "met4", grow(f.a1_active, -M4_INSET))


def _tab(cell: gdstk.Cell, u: Unit) -> tuple[float, float, Box | None]:
    """Island, tab and via2 of an A2 unit (+ tie via3 and met4 patch for a dummy).

    Return the via2 centre and, for a dummy, the bbox of its met4 (to cut out of the XOUT sheet).
    """
    x0, y0, x1, _ = u.box
    cx = snap((x0 + x1) / 2)
    rect(cell, "met3", grow(u.box, R.M3_ENC_CAPM))
    vx0 = snap(cx + DUMMY_VIA3_DX)
    right = vx0 + R.VIA3 + R.M3_ENC_VIA3_1DIR if u.group == "D" else cx + TAB_W / 2
    rect(cell, "met3", (cx - TAB_W / 2, y0 - TAB_DEPTH, right, y0))
    vy1 = snap(y0 - CAPM_VIA2_SPACE)
    rect(cell, "via2", (cx - R.VIA2 / 2, vy1 - R.VIA2, cx + R.VIA2 / 2, vy1))
    patch = None
    if u.group == "D":
        vy = snap(y0 - R.CAPM_VIA3_SPACE)
        v3 = rect(cell, "via3", (vx0, vy - R.VIA3, vx0 + R.VIA3, vy))
        top = rect(cell, "met4", grow(u.box, -M4_INSET))
        pad = grow(v3, M4_INSET)
        pad = rect(cell, "met4", (pad[0], pad[1], pad[2], y0 + M4_INSET + R.M4_MIN_W))
        patch = (top[0], pad[1], top[2], top[3])
    return cx, snap(vy1 - R.VIA2 / 2), patch


def track_y(p: Plan, row_y0: float, net: str) -> float:
    """Bottom y of the met1 track of `net` under an A2 row whose plates start at row_y0."""
    return snap(row_y0 + TRACK_OFF + bus_nets(p).index(net) * TRACK_PITCH)


def bus_x(f: Floor, net: str) -> float:
    """Left x of the vertical met2 bus of `net`."""
    return snap(f.a2_outer[2] + MARGIN + bus_nets(f.plan).index(net) * BUS_PITCH)


def draw_a2(cell: gdstk.Cell, f: Floor) -> tuple[Box, dict]:
    """C2F + trim array with its routing to the buses; return (XOUT sheet box, {net: (lowest, highest)
    track bottom y})."""
    p = f.plan
    units = [u for u in f.units if u.array == "A2"]
    inner = [u for u in units if not u.ring]
    ring = [u for u in units if u.ring]
    sheet = grow(f.a2_active, -M4_INSET)
    holes, tops, rows = [], {}, {}
    for u in inner:
        _plate(cell, u.box)
        cx, cy, patch = _tab(cell, u)
        net = bottom_net(u.group)
        rows.setdefault(u.box[1], set()).add(net)
        ty = track_y(p, u.box[1], net)
        rect(cell, "met2", (cx - STUB_W / 2, cy - STUB_W / 2, cx + STUB_W / 2, ty + TRACK_W))
        rect(cell, "via", (cx - R.VIA1 / 2, ty + (TRACK_W - R.VIA1) / 2, cx + R.VIA1 / 2, ty + (TRACK_W + R.VIA1) / 2))
        if patch is not None:
            holes.append(grow(patch, M4_WIDE_SPACE))
    for y0, nets in rows.items():
        for net in nets:
            ty = track_y(p, y0, net)
            rect(cell, "met1", (f.a2_active[0], ty, bus_x(f, net) + BUS_W, ty + TRACK_W))
            bx = bus_x(f, net) + (BUS_W - R.VIA1) / 2
            rect(cell, "via", (bx, ty + (TRACK_W - R.VIA1) / 2, bx + R.VIA1, ty + (TRACK_W + R.VIA1) / 2))
            lo, hi = tops.get(net, (ty, ty))
            tops[net] = (min(lo, ty), max(hi, ty))
    inner_m3 = grow(f.a2_active, GAP_SEPARATE - R.M3_ENC_CAPM)
    inner_m3 = (inner_m3[0], f.a2_active[1] - GAP_TAB + R.M3_ENC_CAPM, inner_m3[2], inner_m3[3])
    _ring_tie(cell, ring, f.a2_outer, inner_m3)
    shape = [gdstk.rectangle(sheet[:2], sheet[2:])]
    if holes:
        shape = gdstk.boolean(shape, [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not")
    lay, dt = R.DRAW["met4"]
    for poly in shape:
        cell.add(gdstk.Polygon([(snap(x), snap(y)) for x, y in poly.points], layer=lay, datatype=dt))
    return sheet, tops


# ---- drawing: switches -------------------------------------------------------------------------
def _copy(cell: gdstk.Cell, src: gdstk.Cell, dx: float, dy: float) -> None:
    """Copy the drawing polygons of `src` (not pin shapes, not labels) into `cell`, moved by dx, dy."""
    for poly in src.get_polygons():
        if poly.datatype != PIN_DATATYPE:
            cell.add(gdstk.Polygon([(snap(x + dx), snap(y + dy)) for x, y in poly.points],
                                   layer=poly.layer, datatype=poly.datatype))


def _move(box: Box, dx: float, dy: float) -> Box:
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def _place_switches(cell: gdstk.Cell, f: Floor) -> list:
    """Switch cells stacked top (bit bits-1) to bottom (bit 0) under A1; return [(k, pins, box)]."""
    x_left = snap(bus_x(f, bus_nets(f.plan)[-1]) + BUS_W + 2 * MARGIN + TAP_STRIP_W)
    y = snap(f.a1_outer[1] - 2 * MARGIN - TAP_STRIP_W)
    placed = []
    for k in reversed(range(f.plan.bits)):
        w, nf = switch_size(k)
        d = nfet_01v8(w, SW_L_UM, nf)
        x0, y0, x1, y1 = bbox(d.cell)
        dx, dy = snap(x_left - x0), snap(y - y1)
        _copy(cell, d.cell, dx, dy)
        placed.append((k, {n: _move(pin.box, dx, dy) for n, pin in d.pins.items()},
                       _move((x0, y0, x1, y1), dx, dy)))
        y = snap(y - (y1 - y0) - SW_GAP)
    return placed


def _link(cell: gdstk.Cell, f: Floor, net: str, yc: float, x_pad: float) -> None:
    """met3 line at height yc from bus `net` (via2) to a met2 pad at x_pad (via2): crosses the other
    met2 buses on met3."""
    bx = bus_x(f, net)
    h = BUS_W / 2
    rect(cell, "met3", (bx, yc - h, x_pad + BUS_W, yc + h))
    for x in (bx, x_pad):
        rect(cell, "met2", (x, yc - h, x + BUS_W, yc + h))
        rect(cell, "via2", (x + h - R.VIA2 / 2, yc - R.VIA2 / 2, x + h + R.VIA2 / 2, yc + R.VIA2 / 2))


def draw_switches(cell: gdstk.Cell, f: Floor, spans: dict) -> dict:
    """Switch column under A1 in a p-tap ring, linked to the buses; draws the buses. Return pin boxes.

    spans: {net: (lowest, highest) track bottom y} from the A2 routing.
    """
    placed = _place_switches(cell, f)
    cells_box = (min(b[0] for _, _, b in placed), min(b[1] for _, _, b in placed),
                 max(b[2] for _, _, b in placed), max(b[3] for _, _, b in placed))
    pad_x0 = snap(cells_box[2] + MARGIN / 2)
    inner = (snap(cells_box[0] - MARGIN), snap(cells_box[1] - MARGIN),
             snap(pad_x0 + TRACK_W + MARGIN), snap(cells_box[3] + MARGIN))
    draw_ring(cell, inner, "p")
    ring = ring_boxes(inner)
    x_land = snap(bus_x(f, bus_nets(f.plan)[-1]) + BUS_PITCH)
    pins, lo = {}, dict(spans)
    for k, pn, _ in placed:
        s, b, g, dr = pn["S"], pn["B"], pn["G"], pn["D"]
        rect(cell, "met1", (s[0], b[3], s[2], s[1]))                      # S to body tap
        rect(cell, "met1", (ring[2][0], s[1], s[0], s[3]))                # S to the ring (VSS)
        pins[f"G{k}"] = _gate_out(cell, g, pad_x0, ring[3][2])
        yc = snap((dr[1] + dr[3]) / 2)
        _link(cell, f, f"nt{k}", yc, x_land)
        rect(cell, "met2", (x_land, yc - BUS_W / 2, dr[0] + BUS_W, yc + BUS_W / 2))
        lo[f"nt{k}"] = (min(lo[f"nt{k}"][0], yc - BUS_W / 2), lo[f"nt{k}"][1])
    corner = (ring[2][0], ring[0][1], ring[2][2], ring[0][3])            # ring's lower-left corner
    yv = snap((corner[1] + corner[3]) / 2)
    _link(cell, f, "VSS", yv, corner[0])
    rect(cell, "via", grow(corner, -(TAP_STRIP_W - R.VIA1) / 2))
    lo["VSS"] = (min(lo["VSS"][0], yv - BUS_W / 2), max(lo["VSS"][1], f.a1_outer[3] - TRACK_W))
    for net, (y0, y1) in lo.items():
        bx = bus_x(f, net)
        rect(cell, "met2", (bx, y0, bx + BUS_W, y1 + TRACK_W))
    pins["VSS"] = ring[0]
    return pins


def _gate_out(cell: gdstk.Cell, g: Box, pad_x0: float, x_out: float) -> Box:
    """G bar -> met1 pad right of the cell -> via1 -> met2 out past the ring; return the met2 pin box."""
    yc = snap((g[1] + g[3]) / 2)
    rect(cell, "met1", (g[2] - R.M1_MIN_W, g[1], pad_x0 + TRACK_W, g[3]))
    pad = rect(cell, "met1", (pad_x0, yc - TRACK_W / 2, pad_x0 + TRACK_W, yc + TRACK_W / 2))
    rect(cell, "via", grow(pad, -(TRACK_W - R.VIA1) / 2))
    return rect(cell, "met2", (pad[0], pad[1], x_out + PIN_L, pad[3]))


def draw_joint(cell: gdstk.Cell, f: Floor) -> None:
    """met3 from the A2 frame over the bus column to the A1 sheet (VSS), via2 onto the VSS bus."""
    j = (f.a2_outer[2] - BAND, f.a1_outer[1], f.a1_outer[0] + BAND, f.a1_outer[3])
    rect(cell, "met3", j)
    bx = bus_x(f, "VSS")
    cuts(cell, "via2", (bx, j[1], bx + BUS_W, j[3]), R.VIA2, PLATE_VIA3_SPACE,
         (BUS_W - R.VIA2) / 2, R.M2_ENC_VIA2_1DIR)


# ---- the cell ----------------------------------------------------------------------------------
def cap_bank(name: str = CELL) -> Drawn:
    """The bank cell from the spec. Pins XIN XOUT (met4), G0..G4 (met2), VSS (met1 guard ring bottom)."""
    return draw(floorplan(plan()), name)


def draw(f: Floor, name: str = CELL) -> Drawn:
    """Draw a floorplan (tests plant faults by editing one); the reference netlist comes from f.plan."""
    p = f.plan
    cell = gdstk.Cell(name)
    xout, tops = draw_a2(cell, f)
    xin = draw_a1(cell, f)
    draw_joint(cell, f)
    sw = draw_switches(cell, f, tops)
    pins = {"XIN": label(cell, "XIN", "met4", _corner(xin)), "XOUT": label(cell, "XOUT", "met4", _corner(xout))}
    for k in range(p.bits):
        pins[f"G{k}"] = label(cell, f"G{k}", "met2", sw[f"G{k}"])
    pins["VSS"] = label(cell, "VSS", "met1", sw["VSS"])
    return Drawn(cell, pins, netlist_text(p, f, name))


def _corner(sheet: Box) -> Box:
    """A small pin box in the top-left corner of a met4 sheet (a pin shape over a sheet hole would
    read as metal and short the hole's dummy to the sheet)."""
    return (sheet[0], sheet[3] - PIN_L, sheet[0] + PIN_L, sheet[3])


def ports(p: Plan) -> list[str]:
    return ["XIN", "XOUT", *[f"G{k}" for k in range(p.bits)], "VSS"]


def dummy_sizes(f: Floor) -> list[tuple[float, float]]:
    """(W, L) in um of every dummy plate, W along x."""
    return [(snap(u.box[2] - u.box[0]), snap(u.box[3] - u.box[1])) for u in f.units if u.group == "D"]


def area_figures(f: Floor, drawn_box: Box) -> dict:
    """Capacitor (active plate) area, dummy plate area, drawn bbox area (um^2) and the efficiency."""
    plates = sum((u.box[2] - u.box[0]) * (u.box[3] - u.box[1]) for u in f.units if u.group != "D")
    dummies = sum(w * l for w, l in dummy_sizes(f))
    drawn = (drawn_box[2] - drawn_box[0]) * (drawn_box[3] - drawn_box[1])
    return {"cap_um2": plates, "dummy_um2": dummies, "drawn_um2": drawn, "efficiency": plates / drawn}


def netlist_text(p: Plan, f: Floor, name: str = CELL) -> str:
    """The bank's SPICE subcircuit (netlist/cap_bank.spice), with the sizing in the header comment."""
    u = fmt(p.side_um)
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
        f"* One MiM unit for every bank: W = L = {u} um, C = Ca (W + dw)^2 = {cu / FF:.1f} fF "
        f"(Ca {p.c_unit_f / (p.side_um + MIM_DW_UM) ** 2 / FF:.2f} fF/um^2, dw {MIM_DW_UM} um, kit tt);",
        f"*   spec trim LSB {p.trim_lsb_f / FF:.1f} fF.",
        f"* C1  = {p.n_c1} units = {p.n_c1 * cu / PF:.3f} pF (spec MiM part of C1 {p.mim_c1_f / PF:.3f} pF), "
        "bottom plates (met3) on VSS.",
        f"* C2F = {p.n_c2f} units = {p.n_c2f * cu / PF:.3f} pF (spec MiM part of C2 at code 0 "
        f"{p.mim_c2_fixed_f / PF:.3f} pF), bottom on VSS.",
        f"* Trim: bit k = 2^k units, top plate on XOUT, bottom on ntk; code {n_trim} adds {n_trim * cu / PF:.3f} pF.",
        f"*   Switch k: nfet_01v8 W = {fmt(SW_W_LSB_UM)} um * 2^k, L = {fmt(SW_L_UM)} (equal w Ron C for all bits).",
        f"* Layout: C2F + trim interleaved in a {cols} x {rows} common-centroid array (bit 0 in the centre, every",
        "*   bit's centroid on the centre); C1 in its own array; dummy strips (both plates VSS) ring both arrays",
        "*   and one interior dummy fills the C2 array. Dummies are listed so that LVS sees every plate.",
    ]
    lines = [f"XC1 XIN VSS {MIM} W={u} L={u} m={p.n_c1}",
             f"XC2F XOUT VSS {MIM} W={u} L={u} m={p.n_c2f}"]
    lines += [f"XCT{k} XOUT nt{k} {MIM} W={u} L={u} m={2 ** k}" for k in range(p.bits)]
    sizes: dict[tuple[float, float], int] = {}
    for s in dummy_sizes(f):
        sizes[s] = sizes.get(s, 0) + 1
    lines += [f"XD{i} VSS VSS {MIM} W={fmt(w)} L={fmt(l)} m={n}" for i, ((w, l), n) in enumerate(sorted(sizes.items()))]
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
        print(f"wrote {gds.name}: drawn {fig['drawn_um2']:.0f} um^2, capacitor {fig['cap_um2']:.0f} um^2, "
              f"efficiency {fig['efficiency']:.3f}")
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
