"""A cell's netlist as a flat list of kit devices, the input of the netlist-driven block generator.

Reads `.subckt <cell>` from netlist/<cell>.spice; instances of our logic cells (lg_inv, lg_nor2 and their _ll forms) are
expanded into their transistors, named `<instance>/<device>`, with internal nets `<instance>/<net>`.
Every size is read from the files; a line the generator cannot draw raises ValueError naming it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from whirlo.layout.netparse import circuit_text, netlist_path
from whirlo.verify.lvs import subckt_summary

SUBCELLS = ("lg_inv", "lg_nor2", "lg_inv_ll", "lg_nor2_ll")  # our own logic cells, expanded (LVS flattens them)
KIT = "sky130_fd_pr__"
MOS_KIND = {"nfet_01v8": "nfet", "nfet_01v8_lvt": "nfet_lvt", "pfet_01v8": "pfet"}


@dataclass(frozen=True)
class Dev:
    """One kit device. kind: nfet | nfet_lvt | pfet | res | mim | pnp. nodes in netlist order
    (MOS d g s b; res r0 r1 body; MiM top bottom; pnp c b e). Sizes in um: MOS w = finger width,
    count = fingers (nf * m); res w = kit width, l = length; MiM w, l."""
    name: str
    kind: str
    nodes: tuple
    w: float = 0.0
    l: float = 0.0
    count: int = 1


def _params(words: list[str]) -> dict[str, float]:
    return {k.lower(): float(v) for k, _, v in (x.partition("=") for x in words if "=" in x)}


def _device(name: str, nodes: list[str], model: str, p: dict) -> Dev:
    """Dev of one kit line; ValueError for a model or size the generator cannot draw."""
    base = model[len(KIT):]
    if base in MOS_KIND:
        if "w" not in p or "l" not in p:
            raise ValueError(f"{name}: MOS line without W/L")
        nf, m = int(p.get("nf", 1)), int(p.get("m", 1))
        return Dev(name, MOS_KIND[base], tuple(nodes), round(p["w"] / nf, 4), p["l"], nf * m)
    if base.startswith("res_xhigh_po_"):
        w = float(base.rsplit("_", 1)[1].replace("p", "."))
        if p.get("m", 1) != 1:
            raise ValueError(f"{name}: resistor m != 1 is not drawn")
        return Dev(name, "res", tuple(nodes), w, p["l"])
    if base == "cap_mim_m3_1":
        if p.get("m", 1) != 1:
            raise ValueError(f"{name}: MiM m != 1 is not drawn")
        return Dev(name, "mim", tuple(nodes), p["w"], p["l"])
    if base == "pnp_05v5_W3p40L3p40":
        return Dev(name, "pnp", tuple(nodes), count=int(p.get("m", 1)))
    raise ValueError(f"{name}: model {model} has no block generator")


def flat_devices(cell: str, path: Path | None = None) -> tuple[list[str], dict[str, Dev]]:
    """(ports, {name: Dev}) of `.subckt cell`, logic-cell instances expanded."""
    ports, lines = subckt_summary(path or netlist_path(cell), cell)
    out: dict[str, Dev] = {}
    for line in lines:
        words = line.split()
        pos = [w for w in words[1:] if "=" not in w]
        model, nodes = pos[-1], pos[:-1]
        if model in SUBCELLS:
            sub_ports, sub = flat_devices(model)
            net = dict(zip(sub_ports, nodes))
            for d in sub.values():
                mapped = tuple(net.get(n, f"{words[0]}/{n}") for n in d.nodes)
                out[f"{words[0]}/{d.name}"] = Dev(f"{words[0]}/{d.name}", d.kind, mapped, d.w, d.l,
                                                  d.count)
            continue
        if not model.startswith(KIT):
            raise ValueError(f"{cell}: instance {words[0]} of unknown cell {model}")
        out[words[0]] = _device(words[0], nodes, model, _params(words))
    return ports, out


def reference(cell: str) -> str:
    """Reference for LVS: the cell's netlist file plus the logic cells it instantiates (comments
    dropped), i.e. the very text the benches simulate; netgen flattens the logic cells."""
    text = circuit_text(netlist_path(cell))
    used = [s for s in SUBCELLS if any(ln.split() and ln.split()[-1] == s for ln in text.splitlines())]
    return text + "".join(circuit_text(netlist_path(s)) for s in used)
