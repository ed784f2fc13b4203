"""The block's pin list: the one definition that every view is generated from and checked against."""
from __future__ import annotations

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Pin:
    """One pin: name (bus bits as TRIM0..TRIM4), direction, kind (power, analog, digital) and use."""

    name: str
    direction: str
    kind: str
    description: str


TOP_CELL = "whirlo_xo16m"
PINS = (
    Pin("VDD", "inout", "power", "1.8 V supply (1.62-1.98 V)"),
    Pin("VSS", "inout", "ground", "ground"),
    Pin("XIN", "inout", "analog", "crystal pin 1: amplifier input, load C1"),
    Pin("XOUT", "inout", "analog", "crystal pin 2: amplifier output, load C2 with the trim"),
    Pin("EN", "input", "digital", "enable, high = run; low = power-down (leakage row)"),
    *(Pin(f"TRIM{k}", "input", "digital", f"load trim code bit {k} (binary weight {2 ** k} LSB)")
      for k in range(5)),
    Pin("CLK", "output", "digital", "16 MHz square-wave clock"),
    Pin("VALID", "output", "digital", "clock-valid: high once the swing is regulated; low at once when EN falls"),
)


def pin_names() -> list[str]:
    """Pin names in order (SPICE order of the top subcircuit)."""
    return [p.name for p in PINS]


# --- reading the pin list back from each view (pure text parsers) ---------------------------------------
# Each returns [(name, direction)] in the view's order with bus bits spelled TRIM0..TRIM4 and direction one
# of input/output/inout, or None where the view does not carry directions (netlist, layout labels).

_BIT = re.compile(r"^(\w+?)\[(\d+)\]$")


def bit_name(name: str) -> str:
    """'TRIM[3]' or 'TRIM3' -> 'TRIM3' (the netlist's spelling of a bus bit)."""
    m = _BIT.match(name)
    return f"{m[1]}{m[2]}" if m else name


def from_netlist(text: str, cell: str = TOP_CELL) -> list[tuple[str, None]]:
    """Ports of `.subckt <cell>` in a SPICE text (continuation lines joined); ValueError if absent."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", joined, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in the netlist")
    return [(p, None) for p in m[1].split() if "=" not in p]


def from_symbol(text: str) -> list[tuple[str, str]]:
    """Pins of an xschem .sym: its `B 5` pin boxes with name= and dir=, in file order (xschem's order)."""
    dirs = {"in": "input", "out": "output", "inout": "inout"}
    pins = re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)\s+dir=(\w+)", text, re.M)
    return [(n, dirs.get(d, d)) for n, d in pins]


def from_verilog(text: str, cell: str = TOP_CELL) -> list[tuple[str, str]]:
    """Ports of `module <cell>` (ANSI style; `ifdef'd power pins included), buses expanded MSB..LSB and then
    listed LSB first like the netlist's TRIM0..TRIM4."""
    m = re.search(rf"module\s+{cell}\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"no module {cell} in the Verilog text")
    out = []
    for decl in re.finditer(r"\b(input|output|inout)\b\s*(?:wire|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", m[1]):
        direction, hi, lo, name = decl.groups()
        if hi is None:
            out.append((name, direction))
        else:
            a, b = sorted((int(hi), int(lo)))
            out += [(f"{name}{k}", direction) for k in range(a, b + 1)]
    return out


def from_lef(text: str, cell: str = TOP_CELL) -> list[tuple[str, str]]:
    """PINs of `MACRO <cell>` with their DIRECTION, in file order; ValueError if the macro is absent."""
    m = re.search(rf"^\s*MACRO\s+{cell}\b(.*?)^\s*END\s+{cell}\b", text, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {cell} in the LEF")
    out = []
    for pin in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1(?=\s)", m[1], re.S | re.M):
        d = re.search(r"\bDIRECTION\s+(\w+)", pin[2])
        out.append((bit_name(pin[1]), d[1].lower() if d else "missing"))
    return out


def differences(view: str, pins: list[tuple[str, str | None]], ordered: bool) -> list[str]:
    """Where a view's pins disagree with PINS: missing, extra, duplicated, order (if ordered) and direction
    (where the view has one). Empty list = agreement."""
    ref = {p.name: p.direction for p in PINS}
    names = [bit_name(n) for n, _ in pins]
    out = []
    if len(set(names)) != len(names):
        out.append(f"{view}: duplicated pins {sorted({n for n in names if names.count(n) > 1})}")
    if set(ref) - set(names):
        out.append(f"{view}: missing {sorted(set(ref) - set(names))}")
    if set(names) - set(ref):
        out.append(f"{view}: extra {sorted(set(names) - set(ref))}")
    if ordered and not out and names != pin_names():
        out.append(f"{view}: order {names} differs from {pin_names()}")
    for n, d in pins:
        n = bit_name(n)
        if d is not None and n in ref and d != ref[n]:
            out.append(f"{view}: {n} is {d}, the pin list says {ref[n]}")
    return out
