"""The pulling check from extraction on a planted layout fault (issue 7, fault F2: one load plate mis-sized).

The clean bank and the planted one (each drawn by its generator, the planted copy from whirlo/faults_layout.py)
are extracted R+C into folders of their own (whirlo.verify.pex, LVS gate off for the planted copy: LVS is a
check of its own); the top cell's pins are measured at trim code 0 with the schematic top over each bank and
over the schematic bank (whirlo.verify.pex_report), and the report's C1 line, the layout's share of C1 as
pulling in ppm (tolerance pex_report.FIGURE_PPM), gives the verdict on each.
Short form: cap_bank alone (~10 s of Magic each), three AC runs at one code.
"""
from __future__ import annotations

from pathlib import Path

from whirlo.faults_verdict import Outcome

C1_LINE = "C1 on chip (XIN-VSS)"


def line_outcome(line) -> Outcome:
    """A report line as a fault-check outcome: passed, the difference text, the tolerance."""
    return Outcome(f"pulling from extraction ({line.name.split(' (')[0]})", bool(line.ok), float("nan"),
                   f"C1 {line.extracted} vs schematic {line.schematic}: {line.diff}, tol {line.tolerance}")


def pulling_outcomes(clean, planted, folder: Path) -> tuple[Outcome, Outcome]:
    """(clean, planted) outcomes of the C1 pulling line for two drawn cap_bank cells (Drawn, named
    cap_bank), extracted into folder/clean and folder/planted."""
    from whirlo.pdk import repo_root
    from whirlo.sizing import size
    from whirlo.spec import load_spec
    from whirlo.verify import pex
    from whirlo.verify import pex_report as rep

    spec = load_spec()
    dirs = {}
    for tag, d in (("clean", clean), ("planted", planted)):
        dirs[tag] = Path(folder) / tag
        man = pex.build(["cap_bank"], dirs[tag], drawn=[d], lvs_gate=False)
        if man["files"]["cap_bank.spice"]["origin"] != "extracted":
            raise RuntimeError(f"{tag} bank not extracted: {man['files']['cap_bank.spice']['reason']}")
    m = rep.measure({"sch": repo_root() / "netlist", **dirs}, spec.design["f_target_hz"], codes=[0])
    sch = rep.loads_of(m["sch"])
    out = []
    for tag in ("clean", "planted"):
        lines = {x.name: x for x in rep.cap_lines(sch, rep.loads_of(m[tag]), spec.design, size(spec))}
        out.append(line_outcome(lines[C1_LINE]))
    return out[0], out[1]
