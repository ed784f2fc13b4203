"""Post-layout report: the extracted load capacitances, trim steps, C3 and added loss against the sizing
table, and the pulling figures computed from the extracted values.

`python -m whirlo.verify.pex_report [--netlist-dir DIR] [--plant missized-mim]` measures every block that
loads the crystal pins by a 16 MHz two-port AC run (one ngspice deck per block and netlist, in parallel):
the schematic netlist/ and the post-layout folder (whirlo/verify/pex.py, built first if absent), and prints
one line per figure: extracted value, table value, difference, tolerance, PASS/FAIL. Exit 1 on a FAIL.

Tolerances (why these numbers):
  Loads (C1, C2 at code 0, C3, mean trim LSB): the trim window (spec [design] trim_window_ppm, 12.5 ppm)
    covers the crystal's +/-CRYSTAL_TOL_PPM and +/-2.5 ppm of load spread. Layout differences from the
    table may use half of that spread, LAYOUT_PPM = 1.25 ppm of load offset, each figure alone and all
    together (their CL shifts summed): beyond it the trim window no longer covers the crystal tolerance.
    A capacitance is turned into ppm by the pulling sensitivity at the mid-code load (dCL/dCx x S).
  Trim steps: every code step of C2, from the extracted bank at all 32 codes, within DNL_TOL_LSB of the mean
    step. The f_err_trim_ppm row (+/-2 ppm) is half the largest in-window step (1.0 ppm, docs/sizing.md)
    plus 0.5 ppm of amplifier pulling plus 0.5 ppm margin; a step error adds half itself to the best
    code's error, so layout may take half the margin: 0.25 ppm / 2.0 ppm per LSB = 0.125 LSB.
  Added loss: parallel conductance the layout adds at a pin, as a series resistance in that pin's load
    path, R = dG / (w C_pin)^2, seen by the crystal times (Cs / (Cs + C3))^2 (Cs = C1 C2 / (C1 + C2)). It
    adds to the crystal's ESR one for one, so it is held to LOSS_FRAC = 5 % of the max-ESR crystal's Rm: the
    5x negative-resistance margin (rn_start_x_esr) then falls by at most 5 %.
The pulling figures (trim range, LSB per code, best-code error for the nominal crystal) use the extracted
bank and blocks plus the table's off-chip parts (pads, board, c_pad_across_f, crystal C0); the detector's
coupler is the schematic's until rms_det extracts (printed as such).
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
DNL_TOL_LSB = 0.125        # half the f_err_trim_ppm margin over the 2.0 ppm in-window LSB (see docstring)
LOSS_FRAC = 0.05           # added crystal-path loss over the max-ESR crystal's Rm (see docstring)
AMP_PULL_NOTE = "amplifier pulling not included (tb_trim measures it)"

# Block measurement set-ups: instance line (lower-case nets), DC levels of the other nets, bench lines.
# Every block is at its regulated-state input levels (boost off, enable high, trim applied).
SETUPS = {
    "cap_bank": ("X1 xin xout g0 g1 g2 g3 g4 0 cap_bank", {}, []),
    "xo_core": ("X1 xin xout vbp en vdd 0 xo_core", {"vbp": VDD_V, "en": VDD_V}, []),
    "xo_boost": ("X1 xin xout boost nbias vdd 0 xo_boost", {"boost": 0.0, "nbias": 0.0}, []),
    "xo_kick": ("X1 xin xout en enb vdd 0 xo_kick", {"en": VDD_V, "enb": 0.0}, []),
    "squarer": ("X1 vdd 0 en xout clk squarer", {"en": VDD_V}, []),
    # the detector's bias unit from a bench master (one unit, 0.2 uA: spec det_i_bias_a)
    "rms_det": ("X1 vdd 0 pbias xin det ref refv rms_det", {},
                ["XMB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4", "Ib pbias 0 {IDET}"]),
}
INCLUDES = ("lg_inv", "lg_nor2")     # sub-cells some blocks instantiate (schematic folders)
CODES = 32


# ---- decks ---------------------------------------------------------------------------------------
def gate_levels(code: int) -> dict[str, float]:
    """Trim gate voltages g0..g4 for a code (bit k high = VDD_V)."""
    return {f"g{k}": VDD_V if code >> k & 1 else 0.0 for k in range(5)}


def deck(block: str, folder: Path, codes: list[int] | None = None) -> str:
    """An AC deck measuring Y11, Y21 (XIN driven) and Y22, Y12 (XOUT driven) of `block` at F; for the
    bank, once per trim code. RESULT names: y<ij><r|i>_<code> (code 0 for other blocks)."""
    inst, dc, bench = SETUPS[block]
    dc = dict(dc)
    codes = codes or [0]
    if block == "cap_bank":
        dc.update(gate_levels(codes[0]))
    inc = [f".include {folder}/{n}.spice" for n in INCLUDES if (folder / f"{n}.spice").is_file()]
    lines = [f"* pex_report: {block} two-port at {{F}} Hz", ".include {MODELS}", *inc,
             f".include {folder}/{block}.spice", "Vdd vdd 0 {VDD}",
             *[f"V{n} {n} 0 {v}" for n, v in dc.items()], *bench,
             "Vx xin 0 dc {PIN} ac 1", "Vy xout 0 dc {PIN} ac 0", inst, ".control", "op"]
    for code in codes:
        if block == "cap_bank":
            lines += [f"alter @v{n}[dc] = {v}" for n, v in gate_levels(code).items()]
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
def blocks_in(folder: Path) -> list[str]:
    """The set-up blocks whose netlist file the folder has."""
    return [b for b in SETUPS if (Path(folder) / f"{b}.spice").is_file()]


def measure(folders: dict[str, Path], f_hz: float) -> dict[str, dict[str, dict[int, TwoPort]]]:
    """{label: {block: {code: TwoPort}}} for each folder (all runs in parallel, tt 27 C, VDD_V)."""
    from whirlo.sim import Job, run_many
    from whirlo.spec import load_spec

    i_det = load_spec().design["det_i_bias_a"]
    plan = []
    for label, folder in folders.items():
        for b in blocks_in(folder):
            codes = list(range(CODES)) if b == "cap_bank" else [0]
            params = (("F", f_hz), ("PIN", PIN_DC_V), ("IDET", i_det))
            plan.append((label, b, codes, Job(deck(b, Path(folder).resolve(), codes), "tt", 27.0, VDD_V,
                                              params, name=f"pex_report_{label}_{b}")))
    results = run_many([job for *_, job in plan])
    out: dict = {label: {} for label in folders}
    for (label, b, codes, _), res in zip(plan, results):
        out[label][b] = two_ports(res.values, f_hz, codes)
    return out


# ---- the report ----------------------------------------------------------------------------------
PIN_BLOCKS = ("xo_core", "xo_boost", "xo_kick", "squarer", "rms_det")   # device loads on the pins


@dataclass(frozen=True)
class Loads:
    """The pin loads of one netlist: bank C1, C2 per code, C3 and the other blocks' parts (F, S)."""
    bank_c1: float
    bank_c2: np.ndarray          # per code 0..31
    bank_c3: float
    dev_c1: float                # every other block at XIN
    dev_c2: float                # ... at XOUT
    dev_c3: float                # ... across
    g1: float                    # total conductance to ground at XIN (code 0)
    g2: np.ndarray               # ... at XOUT per code
    det_c1: float                # the detector's part of dev_c1


