"""Load-capacitor bank sizes from the spec (no drawing): the MiM plates of cell cap_bank and the trim
switches of cell trim_sw. Drawn by cap_bank_draw.py (plates, drops) and by the block generator
(trim_sw.py); netlists by cap_bank.py.

Every plate is one cap_mim_m3_1 with its bottom plate (met3) on VSS, so the whole bank is VSS met3 under
capm and every plate can host circuit islands (capm.10: an island lies wholly inside one plate; only met2
and above cross a plate edge). Plates and their top (met4) nets:
  C1a, C1b   XIN   C1's MiM part, split in two plates (C1_SPLIT)
  C2P        XOUT  C2's fixed MiM part (code 0)
  T0..T4     NTk   trim bit k, 2^k LSB, one plate each (no unit array: see dnl_errors below)
Trim switch k (trim_sw) joins NTk to XOUT: a transmission gate (nfet_01v8_lvt gate Gk, pfet_01v8 gate
GBk = !Gk from a local lg_inv) and a bleed resistor (res_xhigh_po_0p35) from XOUT to NTk that holds an
open bit's plate at XOUT's DC level.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from whirlo.layout import rules as R
from whirlo.layout.geom import snap

CELL = "cap_bank"
SW_CELL = "trim_sw"
LOAD_CELL = "xo_load"
MIM = "sky130_fd_pr__cap_mim_m3_1"       # met3 (bottom) - capm - met4 (top)
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
NETLIST_NAME = "cap_bank.spice"
SW_NETLIST_NAME = "trim_sw.spice"
LOAD_NETLIST_NAME = "xo_load.spice"

# ---- device model (kit: combined/continuous/parameters_cap_{nom,low,high}.spice) -------------------
MIM_DW_UM = 0.15          # sw_cap_mim_dw nominal: C = Ca (W + dw)(L + dw)
MIM_DW_LOW_UM = 0.055     # sw_cap_mim_dw of the low cap corner (0.15 - 0.095)
MIM_DW_HIGH_UM = 0.245    # sw_cap_mim_dw of the high cap corner (0.15 + 0.095)
ASPECT_MAX = 20.0         # capm.6: plate length / width at most (no published value; the lead's figure)

# ---- plates: floorplan choices (um). A plate's height is chosen for the islands it hosts in the top
# cell (whirlo_xo16m.CANOPY); its width follows from its capacitance. --------------------------------
PLATE_H = {"C2P": 84.5, "C1a": 46.0, "C1b": 78.5, "T4": 84.5, "T3": 46.0, "T2": 62.0, "T1": 62.0, "T0": 24.0}
C1_SPLIT = (0.2947, 0.7053)   # C1 plates C1a, C1b as fractions of C1
SPLIT_TOL = 1e-9          # C1_SPLIT must add up to 1 within this
DNL_MAX_LSB = 0.5         # worst step error of the trim over the kit's dw corners (a step < 0 LSB would
                          # be a non-monotonic code; 0.5 keeps a 2x margin)

# ---- trim switch k: transmission gate, widths 2^k x the LSB's (equal Ron * C for every bit) ----------
# Why a transmission gate with an lvt nfet: the switch now sits between XOUT (DC 0.4-0.65 V, swing up to
# 1.1 Vpp at low codes) and the plate. An nfet_01v8 there has Vgs = VDD - V(XOUT) with body effect and
# opens above ~0.8 V at 1.62 V; the lvt nfet carries the DC level and below, the pfet the crest.
# Sized so that Ron at XOUT's DC level (0.4-0.6 V) is at most the old bottom-plate switch's (nfet_01v8
# W 0.84 um * 2^k from VSS, Ron * 2^k = 59 / 95 / 39 ohm for bit 4 at tt / ss 125 C 1.62 V / ff -40 C
# 1.98 V); the measured figures are in netlist/trim_sw.spice's header (tests/test_trim_sw.py).
SW_WN_LSB_UM = 2.52       # nfet_01v8_lvt width of bit 0
SW_WP_LSB_UM = 5.04       # pfet_01v8 width of bit 0 (2x the nfet: the crest above ~0.9 V is the pfet's)
SW_FINGER_UM = 2.52       # finger width of both (the block generator draws fingers of this width)
SW_L_UM = R.POLY_MIN_W    # minimum L: lowest Ron per width and least junction on XOUT
# Bleed: 500 kohm from XOUT to NTk (two 34 um segments, as the core's RB) gives an open bit's plate
# XOUT's DC level with tau = R C = 5.2 us for bit 4 (start-up takes > 400 us, so the plate is there before
# the trim code is applied: no charge-sharing step on XOUT when the bit closes). Loss of an open bit at
# XOUT: 1/R = 2 uS (5 bits 10 uS, against the core's ~100 uS output conductance).
BLEED_SEG_L_UM = 34.0
BLEED_SEGS = 2
XHIGH_OHM_PER_UM = 7.35e3  # res_xhigh_po_0p35, kit tt 27 C (TOOLCHAIN.md 2.3: L 10 um = 73.5 kohm)

BITS_MAX = 5              # trim bits the layout plan of trim_sw draws (spec trim_bits)
XOUT_PEAK_V = 0.55        # largest XOUT amplitude with a bit closed (only bit 0 on; 0.3 V with bit 4)


def bit_current_a(k: int) -> float:
    """Peak 16 MHz current (A) through bit k's switch: w C_k V at XOUT_PEAK_V, kit tt."""
    from whirlo.spec import load_spec

    d = load_spec().design
    return 2 * math.pi * d["f_target_hz"] * 2 ** k * d["trim_lsb_f"] * XOUT_PEAK_V


