"""cap_bank sizes and floorplan from the spec (no drawing). Drawn by cap_bank_draw.py (body: trim array,
ring, buses, switches, drops) and cap_bank_canopy.py (the large plates and their straps); the cell and its
netlist are whirlo/layout/cap_bank.py.

Two parts:
  body   the trim array A2 (5-bit binary trim + a few C2F units filling the odd x odd grid, one unit size =
         the trim LSB, common centroid) in a ring of dummy segments, the bottom-plate buses and the trim
         switches below it, the XIN / XOUT drops and all pins on its bottom edge.
  canopy the large plates: C1 split in plates C1a, C1b (XIN) and the rest of C2's fixed part C2P (XOUT), all
         of one height, bottom plates (met3) on VSS. They need no unit array (no ratio to hold), so they are
         drawn whole (plate efficiency ~0.97) and the top cell puts circuit islands under them (capm.10: an
         island lies wholly inside one plate; only met2 crosses a plate edge). Their placement comes from the
         top cell's floorplan; standalone they sit in a row under the body (default_canopy).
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
ASPECT_MAX = 20.0         # capm.6: plate length / width at most (the rule's value is not published; the
                          # lead's figure). capm.12 (max plate area) has no published value either.
SW_W_LSB_UM = 0.84        # bit-0 switch width; bit k is 2^k x so w*Ron*C (the bit's Q ~ 24) is the same for all
SW_FINGER_MAX_UM = 1.68   # finger width cap: keeps the switch cells short
SW_L_UM = R.POLY_MIN_W    # minimum L: lowest Ron per width
A2_GRID = (7, 5)          # A2 columns x rows (odd x odd): 35 slots = 31 trim units + 4 C2F units, no dummy
CANOPY_H = 60.0           # height of every large plate: islands up to ~57 um tall fit under one
C1_SPLIT = (0.43, 0.57)   # C1 plates (left to right) as fractions of C1: C1a holds amp_loop, C1b ptat_bias
SPLIT_TOL = 1e-9           # C1_SPLIT must add up to 1 within this
XOUT_COL = 0              # the XOUT tongue leaves A2 right of this column (over plate C2P, left in the top)
DUMMY_W = R.CAPM_MIN_W    # ring dummy segment width (capm.1); one segment per unit edge keeps capm.6

# ---- derived sizes (um) --------------------------------------------------------------------------
VIA3_PITCH = 1.2                                              # sparse via3 (mimcc) in capm
PLATE_VIA3_ENC = 2 * R.CAPM_ENC_VIA3                          # via3 well inside capm (capm.4 is 0.14)
M4_INSET = R.CAPM_ENC_VIA3                                    # met4 sheet edge inside the plates
# Column gap of A2: separate met3 islands (capm.3 + capm.2b + capm.3; capm.3 + capm.11 Magic).
GAP_X = snap_up(max(2 * R.M3_ENC_CAPM + R.CAPM_2B_SPACE, R.M3_ENC_CAPM + R.CAPM_M3_SPACE))
# Tab below a unit: its via2 at capm.8 from the plate (Magic measures from the via2 grown by via2.4, 0.04),
# met3 enclosure via2.5 below it.
CAPM_VIA2_MAGIC = R.CAPM_VIA2_SPACE + R.M2_ENC_VIA2
TAB_DEPTH = snap_up(CAPM_VIA2_MAGIC + R.VIA2 + R.M3_ENC_VIA2_1DIR)
TAB_W = snap_up(R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR + 2 * R.GRID)
# Row gap: the tab, then capm.11 (Magic 1.34) to the plate below; at least the column gap.
GAP_Y = snap_up(max(TAB_DEPTH + R.CAPM_M3_SPACE, GAP_X))
# Bottom-plate routing: met2 tracks under the units (met2 may cross plate edges), one x slot per net.
TRACK_W = snap_up(max(R.VIA2 + 2 * R.M2_ENC_VIA2, R.VIA1 + 2 * R.M2_ENC_VIA1))
TRACK_PITCH = snap_up(TRACK_W + R.M2_SPACE)
TRACK_X0 = 1.0                                                # first track from the unit's left edge
# Ring: via3 tie of each segment in the band outside it (capm.5), met3 frame under segments and band.
BAND = snap_up(R.CAPM_VIA3_SPACE + R.VIA3 + R.M3_ENC_VIA3_1DIR)
# Buses (met1) below the ring: one per bottom-plate net, the tracks land on them with a via1.
BUS_W = snap_up(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR)
BUS_PITCH = snap_up(BUS_W + R.M1_SPACE)
STUB_W = snap_up(R.VIA1 + 2 * R.M2_ENC_VIA1_1DIR)             # met2 lanes from switches and drops
# XIN / XOUT drops: met3 pad (m3.6 area) with via3 and via2, met2 pin down to the edge.
DROP = snap_up(max(R.VIA3 + 2 * R.M3_ENC_VIA3_1DIR, R.VIA2 + 2 * R.M3_ENC_VIA2_1DIR, R.M4_MIN_W,
                   math.sqrt(R.M3_MIN_AREA)))
TONGUE_W = snap(GAP_X - 2 * R.M4_WIDE_SPACE)                  # XOUT met4 tongue between two ring segments
STRAP_W = 2.0                              # met3 / met4 straps between canopy and body
PIN_W = 1.0                                # met2 pin width at the bottom edge (XIN, XOUT, VSS)
MARGIN = 1.0                               # clearance between parts (frame, buses, switch row, edge)
SW_PITCH = 8.0                             # switch cells along the switch row
SW_START = 12.0                            # first switch this far right of the XIN drop
PIN_L = 1.0                                # pin shape length at the bank's bottom edge
PIN_DATATYPE = 16                          # xx/16: pin shapes of primitives, not copied into this cell
CANOPY_GAP = 12.0                          # standalone: body bottom edge to the canopy (the top's H0)
CANOPY_SPACE = 3.0                         # standalone: between canopy plates (the top's V channels)
FF = 1e-15                                 # farad per fF (netlist header)
PF = 1e-12                                 # farad per pF (netlist header)


@dataclass(frozen=True)
class Plate:
    """One large plate of the canopy: name, group (C1: top plate XIN, C2P: top plate XOUT), W x H (um)."""
    name: str
    group: str
    w: float
    h: float


@dataclass(frozen=True)
class Plan:
    """Bank sizes from the spec: A2 unit side (um), unit C (F), trim bits, A2 grid, C2F units in A2, the
    canopy plates, and the MiM targets (F)."""
    side_um: float
    c_unit_f: float
    bits: int
    grid: tuple
    n_c2a: int
    plates: tuple
    mim_c1_f: float
    mim_c2_fixed_f: float
    trim_lsb_f: float

    def c_of(self, group: str) -> float:
        """Model C (F) of the canopy plates of `group`."""
        return sum(plate_c(p.w, p.h) for p in self.plates if p.group == group)

    @property
    def c1_f(self) -> float:
        return self.c_of("C1")

    @property
    def c2_fixed_f(self) -> float:
        return self.c_of("C2P") + self.n_c2a * self.c_unit_f


def _ca() -> float:
    from whirlo.spec import load_spec
    return load_spec().design["mim_f_per_um2"]


def plate_c(w: float, h: float, ca: float | None = None) -> float:
    """C (F) of a MiM plate W x H um: Ca (W + dw)(H + dw) (kit model, tt)."""
    return (ca or _ca()) * (w + MIM_DW_UM) * (h + MIM_DW_UM)


def unit_c(side_um: float, ca: float | None = None) -> float:
    """C (F) of one square MiM of capm side `side_um`."""
    return plate_c(side_um, side_um, ca)


def width_for(c_f: float, h: float, ca: float) -> float:
    """Plate width (um, grid) that gives C = c_f at height h."""
    return snap(c_f / (ca * (h + MIM_DW_UM)) - MIM_DW_UM)


def plan() -> Plan:
    """Unit side so that one unit = the spec's trim LSB; A2 = trim units + C2F units filling A2_GRID; the
    canopy: C1 in C1_SPLIT plates and C2's fixed part left after A2 in one plate, all CANOPY_H tall."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import loads
    from whirlo.spec import load_spec

    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    ca = d["mim_f_per_um2"]
    bits = int(d["trim_bits"])
    side = snap(math.sqrt(d["trim_lsb_f"] / ca) - MIM_DW_UM)
    c_unit = unit_c(side, ca)
    cols, rows = A2_GRID
    n_c2a = cols * rows - (2 ** bits - 1)
    if cols % 2 == 0 or rows % 2 == 0 or n_c2a < 0:
        raise ValueError(f"A2_GRID {A2_GRID} must be odd x odd with at least {2 ** bits - 1} slots")
    c2p = ld["mim_c2_fixed_f"] - n_c2a * c_unit
    if c2p <= 0:
        raise ValueError(f"{n_c2a} C2F units in A2 exceed C2's fixed part {ld['mim_c2_fixed_f']}")
    if abs(sum(C1_SPLIT) - 1) > SPLIT_TOL:
        raise ValueError(f"C1_SPLIT {C1_SPLIT} must add up to 1")
    plates = [Plate("C2P", "C2P", width_for(c2p, CANOPY_H, ca), CANOPY_H)]
    plates += [Plate(f"C1{chr(ord('a') + i)}", "C1", width_for(ld["mim_c1_f"] * s, CANOPY_H, ca), CANOPY_H)
               for i, s in enumerate(C1_SPLIT)]
    for p in plates:
        if max(p.w, p.h) > ASPECT_MAX * min(p.w, p.h):
            raise ValueError(f"plate {p.name} {p.w} x {p.h} um breaks capm.6 (aspect {ASPECT_MAX})")
    return Plan(side, c_unit, bits, (cols, rows), n_c2a, tuple(plates), ld["mim_c1_f"],
                ld["mim_c2_fixed_f"], d["trim_lsb_f"])


