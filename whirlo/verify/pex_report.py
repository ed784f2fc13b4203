"""Post-layout report: the load capacitances, trim steps, C3 and added loss the crystal sees from a post-layout
netlist, beside the sizing table and the schematic, and the pulling figures computed from them.

`python -m whirlo.verify.pex_report [--netlist-dir DIR]` measures the top cell's two crystal pins by a 16 MHz
two-port AC run per trim code (one ngspice deck per netlist folder, in parallel): the schematic netlist/ and
the post-layout folder (whirlo/verify/pex.py; built first if absent; the top from layout in its full form,
DIR/full/, or the schematic top over the extracted blocks). The top runs enabled with VALID held high (the
hand-over state: boost off, the TRIM pins on the switch gates), both pins at PIN_DC_V. One line per figure:
extracted value, table value, schematic value, difference to the schematic, tolerance, PASS/FAIL.
Exit 1 on a FAIL.

Tolerances (why these numbers):
  Loads (C1, C2 at code 0, C3, mean trim LSB): the trim window (spec [design] trim_window_ppm, 12.5 ppm)
    covers the crystal's +/-CRYSTAL_TOL_PPM and +/-2.5 ppm of load spread. What the layout adds to the
    schematic's loads may use half of that spread, LAYOUT_PPM = 1.25 ppm of load offset: beyond it the trim
    window no longer covers the crystal tolerance. The four figures are independent layout errors sharing
    that budget, each allowed FIGURE_PPM = LAYOUT_PPM / sqrt(4) (root-sum-square allocation; the worst-case
    split LAYOUT_PPM / 4 = 0.31 ppm would already fail the clean bank's C2, +0.24 pF = 0.39 ppm from its
    switches and straps), and all together (the CL line, their shifts summed at mid code) LAYOUT_PPM.
    A capacitance is turned into ppm by the pulling sensitivity at the table's mid-code load
    (dCL/dCx x S). The table's value is printed beside: the schematic's own difference from it is the
    sizing table's business (its device-load estimates), not the layout's.
  Trim steps: every code step of C2, from the extracted bank at all 32 codes, within DNL_TOL_LSB of the mean
    step. The f_err_trim_ppm row (+/-2 ppm) is half the largest in-window step (1.0 ppm, docs/sizing.md)
    plus 0.5 ppm of amplifier pulling plus 0.5 ppm margin; a step error adds half itself to the best
    code's error, so layout may take half the margin: 0.25 ppm / 2.0 ppm per LSB = 0.125 LSB.
  Added loss: parallel conductance the layout adds at a pin, as a series resistance in that pin's load
    path, R = dG / (w C_pin)^2, seen by the crystal times (Cs / (Cs + C3))^2 (Cs = C1 C2 / (C1 + C2)). It
    adds to the crystal's ESR one for one, so it is held to LOSS_FRAC = 5 % of the max-ESR crystal's Rm: the
    5x negative-resistance margin (rn_start_x_esr) then falls by at most 5 %.
The pulling figures (trim range, reach, best-code error for the nominal crystal) use the measured on-chip
loads plus the table's off-chip parts (pads, board, c_pad_across_f, crystal C0), judged on the spec rows.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whirlo.pdk import ToolError, build_dir, repo_root

PIN_DC_V = 0.72            # XIN = XOUT DC at the start-up bias point (tb_negres op, tt 27 C: 0.72 V)
VDD_V = 1.8
CRYSTAL_TOL_PPM = 10.0     # crystal tolerance inside the trim window (spec [design] trim_window_ppm comment)
LAYOUT_PPM = 1.25          # half the 2.5 ppm load-spread share of the trim window (see docstring)
FIGURE_PPM = LAYOUT_PPM / 2  # each of C1, C2, C3 and the LSB alone: the budget shared by the four, RSS (docstring)
DNL_TOL_LSB = 0.125        # half the f_err_trim_ppm margin over the 2.0 ppm in-window LSB (see docstring)
LOSS_FRAC = 0.05           # added crystal-path loss over the max-ESR crystal's Rm (see docstring)
AMP_PULL_NOTE = "amplifier pulling not included (tb_trim measures it)"
TOP = "whirlo_xo16m"
CODES = 32


# ---- deck ----------------------------------------------------------------------------------------
def trim_levels(code: int) -> dict[str, float]:
    """TRIM pin voltages t0..t4 for a code (bit k high = VDD_V)."""
    return {f"t{k}": VDD_V if code >> k & 1 else 0.0 for k in range(5)}


def deck(folder: Path, codes: list[int]) -> str:
    """AC deck of the whole top cell of `folder` (every .spice file of it included; a post-layout top in
    its full form, folder/full/, if there is one) measuring Y11, Y21
    (XIN driven) and Y22, Y12 (XOUT driven) at F, once per trim code. The top runs enabled with its VALID
    pin held at VDD by the bench (the hand-over state: boost off, xo_ctrl passes the TRIM pins to the
    switch gates), both crystal pins held at PIN by the AC sources. RESULT names y<ij><r|i>_<code>."""
    folder = Path(folder)
    top = folder / "full" / f"{TOP}.spice"         # a post-layout top's full R network (whirlo.verify.pex)
    top = top if top.is_file() else folder / f"{TOP}.spice"
    inc = [f".include {p}" for p in sorted(folder.glob("*.spice")) if p.name != top.name] + [f".include {top}"]
    lines = [f"* pex_report: {TOP} two-port at {{F}} Hz, one AC run per trim code", ".include {MODELS}", *inc,
             "Vdd vdd 0 {VDD}", "Ven en 0 {VDD}", "Vvalid valid 0 {VDD}",
             *[f"V{n} {n} 0 {v}" for n, v in trim_levels(codes[0]).items()],
             "Vx xin 0 dc {PIN} ac 1", "Vy xout 0 dc {PIN} ac 0",
             f"Xdut vdd 0 xin xout en t0 t1 t2 t3 t4 clk valid {TOP}", "Cclk clk 0 50f", ".control",
             # only the source currents are kept: every node of a post-layout top in 65 plots took 19 GB
             "save i(vx) i(vy)", "op"]
    for code in codes:
        lines += [f"alter @v{n}[dc] = {v}" for n, v in trim_levels(code).items()]
        for drive, quiet, (a, b) in (("vx", "vy", ("11", "21")), ("vy", "vx", ("22", "12"))):
            lines += [f"alter @{drive}[acmag] = 1", f"alter @{quiet}[acmag] = 0", "ac lin 1 {F} {F}",
                      f"let ya = -i({drive})", f"let yb = -i({quiet})"]
            for name, vec in ((a, "ya"), (b, "yb")):
                lines += [f"let yre = real({vec})", f"let yim = imag({vec})",
                          f'echo "RESULT y{name}r_{code} $&yre"', f'echo "RESULT y{name}i_{code} $&yim"']
    return "\n".join(lines + [".endc", ".end", ""])


@dataclass(frozen=True)
class TwoPort:
    """Y parameters (S) of a block at one code and frequency f_hz."""
    y11: complex
    y12: complex
    y21: complex
    y22: complex
    f_hz: float

    @property
    def w(self) -> float:
        return 2 * math.pi * self.f_hz

    def c_pin(self, pin: int) -> float:
        """Capacitance (F) from pin 1 (XIN) or 2 (XOUT) to ground: Im(Yii + Y12) / w."""
        return ((self.y11 if pin == 1 else self.y22) + self.y12).imag / self.w

    def g_pin(self, pin: int) -> float:
        """Conductance (S) from the pin to ground: Re(Yii + Y12)."""
        return ((self.y11 if pin == 1 else self.y22) + self.y12).real

    @property
    def c3(self) -> float:
        """Capacitance (F) across the pins: -Im(Y12) / w."""
        return -self.y12.imag / self.w


def two_ports(values: dict[str, float], f_hz: float, codes: list[int]) -> dict[int, TwoPort]:
    """Two-ports per code from a run's RESULT values; KeyError names a missing value."""
    def y(name: str, code: int) -> complex:
        return complex(values[f"y{name}r_{code}"], values[f"y{name}i_{code}"])
    return {c: TwoPort(y("11", c), y("12", c), y("21", c), y("22", c), f_hz) for c in codes}


