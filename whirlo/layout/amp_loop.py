"""Layout of cell amp_loop (netlist/amp_loop.spice): every device under the 50 x 50 um integrator MiM.

The cap CI costs area only once: the whole cell sits under it, so under the cap nothing but li, met1
and met2 is drawn (no met3/met4, no via2/via3: capm.8, capm.11). Floorplan (um):
  bottom row : RZ as a serpentine of equal res_xhigh_po segments, the 50-unit limiter ML as a 10-row
               finger array (source on a met1 strip, drain on a met2 strap), the mirror M3 M4 side by
               side, MC; body taps on one p-tap rail (VSS);
  channel    : one met2 track per net; both rows reach it by met1 stubs only (gate bars face the
               channel; a drain whose column is shadowed by the gate bar first jogs right in met2);
               the top row is slid along x until no two stubs of different nets meet;
  top row    : MPU MD XT, the OTA pair MA MB side by side in one orientation, MVR; pfets mirrored,
               one nwell, n-tap rail VDD and p-tap rail VSS on top;
  CI         : capm over all of it; bottom plate (met3) = VSS, reaching the VSS rail by a tab to a
               via stack left of the capm; top plate (met4) = VZ, from VZ's track end beside it.
The two VSS rails join by a met2 strap at the right end. Ports: met2 track ends (EN PBIAS NBIAS DET
REF VBP) and met1 rail ends (VDD VSS) at the left edge, clear of the cap by capm.11.
"""
from __future__ import annotations

from functools import partial

import gdstk

from whirlo.layout import catalog
from whirlo.layout import rules as R
from whirlo.layout.geom import Box, Drawn, bbox, grow, label, rect, snap, snap_up
from whirlo.layout.mos import STRIP_W, nfet_01v8, pfet_01v8
from whirlo.layout.ptat_bias import (CH_MARGIN, INST_GAP, PAD3, STUB1_W, STUB4_W, TRACK_W,
                                     VIA12_PAD, Channel, finish, layer_box, merge_nwell, mos_pins, rail,
                                     reference, via_up)
from whirlo.layout.xo_boost import (CAP_VIA_CLEAR, chain_segments, device_lines, fingers,
                                    mim_plate, mos_array, reach, res_chain)

CELL = "amp_loop"
ML_ROWS = 10                      # 50 limiter units in 10 rows of 5: about as tall as wide
RES_SEG_MAX_UM = 30.0             # RZ segment limit: the serpentine stays below the channel
JOG_ROOM = snap_up(R.M1_SPACE + STUB1_W)     # room right of a device whose drain jogs (m1.2)
SLIDE_STEP = snap_up(TRACK_W)     # top-row search step along x
SLIDE_MAX = 40                    # search steps before giving up
PORTS = ["EN", "PBIAS", "NBIAS", "DET", "REF", "VBP"]


def _specs(devs: dict, faults: dict) -> tuple[list, list]:
    """Bottom (nfet) and top (pfet) row specs (inst, gen, finger W, L, fingers, D, G, S) read from
    the netlist; faults {inst: finger W um} draws a device at another width (planted LVS fault)."""
    def spec(inst, gen):
        d = devs[inst]
        fw, n = fingers(d)
        if gen is pfet_01v8 or gen is nfet_01v8:
            fw, n = split_fingers(gen, fw, d["l"], n)
        return (inst, gen, faults.get(inst, fw), d["l"], n, *d["nodes"][:3])
    ml = partial(mos_array, kind="nfet", rows=ML_ROWS, s_body=False)
    nrow = [spec("XML", ml), spec("XM3", nfet_01v8), spec("XM4", nfet_01v8), spec("XMC", nfet_01v8)]
    prow = [spec(k, pfet_01v8) for k in ("XMPU", "XMD", "XT", "XMA", "XMB", "XMVR")]
    return nrow, prow


