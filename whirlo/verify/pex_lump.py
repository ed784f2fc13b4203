"""Bench form of a flat post-layout top: the parallel fingers of each transistor combined into one device.

A flat R+C extraction has every transistor finger as a device of its own, each terminal a node of the wire
network (the top cell: 807 transistors for the schematic's 250 device lines). Per simulated step that is
~4x the schematic's device work. The fingers of one transistor (same model, length and width, their four
terminals on the same four nets) sit side by side; the strap resistance between their terminals is
ohms against the tens of ohms of the route from the transistor to the pins (the top's core: 57-59 ohm
from each of its 48 source fingers to the VSS pin, within 2 ohm of each other). So each group's terminal
nodes are merged, terminal by terminal (all drains into one node, ...), and the group becomes one device
of multiplicity m (a 20-finger pfet as nf=20 finds no model bin; m of identical fingers is exact),
junction areas and perimeters the group's mean per finger. Every resistor between different nodes stays:
the route from each transistor to the pins and to the other blocks is kept whole.
Checked on a drawn top (the pin two-port at 16 MHz, codes 0 and 31): C1 16.154 / 16.153 pF, C2 9.908 /
9.892 pF, C3 231 / 231 fF, G1 81.4 / 81.6 uS, |Y21| 6.20 / 6.16 mS (this form / the full one), at ~0.6 of
the full form's time per transient step. Merging further, every net inside each block's outline into one
node (channel routes kept), ran ~2x faster still but moved C2 at code 0 from 9.9 to 15.2 pF and C3 to
-1.1 pF: the shared supply resistance inside the blocks carries the core's current past the bias and loop
(a ground-return feedback the full network shows too, weaker), so it is not used.
Pure functions on subckt body lines.
"""
from __future__ import annotations

from collections import defaultdict

FET = ("nfet", "pfet")
AVERAGED = ("ad", "as", "pd", "ps")


def _kv(words: list[str]) -> dict[str, str]:
    return dict(w.lower().split("=", 1) for w in words if "=" in w)


def finger_groups(xlines: list[list[str]]) -> dict[tuple, list[list[str]]]:
    """Transistor lines (split) grouped by (model, l, w, nets of d/s (sorted), g, b); other lines left out."""
    from whirlo.verify.pex_mim import net_of

    groups: dict = defaultdict(list)
    for w in xlines:
        if len(w) < 6 or not any(f in w[5] for f in FET):
            continue
        kv = _kv(w[6:])
        if "nf" in kv or "m" in kv:
            raise ValueError(f"extracted transistor with nf or m (one finger per device expected): {' '.join(w)}")
        ds = tuple(sorted((net_of(w[1]), net_of(w[3]))))
        groups[(w[5], kv.get("l"), kv.get("w"), ds, net_of(w[2]), net_of(w[4]))].append(w)
    return groups


def combine_fingers(body: list[str]) -> tuple[list[str], dict]:
    """Body lines with every finger group one device (module docstring) and its terminal nodes merged;
    counts {fet_in, fet_out, nodes_merged}. Raises ValueError on an element it does not know."""
    from whirlo.verify.pex_mim import net_of

    split = [line.split() for line in body]
    bad = [w for w in split if w[0][0].upper() not in "RCX"]
    if bad:
        raise ValueError(f"unexpected element in an extracted netlist: {' '.join(bad[0])}")
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    groups = finger_groups([w for w in split if w[0][0].upper() == "X"])
    devices = []
    for (model, l_um, w_um, _, _, _), fs in groups.items():
        first = fs[0]
        acc = {k: 0.0 for k in AVERAGED}
        for f in fs:
            kv = _kv(f[6:])
            swapped = net_of(f[1]) != net_of(first[1])     # the finger's drain is the group's source net
            if swapped:
                kv = {**kv, "ad": kv.get("as", 0), "as": kv.get("ad", 0), "pd": kv.get("ps", 0),
                      "ps": kv.get("pd", 0)}
            ends = (f[3], f[2], f[1], f[4]) if swapped else (f[1], f[2], f[3], f[4])
            for a, b in zip(first[1:5], ends):
                ra, rb = find(a), find(b)
                if ra != rb:
                    parent[rb] = ra
            for k in AVERAGED:
                acc[k] += float(kv.get(k, 0.0))
        devices.append((first, model, l_um, w_um, len(fs), {k: v / len(fs) for k, v in acc.items()}))
    out = []
    for first, model, l_um, w_um, m, avg in devices:
        nodes = " ".join(find(x) for x in first[1:5])
        out.append(f"{first[0]} {nodes} {model} " + " ".join(f"{k}={avg[k]:.6g}" for k in AVERAGED)
                   + f" w={w_um} l={l_um} m={m}")
    for w in split:
        head = w[0][0].upper()
        if head == "X" and len(w) >= 6 and any(f in w[5] for f in FET):
            continue
        if head in "RC":
            a, b = find(w[1]), find(w[2])
            if a != b:
                out.append(f"{w[0]} {a} {b} {w[3]}")
        else:
            pos = [x for x in w if "=" not in x]
            out.append(" ".join([pos[0], *[find(x) for x in pos[1:-1]], pos[-1], *[x for x in w if "=" in x]]))
    return out, {"fet_in": sum(len(g) for g in groups.values()), "fet_out": len(groups),
                 "nodes_merged": len(parent)}

