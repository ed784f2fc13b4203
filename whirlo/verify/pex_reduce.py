"""Reduction of an extracted R+C network by eliminating fast internal nodes (TICER-style, first order).

Magic's R+C extraction of a block gives ~5-30 k resistors (via arrays, li1 straps, wide met2 straps cut into
tiles); a transient of the whole oscillator with them is hours. Most of those nodes are "fast": the time
constant tau = C_node / G_node of a node joined by ohms to its neighbours and by fF to the rest is ~1e-14 s,
six decades below the 16 MHz period. Eliminating such a node is exact at DC and in error only to first
order in w*tau (a relative ~1e-6 at 16 MHz for tau 1e-14 s):

  conductances: node n with conductances g_i to its resistive neighbours (G = sum g_i) is replaced by
                g_ij = g_i g_j / G between every pair of them (series merge for two, star-delta for three);
  capacitances: each capacitor c_nk from n to k moves to the resistive neighbours i in proportion g_i / G.

Floating nodes (capacitors only, no resistor and no device: Magic's dummy poly, a_93_117# in ptat_bias) make
ngspice's DC matrix singular; they are removed exactly by series combination of their capacitors
(c_ij = c_i c_j / sum c: a charge-neutral node), with or without the fast-node reduction.

Never eliminated: ports, device terminals, nodes with more than MAX_DEGREE resistive neighbours (to bound
fill-in) and nodes slower than TAU_MAX_S. Nets without a resistor path are left as they are.

Pure functions on text; units ohm, F, s.
"""
from __future__ import annotations

import re
from collections import defaultdict

TAU_MAX_S = 1e-12          # 1e-4 of the 16 MHz period (62.5 ns): (w tau)^2 errors below 1e-7
MAX_DEGREE = 8             # beyond, even a node whose neighbours are joined costs O(d^2) work
FILL_FACTOR = 1.0          # fill-in allowed per eliminated node, times its degree (more: fewer nodes, more R)
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.I)


def spice_value(text: str) -> float:
    """'0.72777p' -> 7.2777e-13; raise ValueError for anything that is not a SPICE number."""
    m = _NUM.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SI.get((m.group(2) or "").lower(), 1.0)


class Network:
    """Conductances and capacitances between nodes (symmetric dicts of dicts), other lines kept as text."""

    def __init__(self) -> None:
        self.g: dict[str, dict[str, float]] = defaultdict(dict)
        self.c: dict[str, dict[str, float]] = defaultdict(dict)
        self.fixed: set[str] = set()      # ports and device terminals
        self.lines: list[str] = []        # device (X) lines, untouched

    def add(self, kind: dict, a: str, b: str, value: float) -> None:
        """Add a conductance or capacitance between a and b (parallel ones sum); self-loops dropped."""
        if a == b or value == 0:
            return
        kind[a][b] = kind[a].get(b, 0.0) + value
        kind[b][a] = kind[b].get(a, 0.0) + value

    def remove(self, n: str) -> None:
        for kind in (self.g, self.c):
            for k in kind.pop(n, {}):
                kind[k].pop(n, None)


def parse(body: list[str], ports: list[str]) -> Network:
    """Network from subckt body lines (R, C and X lines); raise ValueError on any other element."""
    net = Network()
    net.fixed.update(ports)
    for line in body:
        w = line.split()
        head = w[0][0].upper()
        if head == "R":
            net.add(net.g, w[1], w[2], 1.0 / spice_value(w[3]))
        elif head == "C":
            net.add(net.c, w[1], w[2], spice_value(w[3]))
        elif head == "X":
            net.lines.append(line)
            net.fixed.update(x for x in w[1:-1] if "=" not in x)
        else:
            raise ValueError(f"unexpected element in an extracted netlist: {line}")
    return net


def fill_in(net: Network, nbrs: list[str]) -> int:
    """Conductances that eliminating a node with resistive neighbours `nbrs` would add (pairs not yet joined)."""
    return sum(1 for i, a in enumerate(nbrs) for b in nbrs[i + 1:] if b not in net.g[a])


def eligible(net: Network, n: str, fill: float = FILL_FACTOR) -> bool:
    """A fast internal node whose elimination does not grow the resistor count."""
    gs = net.g.get(n)
    if n in net.fixed or not gs or len(gs) > MAX_DEGREE:
        return False
    if sum(net.c.get(n, {}).values()) / sum(gs.values()) > TAU_MAX_S:
        return False
    return len(gs) <= 3 or fill_in(net, list(gs)) <= fill * len(gs)


def eliminate(net: Network, n: str) -> None:
    """Remove node n: star-to-mesh of its conductances, its capacitors shared by conductance."""
    gs, cs = dict(net.g[n]), dict(net.c.get(n, {}))
    total = sum(gs.values())
    net.remove(n)
    nbrs = list(gs)
    for i, a in enumerate(nbrs):
        for b in nbrs[i + 1:]:
            net.add(net.g, a, b, gs[a] * gs[b] / total)
        for k, ck in cs.items():
            net.add(net.c, a, k, ck * gs[a] / total)


def floating(net: Network) -> list[str]:
    """Nodes with capacitors only (no conductance, not a port or device terminal)."""
    return [n for n in net.c if n not in net.fixed and not net.g.get(n)]


def eliminate_floating(net: Network) -> int:
    """Remove every floating node by series-combining its capacitors; return how many went."""
    gone = floating(net)
    for n in gone:
        cs = dict(net.c[n])
        total = sum(cs.values())
        net.remove(n)
        nbrs = list(cs)
        for i, a in enumerate(nbrs):
            for b in nbrs[i + 1:]:
                net.add(net.c, a, b, cs[a] * cs[b] / total)
    return len(gone)


def reduce_network(net: Network, fill: float = FILL_FACTOR) -> int:
    """Eliminate eligible nodes, lowest degree first, until none is left; return how many went."""
    count = 0
    while True:
        todo = sorted((n for n in list(net.g) if eligible(net, n, fill)), key=lambda n: len(net.g[n]))
        if not todo:
            return count
        for n in todo:
            if n in net.g and eligible(net, n, fill):
                eliminate(net, n)
                count += 1


def emit(net: Network) -> list[str]:
    """Body lines: devices, then one R per conductance and one C per capacitance (values %.6g)."""
    out = list(net.lines)
    for kind, prefix, conv in ((net.g, "R", lambda v: 1.0 / v), (net.c, "C", lambda v: v)):
        seen, k = set(), 0
        for a in sorted(kind):
            for b in sorted(kind[a]):
                if (b, a) in seen:
                    continue
                seen.add((a, b))
                out.append(f"{prefix}{k} {a} {b} {conv(kind[a][b]):.6g}")
                k += 1
    return out


def reduce_body(body: list[str], ports: list[str], fast: bool = True, fill: float = FILL_FACTOR
                ) -> tuple[list[str], dict]:
    """Body lines with floating nodes removed and (fast=True) fast nodes eliminated; counts
    {r_in, c_in, r_out, c_out, nodes_eliminated, floating_removed}."""
    r_in = sum(1 for x in body if x[0].upper() == "R")
    c_in = sum(1 for x in body if x[0].upper() == "C")
    net = parse(body, ports)
    gone = reduce_network(net, fill) if fast else 0
    flo = eliminate_floating(net)
    out = emit(net)
    return out, {"r_in": r_in, "c_in": c_in, "r_out": sum(1 for x in out if x[0] == "R"),
                 "c_out": sum(1 for x in out if x[0] == "C"), "nodes_eliminated": gone, "floating_removed": flo}