def loads_of(m: dict[str, dict[int, TwoPort]]) -> Loads:
    """Sum a netlist's measured blocks into pin loads; KeyError names a block that was not measured."""
    bank = m["cap_bank"]
    devs = [m[b][0] for b in PIN_BLOCKS]
    g_dev2 = sum(d.g_pin(2) for d in devs)
    return Loads(bank[0].c_pin(1), np.array([bank[c].c_pin(2) for c in range(CODES)]), bank[0].c3,
                 sum(d.c_pin(1) for d in devs), sum(d.c_pin(2) for d in devs), sum(d.c3 for d in devs),
                 bank[0].g_pin(1) + sum(d.g_pin(1) for d in devs),
                 np.array([bank[c].g_pin(2) for c in range(CODES)]) + g_dev2, m["rms_det"][0].c_pin(1))


def totals(ld: Loads, d: dict) -> tuple[float, np.ndarray, float]:
    """C1, C2 per code and C3 seen by the crystal (F, C0 excluded): measured on-chip parts plus the
    table's off-chip ones (pin pad + board on each pin, c_pad_across_f across)."""
    return (d["c_pin_f"] + ld.dev_c1 + ld.bank_c1, d["c_pin_f"] + ld.dev_c2 + ld.bank_c2,
            d["c_pad_across_f"] + ld.dev_c3 + ld.bank_c3)


