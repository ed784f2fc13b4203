"""Post-layout netlists: Magic R+C extraction of drawn cells, turned into a netlist folder that the benches
run in place of netlist/ (same file names, same subckt names and port order).

`python -m whirlo.verify.pex [--cells a,b] [--out DIR]` draws the cells (every catalog block and the top cell
whirlo_xo16m by default), holds each to netgen LVS first (a cell whose layout does not match its schematic
is never extracted into a bench netlist: its file stays the schematic one and the reason is printed and
recorded), extracts the rest flattened with R and C (magic_extract.tcl mode pex) and writes DIR (default
build/pex/netlist/) with MANIFEST.json:

  <subckt>.spice  extracted: `.subckt <subckt>_pex <Magic's ports>` (the flat R+C netlist) plus a wrapper
                  `.subckt <subckt> <schematic ports>` that calls it, ports joined by name (the substrate
                  port VSUB joins VSS); a schematic device the cell does not draw (xo_core's bias resistor
                  and switch: the cell xo_pair holds only MN and MP) stays in the wrapper as in the schematic.
                  The top's file is its bench form (fingers combined, pex_lump); DIR/full/ holds its full
                  network (pex_report). schematic: a copy of netlist/<subckt>.spice.
  MANIFEST.json   per file its origin (extracted | extracted+schematic | schematic), cell, reason, reduction
                  and the met4-over-MiM capacitance taken out; block_kind. The rows of a bench are labelled
                  by bench_kind: "extracted" only for a bench that instantiates the top (its module names
                  TOP) when the top is wholly from layout (flat: it reads no block file), "block-extracted"
                  for a bench built from blocks with some of them from layout; flow refuses anything else.
Corrections to Magic's output, each checked on a lone MiM and on the drawn cells:
  capacitances rebuilt once each from the .ext file (pex_caps: extresist double-counts couplings to the
    substrate and drops those of nets it renames); the met4-over-MiM term taken out per plate (pex_mim,
    mim_overlap); a cell without a tap gets its substrate label apart from its metal VSS (substrate_apart).
The top's internal nets are labelled at a block pin of each (top_drawn), so they keep the schematic's
names: bench probes such as v(xdut.det) work, and so do the report's nets.
Work files (GDS, LVS and Magic output) go to DIR_work/. Magic's network is reduced by eliminating fast
internal nodes (pex_reduce); a schematic internal net that the layout labels becomes a port of
<subckt>_pex, so bench probes of internal nodes work once the layout labels them.
"""
from __future__ import annotations

import argparse
import json
import shutil
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from whirlo.pdk import ToolError, build_dir, repo_root
from whirlo.verify.pex_caps import rebuild
from whirlo.verify.pex_lump import combine_fingers
from whirlo.verify.pex_reduce import FILL_FACTOR, reduce_body

TOP = "whirlo_xo16m"
# Netlist subckt -> layout cell drawing it (default: the same name).
CELL_OF = {"xo_core": "xo_pair"}
SUBSTRATE = "VSUB"          # Magic's substrate port name (TOOLCHAIN 11); joins the cell's VSS
GROUND = "VSS"
MANIFEST = "MANIFEST.json"
KINDS = ("extracted", "block-extracted")
FULL = "full"               # sub-folder with the top's full network (pex_report); the folder's own top file is
                            # the bench form, fingers combined (pex_lump)
BENCH_FILL = 3.0            # fill-in of the bench form's reduction: the dev top 11.8 k -> 5.5 k nodes, 41.8 k ->
                            # 44.7 k resistors


class PexError(ValueError):
    """A netlist cannot be composed (unknown port, missing subckt, inconsistent files)."""


@dataclass
class Entry:
    """Origin of one file of the folder: extracted | extracted+schematic | schematic."""
    origin: str
    cell: str = ""
    reason: str = ""
    schematic_devices: list = field(default_factory=list)
    reduction: dict = field(default_factory=dict)
    mim_overlap_f: dict = field(default_factory=dict)     # "top/bottom": F taken out (pex_mim)


# ---- netlist text (pure functions, unit-tested) ------------------------------------------------
def logical_lines(text: str) -> list[str]:
    """SPICE lines with '+' continuations joined; comments and blank lines dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.lstrip().startswith("*"):
            out.append(raw.strip())
    return out


def parse_subckt(text: str, name: str) -> tuple[list[str], list[str]]:
    """Ports and body lines of `.subckt name` in `text`; raise PexError if it is not there."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = [w for w in words[2:] if "=" not in w], True
        elif head == ".ends" and inside:
            return ports, body
        elif inside:
            body.append(line)
    raise PexError(f"no complete .subckt {name} in the text")