FF = 1e-15                # farad per fF (netlist header)
PF = 1e-12                # farad per pF (netlist header)
KOHM = 1e3                # ohm per kohm (netlist header)


@dataclass(frozen=True)
class Plate:
    """One MiM plate: name, top net (XIN, XOUT, NTk), W x H (um, capm), target C (F, kit tt)."""
    name: str
    top: str
    w: float
    h: float
    c_f: float


@dataclass(frozen=True)
class Plan:
    """Bank sizes from the spec: the plates (C2P, C1a, C1b, T0..T4), trim bits and the MiM targets (F)."""
    plates: tuple
    bits: int
    mim_c1_f: float
    mim_c2_fixed_f: float
    trim_lsb_f: float

    def plate(self, name: str) -> Plate:
        return next(p for p in self.plates if p.name == name)

    def c_of(self, top: str) -> float:
        """Drawn C (F, kit tt) of the plates whose top is `top`."""
        return sum(plate_c(p.w, p.h) for p in self.plates if p.top == top)

    @property
    def c1_f(self) -> float:
        return self.c_of("XIN")

    @property
    def c2_fixed_f(self) -> float:
        return self.c_of("XOUT")

    def trim(self) -> list[Plate]:
        """The trim plates, bit 0 first."""
        return [self.plate(f"T{k}") for k in range(self.bits)]


def plate_c(w: float, h: float, ca: float | None = None, dw: float = MIM_DW_UM) -> float:
    """C (F) of a MiM plate W x H um: Ca (W + dw)(H + dw) (kit model)."""
    return (ca or _ca()) * (w + dw) * (h + dw)


def _ca() -> float:
    from whirlo.spec import load_spec
    return load_spec().design["mim_f_per_um2"]


def width_for(c_f: float, h: float, ca: float) -> float:
    """Plate width (um, grid) that gives C = c_f at height h (kit tt)."""
    return snap(c_f / (ca * (h + MIM_DW_UM)) - MIM_DW_UM)


def plan() -> Plan:
    """Plates from the spec: C1 in C1_SPLIT plates, C2's fixed part in C2P, trim bit k = 2^k trim LSB,
    each PLATE_H tall. Raises on capm.6 or on a trim whose step error can reach DNL_MAX_LSB."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import loads
    from whirlo.spec import load_spec

    d = load_spec().design
    ld = loads(d, load_crystals()[d["crystal"]].c0_f)
    ca = d["mim_f_per_um2"]
    bits = int(d["trim_bits"])
    if abs(sum(C1_SPLIT) - 1) > SPLIT_TOL:
        raise ValueError(f"C1_SPLIT {C1_SPLIT} must add up to 1")
    want = [("C2P", "XOUT", ld["mim_c2_fixed_f"])]
    want += [(f"C1{chr(ord('a') + i)}", "XIN", ld["mim_c1_f"] * s) for i, s in enumerate(C1_SPLIT)]
    want += [(f"T{k}", f"NT{k}", 2 ** k * d["trim_lsb_f"]) for k in range(bits)]
    plates = []
    for name, top, c in want:
        h = PLATE_H[name]
        plates.append(Plate(name, top, width_for(c, h, ca), h, c))
    for p in plates:
        if max(p.w, p.h) > ASPECT_MAX * min(p.w, p.h):
            raise ValueError(f"plate {p.name} {p.w} x {p.h} um breaks capm.6 (aspect {ASPECT_MAX})")
    out = Plan(tuple(plates), bits, ld["mim_c1_f"], ld["mim_c2_fixed_f"], d["trim_lsb_f"])
    worst = max(abs(e) for e in dnl_errors(out).values())
    if worst > DNL_MAX_LSB:
        raise ValueError(f"trim step error {worst:.3f} LSB over the dw corners exceeds {DNL_MAX_LSB}")
    return out


def trim_c(p: Plan, code: int, dw: float) -> float:
    """Trim C (F) at `code` with the kit's plate edge term dw (um); Ca cancels in ratios (tt)."""
    return sum(plate_c(t.w, t.h, dw=dw) for k, t in enumerate(p.trim()) if code >> k & 1)


def dnl_errors(p: Plan) -> dict:
    """{(dw, code): step error in mean LSB} of every step code -> code + 1 at the kit's dw corners (low,
    nominal, high): the plates are sized for the nominal dw, so a plate's edge term differs from 2^k units' there.
    One plate per bit instead of 2^k units: the edge term adds Ca * dw * (W + H) per plate, so the
    largest step error is at the major carry (15 -> 16), a few hundredths of an LSB (mismatch of the
    plates, sw_mm_cmim 0.47 % um / sqrt(area), is < 0.1 fF: far smaller)."""
    top = 2 ** p.bits - 1
    out = {}
    for dw in (MIM_DW_LOW_UM, MIM_DW_UM, MIM_DW_HIGH_UM):
        lsb = trim_c(p, top, dw) / top                            # the mean step at this dw
        for code in range(top):
            out[(dw, code)] = (trim_c(p, code + 1, dw) - trim_c(p, code, dw)) / lsb - 1
    return out


def switch_size(k: int) -> tuple[float, int, float, int]:
    """Bit k's switch: (nfet total W um, fingers, pfet total W um, fingers)."""
    wn, wp = SW_WN_LSB_UM * 2 ** k, SW_WP_LSB_UM * 2 ** k
    return snap(wn), max(1, round(wn / SW_FINGER_UM)), snap(wp), max(1, round(wp / SW_FINGER_UM))