def report(sch: Loads, ext: Loads, d: dict, s: dict, rm_worst: float) -> list[Line]:
    """Report lines: extracted against the sizing table (s: build/sizing.json dict, d: spec [design]),
    the schematic beside; verdicts by the module's tolerances."""
    cm, c0, w = s["cm_f"], s["c0_f"], 2 * math.pi * s["f_hz"]
    mid = (s["c1_f"], s["c2_f"], d["c_pad_across_f"])            # the table's mid-code load

    def ppm(dc1=0.0, dc2=0.0, dc3=0.0) -> float:
        return ppm_of(dc1, dc2, dc3, *mid, cm, c0)

    def cap(name, e, t, sc, which) -> Line:
        shift = ppm(**{which: e - t})
        return Line(name, pf(e), pf(t), pf(sc), f"{ff(e - t)} {shift:+.2f}ppm", f"|ppm| <= {LAYOUT_PPM}",
                    abs(shift) <= LAYOUT_PPM)

    lsb_e, dnl_e = dnl(ext.bank_c2)
    lsb_s, dnl_s = dnl(sch.bank_c2)
    out = [cap("C1 bank (XIN-VSS)", ext.bank_c1, s["mim_c1_f"], sch.bank_c1, "dc1"),
           cap("C2 bank, code 0 (XOUT-VSS)", ext.bank_c2[0], s["mim_c2_fixed_f"], sch.bank_c2[0], "dc2"),
           cap("C3 bank (XIN-XOUT)", ext.bank_c3, 0.0, sch.bank_c3, "dc3"),
           cap("C1 devices (XIN)", ext.dev_c1, d["c_dev_xin_f"] + s["det_c_added_f"], sch.dev_c1, "dc1"),
           cap("C2 devices (XOUT)", ext.dev_c2, d["c_dev_xout_f"], sch.dev_c2, "dc2"),
           cap("C3 devices (XIN-XOUT)", ext.dev_c3, 0.0, sch.dev_c3, "dc3")]
    # mean LSB: its error times 31 moves the code-31 end of the range
    far = (s["c1_f"], s["c2_max_f"], d["c_pad_across_f"])
    shift = ppm_of(0, 31 * (lsb_e - d["trim_lsb_f"]), 0, *far, cm, c0)
    out.append(Line("trim LSB, mean of 31 steps", pf(lsb_e), pf(d["trim_lsb_f"]), pf(lsb_s),
                    f"{ff(lsb_e - d['trim_lsb_f'])} {shift:+.2f}ppm", f"|ppm| <= {LAYOUT_PPM} at code 31",
                    abs(shift) <= LAYOUT_PPM))
    for k in range(5):
        step_e, step_s = ext.bank_c2[2 ** k] - ext.bank_c2[0], sch.bank_c2[2 ** k] - sch.bank_c2[0]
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
    # loads seen by the crystal and the pulling figures
    c1e, c2e, c3e = totals(ext, d)
    c1s, c2s, c3s = totals(sch, d)
    code_mid = CODES // 2
    cl_e, cl_s = cl_f(c1e, c2e[code_mid], c3e), cl_f(c1s, c2s[code_mid], c3s)
    cl_t = cl_f(s["c1_f"], d["c2_min_f"] + code_mid * d["trim_lsb_f"], d["c_pad_across_f"])
    shift = offset_ppm(cm, c0, cl_e) - offset_ppm(cm, c0, cl_t)
    out.append(Line(f"CL at code {code_mid} (all loads)", pf(cl_e), pf(cl_t), pf(cl_s),
                    f"{ff(cl_e - cl_t)} {shift:+.2f}ppm", f"|ppm| <= {LAYOUT_PPM}", abs(shift) <= LAYOUT_PPM))
    # added loss, layout against schematic, as crystal-path series R
    loss = [series_loss_ohm(ext.g1 - sch.g1, ext.g2[c] - sch.g2[c], c1e, c2e[c], c3e, w) for c in (0, CODES - 1)]
    lim = LOSS_FRAC * rm_worst
    for c, r in zip((0, CODES - 1), loss):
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
             f"{ps['range_ppm']:.2f}ppm", f"{pe['range_ppm'] - s['trim_range_ppm']:+.2f}ppm",
             f">= {rng.min:g}ppm (row)", pe["range_ppm"] >= rng.min),
        Line("trim reach above nominal load", f"{pe['up_ppm']:+.2f}ppm", f"{s['trim_up_ppm']:+.2f}ppm",
             f"{ps['up_ppm']:+.2f}ppm", f"{pe['up_ppm'] - s['trim_up_ppm']:+.2f}ppm", f">= +{win:g}ppm",
             pe["up_ppm"] >= win),
        Line("trim reach below nominal load", f"{pe['down_ppm']:+.2f}ppm", f"{s['trim_down_ppm']:+.2f}ppm",
             f"{ps['down_ppm']:+.2f}ppm", f"{pe['down_ppm'] - s['trim_down_ppm']:+.2f}ppm", f"<= -{win:g}ppm",
             pe["down_ppm"] <= -win),
        Line(f"best code {pe['best_code']} error (nominal xtal)", f"{pe['best_err_ppm']:+.2f}ppm", "-",
             f"{ps['best_err_ppm']:+.2f}ppm", "-", f"{ferr.limit_text()} (row)",
             ferr.passes(pe["best_err_ppm"])),
        Line("largest step (ppm per LSB)", f"{pe['steps_ppm'].max():.2f}ppm", f"{s['trim_lsb_max_ppm']:.2f}ppm",
             f"{ps['steps_ppm'].max():.2f}ppm", f"{pe['steps_ppm'].max() - s['trim_lsb_max_ppm']:+.2f}ppm",
             "info", None),
    ]