def instance_names(text: str, name: str) -> set[str]:
    """Instance names (upper case) in the body of `.subckt name`."""
    return {line.split()[0].upper() for line in parse_subckt(text, name)[1]}


def port_map(sch_ports: list[str], sch_nets: set[str], pex_ports: list[str]) -> list[str]:
    """Net of the wrapper each extracted port joins: the same name (a schematic port or internal net);
    the substrate port joins VSS. Raise PexError for a port the schematic does not know, or a schematic
    port the extracted cell lacks while no schematic device keeps it connected."""
    out = []
    for p in pex_ports:
        if p in sch_ports or p in sch_nets:
            out.append(p)
        elif p == SUBSTRATE and GROUND in sch_ports:
            out.append(GROUND)
        else:
            raise PexError(f"extracted port {p} is not a net of the schematic (ports {sch_ports})")
    return out


def named_internal(sch_ports: list[str], sch_nets: set[str], pex_ports: list[str],
                   pex_body: list[str]) -> list[tuple[str, str]]:
    """Schematic internal nets that the extracted cell names too (a layout label): [(pex node, schematic
    net)]. They become extra ports of <subckt>_pex joined to the wrapper's net of the schematic's name,
    so a bench probe such as v(xsq.s1) finds the same node in both netlists."""
    wanted = {n.lower(): n for n in sch_nets if n not in sch_ports}
    found = {}
    for node in body_nets(pex_body):
        if node.lower() in wanted and node not in pex_ports:
            found[node] = wanted[node.lower()]
    return sorted(found.items())


def body_nets(lines: list[str]) -> set[str]:
    """Every node name used by element lines (X, R, C: the words between the name and the model,
    subckt name or value)."""
    nets = set()
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        nets.update(words[1:-1])
    return nets


def compose(subckt: str, schematic: str, pex: str, pex_cell: str, drawn: set[str],
            reduce: bool = True, ext: str | None = None, overlap: dict | None = None,
            fingers: bool = False) -> tuple[str, list[str], dict]:
    """The bench file for `subckt`: Magic's flat subckt `pex_cell` (in text `pex`) renamed <subckt>_pex,
    its capacitances rebuilt from the .ext text `ext` less the met4-over-MiM terms `overlap` (pex_caps),
    its transistor fingers combined if `fingers` (pex_lump), its floating nodes removed
    and its fast internal nodes eliminated (pex_reduce; reduce=False keeps the latter), and the wrapper
    with the schematic's ports; schematic instances not in `drawn` stay in the wrapper.
    Return (text, names of the schematic devices kept, reduction counts)."""
    sch_ports, sch_body = parse_subckt(schematic, subckt)
    pex_ports, pex_body = parse_subckt(pex, pex_cell)
    probes = named_internal(sch_ports, body_nets(sch_body), pex_ports, pex_body)
    pex_ports = pex_ports + [p for p, _ in probes]
    caps = {}
    if ext is not None:                       # capacitances once each, from the .ext (pex_caps)
        pex_body, caps = rebuild(pex_body, ext, overlap)
    lumped = {}
    if fingers:                               # the bench form for long transients (pex_lump)
        pex_body, lumped = combine_fingers(pex_body)
    pex_body, stats = reduce_body(pex_body, pex_ports, fast=reduce, fill=BENCH_FILL if fingers else FILL_FACTOR)
    stats = {**stats, **caps, **lumped}
    kept = [line for line in sch_body if line.split()[0].upper() not in drawn]
    missing = drawn - {line.split()[0].upper() for line in sch_body}
    if missing:
        raise PexError(f"{subckt}: the layout draws devices the schematic lacks: {sorted(missing)}")
    nets = [dict(probes).get(p, p) for p in port_map(sch_ports, body_nets(kept) | {q for q, _ in probes},
                                                       pex_ports)]
    unconnected = [p for p in sch_ports if p not in nets and p not in body_nets(kept)]
    if unconnected:
        raise PexError(f"{subckt}: schematic ports {unconnected} are not in the extracted cell")
    inner = f"{subckt}_pex"
    text = [f"* {subckt}: post-layout netlist (Magic R+C extraction of cell {pex_cell.removesuffix('_flat')}),",
            "* written by whirlo/verify/pex.py; the wrapper keeps the schematic's subckt name and port order.",
            *(["* KLU: the top's bench form, 1 us of tb_startup: 79 s with KLU, > 300 s with ngspice's default",
                "* solver; for the blocks and the report's operating points the default is faster (KLU: 5 s per",
                "* op of the bank alone, default 0.3 s).", ".options klu"] if fingers else []),
            f".subckt {inner} {' '.join(pex_ports)}", *pex_body, f".ends {inner}", "",
            f".subckt {subckt} {' '.join(sch_ports)}", f"Xpex {' '.join(nets)} {inner}"]
    if kept:
        text.append("* schematic devices the layout cell does not draw")
    text += [*kept, f".ends {subckt}", ""]
    return "\n".join(text), [line.split()[0] for line in kept], stats


