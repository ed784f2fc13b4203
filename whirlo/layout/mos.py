"""Multi-finger MOSFETs: nfet_01v8, nfet_01v8_lvt, pfet_01v8 (gdstk, um).

Geometry (diffusion lower-left at the origin, gates vertical):
  columns 0..nf of S/D contacts (even = S, odd = D) alternate with nf poly gates;
  S strips (met1) run down to a met1 S bus under the device; D strips carry via1 to one met2 plate;
  gates join in a poly bar above the diffusion, contacted to a met1 G bar;
  a contacted tap strip under the S bus is the body B (p-tap for nfet; n-tap in the nwell for pfet,
  which also gets a p-tap VSUB below its nwell so that every cell taps the substrate, LU.2).
Pins: D (met2), G (met1), S (met1), B (met1) [+ VSUB (met1) for pfet].
"""
from __future__ import annotations

from dataclasses import dataclass

import gdstk

from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, cuts, fmt, grow, label, rect, snap, snap_up, subckt
from whirlo.layout.tap import TAP_STRIP_W, tap_strip

# Contact column: licon flanked by the licon-to-gate space on both sides (licon.11).
SD_W = R.LICON + 2 * R.LICON_GATE_SPACE
# Diffusion beyond the outer gates: contact column plus diff enclosure, at least poly.7.
END_W = max(R.DIFF_ENC_LICON_1DIR + R.LICON + R.LICON_GATE_SPACE, R.DIFF_EXT_GATE)
# S/D met1 strip width: holds mcon (m1.4) and via1 (via.4a) with enclosure on both sides.
STRIP_W = snap_up(max(R.MCON + 2 * R.M1_ENC_MCON, R.VIA1 + 2 * R.M1_ENC_VIA1))
# Minimum S/D strip length: via1 with its 0.085 end enclosure (via.5a) and m1 min area (m1.6).
STRIP_MIN_L = snap_up(max(R.VIA1 + 2 * R.M1_ENC_VIA1_1DIR, R.M1_MIN_AREA / STRIP_W))
BUS_W = STRIP_W                   # S bus height (met1)

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
          "pfet": "sky130_fd_pr__pfet_01v8"}


@dataclass(frozen=True)
class MosParams:
    """Finger width w_um, length l_um, finger count nf; validated on creation."""
    w_um: float = 1.0
    l_um: float = 0.15
    nf: int = 1

    def __post_init__(self):
        if self.w_um < R.FET_MIN_W or self.w_um > R.LU_TAP_DIST / 2:
            raise ValueError(f"finger width {self.w_um} um outside {R.FET_MIN_W}..{R.LU_TAP_DIST / 2}")
        if self.l_um < R.POLY_MIN_W:
            raise ValueError(f"L {self.l_um} um < {R.POLY_MIN_W} (poly.1a)")
        if self.nf < 1 or int(self.nf) != self.nf:
            raise ValueError(f"nf must be a positive integer, not {self.nf}")
        if snap(self.w_um) != self.w_um or snap(self.l_um) != self.l_um:
            raise ValueError("W and L must be on the 5 nm grid")


def _col_x(p: MosParams, i: int) -> float:
    """Centre x of contact column i."""
    return snap(END_W - R.LICON_GATE_SPACE - R.LICON / 2 + i * (p.l_um + SD_W))


def _gate_x(p: MosParams, j: int) -> float:
    """Left x of gate j."""
    return snap(END_W + j * (p.l_um + SD_W))


def _sd_column(cell: gdstk.Cell, p: MosParams, i: int) -> Box:
    """Contacts of column i (licon, li1, mcon); return the met1 strip box (not yet drawn)."""
    cx = _col_x(p, i)
    col = (cx - R.LICON / 2, 0.0, cx + R.LICON / 2, p.w_um)
    lic = cuts(cell, "licon1", col, R.LICON, R.LICON_SPACE, 0.0, R.DIFF_ENC_LICON_1DIR)
    li = rect(cell, "li1", grow(lic, 0.0, R.LI_ENC_LICON_1DIR))
    mc = cuts(cell, "mcon", li, R.MCON, R.MCON_SPACE, 0.0, R.M1_ENC_MCON_1DIR)
    m1 = grow(mc, (STRIP_W - R.MCON) / 2, R.M1_ENC_MCON_1DIR)
    short = STRIP_MIN_L - (m1[3] - m1[1])
    return grow(m1, 0.0, short / 2) if short > 0 else m1


