"""Rules for the signed-off netlists in netlist/: kit devices and our own subcircuits only.

No ideal element may stay inside a block: independent sources (V, I), controlled sources (E, F, G, H),
behavioural sources (B), switches (S, W), model-less or bare R, L, C, diodes or transistors. Every instance
is an X call of a kit device named in DEVELOPERS.md or of a subcircuit defined in netlist/.
"""
from __future__ import annotations

import re
from pathlib import Path

KIT_DEVICES = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__pnp_05v5_W3p40L3p40",
} | {f"sky130_fd_pr__res_xhigh_po_{w}" for w in ("0p35", "0p69", "1p41", "2p85", "5p73")}
FORBIDDEN_DOT = (".model", ".param", ".func", ".control", ".include", ".lib", ".option", ".options")


def _logical_lines(text: str) -> list[tuple[int, str]]:
    """Join '+' continuation lines; drop comments and blank lines; keep the first line number."""
    out: list[tuple[int, str]] = []
    for no, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((no, line.strip()))
    return out


def defined_subckts(folder: Path) -> set[str]:
    """Names of every .subckt defined in the folder's .spice files (lower case)."""
    names = set()
    for path in folder.glob("*.spice"):
        names |= {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I)}
    return names


def violations(path: Path, own: set[str]) -> list[str]:
    """Every rule broken in one netlist file, as 'file:line: reason' strings (empty when clean)."""
    out = []
    kit = {k.lower() for k in KIT_DEVICES}
    for no, line in _logical_lines(path.read_text()):
        where = f"{path.name}:{no}"
        word = line.split()[0].lower()
        if word.startswith("."):
            if word in FORBIDDEN_DOT:
                out.append(f"{where}: '{word}' does not belong in a signed-off cell")
            continue
        if word[0] != "x":
            out.append(f"{where}: ideal or bare element '{line.split()[0]}' (only X instances of kit "
                       "devices or our own cells)")
            continue
        tokens = [t for t in line.split()[1:] if "=" not in t]
        model = tokens[-1].lower() if tokens else ""
        if model not in kit and model not in own:
            out.append(f"{where}: '{model}' is neither a kit device nor a cell defined in netlist/")
    return out


def check_folder(folder: Path) -> list[str]:
    """All violations in a netlist folder."""
    own = defined_subckts(folder)
    return [v for path in sorted(folder.glob("*.spice")) for v in violations(path, own)]
