"""Pierce load capacitor bank `cap_bank` (gdstk, um): layout generator and its netlist, both from the spec.

Ports XIN XOUT G0..G4 VSS (bench order). All capacitors are cap_mim_m3_1 (met3 bottom, capm, met4 top).
  body   (cap_bank_draw.py) the 5-bit binary trim in a common-centroid array A2 of one unit size (the trim
         LSB): bit 0 in the centre, every other bit in point-symmetric pairs, so every bit's centroid is the
         array centre; the slots left over hold C2F units. A ring of dummy segments (both plates VSS) gives
         every outer unit a capm neighbour at the array's gap. Bottom plates: met3 islands with a via2 tab,
         met2 tracks under the plates, met1 buses below the ring, switch k (nfet_01v8, W = 0.84 um * 2^k)
         grounds bus ntk. All pins on met2 at the body's bottom edge.
  canopy (cap_bank_canopy.py) C1 as plates C1a, C1b (top XIN) and the rest of C2's fixed part as plate C2P
         (top XOUT), one row of equal height on one met3 VSS sheet, placed by the top cell over circuit
         islands (standalone: under the body).
`python -m whirlo.layout.cap_bank netlist` rewrites netlist/cap_bank.spice (it depends on the spec and the
plan only, never on where the top cell puts the canopy).
"""
from __future__ import annotations

import sys

import gdstk

from whirlo.layout.cap_bank_canopy import draw_canopy
from whirlo.layout.cap_bank_draw import draw_a2, draw_buses, draw_pins, draw_ring, draw_switches
from whirlo.layout.cap_bank_plan import (ASPECT_MAX, CELL, DUMMY_W, FF, GAP_X, GAP_Y, MIM, MIM_DW_UM, NETLIST_NAME, NFET,
                                         PF, SW_L_UM, SW_W_LSB_UM, Floor, Plan, Unit, assign_c2, bottom_net, floorplan, plan,
                                         plate_c, switch_size, unit_c)
from whirlo.layout.geom import Box, Drawn, bbox, fmt, label, snap

__all__ = ["ASPECT_MAX", "DUMMY_W", "GAP_X", "GAP_Y", "MIM", "MIM_DW_UM", "Floor", "Plan", "Unit", "assign_c2", "floorplan",
           "plan", "plate_c", "switch_size", "unit_c"]


# ---- the cell ----------------------------------------------------------------------------------
def cap_bank(name: str = CELL, canopy: dict | None = None, ties: list | None = None) -> Drawn:
    """The bank cell from the spec; canopy: {plate name: capm box in cell coordinates} (default: the
    standalone row under the body); ties: [(x, plate edge y, side)] VSS ties of the canopy sheet onto the
    top's met2 (cap_bank_canopy.py). Pins on met2 at the body's bottom edge: XIN XOUT G0..G4 VSS."""
    f = floorplan(plan())
    if canopy is not None:
        f.canopy = dict(canopy)
    f.ties = list(ties or [])
    return draw(f, name)


def draw(f: Floor, name: str = CELL) -> Drawn:
    """Draw a floorplan (tests plant faults by editing one); the reference netlist comes from f.plan."""
    cell = gdstk.Cell(name)
    draw_a2(cell, f)
    draw_ring(cell, f)
    draw_buses(cell, f)
    boxes = draw_switches(cell, f)
    boxes.update(draw_pins(cell, f))
    draw_canopy(cell, f)
    pins = {n: label(cell, n, "met2", (b[0], f.bottom, b[2], snap(f.bottom + (b[3] - b[1]))))
            for n, b in ((n, boxes[n]) for n in ports(f.plan))}
    return Drawn(cell, pins, netlist_text(f.plan, f, name))


def body_box() -> Box:
    """The body's box in cell coordinates (what the top cell routes around)."""
    return floorplan(plan()).body


def ports(p: Plan) -> list[str]:
    return ["XIN", "XOUT", *[f"G{k}" for k in range(p.bits)], "VSS"]


def dummy_sizes(f: Floor) -> list[tuple[float, float]]:
    """(W, L) in um of every dummy plate, W along x."""
    return [(snap(u.box[2] - u.box[0]), snap(u.box[3] - u.box[1])) for u in f.units if u.group == "D"]


