"""netgen LVS of a Magic-extracted netlist against a reference subcircuit, with a strict verdict.

netgen prints "Circuits match uniquely." even when properties (W, L) differ, so the verdict reads
both the JSON report (per circuit: bad nets/elements, property errors, net and device counts,
unmatched pins) and the text after the last "Final result:" line.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

from whirlo.pdk import ToolError, build_dir, pdk_path
from whirlo.verify.run import run_tool

MATCH = "Final result: Circuits match uniquely."
NO_PIN = "(no matching pin)"


@dataclass
class LvsResult:
    """LVS verdict: ok, the reasons it failed (empty when ok), report paths."""
    ok: bool
    reasons: list = field(default_factory=list)
    report: Path | None = None


def _circuit_problems(entry: dict) -> list[str]:
    """Problems in one circuit entry of netgen's JSON report."""
    name = "/".join(entry.get("name", ["?"]))
    out = []
    if entry.get("badnets"):
        out.append(f"{name}: unmatched nets {len(entry['badnets'])}")
    if entry.get("badelements"):
        out.append(f"{name}: unmatched devices {len(entry['badelements'])}")
    if entry.get("properties"):
        out.append(f"{name}: property errors {len(entry['properties'])}")
    nets = entry.get("nets", [0, 0])
    if nets[0] != nets[1]:
        out.append(f"{name}: net count {nets[0]} vs {nets[1]}")
    devs = entry.get("devices", [[], []])
    if sorted(map(tuple, devs[0])) != sorted(map(tuple, devs[1])):
        out.append(f"{name}: device count {devs[0]} vs {devs[1]}")
    pins = entry.get("pins", [[], []])
    if any(NO_PIN in p for side in pins for p in side) or sorted(pins[0]) != sorted(pins[1]):
        out.append(f"{name}: pin mismatch {pins[0]} vs {pins[1]}")
    return out


def judge(report_json: Path, report_text: Path) -> LvsResult:
    """Verdict from netgen's JSON and text reports (pure function of the two files)."""
    try:
        entries = json.loads(report_json.read_text())
        text = report_text.read_text()
    except (OSError, json.JSONDecodeError) as err:
        raise ToolError(f"cannot read netgen report {report_json}: {err}") from err
    reasons = [r for e in entries if "name" in e for r in _circuit_problems(e)]
    if not any("name" in e for e in entries):
        reasons.append("netgen report has no circuit entry")
    tail = text[text.rfind("Final result:"):] if "Final result:" in text else ""
    if not tail.startswith(MATCH):
        reasons.append(f"netgen: {tail.splitlines()[0] if tail else 'no final result'}")
    if "Property errors were found" in text:
        reasons.append("netgen: property errors were found")
    if "failed pin matching" in text:
        reasons.append("netgen: top level cell failed pin matching")
    return LvsResult(not reasons, reasons, report_text)


def subckt_summary(netlist: Path, cell: str) -> tuple[list[str], list[str]]:
    """Ports and device lines of `.subckt cell` in a SPICE file (continuation lines joined)."""
    lines, body, ports, found = [], [], [], False
    for raw in Path(netlist).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, found = [w for w in words[2:] if "=" not in w], True
        elif found and words[0].lower() == ".ends":
            return ports, body
        elif found and not words[0].startswith("."):
            body.append(line)
    raise ToolError(f"no complete .subckt {cell} in {netlist}")


def _port_only(layout: Path, layout_cell: str, reference: Path, ref_cell: str) -> LvsResult:
    """Device-less reference (taps, vias, rings): netgen will not compare cells without
    elements, so check here that the layout has no device either and the same port names."""
    lp, ldev = subckt_summary(layout, layout_cell)
    rp, _ = subckt_summary(reference, ref_cell)
    reasons = []
    if ldev:
        reasons.append(f"layout has {len(ldev)} device(s), reference none: {ldev[:3]}")
    if sorted(lp) != sorted(rp):
        reasons.append(f"pin mismatch {lp} vs {rp}")
    return LvsResult(not reasons, reasons, layout)


def lvs(layout: Path, layout_cell: str, reference: Path, ref_cell: str | None = None,
        tag: str | None = None) -> LvsResult:
    """Compare `layout_cell` in netlist `layout` with `ref_cell` in `reference` (build/lvs/)."""
    layout, reference = Path(layout).resolve(), Path(reference).resolve()
    for p in (layout, reference):
        if not p.is_file():
            raise ToolError(f"LVS input not found: {p}")
    if not subckt_summary(reference, ref_cell or layout_cell)[1]:
        return _port_only(layout, layout_cell, reference, ref_cell or layout_cell)
    out = build_dir("lvs").resolve()
    tag = tag or layout_cell
    text, js = out / f"{tag}.out", out / f"{tag}.json"
    text.unlink(missing_ok=True)
    js.unlink(missing_ok=True)
    setup = pdk_path("libs.tech", "netgen", "sky130A_setup.tcl")
    args = ["-batch", "lvs", f"{layout} {layout_cell}", f"{reference} {ref_cell or layout_cell}",
            str(setup), str(text), "-json"]
    run_tool("netgen", args, cwd=out, log=out / f"{tag}.log")
    if not text.is_file() or not js.is_file():
        raise ToolError(f"netgen wrote no report for {tag}; see {out / (tag + '.log')}")
    return judge(js, text)
