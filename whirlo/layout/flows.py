"""Currents of a block's wide nets along its routing (A), from the plan alone, before anything is drawn.

Every MOS given a current (block(..., currents={device: A})) injects it into the nets of its drain and
source, split equally over its parts, signed as flowing into the net: a pfet's drain and an nfet's
source deliver (+), a pfet's source and an nfet's drain draw (-). Per band the stubs of a net inject
s_k; a port's pin (put in the band where |s_k| is largest, so that the least current crosses bands)
injects minus the net's total; what a band's track does not balance runs along the net's spine column
to the next band. Hence:
  track current of a net in band k : max(sum of its positive, |sum of its negative| injections),
                                     the spine's and the pin's included (a bound on any point of it);
  spine current                    : the largest running sum of the band balances along the column.
A net that is no port must balance (else the currents given are inconsistent: ValueError).
"""
from __future__ import annotations

import math

from whirlo.layout import rules as R
from whirlo.layout.block_plan import Band, Plan
from whirlo.layout.channel import TRACK_W
from whirlo.layout.em import cuts_needed, even_up, wire_w
from whirlo.layout.geom import cut_count
from whirlo.layout.units import STUB_W


def entry_device(entry: str) -> tuple[str, int]:
    """(device name, part count) of a plan entry; chains and resistors give their first name."""
    name = entry.strip("[]").partition("@")[0]
    name, _, k = name.partition(":")
    return name.split("+")[0], int(k or 1)


def stub_injections(pl: Plan, band: Band) -> dict[str, list[float]]:
    """{net: [signed current of each stub]} of the devices with a current in one band (A)."""
    out: dict[str, list[float]] = {}
    for e in band.bottom + band.top:
        name, k = entry_device(e)
        if name not in pl.currents:
            continue
        d = pl.devs[name]
        i = pl.currents[name] / k
        sd = 1.0 if d.kind == "pfet" else -1.0
        out.setdefault(d.nodes[0], []).append(sd * i)
        out.setdefault(d.nodes[2], []).append(-sd * i)
    return out


def flows(pl: Plan, plan: list, where: dict[str, list[int]]) -> tuple[list[dict], dict, dict, dict]:
    """Currents of the routing: ([{net: track current} per band], {net: spine current},
    {net: [spine injection per band of where[net]]}, {port: band of its pin}).
    where: {net: bands whose channel carries it, in order}."""
    inj = [stub_injections(pl, b) for b in plan]
    track: list[dict] = [{} for _ in plan]
    spine, junction, pin_band = {}, {}, {}
    for net, bands in where.items():
        s = [sum(inj[k].get(net, [])) for k in bands]
        total = sum(s)
        if net in pl.ports:
            j = max(range(len(bands)), key=lambda q: (abs(s[q]), -q))
            pin_band[net] = bands[j]
        elif abs(total) > 1e-9:
            raise ValueError(f"net {net}: device currents do not balance ({total * 1e3:.3f} mA)")
        a = [s[q] - (total if net in pin_band and bands[q] == pin_band[net] else 0.0) for q in range(len(bands))]
        run, peak = 0.0, 0.0
        for v in a[:-1]:
            run += v
            peak = max(peak, abs(run))
        spine[net] = peak
        junction[net] = [-v for v in a] if len(bands) > 1 else [0.0] * len(bands)
        for q, k in enumerate(bands):
            parts = inj[k].get(net, []) + [junction[net][q]]
            if net in pin_band and pin_band[net] == k:
                parts.append(-total)
            pos = sum(v for v in parts if v > 0)
            neg = -sum(v for v in parts if v < 0)
            if max(pos, neg) > 0:
                track[k][net] = max(pos, neg)
    return track, spine, junction, pin_band


def via_rows_w(n_cuts: int, line_w: float) -> float:
    """Track width (um) that holds n_cuts via1 under a crossing line line_w wide (cut rows across
    the track; enclosure via.5a / m2.5 on every side)."""
    enc = max(R.M1_ENC_VIA1_1DIR, R.M2_ENC_VIA1_1DIR)
    cols = cut_count(line_w - 2 * enc, R.VIA1, R.VIA1_SPACE)
    if cols == 0:
        raise ValueError(f"no via1 fits across a {line_w} um line")
    rows = math.ceil(n_cuts / cols)
    return even_up(rows * R.VIA1 + (rows - 1) * R.VIA1_SPACE + 2 * enc)


def widths(pl: Plan, plan: list, where: dict[str, list[int]]) -> tuple[list[dict], dict, dict, dict]:
    """Routing sizes of the wide nets: ([{net: track width um} per band], {net: spine column
    width um}, {net: [spine junction current A per band of where[net]]}, {port: pin band}).
    A track is as wide as its current needs and as the via1 rows under its wide stubs and its
    spine column need; nets without current are left out (minimum widths)."""
    track, spine, junction, pin_band = flows(pl, plan, where)
    inj = [stub_injections(pl, b) for b in plan]
    col = {}
    for n in spine:
        i_col = max([spine[n]] + [abs(v) for v in junction[n]])
        if i_col > 0:
            col[n] = wire_w(i_col, STUB_W)
    out: list[dict] = [{} for _ in plan]
    for k, cur in enumerate(track):
        for n, i in cur.items():
            w = wire_w(i, TRACK_W)
            for v in inj[k].get(n, []):
                if cuts_needed(abs(v)) > 1:
                    w = max(w, via_rows_w(cuts_needed(abs(v)), wire_w(abs(v), STUB_W)))
            if n in col:
                q = where[n].index(k)
                w = max(w, via_rows_w(cuts_needed(abs(junction[n][q])), col[n]))
            if w > TRACK_W:
                out[k][n] = w
    return out, col, junction, pin_band