def area_figures(f: Floor, body: Box) -> dict:
    """Plate areas (um^2): A2 units, canopy plates, dummies; the body's drawn area and its capacitance
    density; the efficiency of body + canopy (plate area over the area they cover)."""
    p = f.plan
    a2 = sum((u.box[2] - u.box[0]) * (u.box[3] - u.box[1]) for u in f.units if u.group != "D")
    can = sum(q.w * q.h for q in p.plates)
    dummies = sum(w * l for w, l in dummy_sizes(f))
    drawn = (body[2] - body[0]) * (body[3] - body[1])
    c_body = (p.n_c2a + 2 ** p.bits - 1) * p.c_unit_f
    return {"a2_um2": a2, "canopy_um2": can, "dummy_um2": dummies, "body_um2": drawn,
            "body_efficiency": a2 / drawn, "body_f_per_um2": c_body / drawn,
            "efficiency": (a2 + can) / (drawn + can), "c_total_f": c_body + p.c1_f + p.c_of("C2P")}


def overlap_pairs(f: Floor, cell: gdstk.Cell, f_per_um2: float) -> dict:
    """{(top net, bottom net): F} of met4-over-plate area capacitance that Magic adds to each plate
    (whirlo/verify/mim_overlap.py): A2 units (XOUT over VSS / ntk) and the canopy plates; dummies are VSS-VSS."""
    from whirlo.verify.mim_overlap import met4_over

    out: dict = {}
    boxes = [(("XOUT", bottom_net(u.group)), u.box) for u in f.units if u.group != "D"]
    boxes += [(("XIN" if q.group == "C1" else "XOUT", "VSS"), f.canopy[q.name]) for q in f.plan.plates]
    for key, box in boxes:
        out[key] = out.get(key, 0.0) + met4_over(cell, box) * f_per_um2
    return out


def netlist_text(p: Plan, f: Floor, name: str = CELL) -> str:
    """The bank's SPICE subcircuit (netlist/cap_bank.spice), with the sizing in the header comment."""
    u = fmt(p.side_um)
    cu = p.c_unit_f
    n_trim = 2 ** p.bits - 1
    cols, rows = p.grid
    c2p = next(q for q in p.plates if q.group == "C2P")
    head = [
        f"* {name}: Pierce load capacitors: C1 on XIN (fixed), C2 on XOUT (fixed part + {p.bits}-bit binary trim).",
        "* GENERATED by whirlo/layout/cap_bank.py from spec/spec.toml [design] -- do not edit;",
        "* rewrite with `python -m whirlo.layout.cap_bank netlist` (tests/test_cap_bank.py checks it is current).",
        "*",
        "* Ports: XIN XOUT crystal pins; G0..G4 trim-bit switch gates (high = bit's capacitor connected to VSS;",
        "*        the control logic holds them low while the boost is on, so start-up sees code 0); VSS ground.",
        f"* Trim unit: W = L = {u} um, C = Ca (W + dw)(L + dw) = {cu / FF:.1f} fF (Ca {cu / (p.side_um + MIM_DW_UM) ** 2 / FF:.2f}"
        f" fF/um^2, dw {MIM_DW_UM} um, kit tt); spec trim LSB {p.trim_lsb_f / FF:.1f} fF.",
        f"* C1  = plates {' + '.join(f'{q.name} {fmt(q.w)} x {fmt(q.h)}' for q in p.plates if q.group == 'C1')} um"
        f" = {p.c1_f / PF:.3f} pF (spec MiM part of C1 {p.mim_c1_f / PF:.3f} pF), bottom (met3) on VSS.",
        f"* C2 fixed = plate C2P {fmt(c2p.w)} x {fmt(c2p.h)} um + {p.n_c2a} units in the trim array = "
        f"{p.c2_fixed_f / PF:.3f} pF (spec MiM part of C2 at code 0 {p.mim_c2_fixed_f / PF:.3f} pF), bottom on VSS.",
        f"* Trim: bit k = 2^k units, top plate on XOUT, bottom on ntk; code {n_trim} adds {n_trim * cu / PF:.3f} pF.",
        f"*   Switch k: nfet_01v8 W = {fmt(SW_W_LSB_UM)} um * 2^k, L = {fmt(SW_L_UM)} (equal w Ron C for all bits).",
        f"* Layout: trim + C2F units in a {cols} x {rows} common-centroid array (bit 0 in the centre, every bit's",
        "*   centroid on the centre) in a ring of dummy segments (both plates VSS), listed so that LVS sees every",
        "*   plate; C1a, C1b, C2P are large plates the top cell lays over circuit islands.",
    ]
    lines = [f"XC{q.name[1:]} {'XIN' if q.group == 'C1' else 'XOUT'} VSS {MIM} W={fmt(q.w)} L={fmt(q.h)} m=1"
             for q in p.plates]
    lines += [f"XC2F XOUT VSS {MIM} W={u} L={u} m={p.n_c2a}"] if p.n_c2a else []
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
        f = floorplan(plan())
        fig = area_figures(f, f.body)
        print(f"wrote {gds.name}: bbox {bbox(d.cell)}; " + ", ".join(f"{k} {v:.4g}" for k, v in fig.items()))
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