def _gate_bar(cell: gdstk.Cell, p: MosParams, y0: float) -> Box:
    """Poly fingers and their contacted bar with licon bottom at y0; return the G met1 box."""
    x0, x1 = _gate_x(p, 0), _gate_x(p, p.nf - 1) + p.l_um
    need = R.LICON + 2 * R.POLY_ENC_LICON_1DIR
    if x1 - x0 < need:
        x0, x1 = (x0 + x1 - need) / 2, (x0 + x1 + need) / 2
    bar = rect(cell, "poly", (x0, y0 - R.POLY_ENC_LICON, x1, y0 + R.LICON + R.POLY_ENC_LICON))
    for j in range(p.nf):
        g = _gate_x(p, j)
        rect(cell, "poly", (g, -R.POLY_ENDCAP, g + p.l_um, bar[1]))
    lic = cuts(cell, "licon1", bar, R.LICON, R.LICON_SPACE, R.POLY_ENC_LICON_1DIR, R.POLY_ENC_LICON)
    rect(cell, "npc", grow(lic, R.NPC_ENC_POLY_LICON))
    li = rect(cell, "li1", grow(lic, R.LI_ENC_LICON_1DIR, 0.0))
    mc = cuts(cell, "mcon", li, R.MCON, R.MCON_SPACE, 0.0, 0.0)
    m1 = grow(mc, R.M1_ENC_MCON_1DIR, R.M1_ENC_MCON)
    need = snap_up(R.M1_MIN_AREA / (m1[3] - m1[1]))
    if m1[2] - m1[0] < need:      # short bar (nf = 1): widen to met1 minimum area (m1.6)
        m1 = (m1[0], m1[1], m1[0] + need, m1[3])
    return rect(cell, "met1", m1)


def _core(cell: gdstk.Cell, p: MosParams, implant: str, bus_w: float = BUS_W) -> dict:
    """Diffusion, contacts, gates, S bus (bus_w tall: a wide source net) and D plate; return pin
    boxes and the S bus box."""
    xd = snap(2 * END_W + p.nf * p.l_um + (p.nf - 1) * SD_W)
    diff = rect(cell, "diff", (0.0, 0.0, xd, p.w_um))
    rect(cell, implant, grow(diff, R.SDM_ENC_DIFF))
    strips = [_sd_column(cell, p, i) for i in range(p.nf + 1)]
    top = max(s[3] for s in strips)
    li_top = p.w_um + R.LI_ENC_LICON_1DIR - R.DIFF_ENC_LICON_1DIR
    # P+ diffusion needs more room to the poly contact (licon.9 + psdm.5a).
    diff_space = R.POLY_LICON_PDIFF_SPACE if implant == "psdm" else R.POLY_LICON_DIFF_SPACE
    y_gate = snap_up(max(p.w_um + diff_space, li_top + R.LI_SPACE,
                         top + R.M1_SPACE + R.M1_ENC_MCON))
    g = _gate_bar(cell, p, y_gate)
    bus_y1 = snap(min(s[1] for s in strips[1::2]) - R.M1_SPACE)
    bus = rect(cell, "met1", (strips[0][0], bus_y1 - max(bus_w, BUS_W), strips[-1][2], bus_y1))
    for s in strips[0::2]:
        rect(cell, "met1", (s[0], bus_y1, s[2], s[3]))
    d_strips = strips[1::2]
    for s in d_strips:
        rect(cell, "met1", s)
        cuts(cell, "via", s, R.VIA1, R.VIA1_SPACE, R.M1_ENC_VIA1, R.M1_ENC_VIA1_1DIR)
    y0, y1 = min(s[1] for s in d_strips), max(s[3] for s in d_strips)
    d = rect(cell, "met2", (d_strips[0][0], y0, d_strips[-1][2], y1))
    return {"D": d, "G": g, "S": bus, "diff": diff}


def _body_tap(cell: gdstk.Cell, s_bus: Box, kind: str) -> tuple[Box, Box]:
    """Tap strip under the S bus (met1 spacing m1.2) and difftap.3 below the diffusion (whose
    bottom is y = 0; a wide finger's centred contacts can leave the bus above it); return
    (tap box, implant box)."""
    y1 = snap(min(s_bus[1] - R.M1_SPACE, -R.DIFF_SPACE))
    box = (s_bus[0], y1 - TAP_STRIP_W, s_bus[2], y1)
    return box, tap_strip(cell, box, kind)