# ---- figures (pure functions) --------------------------------------------------------------------
def dnl(c2_codes: np.ndarray) -> tuple[float, np.ndarray]:
    """Mean step (F) and each step's DNL in LSB from C2 at codes 0..N (monotonic rise expected)."""
    steps = np.diff(c2_codes)
    mean = (c2_codes[-1] - c2_codes[0]) / (len(c2_codes) - 1)
    return mean, steps / mean - 1


def cl_f(c1: float, c2: float, c3: float) -> float:
    """Load capacitance seen by the crystal: C1 C2 / (C1 + C2) + C3 (C3 without the crystal's C0)."""
    return c1 * c2 / (c1 + c2) + c3


def offset_ppm(cm_f: float, c0_f: float, cl: float) -> float:
    """Loaded-crystal frequency above series resonance (ppm): Cm / (2 (C0 + CL))."""
    return cm_f / (2 * (c0_f + cl)) * 1e6


def ppm_of(dc1: float, dc2: float, dc3: float, c1: float, c2: float, c3: float, cm: float, c0: float) -> float:
    """Frequency shift (ppm) of load changes dc1, dc2, dc3 (F) at the load (c1, c2, c3)."""
    return offset_ppm(cm, c0, cl_f(c1 + dc1, c2 + dc2, c3 + dc3)) - offset_ppm(cm, c0, cl_f(c1, c2, c3))