def folder_kind(entries: dict[str, Entry]) -> str:
    """The label of a bench built from blocks on this folder: 'block-extracted' if some block file is
    (wholly or partly) from layout, else '' (nothing of a block bench would be post-layout)."""
    blocks = {n: e for n, e in entries.items() if n != f"{TOP}.spice"}
    return "block-extracted" if any(e.origin != "schematic" for e in blocks.values()) else ""


def bench_kind(manifest: dict, uses_top: bool) -> str:
    """The label of a bench's rows on a post-layout folder: a bench that instantiates the top cell runs
    'extracted' when the folder's top file is wholly from layout (flat: no block file is read), else on
    whatever blocks are extracted; a bench built from blocks is 'block-extracted'. PexError if the bench
    would read nothing from layout."""
    files = manifest["files"]
    if uses_top and files.get(f"{TOP}.spice", {}).get("origin") == "extracted":
        return "extracted"
    if manifest.get("block_kind"):
        return manifest["block_kind"]
    raise PexError("this post-layout folder extracts " + ("neither the top nor any block" if uses_top else
                   "no block") + f" the bench reads (extracted: {[n for n, e in files.items() if e['origin'] != 'schematic']})")


# ---- tools -----------------------------------------------------------------------------------
def lvs_check(drawn: list, work: Path) -> dict[str, str]:
    """netgen LVS of each drawn cell against its reference, all files in `work` (concurrent runs with
    other folders never share a file): {cell: reason} for the ones that fail."""
    from whirlo.layout.catalog import library
    from whirlo.verify.extract import extract
    from whirlo.verify.lvs import lvs

    gds = work / "lvs.gds"
    library([d.cell for d in drawn]).write_gds(gds)
    nets = extract(gds, [d.cell.name for d in drawn], "lvs", work / "lvs")
    bad = {}
    for d in drawn:
        ref = work / "lvs" / f"{d.cell.name}_ref.spice"
        ref.write_text(d.spice)
        res = lvs(nets[d.cell.name], d.cell.name, ref, tag=f"pex_{work.parent.name}_{work.name}_{d.cell.name}")
        if not res.ok:
            bad[d.cell.name] = "; ".join(res.reasons) or "LVS failed"
    return bad


def overlap_of(path: Path, cell) -> dict[tuple[str, str], float]:
    """Magic's met4-over-MiM term (mim_overlap.py) of every MiM in the extracted netlist at `path`, each
    paired with its capm polygon in `cell` (pex_mim): {(top net, bottom net): F}."""
    from whirlo.pdk import pdk_path
    from whirlo.verify.mim_overlap import overlap_f_per_um2
    from whirlo.verify.pex_mim import MimMatchError, capm_areas, mim_devices, overlap_pairs

    devices = mim_devices(logical_lines(path.read_text()))
    if not devices:
        return {}
    coef = overlap_f_per_um2(pdk_path("libs.tech", "magic", "sky130A.tech"))
    try:
        return overlap_pairs(devices, capm_areas(cell), coef)
    except MimMatchError as exc:
        raise PexError(f"{cell.name}: met4-over-MiM term: {exc}") from exc


def substrate_apart(d):
    """`d` (a Drawn), or a copy whose substrate label GROUND is renamed SUBSTRATE when the cell has no tap
    (cap_bank: plates only). Without a tap the substrate is a net of its own under the same name as the
    metal VSS; Magic gives the label to the substrate and an invented name (m2_9415_14411) to the metal
    VSS that holds every bottom plate, so the flat netlist would leave the bank's bottoms floating on
    their substrate capacitance. Renamed, the substrate becomes port VSUB, joined to VSS by the wrapper
    (as the blocks' taps join it in the top)."""
    import gdstk

    from whirlo.layout import rules as R
    from whirlo.layout.geom import Drawn

    flat = d.cell.copy(d.cell.name, deep_copy=True).flatten()
    if flat.get_polygons(layer=R.DRAW["tap"][0], datatype=R.DRAW["tap"][1]):
        return d
    sub = {R.SUB_PIN, R.SUB_TEXT}
    if not any((lb.layer, lb.texttype) in sub and lb.text == GROUND for lb in d.cell.labels):
        return d
    cell = d.cell.copy(d.cell.name)
    for lb in list(cell.labels):
        if (lb.layer, lb.texttype) in sub and lb.text == GROUND:
            cell.remove(lb)
            cell.add(gdstk.Label(SUBSTRATE, lb.origin, layer=lb.layer, texttype=lb.texttype))
    return Drawn(cell, d.pins, d.spice)


