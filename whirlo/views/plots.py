"""Small datasheet plots from the typical-corner runs the flow left in build/sim/ (PNG into build/plots/).

Each plot names the run it reads by the bench's own NAME and Context.name, so a renamed bench or a
missing run is reported ("no run ...") instead of plotted from something else. Drawing functions take
arrays (SI units) and return a matplotlib Figure; nothing is simulated here.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from whirlo import measure as m
from whirlo.benches import Context
from whirlo.corners import load_set
from whirlo.pdk import build_dir, repo_root
from whirlo.sim import _RESULT, SimResult, _read_raws   # the runner's own readers: one format, one parser

SIZE_IN = (4.2, 2.6)
DPI = 110
PERIOD_S = 1 / 16e6


@dataclass(frozen=True)
class Plot:
    """One datasheet plot: file stem, caption, and the PNG path once drawn (None: not drawn, why)."""

    stem: str
    caption: str
    path: Path | None
    why: str = ""


def typ_context() -> Context:
    """The typical corner, schematic netlist (the runs `make sim` / `make corners` leave)."""
    return Context(load_set("typ")[0], repo_root() / "netlist")


def load_run(name: str) -> SimResult:
    """A finished run's raws and RESULT values from build/sim/<name>/; FileNotFoundError if it is absent."""
    folder = build_dir("sim") / name
    log = folder / "ngspice.log"
    if not log.exists():
        raise FileNotFoundError(f"no run {name} in build/sim (run the flow at the typical corner first)")
    text = log.read_text()
    return SimResult(name, folder, text, _read_raws(folder), {k: float(v) for k, v in _RESULT.findall(text)})


def _figure(xlabel: str, ylabel: str):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI, layout="constrained")
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, lw=0.3)
    return fig, ax


def startup(t_s, xin_v, valid_v, q_scale: float):
    """XIN peak-peak envelope and VALID over the reduced-Q start-up."""
    tc, pp = m.envelope(t_s, xin_v, PERIOD_S)
    fig, ax = _figure("time after EN (us)", "XIN swing (V pp)")
    ax.plot(np.asarray(tc) * 1e6, pp, lw=1, label="XIN envelope")
    ax.plot(np.asarray(t_s) * 1e6, np.asarray(valid_v) / max(np.max(valid_v), 1e-9) * max(pp), lw=0.8,
            ls="--", label="VALID (scaled)")
    ax.set_title(f"start-up, crystal Q reduced x{q_scale:g} (time scales ~x{q_scale:g} at full Q)", fontsize=8)
    ax.legend(fontsize=7)
    return fig


def negres(f_hz, z_ohm):
    """Re(Z) across the crystal pins versus frequency (start-up operating point)."""
    fig, ax = _figure("frequency (MHz)", "Re Z (kohm)")
    ax.plot(np.asarray(f_hz) / 1e6, np.real(z_ohm) / 1e3, lw=1)
    ax.axvline(16, lw=0.5, color="k")
    return fig


def detector(pp_v, det_v, ref_v, refv_v):
    """Detector output DET and its two replicas versus the XIN swing."""
    fig, ax = _figure("XIN swing (V pp)", "V")
    ax.plot(pp_v, det_v, "o-", ms=3, lw=1, label="DET")
    ax.plot(pp_v, ref_v, lw=0.8, ls="--", label="REF (regulation)")
    ax.plot(pp_v, refv_v, lw=0.8, ls=":", label="REFV (valid)")
    ax.legend(fontsize=7)
    return fig


def trim(codes, ppm):
    """Oscillation frequency error versus trim code."""
    fig, ax = _figure("trim code", "frequency error (ppm)")
    ax.plot(codes, ppm, "o-", ms=3, lw=1)
    return fig


def jitter(periods_s):
    """Histogram of CLK period deviation from the mean."""
    dev = (np.asarray(periods_s) - np.mean(periods_s)) * 1e12
    fig, ax = _figure("period - mean (ps)", "count")
    ax.hist(dev, bins=30)
    ax.set_title(f"{len(dev)} periods, {np.std(dev):.2f} ps rms (noisy run, before the floor is removed)",
                 fontsize=8)
    return fig


# --- the data of each plot, from the typical-corner run of its bench ------------------------------------

def _startup_fig(ctx: Context):
    from whirlo.benches import tb_startup
    from whirlo.crystal import load_crystals

    r = load_run(ctx.name(tb_startup.NAME))
    t = r.vec("tran", "time")
    keep = t >= tb_startup.T_EN_S
    return startup(t[keep] - tb_startup.T_EN_S, r.vec("tran", "v(xin)")[keep], r.vec("tran", "v(valid)")[keep],
                   load_crystals()["reduced_q"].q_scale)


def _negres_fig(ctx: Context):
    from whirlo.benches import tb_negres

    r = load_run(ctx.name(tb_negres.NAME))
    return negres(r.vec("ac", "frequency"), r.vec("ac", "v(xin)") - r.vec("ac", "v(xout)"))


def _detector_fig(ctx: Context):
    from whirlo import detector as d
    from whirlo.benches import tb_mismatch

    c = d.tb_curves(load_run(ctx.name(tb_mismatch.NAME, "det")).values)
    return detector(2 * d.TB_AMPS_V, c["det"], c["ref"], c["refv"])


def _trim_fig(ctx: Context):
    from whirlo.benches import tb_trim
    from whirlo.oscfreq import ppm
    from whirlo.spec import load_spec

    f = tb_trim.freqs_hz(load_run(ctx.name(tb_trim.NAME)))
    f0 = load_spec().design["f_target_hz"]
    return trim(np.arange(len(f)), [ppm(x, f0) for x in f])


def _jitter_fig(ctx: Context):
    from whirlo.benches import tb_jitter

    return jitter(tb_jitter.clk_periods(load_run(ctx.name(tb_jitter.NAME, "noisy")), ctx.corner.vdd_v))


PLOTS = (("startup", "Start-up: XIN envelope and VALID (tb_startup, typical corner)", _startup_fig),
         ("negres", "Re(Z) across the crystal pins at the start-up bias (tb_negres, typical corner)", _negres_fig),
         ("detector", "Detector transfer: DET, REF and REFV versus XIN swing (tb_detector, typical corner)",
          _detector_fig),
         ("trim", "Trim: frequency error of the nominal crystal versus code (tb_trim, typical corner)", _trim_fig),
         ("jitter", "CLK period spread of the noisy run; the jitter row removes the noiseless run's numerical "
          "floor in quadrature (tb_jitter, typical corner)", _jitter_fig))


def make_all(out: Path | None = None) -> list[Plot]:
    """Draw every plot whose run exists into out (default build/plots/); the others carry the reason."""
    import matplotlib.pyplot as plt

    out = out or build_dir("plots")
    ctx = typ_context()
    done = []
    for stem, caption, make in PLOTS:
        try:
            fig = make(ctx)
        except (FileNotFoundError, KeyError, ValueError) as exc:
            done.append(Plot(stem, caption, None, str(exc).splitlines()[0]))
            continue
        path = out / f"{stem}.png"
        fig.savefig(path)
        plt.close(fig)
        done.append(Plot(stem, caption, path))
    return done