def series_loss_ohm(dg1: float, dg2: float, c1: float, c2: float, c3: float, w: float) -> float:
    """Crystal-path series resistance (ohm) from conductances dg1, dg2 (S) added at the pins."""
    cs = c1 * c2 / (c1 + c2)
    return (dg1 / (w * c1) ** 2 + dg2 / (w * c2) ** 2) * (cs / (cs + c3)) ** 2


def pulling(c1: float, c2_codes: np.ndarray, c3: float, cm: float, c0: float, cl_nominal: float) -> dict:
    """Trim range, steps (ppm) and the best code's error for a crystal specified at cl_nominal."""
    off = np.array([offset_ppm(cm, c0, cl_f(c1, c2, c3)) for c2 in c2_codes])
    target = offset_ppm(cm, c0, cl_nominal)
    err = off - target
    best = int(np.argmin(np.abs(err)))
    return {"range_ppm": float(off[0] - off[-1]), "steps_ppm": -np.diff(off), "best_code": best,
            "best_err_ppm": float(err[best]), "up_ppm": float(err[0]), "down_ppm": float(err[-1])}


@dataclass
class Line:
    """One report line: name, extracted, table, schematic values, tolerance text, verdict."""
    name: str
    extracted: str
    table: str
    schematic: str
    diff: str
    tolerance: str
    ok: bool | None          # None: informative only

    def __post_init__(self) -> None:
        self.ok = None if self.ok is None else bool(self.ok)      # numpy bools compare wrongly with `is`

    def text(self) -> str:
        verdict = {True: "PASS", False: "FAIL", None: "info"}[self.ok]
        return (f"{self.name:33s} ext {self.extracted:>11s}  table {self.table:>11s}  sch {self.schematic:>11s}"
                f"  diff {self.diff:>11s}  tol {self.tolerance:24s} {verdict}")


def pf(x: float) -> str:
    return f"{x * 1e12:.4f}p"


def ff(x: float) -> str:
    return f"{x * 1e15:+.1f}f"


# ---- measurement ---------------------------------------------------------------------------------
def measure(folders: dict[str, Path], f_hz: float, codes: list[int] | None = None) -> dict[str, dict[int, TwoPort]]:
    """{label: {code: TwoPort}} of the top cell in each folder at `codes` (default all; runs in parallel,
    tt 27 C, VDD_V)."""
    from whirlo.sim import Job, run_many

    codes = list(range(CODES)) if codes is None else codes
    plan = []
    for label, folder in folders.items():
        tag = "_".join(Path(folder).resolve().parts[-2:])
        plan.append((label, Job(deck(Path(folder).resolve(), codes), "tt", 27.0, VDD_V,
                                (("F", f_hz), ("PIN", PIN_DC_V)), name=f"pex_report_{label}_{tag}",
                                timeout_s=3600)))
    results = run_many([job for _, job in plan])
    return {label: two_ports(res.values, f_hz, codes) for (label, _), res in zip(plan, results)}


