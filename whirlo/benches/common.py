"""Helpers shared by the benches: trim-gate levels, crystal includes, planted-fault netlist copies,
and the Pierce two-port read from tb_negres's AC-shorted runs."""
from __future__ import annotations

import math
from dataclasses import replace
from pathlib import Path

import numpy as np

from whirlo.crystal import load_crystals
from whirlo.pdk import build_dir, repo_root

CODES = 32


# Whole-top transients: ~13 s of one core per simulated us at tt (1 us of tb_startup, idle host); ss/125C and a
# host running one ngspice per core take up to ~3x that, so a deck's timeout allows 4x.
TOP_CPU_S_PER_US = 13.0
TOP_TIMEOUT_MARGIN = 4.0


def top_timeout_s(t_stop_s: float, floor_s: float = 3600.0) -> float:
    """Timeout (s) of a whole-top transient deck running to t_stop_s (s): TOP_TIMEOUT_MARGIN x the measured
    cost per simulated us, at least floor_s."""
    return max(floor_s, TOP_TIMEOUT_MARGIN * TOP_CPU_S_PER_US * t_stop_s * 1e6)


def gates(code: int, vdd_v: float = 1.8, prefix: str = "G") -> dict[str, float]:
    """Gate or pin voltages {prefix}0..4 (V) for a trim code 0..31 (bit k high = vdd_v)."""
    if not 0 <= code < CODES:
        raise ValueError(f"trim code {code} outside 0..{CODES - 1}")
    return {f"{prefix}{k}": (vdd_v if code >> k & 1 else 0.0) for k in range(5)}


def crystal_include(name: str, rm_ohm: float | None = None, q_scale: float | None = None) -> Path:
    """Write build/crystal/<tag>.spice: subckt `crystal xin xout` from spec/crystals.toml (Rm, q_scale
    overridable) and return its path."""
    xtal = load_crystals()[name]
    if rm_ohm is not None:
        xtal = replace(xtal, rm_ohm=rm_ohm)
    if q_scale is not None:
        xtal = replace(xtal, q_scale=q_scale)
    tag = f"{name}_{xtal.rm_ohm:g}_q{xtal.q_scale:g}"
    path = build_dir("crystal") / f"{tag}.spice"
    path.write_text(f".subckt crystal xin xout\n{xtal.spice('xin', 'xout')}\n.ends crystal\n")
    return path


SCHEMATIC_ONLY = ("* schematic-only begin", "* schematic-only end")
POST_LAYOUT_ONLY = ("* post-layout-only begin", "* post-layout-only end")


def for_netlist(deck: str, netlist_kind: str) -> str:
    """The deck text for a netlist kind: for a post-layout netlist the lines from a '* schematic-only
    begin' line to its '* schematic-only end' line are dropped (device-internal reads such as
    @m.xcore.xmn... name schematic instances that an extracted netlist does not have); for the schematic
    the lines of '* post-layout-only begin' ... '* post-layout-only end' blocks are (their replacements
    for a post-layout netlist, e.g. the same save without a probe inside a flattened block).
    Raises ValueError on an unclosed or nested block."""
    if netlist_kind == "schematic":
        return deck if POST_LAYOUT_ONLY[0] not in deck else _drop(deck, POST_LAYOUT_ONLY)
    return _drop(deck, SCHEMATIC_ONLY)


def _drop(deck: str, markers: tuple[str, str]) -> str:
    """The deck without the lines between (and of) the begin/end `markers`."""
    begin, end = markers
    out, inside = [], False
    for line in deck.splitlines():
        if line.startswith(begin):
            if inside:
                raise ValueError(f"nested '{begin}' block")
            inside = True
        elif line.startswith(end):
            if not inside:
                raise ValueError(f"'{end}' without a begin")
            inside = False
        elif not inside:
            out.append(line)
    if inside:
        raise ValueError(f"'{begin}' block is never closed")
    return "\n".join(out) + "\n"


def planted_netlist(tag: str, file: str, old: str, new: str, src: Path | None = None) -> Path:
    """Copy a netlist folder to build/faults/<tag>/ with `old` replaced by `new` in `file`; return it.

    The source tree is never touched. Raises AssertionError if `old` is not in the file (a fault that
    would silently plant nothing)."""
    folder = build_dir("faults", tag)
    for path in (src or repo_root() / "netlist").glob("*.spice"):
        text = path.read_text()
        if path.name == file:
            if old not in text:
                raise AssertionError(f"planted fault: '{old}' not in {file}")
            text = text.replace(old, new)
        (folder / path.name).write_text(text)
    return folder


def two_port(res, f_hz: float) -> dict[str, float]:
    """Pierce elements at f_hz from tb_negres's AC-shorted runs (y1, y2): C1, C2, C3 (F), gm, g22 (S)."""
    f = res.vec("y1", "frequency")
    i = int(np.argmin(abs(f - f_hz)))
    w = 2 * math.pi * f[i]
    v1, v2 = res.vec("y1", "v(xin)")[i], res.vec("y1", "v(xout)")[i]
    u1, u2 = res.vec("y2", "v(xin)")[i], res.vec("y2", "v(xout)")[i]
    y11, y21 = 1 / v1, -1j * w * 1.0 * v2 / v1          # 1 F short on XOUT
    y22, y12 = 1 / u2, -1j * w * 1.0 * u1 / u2          # 1 F short on XIN
    return {"c1": (y11 + y12).imag / w, "c2": (y22 + y12).imag / w, "c3": -y12.imag / w,
            "gm": y21.real, "g22": y22.real}


def seeded(text: str, seed: int | None) -> str:
    """Deck text with `.options seed=N` before its model include, which fixes ngspice's AGAUSS mismatch
    draws for the whole deck (TOOLCHAIN.md 2.4; `set rndseed` does not); unchanged for seed None.
    Raises ValueError if the deck has no `.include {MODELS}` line to put it before."""
    if seed is None:
        return text
    marker = ".include {MODELS}"
    if marker not in text:
        raise ValueError(f"deck has no '{marker}' line: the Monte Carlo seed cannot be placed")
    return text.replace(marker, f".options seed={seed}\n{marker}", 1)
