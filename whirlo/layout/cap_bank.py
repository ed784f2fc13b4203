"""Pierce load capacitor bank `cap_bank` (gdstk, um): layout generator and its netlist, both from the spec.

Ports XIN XOUT G0..G4 VSS (bench order). All capacitors are cap_mim_m3_1 (met3 bottom, capm, met4 top).
  A2 (left): C2F + trim + dummies interleaved in one common-centroid array of ONE unit size (the trim LSB).
      The top plates (met4) are one XOUT sheet; each unit's met3 bottom plate is its own island (VSS for C2F
      and dummies, ntk for trim bit k) with a tab below it whose via2 drops onto a met1 track of its net in
      the row gap (no plate over a track: capm.10). Bit k = 2^k units; its switch, an nfet_01v8 of
      W = 0.84 um * 2^k (gate Gk), grounds ntk.
  A1 (right): C1 as C1_GRID large plates on one met3 VSS sheet under a met4 XIN sheet.
A2 is odd x odd with bit 0 in the centre and every other group in point-symmetric pairs, so every trim
bit's centroid is the array centre; dummy strips (both plates VSS) ring it. C1 is one fixed capacitor (no
ratio to hold), so it has no dummies. Under the arrays only li/met1/met2 are used: A2 holds its tracks, A1's
met3 VSS sheet shields the switch column (wholly under one plate) and leaves the rest of its footprint
free (free_under). Only met2 crosses a plate edge (capm.10, checked by whirlo/verify/capm_straddle.py).
Pins, all on met2 at the bank's bottom edge: XIN (drop beside A1), XOUT (drops in A2's bottom row gap),
VSS (bus), G0..G4. `python -m whirlo.layout.cap_bank netlist` rewrites netlist/cap_bank.spice.
"""
from __future__ import annotations

import sys

import gdstk

from whirlo.layout.cap_bank_draw import draw_a1, draw_a2, draw_joint, draw_switches, xout_drops
from whirlo.layout.cap_bank_plan import (C1_GRID, C1_SIDE_MAX, CELL, DUMMY_W, FF, GAP_A1, GAP_TAB, GAP_X,
                                         MIM, MIM_DW_UM, NETLIST_NAME, NFET, PF, PIN_L, SW_L_UM, SW_W_LSB_UM,
                                         XOUT_W, Floor, Plan, Unit, assign_c2, floorplan, odd_grid, plan,
                                         switch_size, unit_c)
from whirlo.layout.geom import Box, Drawn, bbox, fmt, label, snap

__all__ = ["C1_GRID", "C1_SIDE_MAX", "DUMMY_W", "GAP_A1", "GAP_TAB", "GAP_X", "MIM", "MIM_DW_UM", "Floor",
           "Plan", "Unit", "assign_c2", "floorplan", "odd_grid", "plan", "switch_size", "unit_c"]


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


def free_under() -> Box:
    """The part of the bank (cell coordinates, um) that holds nothing below met3: A1's footprint right of the
    switch column, under A1's met3 VSS sheet, for circuits of the top cell drawn on li1/met1/met2 only."""
    f = floorplan(plan())
    draw(f)
    return f.free_under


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
        f"* One MiM unit for C2F and the trim: W = L = {u} um, C = Ca (W + dw)^2 = {cu / FF:.1f} fF "
        f"(Ca {cu / (p.side_um + MIM_DW_UM) ** 2 / FF:.2f} fF/um^2, dw {MIM_DW_UM} um, kit tt);",
        f"*   spec trim LSB {p.trim_lsb_f / FF:.1f} fF.",
        f"* C1  = {p.n_c1} plates of {s1} um = {p.c1_f / PF:.3f} pF (spec MiM part of C1 {p.mim_c1_f / PF:.3f} pF), "
        "bottom plates (met3) on VSS.",
        f"* C2F = {p.n_c2f} units = {p.n_c2f * cu / PF:.3f} pF (spec MiM part of C2 at code 0 "
        f"{p.mim_c2_fixed_f / PF:.3f} pF), bottom on VSS.",
        f"* Trim: bit k = 2^k units, top plate on XOUT, bottom on ntk; code {n_trim} adds {n_trim * cu / PF:.3f} pF.",
        f"*   Switch k: nfet_01v8 W = {fmt(SW_W_LSB_UM)} um * 2^k, L = {fmt(SW_L_UM)} (equal w Ron C for all bits).",
        f"* Layout: C2F + trim interleaved in a {cols} x {rows} common-centroid array (bit 0 in the centre, every",
        "*   bit's centroid on the centre) ringed by dummy strips; interior dummies fill the array (all dummy",
        "*   plates VSS). Dummies are listed so that LVS sees every plate.",
    ]
    lines = [f"XC1 XIN VSS {MIM} W={s1} L={s1} m={p.n_c1}",
             f"XC2F XOUT VSS {MIM} W={u} L={u} m={p.n_c2f}"]
    lines += [f"XCT{k} XOUT nt{k} {MIM} W={u} L={u} m={2 ** k}" for k in range(p.bits)]
    sizes: dict[tuple[float, float], int] = {}
    for s in dummy_sizes(f):
        sizes[s] = sizes.get(s, 0) + 1
    for i, ((w, l), n) in enumerate(sorted(sizes.items())):
        lines.append(f"XD{i} VSS VSS {MIM} W={fmt(w)} L={fmt(l)} m={n}")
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