# ---- the report ----------------------------------------------------------------------------------
@dataclass(frozen=True)
class Loads:
    """What the crystal pins of one netlist see on chip (F, S): C1, C2 per code, C3, conductances."""
    c1: float
    c2: np.ndarray               # per code 0..31
    c3: float
    g1: float
    g2: np.ndarray               # per code


def loads_of(tp: dict[int, TwoPort]) -> Loads:
    """Pin loads from the top's two-ports per code (C1, C3 and G1 at code 0: the trim is on XOUT only)."""
    codes = sorted(tp)
    return Loads(tp[0].c_pin(1), np.array([tp[c].c_pin(2) for c in codes]), tp[0].c3, tp[0].g_pin(1),
                 np.array([tp[c].g_pin(2) for c in codes]))


def totals(ld: Loads, d: dict) -> tuple[float, np.ndarray, float]:
    """C1, C2 per code and C3 seen by the crystal (F, C0 excluded): on chip plus the table's off-chip parts
    (pin pad + board on each pin, c_pad_across_f across)."""
    return d["c_pin_f"] + ld.c1, d["c_pin_f"] + ld.c2, d["c_pad_across_f"] + ld.c3


def table_loads(d: dict) -> tuple[float, float, float]:
    """The sizing table's on-chip C1, C2 at code 0 and C3 (F)."""
    return d["c1_f"] - d["c_pin_f"], d["c2_min_f"] - d["c_pin_f"], 0.0


def cap_lines(sch: Loads, ext: Loads, d: dict, s: dict) -> list[Line]:
    """C1, C2 at code 0 and C3 on chip: extracted, table, schematic; verdict on the layout's share (extracted
    less schematic) as pulling at the table's mid-code load, each within FIGURE_PPM."""
    mid = (s["c1_f"], s["c2_f"], d["c_pad_across_f"])

    def cap(name, e, t, sc, which) -> Line:
        shift = ppm_of(*[e - sc if w == which else 0.0 for w in ("dc1", "dc2", "dc3")], *mid, s["cm_f"], s["c0_f"])
        return Line(name, pf(e), pf(t), pf(sc), f"{ff(e - sc)} {shift:+.2f}ppm", f"|ppm| <= {FIGURE_PPM:g}",
                    abs(shift) <= FIGURE_PPM)

    t1, t2, t3 = table_loads(d)
    return [cap("C1 on chip (XIN-VSS)", ext.c1, t1, sch.c1, "dc1"),
            cap("C2 on chip, code 0 (XOUT-VSS)", ext.c2[0], t2, sch.c2[0], "dc2"),
            cap("C3 on chip (XIN-XOUT)", ext.c3, t3, sch.c3, "dc3")]