def top_drawn(netlist: Path | None = None):
    """The top cell (whirlo/layout/whirlo_xo16m.py) with a text label (not a pin) on one block pin of
    every internal net it routes: the flat extraction keeps only the top's labels, so the nets get the
    schematic's names (DET, VBP, NT0, ...) for bench probes (v(xdut.det))."""
    import gdstk

    from whirlo.layout import rules as R
    from whirlo.layout import whirlo_xo16m as T
    from whirlo.layout.geom import Drawn

    t = T.whirlo_xo16m(netlist=netlist)
    if t.missing or t.problems:
        raise PexError(f"top cell incomplete: missing {list(t.missing)}, problems {t.problems[:3]}")
    cell = t.drawn.cell.copy(t.drawn.cell.name)
    done = set(t.drawn.pins)
    for name, inst in t.insts.items():
        if name == T.CAP:                      # the plates' nets are labelled at trim_sw's and the core's pins
            continue
        for pin, net in inst.nets.items():
            if net in done or pin not in inst.drawn.pins:
                continue
            done.add(net)
            p = inst.drawn.pins[pin]
            x, y = inst._xy((p.box[0] + p.box[2]) / 2, (p.box[1] + p.box[3]) / 2)     # cell -> top coordinates
            lay, dt = R.LABEL[p.layer]
            cell.add(gdstk.Label(net, (x, y), layer=lay, texttype=dt))
    return Drawn(cell, t.drawn.pins, t.drawn.spice)


def draw(cells: list[str]) -> tuple[list, dict[str, str]]:
    """Draw the named layout cells: (drawn cells, {cell: reason} for those whose generator fails)."""
    from whirlo.layout.catalog import blocks

    drawn, failed = [], {}
    for c in cells:
        try:
            drawn += [top_drawn()] if c == TOP else blocks((c,))
        except Exception as exc:       # a stale generator must be reported, never crash the others
            failed[c] = f"layout generator fails: {type(exc).__name__}: {exc}"
    return drawn, failed


def default_subckts() -> list[str]:
    """Every netlist subckt that some catalog block draws (the top once it is in the catalog)."""
    from whirlo.layout.catalog import BLOCKS

    cell_to_sub = {v: k for k, v in CELL_OF.items()}
    return [cell_to_sub.get(b, b) for b in BLOCKS] + [TOP]


