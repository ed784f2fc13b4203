"""Capacitances of a Magic R+C extraction rebuilt from the cell's .ext file, once each.

Magic 8.3's extresist (signal mode) folds every coupling capacitor of a net into the ground capacitance of
the net's new resistor nodes (rnodes); ext2spice then (a) still writes the coupling capacitor and the net's
own substrate capacitance when one rnode keeps the net's name, so the coupling is counted twice, once of it
to the substrate (Magic issue #550; measured: a lone 56 x 60 um MiM gained 0.29 pF to substrate on each
plate against 8 fF and 54 fF in a C-only extraction), and (b) drops the couplings of a net whose name it
killed, so they survive only grounded (the whole top cell kept 86 of its 2599 couplings). Neither is the
circuit: the top's XIN-XOUT coupling is C3 across the crystal, not two capacitors to ground.

The .ext file written before extresist holds every capacitance once: per net its capacitance to the
substrate (`node` lines) and every net-to-net coupling (`cap` lines), in aF. So all C lines of the R+C
netlist are dropped and rebuilt from it, each at one node of its net's wire network (the net's own name
if ext2spice kept it, else its lowest-numbered rnode): the wire resistance inside a net is milliohms to a
few ohms, so where on the net a capacitor sits moves nothing at 16 MHz (R C ~ 1e-14 s). The resistors
and devices stay as extracted. Pure functions on text; capacitance in F.
"""
from __future__ import annotations

import re
import shlex
from collections import defaultdict

AF = 1e-18
RNODE = re.compile(r"^(?P<net>.+)\.(?P<kind>[tn])(?P<num>\d+)$")


class ExtError(ValueError):
    """The .ext text lacks what the rebuild needs (no substrate line)."""


def read_ext(text: str) -> tuple[str, dict[str, float], dict[tuple[str, str], float]]:
    """(substrate net, {net: F to substrate}, {(net a, net b): F}) from a Magic .ext text; net names as
    ext2spice writes them (a trailing '#' of a generated name dropped)."""
    sub, ground, couple = None, defaultdict(float), defaultdict(float)
    for line in text.splitlines():
        head = line.split(" ", 1)[0]
        if head not in ("substrate", "node", "cap"):
            continue
        w = shlex.split(line)
        if head == "substrate":
            sub = _name(w[1])
        elif head == "node":
            ground[_name(w[1])] += float(w[3]) * AF
        else:
            a, b = sorted((_name(w[1]), _name(w[2])))
            if a != b:
                couple[(a, b)] += float(w[3]) * AF
    if sub is None:
        raise ExtError("no 'substrate' line in the .ext text (extract the cell flat, with its substrate)")
    ground.pop(sub, None)
    return sub, dict(ground), dict(couple)


def _name(word: str) -> str:
    return word[:-1] if word.endswith("#") else word


def anchors(nodes: set[str]) -> dict[str, str]:
    """{net: node} where each net's capacitance is put: the net's own name if it is a node, else its
    lowest-numbered rnode (device terminals .tN before internal .nN)."""
    best: dict[str, tuple] = {}
    for n in nodes:
        m = RNODE.match(n)
        key = (_name(m.group("net")), (m.group("kind") != "t", int(m.group("num")))) if m else (_name(n), (-1, -1))
        net, rank = key
        if net not in best or rank < best[net][0]:
            best[net] = (rank, n)
    return {net: node for net, (_, node) in best.items()}


def body_nodes(body: list[str]) -> set[str]:
    """Every node of R, C and X lines (X: the words between the name and the model, no key=value)."""
    out = set()
    for line in body:
        w = [x for x in line.split() if "=" not in x]
        out.update(w[1:3] if w[0][0].upper() in "RC" else w[1:-1])
    return out


def rebuild(body: list[str], ext_text: str, overlap: dict | None = None) -> tuple[list[str], dict]:
    """Body lines with every C line replaced by the .ext file's capacitances (see the module docstring),
    less Magic's met4-over-MiM term `overlap` {(net a, net b): F} (mim_overlap.remove_overlap, which
    raises if a pair has no such capacitance); also {"c_dropped", "c_written", "ground_f", "coupling_f",
    "overlap_f"} for the record."""
    from whirlo.verify.mim_overlap import remove_overlap

    sub, ground, couple = read_ext(ext_text)
    kept = [line for line in body if line.split()[0][0].upper() != "C"]
    where = anchors(body_nodes(kept) | {sub})

    def at(net: str) -> str:
        return where.get(net, net)         # a net without a node (floating metal) keeps its own name

    by_net = [(net, sub, c) for net, c in sorted(ground.items())] + [(a, b, c) for (a, b), c in sorted(couple.items())]
    text = "\n".join(f"C{i} {a} {b} {c:.9e}" for i, (a, b, c) in enumerate(by_net))
    if overlap:
        text = remove_overlap(text, overlap)
    caps = [(at(w[1]), at(w[2]), float(w[3])) for w in (x.split() for x in text.splitlines() if x)]
    lines = [f"C{i} {a} {b} {c:.6e}" for i, (a, b, c) in enumerate((x for x in caps if x[0] != x[1] and x[2] > 0))]
    return kept + lines, {"c_dropped": len(body) - len(kept), "c_written": len(lines),
                          "ground_f": sum(ground.values()), "coupling_f": sum(couple.values()),
                          "overlap_f": sum((overlap or {}).values())}