def trim_group(k: int) -> str:
    return f"T{k}"


def switch_size(k: int) -> tuple[float, int]:
    """Finger width (um) and finger count of bit k's switch (total W = SW_W_LSB_UM * 2^k)."""
    total = SW_W_LSB_UM * 2 ** k
    nf = max(1, math.ceil(round(total / SW_FINGER_MAX_UM, 6)))
    return snap(total / nf), nf


# ---- common centroid -----------------------------------------------------------------------------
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
    groups = {g: n for g, n in counts.items() if g != "T0" and n}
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


# ---- body floorplan ------------------------------------------------------------------------------
@dataclass
class Unit:
    """One plate of A2 or of the ring (capm box, um): group (C2F, Tk, D = ring dummy), grid column."""
    box: Box
    group: str
    col: int = -1


@dataclass
class Floor:
    """The body placed (cell coordinates, A2's lower-left unit at the origin) and the canopy plates."""
    plan: Plan
    units: list = field(default_factory=list)     # A2 units and ring segments
    a2_active: Box = (0.0, 0.0, 0.0, 0.0)
    slots: dict = field(default_factory=dict)     # A2 (i, j) -> group
    frame: Box = (0.0, 0.0, 0.0, 0.0)             # ring met3 frame, outer edge
    bus_y: dict = field(default_factory=dict)     # net -> bus bottom y
    sw_y: float = 0.0                             # switch row: top of the cells
    x_out: float = 0.0                            # XOUT drop / tongue centre x
    x_in: float = 0.0                             # XIN drop centre x
    drop_y: float = 0.0                           # drop pads' centre y
    bottom: float = 0.0                           # the body's bottom edge (pins end there)
    canopy: dict = field(default_factory=dict)    # plate name -> capm box (cell coordinates)
    ties: list = field(default_factory=list)      # (x, plate edge y, side "B"/"T"): VSS via2 just outside a
                                                  # plate edge onto the top's met2 VSS stub of an island

    @property
    def body(self) -> Box:
        """The body's box (what the top cell routes around; the canopy lies outside it)."""
        return (self.frame[0], self.bottom, self.frame[2], self.frame[3])