def split_fingers(gen, fw: float, l_um: float, n: int) -> tuple[float, int]:
    """(finger W, fingers) of a device drawn by primitive `gen`: a finger width whose contact
    column leaves the body tap closer than difftap.3 to the diffusion is drawn as twice the
    fingers at half the width (same total W and L; netgen adds parallel fingers)."""
    for _ in range(4):
        d = gen(fw, l_um, n, name="probe")
        b, diff = d.pins["B"].box, layer_box(d.cell, "diff")
        if diff[1] - b[3] >= R.DIFF_SPACE - 1e-6:
            return fw, n
        fw, n = snap(fw / 2), 2 * n
    raise ValueError(f"no legal finger split of {gen.__name__} W={fw} L={l_um}")


def row_at(top: gdstk.Cell, spec: list, flip: bool, y_tap: float, x0: float, room: dict) -> list:
    """Place a row of MOS from x0 with body taps at y_tap (as ptat_bias.mos_row, but the start x
    is free); room {inst: extra gap after it}. Return [(spec, pins)]."""
    out, x = [], x0
    for s in spec:
        d = s[1](s[2], s[3], s[4], name=f"{top.name}_{s[0]}")
        b = d.pins["B"].box
        y = y_tap + b[3] if flip else y_tap - b[1]
        pins = mos_pins(d, x - bbox(d.cell)[0], y, flip, top)
        out.append((s, pins))
        x = pins["bbox"][2] + INST_GAP + room.get(s[0], 0.0)
    return out


def _clear(bar: Box, x: float) -> bool:
    """True when a met1 stub at x passes beside gate bar `bar` at m1.2 spacing."""
    return x + STUB1_W / 2 + R.M1_SPACE <= bar[0] + 1e-6 or x - STUB1_W / 2 - R.M1_SPACE >= bar[2] - 1e-6


def needs_jog(s: tuple) -> bool:
    """A single device whose drain column is shadowed by its gate bar (nf > 1 or short L)."""
    d = s[1](s[2], s[3], s[4], name="probe")
    if "DJ" in d.pins:
        return False
    return not _clear(d.pins["G"].box, snap(d.pins["D"].box[0] + STRIP_W / 2))


def m1_stubs(ch: Channel, cell: gdstk.Cell, s: tuple, pins: dict, body: str, up: bool,
              skip: str = "") -> None:
    """Route a placed MOS to ch with met1 stubs only (up: the device is below ch). D: from the drain
    column, or by a met2 jog right of the device, or from an array's drain strap; S: tied to the tap
    when it is the body, else from source column 0 (or an array's source strip). skip: a terminal
    left unrouted (planted missing connection)."""
    nets = dict(zip("DGS", s[5:8]))
    g = pins["G"]
    if skip != "G":
        ch.stub(nets["G"], "met1", snap((g[0] + g[2]) / 2), g[3] if up else g[1])
    d = pins["D"]
    if "DJ" in pins:                                  # finger array: its drain strap
        dj = pins["DJ"]
        x, y = snap((dj[0] + dj[2]) / 2), snap(dj[3] - VIA12_PAD / 2)
        rect(cell, "via", grow((x, y, x, y), R.VIA1 / 2))
    else:
        x, y = snap(d[0] + STRIP_W / 2), snap((d[1] + d[3]) / 2)
        if not _clear(g, x):                          # jog right in met2 to a via1
            right = max(pins[k][2] for k in ("G", "S", "B", "D"))
            x = snap(right + R.M1_SPACE + STUB1_W / 2)
            h = R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR
            rect(cell, "met2", (d[2] - R.GRID, y - h, x + R.VIA1 / 2 + R.M2_ENC_VIA1_1DIR, y + h))
            rect(cell, "via", grow((x, y, x, y), R.VIA1 / 2))
    if skip != "D":
        ch.stub(nets["D"], "met1", x, y)
    sb, b = pins["S"], pins["B"]
    if nets["S"] == body:
        lo, hi = (b, sb) if up else (sb, b)
        rect(cell, "met1", (sb[0], lo[3], min(sb[2], b[2]), hi[1]))
        return
    # stub end kept inside the source bus/strip (the tap lies m1.2 beyond it)
    y = snap(sb[1] + STUB1_W / 2) if up else snap(sb[3] - STUB1_W / 2)
    if "DJ" in pins:                                  # array: its met1 source strip
        x = snap((sb[0] + sb[2]) / 2)
    else:
        x = snap(sb[0] + STRIP_W / 2)
        if not _clear(g, x):
            raise ValueError(f"{s[0]}: source column shadowed by the gate bar")
    if skip != "S":
        ch.stub(nets["S"], "met1", x, y)