def _abut(cell: gdstk.Cell, layer: str, lower: Box, upper: Box) -> None:
    """Fill the gap between two implant boxes so that they abut (no nsdm/psdm.1 space to meet)."""
    if upper[1] > lower[3]:
        rect(cell, layer, (lower[0], lower[3], lower[2], upper[1]))


def _ref(name: str, ports: list[str], model: str, p: MosParams) -> str:
    """Reference subcircuit: one device line, W = total width (ngbehavior=hsa convention)."""
    line = (f"XM1 D G S B {model} W={fmt(p.w_um * p.nf)} L={fmt(p.l_um)} nf={p.nf}")
    return subckt(name, ports, [line])


def _name(kind: str, p: MosParams) -> str:
    return f"{kind}_w{fmt(p.w_um)}_l{fmt(p.l_um)}_nf{p.nf}".replace(".", "p")


def nmos(p: MosParams, lvt: bool = False, name: str | None = None, bus_w: float = BUS_W) -> Drawn:
    """nfet_01v8 (lvt=False) or nfet_01v8_lvt with a p-tap body strip. Pins D G S B. bus_w: S bus
    height (um), wider for a source current beyond the minimum bus's (whirlo/layout/em.py)."""
    kind = "nfet_lvt" if lvt else "nfet"
    name = name or _name(kind, p)
    cell = gdstk.Cell(name)
    pins = _core(cell, p, "nsdm", bus_w)
    if lvt:
        rect(cell, "lvtn", grow(pins["diff"], R.LVTN_ENC_GATE))
    tap, imp = _body_tap(cell, pins["S"], "p")
    _abut(cell, "psdm", imp, grow(pins["diff"], R.SDM_ENC_DIFF))
    out = {"D": label(cell, "D", "met2", pins["D"]), "G": label(cell, "G", "met1", pins["G"]),
           "S": label(cell, "S", "met1", pins["S"]), "B": label(cell, "B", "met1", tap)}
    return Drawn(cell, out, _ref(name, ["D", "G", "S", "B"], MODELS[kind], p))


def nfet_01v8(w_um: float = 1.0, l_um: float = 0.15, nf: int = 1, name: str | None = None) -> Drawn:
    """nfet_01v8, finger width w_um, length l_um, nf fingers. Pins D G S B (B = p-tap = substrate)."""
    return nmos(MosParams(w_um, l_um, nf), lvt=False, name=name)


def nfet_01v8_lvt(w_um: float = 1.0, l_um: float = 0.15, nf: int = 1,
                  name: str | None = None) -> Drawn:
    """nfet_01v8_lvt (lvtn implant over the device). Pins D G S B."""
    return nmos(MosParams(w_um, l_um, nf), lvt=True, name=name)


def pfet_01v8(w_um: float = 1.0, l_um: float = 0.15, nf: int = 1, name: str | None = None,
              bus_w: float = BUS_W) -> Drawn:
    """pfet_01v8 in its own nwell with an n-tap body B, and a p-tap VSUB below the nwell.

    Pins D G S B VSUB (met1, D on met2). bus_w: S bus height (um), as for nmos.
    """
    p = MosParams(w_um, l_um, nf)
    name = name or _name("pfet", p)
    cell = gdstk.Cell(name)
    pins = _core(cell, p, "psdm", bus_w)
    ntap, nimp = _body_tap(cell, pins["S"], "n")
    _abut(cell, "nsdm", nimp, grow(pins["diff"], R.SDM_ENC_DIFF))
    g = pins["G"]
    nwell = rect(cell, "nwell", (min(ntap[0], pins["diff"][0]) - R.NWELL_ENC_NTAP,
                                 ntap[1] - R.NWELL_ENC_NTAP,
                                 max(ntap[2], pins["diff"][2]) + R.NWELL_ENC_NTAP,
                                 max(g[3], pins["diff"][3] + R.NWELL_ENC_PDIFF)))
    y1 = snap(nwell[1] - R.NWELL_SPACE_PTAP)
    sub = (ntap[0], y1 - TAP_STRIP_W, ntap[2], y1)
    pimp = tap_strip(cell, sub, "p")
    _abut(cell, "psdm", pimp, nimp)
    out = {"D": label(cell, "D", "met2", pins["D"]), "G": label(cell, "G", "met1", g),
           "S": label(cell, "S", "met1", pins["S"]), "B": label(cell, "B", "met1", ntap),
           "VSUB": label(cell, "VSUB", "met1", sub)}
    return Drawn(cell, out, _ref(name, ["D", "G", "S", "B", "VSUB"], MODELS["pfet"], p))