def pitch(p: Plan) -> tuple[float, float]:
    return snap(p.side_um + GAP_X), snap(p.side_um + GAP_Y)


def bus_nets(p: Plan) -> list[str]:
    """Bottom-plate nets of A2 in bus and track order: VSS, nt0 .. nt{bits-1}."""
    return ["VSS"] + [f"nt{k}" for k in range(p.bits)]


def bottom_net(group: str) -> str:
    """Net of a plate's bottom (met3) by group."""
    return f"nt{group[1:]}" if group.startswith("T") else "VSS"


def top_net(group: str) -> str:
    """Net of a plate's top (capm, met4) by group."""
    return {"C1": "XIN", "D": "VSS"}.get(group, "XOUT")


def track_x(f: Floor, col: int, net: str) -> float:
    """Centre x of the met2 track of `net` under column `col`."""
    px, _ = pitch(f.plan)
    return snap(col * px + TRACK_X0 + TRACK_W / 2 + bus_nets(f.plan).index(net) * TRACK_PITCH)


def _ring(f: Floor) -> list[Unit]:
    """One dummy segment beside every outer unit edge, at the array's gaps (segments share the met3 frame)."""
    cols, rows = f.plan.grid
    u = f.plan.side_um
    px, py = pitch(f.plan)
    a = f.a2_active
    out = []
    for c in range(cols):
        x = snap(c * px)
        out.append(Unit((x, snap(a[3] + GAP_X), snap(x + u), snap(a[3] + GAP_X + DUMMY_W)), "D", c))
        out.append(Unit((x, snap(-GAP_Y - DUMMY_W), snap(x + u), snap(-GAP_Y)), "D", c))
    for r in range(rows):
        y = snap(r * py)
        out.append(Unit((snap(-GAP_X - DUMMY_W), y, snap(-GAP_X), snap(y + u)), "D"))
        out.append(Unit((snap(a[2] + GAP_X), y, snap(a[2] + GAP_X + DUMMY_W), snap(y + u)), "D"))
    return out