def channel_nets(nrow: list, prow: list, extra_bottom: list) -> list:
    """Track order: nets of the bottom row only, nets of both rows, nets of the top row only, so
    that stubs from the two sides can only meet on the shared nets."""
    def nets(rows):
        out = []
        for s in rows:
            out += [n for n in s[5:8] if n not in out]
        return out
    rails = {"VDD", "VSS"}
    nb = [n for n in nets(nrow) + extra_bottom if n not in rails]
    nt = [n for n in nets(prow) if n not in rails]
    ordered = [n for n in nb if n not in nt] + [n for n in nb if n in nt] + \
              [n for n in nt if n not in nb]
    return list(dict.fromkeys(ordered))


def amp_loop(name: str = CELL, faults: dict | None = None, drop: str = "") -> Drawn:
    """amp_loop layout (module docstring). faults {inst: finger W um}: planted wrong width;
    drop='XMC': leave MC's drain (LM) unrouted (planted missing connection). Reference = netlist."""
    devs = device_lines(CELL)
    nrow_s, prow_s = _specs(devs, faults or {})
    top = gdstk.Cell(name)
    side = devs["XCI"]["w"]
    if abs(devs["XCI"]["l"] - side) > 1e-9:
        raise ValueError("CI is drawn square")
    # left margin: VZ's via stack (met3 pad) capm.11 clear of the capm
    x_left = 0.0
    x_vz = snap(x_left + VIA12_PAD / 2)
    cap_x = snap_up(x_vz + PAD3 / 2 + R.CAPM_M3_SPACE)
    # RZ serpentine first, then the MOS row
    rz = devs["XRZ"]
    n, seg = chain_segments(rz["l"], RES_SEG_MAX_UM)
    w_res = float(rz["model"].rsplit("_", 1)[1].replace("p", "."))
    probe = gdstk.Cell("probe")
    pr = row_at(probe, nrow_s[:1], False, 0.0, 0.0, {})
    rail_box = (0.0, pr[0][1]["B"][1], 0.0, pr[0][1]["B"][3])
    pending = Channel(0.0, [])
    x, _ = res_chain(top, pending, f"{name}_RZ", w_res, seg, n, tuple(rz["nodes"][:2]), cap_x,
                     rail_box)
    room = {s[0]: JOG_ROOM for s in nrow_s + prow_s if needs_jog(s)}
    nrow = row_at(top, nrow_s, False, 0.0, x, room)
    rail_box = nrow[0][1]["B"]
    for s, pins in nrow:
        m1_stubs(pending, top, s, pins, "VSS", True, skip="D" if drop == s[0] else "")
    row_top = max(bbox(top)[3], *(p["bbox"][3] for _, p in nrow))
    ch = Channel(row_top + CH_MARGIN, channel_nets(nrow_s, prow_s, list(rz["nodes"][:2])))
    ch.stubs = pending.stubs
    drawn = [s[1](s[2], s[3], s[4], name=f"{name}_{s[0]}") for s in prow_s]
    y_tap = ch.y1 + CH_MARGIN + reach(drawn)
    x_top = slide(ch, prow_s, y_tap, cap_x, room)
    prow = row_at(top, prow_s, True, y_tap, x_top, room)
    for s, pins in prow:
        m1_stubs(ch, top, s, pins, "VDD", False)
    merge_nwell(top, prow)
    return _finish(top, name, ch, nrow, prow, rail_box, (x_left, x_vz, cap_x, side))