def report(sch: Loads, ext: Loads, d: dict, s: dict, rm_worst: float) -> list[Line]:
    """Report lines: extracted beside the sizing table and the schematic (s: build/sizing.json dict,
    d: spec [design]); verdicts by the module's tolerances on what the layout adds (extracted less
    schematic), the pulling figures on the spec rows."""
    cm, c0, w = s["cm_f"], s["c0_f"], 2 * math.pi * s["f_hz"]
    lsb_e, dnl_e = dnl(ext.c2)
    lsb_s, dnl_s = dnl(sch.c2)
    out = cap_lines(sch, ext, d, s)
    # mean LSB: its error times 31 moves the code-31 end of the range
    far = (s["c1_f"], s["c2_max_f"], d["c_pad_across_f"])
    shift = ppm_of(0, 31 * (lsb_e - lsb_s), 0, *far, cm, c0)
    out.append(Line("trim LSB, mean of 31 steps", pf(lsb_e), pf(d["trim_lsb_f"]), pf(lsb_s),
                    f"{ff(lsb_e - lsb_s)} {shift:+.2f}ppm", f"|ppm| <= {FIGURE_PPM:g} at code 31",
                    abs(shift) <= FIGURE_PPM))
    for k in range(5):
        step_e, step_s = ext.c2[2 ** k] - ext.c2[0], sch.c2[2 ** k] - sch.c2[0]
        t = 2 ** k * d["trim_lsb_f"]
        out.append(Line(f"trim bit {k} (code {2 ** k} - code 0)", pf(step_e), pf(t), pf(step_s),
                        f"{(step_e / (2 ** k * lsb_e) - 1) * 100:+.1f}%", "weight, see DNL", None))
    # the carries 2^k - 1 -> 2^k, where all lower bits hand over to bit k, carry the weight errors
    for k in range(1, 5):
        i = 2 ** k - 1
        out.append(Line(f"trim DNL, step {i}->{i + 1}", f"{dnl_e[i]:+.3f}LSB", "0LSB", f"{dnl_s[i]:+.3f}LSB",
                        f"{dnl_e[i]:+.3f}LSB", f"|DNL| <= {DNL_TOL_LSB} LSB", abs(dnl_e[i]) <= DNL_TOL_LSB))
    worst = int(np.argmax(np.abs(dnl_e)))
    out.append(Line(f"trim DNL, worst step {worst}->{worst + 1}", f"{dnl_e[worst]:+.3f}LSB", "0LSB",
                    f"{dnl_s[np.argmax(np.abs(dnl_s))]:+.3f}LSB", f"{dnl_e[worst]:+.3f}LSB",
                    f"|DNL| <= {DNL_TOL_LSB} LSB", abs(dnl_e[worst]) <= DNL_TOL_LSB))
    # all loads together: the layout's shift of the trim curve at mid code
    c1e, c2e, c3e = totals(ext, d)
    c1s, c2s, c3s = totals(sch, d)
    code_mid = CODES // 2
    cl_e, cl_s = cl_f(c1e, c2e[code_mid], c3e), cl_f(c1s, c2s[code_mid], c3s)
    cl_t = cl_f(s["c1_f"], d["c2_min_f"] + code_mid * d["trim_lsb_f"], d["c_pad_across_f"])
    shift = offset_ppm(cm, c0, cl_e) - offset_ppm(cm, c0, cl_s)
    out.append(Line(f"CL at code {code_mid} (all loads)", pf(cl_e), pf(cl_t), pf(cl_s),
                    f"{ff(cl_e - cl_s)} {shift:+.2f}ppm", f"|ppm| <= {LAYOUT_PPM}", abs(shift) <= LAYOUT_PPM))
    # added loss, layout against schematic, as crystal-path series R
    lim = LOSS_FRAC * rm_worst
    for c in (0, CODES - 1):
        r = series_loss_ohm(ext.g1 - sch.g1, ext.g2[c] - sch.g2[c], c1e, c2e[c], c3e, w)
        out.append(Line(f"added series R, code {c}", f"{r:+.2f}ohm", "0ohm", "(reference)", f"{r:+.2f}ohm",
                        f"<= {lim:.2f}ohm (5% max ESR)", r <= lim))
    pe = pulling(c1e, c2e, c3e, cm, c0, _nominal_cl())
    ps = pulling(c1s, c2s, c3s, cm, c0, _nominal_cl())
    out += pulling_lines(pe, ps, s, d)
    return out


def _nominal_cl() -> float:
    """The nominal crystal's specified load capacitance (spec/crystals.toml)."""
    from whirlo.crystal import load_crystals
    from whirlo.spec import load_spec

    return load_crystals()[load_spec().design["crystal"]].cl_f


