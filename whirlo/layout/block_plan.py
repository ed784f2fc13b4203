"""Plans of the block generator: a band's entries resolved against the flat netlist, parts and
chains counted so that every device is drawn exactly once (whirlo/layout/block.py draws them)."""
from __future__ import annotations

from dataclasses import dataclass, field

from whirlo.layout import rules as R
from whirlo.layout.flat import Dev, flat_devices
from whirlo.layout.geom import snap
from whirlo.layout.units import Unit, mos_unit, pnp_unit, res_unit

FINGER_W_MAX = 5.0                         # widest finger drawn: rows stay low, S/D contacts short


@dataclass
class Band:
    """Entries of the bottom row, the top row and the MiM row (instance names)."""
    bottom: list = field(default_factory=list)
    top: list = field(default_factory=list)
    caps: list = field(default_factory=list)
    cap_x: float = 0.0            # x of the MiM row's left end (um; 0 = the rows' left end)
    caps_over: bool = False       # caps placed after all bands, over the block's whole height


def well_net(dev: Dev) -> str:
    """The rail a MOS sits on: VSS (p-tap) for nfets; for a pfet its own bulk, the n-tap rail of its
    row's nwell (VDD, or a switched supply such as xo_chirp's VDDR: such pfets get a row of their own)."""
    return dev.nodes[3] if dev.kind == "pfet" else "VSS"


def _split(dev: Dev, k: int, w_max: float = FINGER_W_MAX) -> tuple[int, float]:
    """(fingers, finger W) of one of k equal parts of a MOS: k divides the finger count, or a
    single finger is cut into k narrower ones; a finger wider than w_max (FINGER_W_MAX unless the
    block asks for more, e.g. for a MOS capacitor) is then cut into equal narrower ones (same total
    W and L; netgen adds parallel W)."""
    if dev.count % k == 0:
        count, w = dev.count // k, dev.w
    else:
        count, w = 1, snap(dev.w / k)
        if dev.count != 1 or abs(w * k - dev.w) > 1e-6 or w < R.FET_MIN_W:
            raise ValueError(f"{dev.name}: {dev.count} x W={dev.w} does not split into {k} equal parts")
    cut = 1
    while w / cut > w_max + 1e-9 or abs(snap(w / cut) * cut - w) > 1e-6:
        cut += 1
        if w / cut < R.FET_MIN_W:
            raise ValueError(f"{dev.name}: finger W={w} has no equal grid split below {w_max}")
    return count * cut, snap(w / cut)


class Plan:
    """Entries resolved against the netlist; counts parts so that every device is drawn once."""

    def __init__(self, cell: str, faults: dict, currents: dict | None = None, finger_max: dict | None = None):
        self.ports, self.devs = flat_devices(cell)
        self.faults = faults
        self.currents = currents or {}
        self.finger_max = finger_max or {}
        for n in self.finger_max:
            if n not in self.devs or self.devs[n].kind not in ("nfet", "nfet_lvt", "pfet"):
                raise ValueError(f"finger width given for {n}: not a MOS of {cell}")
        for n in self.currents:
            if n not in self.devs or self.devs[n].kind not in ("nfet", "nfet_lvt", "pfet"):
                raise ValueError(f"current given for {n}: not a MOS of {cell}")
        self.drawn: dict[str, int] = {}
        self.parts: dict[str, int] = {}

    def unit(self, entry: str, tag: str, top: bool) -> tuple[Unit, str]:
        name, _, segs = entry.partition("@")
        name, _, k = name.partition(":")
        chain = name.split("+")
        if any(n not in self.devs for n in chain):
            raise ValueError(f"plan entry {entry}: a device is not in the netlist")
        if len(chain) > 1:
            return self._chain(chain, tag, int(segs or 2), top)
        self.drawn[name] = self.drawn.get(name, 0) + 1
        dev, k = self.devs[name], int(k or 1)
        if self.parts.setdefault(name, k) != k:
            raise ValueError(f"{name} split in {self.parts[name]} and {k} parts")
        f = self.faults.get(name, {})
        if dev.kind in ("nfet", "nfet_lvt", "pfet"):
            count, fw = _split(dev, k, self.finger_max.get(name, FINGER_W_MAX))
            nets = dict(zip("DGS", dev.nodes[:3]))
            for t in f.get("drop", ""):
                nets[t] = None
            body = well_net(dev)
            return mos_unit(tag, dev, count, nets, body, f.get("w", fw),
                            self.currents.get(name, 0.0) / k), "mos"
        if top or k != 1:
            raise ValueError(f"{name}: {dev.kind} only whole, in bottom rows")
        if dev.kind == "res":
            return res_unit(tag, [dev], int(segs or 2), "VSS", f.get("l")), "res"
        if dev.kind == "pnp":
            return pnp_unit(tag, dev, "VSS"), "pnp"
        raise ValueError(f"{name}: a {dev.kind} goes in a band's caps list")

    def _chain(self, names: list, tag: str, segs: int, top: bool) -> tuple[Unit, str]:
        """Resistors in series drawn as one serpentine (netgen adds series segments)."""
        if top or any(self.devs[n].kind != "res" for n in names):
            raise ValueError(f"{'+'.join(names)}: only resistors chain, in bottom rows")
        for n in names:
            self.drawn[n] = self.drawn.get(n, 0) + 1
        l_fault = self.faults.get(names[0], {}).get("l")
        return res_unit(tag, [self.devs[n] for n in names], segs, "VSS", l_fault), "res"

    def check_complete(self) -> None:
        bad = [n for n, d in self.devs.items()
               if self.drawn.get(n, 0) != self.parts.get(n, 1)]
        if bad:
            raise ValueError(f"plan draws these devices not exactly once: {bad}")


def band_nets(pl: Plan, band: Band) -> set:
    """Nets a band's channel may carry, from the netlist alone (a superset of its stubs)."""
    out = set()
    for entries, top in ((band.bottom, False), (band.top, True)):
        for e in entries:
            for name in e.strip("[]").partition("@")[0].partition(":")[0].split("+"):
                d = pl.devs[name]
                if d.kind == "res":
                    out |= set(d.nodes[:2])
                elif d.kind == "pnp":
                    out.add(d.nodes[2])
                else:
                    body = well_net(d)
                    out |= {d.nodes[0], d.nodes[1]} | ({d.nodes[2]} - {body}) | {body}
        if entries:
            out.add("VSS")
    for c in band.caps:
        out |= set(pl.devs[c].nodes)
    return out