# ---- planted fault and command line ----------------------------------------------------------------
MISSIZED_GROUP = "T3"       # trim bit 3: one of its 8 units drawn smaller
MISSIZED_SIDE_UM = 16.0     # instead of the plan's 17.88 um: -0.2 LSB on bit 3, LVS property error too


def missized_bank(group: str = MISSIZED_GROUP, side_um: float = MISSIZED_SIDE_UM):
    """cap_bank drawn with one unit of `group` redrawn side_um square (lower-left corner kept); its
    reference netlist stays the plan's, so LVS sees the fault as a property error (issue 7 fault 2)."""
    from whirlo.layout import cap_bank as cb

    f = cb.floorplan(cb.plan())
    i = next(i for i, u in enumerate(f.units) if u.group == group)
    b = f.units[i].box
    f.units[i] = cb.Unit((b[0], b[1], b[0] + side_um, b[1] + side_um), group, f.units[i].array, f.units[i].ring)
    return cb.draw(f)


def post_layout_folder(netlist_dir: Path | None, plant: str | None) -> Path:
    """The folder to report on: the one given, the planted-fault folder, or build/pex/netlist (built by
    whirlo.verify.pex if it has no manifest)."""
    from whirlo.verify import pex

    if plant == "missized-mim":
        out = build_dir("pex", "fault_missized_mim")
        # the LVS gate would refuse the cell (rightly); the report must catch the fault on its own
        pex.build(["cap_bank"], out, drawn=[missized_bank()], lvs_gate=False)
        return out
    if plant:
        raise ValueError(f"unknown planted fault {plant!r} (known: missized-mim)")
    folder = Path(netlist_dir or build_dir("pex", "netlist"))
    if not (folder / pex.MANIFEST).is_file():
        pex.build(out=folder)
    return folder


def main(argv: list[str] | None = None) -> int:
    """CLI: measure schematic and post-layout loads, print the report; exit 1 on a FAIL, 2 on an error."""
    from whirlo.crystal import load_crystals
    from whirlo.sim import SimError
    from whirlo.sizing import size
    from whirlo.spec import load_spec
    from whirlo.verify.pex import PexError, read_kind

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist-dir", type=Path, default=None)
    ap.add_argument("--plant", default=None, help="planted layout fault: missized-mim")
    args = ap.parse_args(argv)
    spec = load_spec()
    try:
        folder = post_layout_folder(args.netlist_dir, args.plant)
        kind = read_kind(folder)
        m = measure({"sch": repo_root() / "netlist", "ext": folder}, spec.design["f_target_hz"])
    except (ToolError, PexError, SimError, ValueError) as exc:
        print(f"pex_report: error: {exc}", file=sys.stderr)
        return 2
    lines = report(loads_of(m["sch"]), loads_of(m["ext"]), spec.design, size(spec),
                   load_crystals()[spec.design["crystal_worst"]].rm_ohm)
    print(f"post-layout report: {folder} ({kind}); tt 27 C, {VDD_V} V, pins at {PIN_DC_V} V DC, "
          f"{spec.design['f_target_hz'] / 1e6:g} MHz; best-code error: {AMP_PULL_NOTE}")
    for line in lines:
        print(line.text())
    bad = [x.name for x in lines if x.ok is False]
    print(f"pex_report: {sum(x.ok is True for x in lines)} pass, {len(bad)} fail" +
          (f": {'; '.join(bad)}" if bad else ""))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