def pulling_lines(pe: dict, ps: dict, s: dict, d: dict) -> list[Line]:
    """Trim range, window and best-code error from the extracted loads against the spec rows."""
    from whirlo.spec import load_spec

    spec = load_spec()
    rng, ferr = spec.row("trim_range_ppm"), spec.row("f_err_trim_ppm")
    win = d["trim_window_ppm"]
    return [
        Line("trim range (code 0 to 31)", f"{pe['range_ppm']:.2f}ppm", f"{s['trim_range_ppm']:.2f}ppm",
             f"{ps['range_ppm']:.2f}ppm", f"{pe['range_ppm'] - ps['range_ppm']:+.2f}ppm",
             f">= {rng.min:g}ppm (row)", pe["range_ppm"] >= rng.min),
        Line("trim reach above nominal load", f"{pe['up_ppm']:+.2f}ppm", f"{s['trim_up_ppm']:+.2f}ppm",
             f"{ps['up_ppm']:+.2f}ppm", f"{pe['up_ppm'] - ps['up_ppm']:+.2f}ppm", f">= +{win:g}ppm",
             pe["up_ppm"] >= win),
        Line("trim reach below nominal load", f"{pe['down_ppm']:+.2f}ppm", f"{s['trim_down_ppm']:+.2f}ppm",
             f"{ps['down_ppm']:+.2f}ppm", f"{pe['down_ppm'] - ps['down_ppm']:+.2f}ppm", f"<= -{win:g}ppm",
             pe["down_ppm"] <= -win),
        Line(f"best code {pe['best_code']} error (nominal xtal)", f"{pe['best_err_ppm']:+.2f}ppm", "-",
             f"{ps['best_err_ppm']:+.2f}ppm", "-", f"{ferr.limit_text()} (row)",
             ferr.passes(pe["best_err_ppm"])),
        Line("largest step (ppm per LSB)", f"{pe['steps_ppm'].max():.2f}ppm", f"{s['trim_lsb_max_ppm']:.2f}ppm",
             f"{ps['steps_ppm'].max():.2f}ppm", f"{pe['steps_ppm'].max() - ps['steps_ppm'].max():+.2f}ppm",
             "info", None),
    ]


# ---- command line ------------------------------------------------------------------------------------
def post_layout_folder(netlist_dir: Path | None) -> Path:
    """The folder to report on: the one given, or build/pex/netlist (built by whirlo.verify.pex if it has
    no manifest)."""
    from whirlo.verify import pex

    folder = Path(netlist_dir or build_dir("pex", "netlist"))
    if not (folder / pex.MANIFEST).is_file():
        pex.build(out=folder)
    return folder


def run_report(folder: Path) -> list[Line]:
    """Measure the schematic netlist/ and `folder`, return the report lines."""
    from whirlo.crystal import load_crystals
    from whirlo.sizing import size
    from whirlo.spec import load_spec

    spec = load_spec()
    m = measure({"sch": repo_root() / "netlist", "ext": folder}, spec.design["f_target_hz"])
    return report(loads_of(m["sch"]), loads_of(m["ext"]), spec.design, size(spec),
                  load_crystals()[spec.design["crystal_worst"]].rm_ohm)


def main(argv: list[str] | None = None) -> int:
    """CLI: measure schematic and post-layout loads, print the report; exit 1 on a FAIL, 2 on an error."""
    from whirlo.sim import SimError
    from whirlo.spec import load_spec
    from whirlo.verify.pex import PexError, describe

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist-dir", type=Path, default=None)
    args = ap.parse_args(argv)
    spec = load_spec()
    try:
        folder = post_layout_folder(args.netlist_dir)
        what = describe(folder)
        lines = run_report(folder)
    except (ToolError, PexError, SimError, ValueError) as exc:
        print(f"pex_report: error: {exc}", file=sys.stderr)
        return 2
    print(f"post-layout report: {folder} ({what}); the top cell's pins, tt 27 C, {VDD_V} V, pins at {PIN_DC_V} V DC,"
          f" {spec.design['f_target_hz'] / 1e6:g} MHz, VALID held high; best-code error: {AMP_PULL_NOTE}")
    for line in lines:
        print(line.text())
    bad = [x.name for x in lines if x.ok is False]
    print(f"pex_report: {sum(x.ok is True for x in lines)} pass, {len(bad)} fail" +
          (f": {'; '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