def floorplan(p: Plan) -> Floor:
    """Place A2 at the origin, the ring, the buses, the switch row and the drops below it; the canopy in
    its standalone default (default_canopy)."""
    f = Floor(p)
    cols, rows = p.grid
    u = p.side_um
    px, py = pitch(p)
    counts = {"C2F": p.n_c2a, **{trim_group(k): 2 ** k for k in range(p.bits)}}
    f.slots = assign_c2(cols, rows, counts, (px, py))
    for (i, j), g in f.slots.items():
        c, r = i + cols // 2, j + rows // 2
        x, y = snap(c * px), snap(r * py)
        f.units.append(Unit((x, y, snap(x + u), snap(y + u)), g, c))
    f.a2_active = (0.0, 0.0, snap((cols - 1) * px + u), snap((rows - 1) * py + u))
    ring = _ring(f)
    f.units += ring
    strips = (min(s.box[0] for s in ring), min(s.box[1] for s in ring), max(s.box[2] for s in ring),
              max(s.box[3] for s in ring))
    f.frame = grow(strips, BAND)
    y = snap(f.frame[1] - MARGIN)
    for net in bus_nets(p):
        y = snap(y - BUS_W)
        f.bus_y[net] = y
        y = snap(y - R.M1_SPACE)
    f.sw_y = snap(y - MARGIN)
    f.x_out = snap((XOUT_COL + 1) * px - GAP_X / 2)
    f.x_in = snap(f.x_out + px)
    f.drop_y = snap(f.sw_y - DROP / 2)
    f.bottom = snap(f.sw_y - SW_CELL_H - MARGIN - PIN_L)
    f.canopy = default_canopy(f)
    return f


SW_CELL_H = 3.2                # switch cell height budget (nfet_01v8 with its tap, mirrored; checked)


def default_canopy(f: Floor) -> dict:
    """Standalone canopy: the plates in a row CANOPY_GAP under the body, C2P centred under the drops."""
    p = f.plan
    top = snap(f.bottom - CANOPY_GAP)
    c2p = next(q for q in p.plates if q.group == "C2P")
    x = snap((f.x_out + f.x_in) / 2 - c2p.w / 2)
    out = {}
    for q in p.plates:
        out[q.name] = (x, snap(top - q.h), snap(x + q.w), top)
        x = snap(x + q.w + CANOPY_SPACE)
    return out
