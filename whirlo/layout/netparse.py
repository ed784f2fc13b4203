"""Read device sizes from the signed-off netlists, so layout generators draw what the benches simulate.

A device line is `X<name> d g s b <model> W=<um> L=<um> nf=<n>` inside `.subckt <cell>`
(W is the total width, ngbehavior=hsa convention). Sizes are returned in um.
"""
from __future__ import annotations

from pathlib import Path
from typing import NamedTuple

from whirlo.pdk import repo_root
from whirlo.verify.lvs import subckt_summary


class Device(NamedTuple):
    """One MOS device line: instance name, nodes (d g s b), model, total W (um), L (um), fingers."""
    name: str
    nodes: tuple
    model: str
    w_um: float
    l_um: float
    nf: int

    @property
    def finger_w_um(self) -> float:
        """Width of one finger (um)."""
        return round(self.w_um / self.nf, 4)


def netlist_path(cell: str) -> Path:
    """netlist/<cell>.spice in the repository."""
    return repo_root() / "netlist" / f"{cell}.spice"


def circuit_text(path: Path) -> str:
    """A netlist file without its comment and blank lines (what a simulator or LVS reads)."""
    lines = [x for x in Path(path).read_text().splitlines() if x.strip() and not x.startswith("*")]
    return "\n".join(lines) + "\n"


def _params(words: list[str]) -> dict[str, str]:
    return {k.lower(): v for k, _, v in (w.partition("=") for w in words if "=" in w)}


def mos_devices(cell: str, path: Path | None = None) -> dict[str, Device]:
    """MOS device lines of `.subckt cell` in netlist/<cell>.spice (or `path`): {instance: Device}.

    Raises ValueError for a MOS line without W or L (a generator must never guess a size).
    """
    _, lines = subckt_summary(path or netlist_path(cell), cell)
    out = {}
    for line in lines:
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__") and "fet" in w), None)
        if model is None:
            continue
        p = _params(words)
        if "w" not in p or "l" not in p:
            raise ValueError(f"{cell}: device line without W/L: {line}")
        nodes = tuple(words[1:words.index(model)])
        out[words[0]] = Device(words[0], nodes, model, float(p["w"]), float(p["l"]),
                               int(p.get("nf", "1")))
    return out