def build(subckts: list[str] | None = None, out: Path | None = None, src: Path | None = None,
          reduce: bool = True, drawn: list | None = None, lvs_gate: bool = True) -> dict:
    """Draw (or take `drawn`), LVS-gate (unless lvs_gate=False: planted-fault runs, recorded in the
    manifest) and extract the cells of `subckts`; write the folder; return the manifest dict."""
    from whirlo.layout.catalog import library
    from whirlo.verify.extract import extract

    src = src or repo_root() / "netlist"
    out = Path(out or build_dir("pex", "netlist"))
    work = Path(f"{out}_work")                # GDS, LVS and Magic files of this folder's cells only
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    subckts = subckts or default_subckts()
    cells = [CELL_OF.get(s, s) for s in subckts]
    drawn, bad = (drawn, {}) if drawn is not None else draw(cells)
    if lvs_gate:
        bad.update(lvs_check(drawn, work))
    good = [d for d in drawn if d.cell.name not in bad]
    pex = {}
    if good:
        library([substrate_apart(d).cell for d in good]).write_gds(work / "pex.gds")
        pex = extract(work / "pex.gds", [d.cell.name for d in good], "pex", work / "extract")
    refs = {d.cell.name: d.spice for d in good}
    overlap = {d.cell.name: overlap_of(pex[d.cell.name], d.cell) for d in good}
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    entries: dict[str, Entry] = {}
    for path in sorted(src.glob("*.spice")):
        sub, cell = path.stem, CELL_OF.get(path.stem, path.stem)
        schematic = path.read_text()
        if sub in subckts and cell in pex:
            ext = (pex[cell].parent / f"{cell}_flat.ext").read_text()
            args = (sub, schematic, pex[cell].read_text(), f"{cell}_flat", instance_names(refs[cell], cell),
                    reduce, ext, overlap[cell])
            text, kept, stats = compose(*args)
            if sub == TOP:                    # full form for the report, fingers combined for the benches
                (out / FULL).mkdir(exist_ok=True)
                (out / FULL / path.name).write_text(text)
                text, kept, bench = compose(*args, fingers=True)
                stats = {**stats, "bench_form": {k: bench[k] for k in ("fet_in", "fet_out", "r_out", "c_out")}}
            (out / path.name).write_text(text)
            entries[path.name] = Entry("extracted+schematic" if kept else "extracted", cell,
                                       schematic_devices=kept, reduction=stats,
                                       mim_overlap_f={f"{a}/{b}": v for (a, b), v in overlap[cell].items()})
        else:
            shutil.copy(path, out / path.name)
            if sub in subckts:
                reason = bad.get(cell, "no layout cell")
            else:
                reason = "not requested" if sub in default_subckts() else "no layout cell in the catalog"
            entries[path.name] = Entry("schematic", cell if sub in subckts else "", reason)
    manifest = {"block_kind": folder_kind(entries), "lvs_checked": lvs_gate,
                "files": {k: asdict(v) for k, v in entries.items()}}
    (out / MANIFEST).write_text(json.dumps(manifest, indent=1) + "\n")
    return manifest


def read_manifest(folder: Path) -> dict:
    """A post-layout folder's manifest; PexError if there is none."""
    path = Path(folder) / MANIFEST
    if not path.is_file():
        raise PexError(f"{folder} has no {MANIFEST}: not a post-layout netlist folder "
                       "(write one with `python -m whirlo.verify.pex`)")
    return json.loads(path.read_text())


def uses_top(bench_module) -> bool:
    """Whether a flow bench instantiates the top cell (its module names TOP = the top cell)."""
    return getattr(bench_module, "TOP", None) == TOP


def read_kind(folder: Path, bench_module) -> str:
    """The label the rows of `bench_module` get on the post-layout folder (bench_kind)."""
    return bench_kind(read_manifest(folder), uses_top(bench_module))


def describe(folder: Path) -> str:
    """One phrase: which files of the folder are from layout."""
    files = read_manifest(folder)["files"]
    ext = [n.removesuffix(".spice") for n, e in files.items() if e["origin"] != "schematic"]
    return f"from layout: {', '.join(ext) or 'nothing'}"


def summary(manifest: dict) -> list[str]:
    """One printed line per file, then the folder kind."""
    lines = []
    for name, e in manifest["files"].items():
        extra = (f" (schematic devices kept: {' '.join(e['schematic_devices'])})" if e["schematic_devices"]
                 else f" ({e['reason'][:160]})" if e["reason"] else "")
        red = e.get("reduction") or {}
        if red:
            extra += f" R {red['r_in']}->{red['r_out']}, C {red['c_in']}->{red['c_out']}"
        lines.append(f"{name:22s} {e['origin']:20s} {e['cell']}{extra}")
    top = manifest["files"].get(f"{TOP}.spice", {}).get("origin", "absent")
    lines.append(f"benches of the top: {'extracted' if top == 'extracted' else manifest['block_kind'] or '-'}; "
                 f"benches of blocks: {manifest['block_kind'] or '- (no block extracted)'}"
                 + ("" if manifest.get("lvs_checked", True) else " (LVS NOT checked: planted-fault folder)"))
    return lines


def main(argv: list[str] | None = None) -> int:
    """CLI: write the post-layout folder; exit 1 if a requested cell could not be extracted."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", default="", help="comma-separated netlist subckts (default: every drawn block)")
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--no-reduce", action="store_true", help="keep Magic's full R network")
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    subckts = [s for s in args.cells.split(",") if s] or None
    try:
        manifest = build(subckts, args.out, reduce=not args.no_reduce)
    except (ToolError, PexError) as exc:
        print(f"pex: error: {exc}", file=sys.stderr)
        return 2
    for line in summary(manifest):
        print(line)
    requested = subckts or default_subckts()
    failed = [n for n, e in manifest["files"].items() if e["origin"] == "schematic" and n[:-6] in requested]
    print(f"pex: {time.monotonic() - t0:.1f} s" + (f"; NOT extracted: {' '.join(failed)}" if failed else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