def slide(ch: Channel, prow_s: list, y_tap: float, x0: float, room: dict, extra=None) -> float:
    """First x (from x0, in SLIDE_STEP) at which the top row's stubs meet no other net's stub.
    extra(ch, prow): adds the stubs a caller draws beside the row (tried with it)."""
    base = list(ch.stubs)
    for k in range(SLIDE_MAX):
        x = snap(x0 + k * SLIDE_STEP)
        probe = gdstk.Cell("probe_top")
        ch.stubs = list(base)
        for s, pins in row_at(probe, prow_s, True, y_tap, x, room):
            m1_stubs(ch, probe, s, pins, "VDD", False)
        if extra:
            extra(ch, row_at(probe, prow_s, True, y_tap, x, room))
        try:
            ch.check()
            ch.stubs = base
            return x
        except ValueError:
            continue
    ch.stubs = base
    raise ValueError("no top-row position without stub collisions")


def _finish(top: gdstk.Cell, name: str, ch: Channel, nrow: list, prow: list, rail_box: Box,
            frame: tuple) -> Drawn:
    """Channel, rails, the VSS strap, CI with its two plate connections, pins."""
    x_left, x_vz, cap_x, side = frame
    _, y_dev, _, y_top = bbox(top)                   # device area before channel and rails
    tracks = ch.draw(top, x_left)
    vss_n = rail(top, [p["B"] for _, p in nrow], x_left)
    vdd = rail(top, [p["B"] for _, p in prow], x_left)
    vss_p = rail(top, [p["VSUB"] for _, p in prow], x_left)
    vss_strap(top, tracks, vss_n, vss_p)
    # CI: capm over the whole device area; the bottom plate reaches the VSS rail by a met3 tab
    # to a via stack left of the capm (CAP_VIA_CLEAR), beside VZ's stack
    yc = snap((vss_n[1] + vss_n[3]) / 2)
    capm, m4, m3 = mim_plate(top, cap_x, y_dev, side)
    if capm[3] < y_top - 1e-6:
        raise ValueError(f"devices reach above the {side} um cap ({y_top} > {capm[3]})")
    if cap_x - (x_vz + R.VIA2 / 2) < CAP_VIA_CLEAR:
        raise ValueError("plate via stacks too close to the capm")
    rect(top, "met3", (x_vz - PAD3 / 2, yc - PAD3 / 2, m3[0] + R.GRID, yc + PAD3 / 2))
    via_up(top, x_vz, yc, "met1", "met3")
    # VZ: met2 track end -> via stack to met4 -> met4 strap onto the top plate
    yv = ch.y["VZ"]
    via_up(top, x_vz, yv, "met2", "met4")
    rect(top, "met4", (x_vz - PAD3 / 2, yv - STUB4_W / 2, m4[0] + PAD3, yv + STUB4_W / 2))
    finish(top)
    pins = {"VSS": label(top, "VSS", "met1", (x_left, vss_n[1], x_left + VIA12_PAD, vss_n[3])),
            "VDD": label(top, "VDD", "met1", (x_left, vdd[1], x_left + VIA12_PAD, vdd[3]))}
    for n in PORTS:
        t = tracks[n]
        pins[n] = label(top, n, "met2", (t[0], t[1], t[0] + VIA12_PAD, t[3]))
    return Drawn(top, pins, reference(CELL))


def vss_strap(top: gdstk.Cell, tracks: dict, vss_n: Box, vss_p: Box) -> None:
    """Join the bottom VSS rail and the top row's p-tap rail by a met2 strap right of every
    track and shape (the rails are extended to it in met1, via1 on both)."""
    xs = snap(max(bbox(top)[2], max(t[2] for t in tracks.values()) + R.M2_SPACE) + VIA12_PAD / 2)
    for r in (vss_n, vss_p):
        rect(top, "met1", (r[2] - R.GRID, r[1], xs + STUB1_W / 2, r[3]))
        rect(top, "via", grow((xs, snap((r[1] + r[3]) / 2)) * 2, R.VIA1 / 2))
    rect(top, "met2", (xs - VIA12_PAD / 2, vss_n[1], xs + VIA12_PAD / 2, vss_p[3]))



