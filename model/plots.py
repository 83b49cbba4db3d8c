#!/usr/bin/env python3
"""Plots for docs/plots from the last bench runs at a corner (make plots CORNER=tt).

  tuning_<corner>.png  LO against vtune for every band, from the tuning bench's run log
  lock_<corner>.png    corrected phase error and vtune over the 40 cycles against the model, from the
                       loop bench's trace
"""
import argparse
import csv
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


def figures(log):
    """name = number lines of a run log."""
    out = {}
    for line in Path(log).read_text().splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def tuning(corner, out, log=None):
    log = log or RUNS / "meelo.sim.tuning" / "spec" / "tuning" / corner / "run.log"
    f = figures(log)
    fig, (ax, ak) = plt.subplots(2, 1, figsize=(6, 6), dpi=90, sharex=True)
    points = [("035", 0.35), ("044", 0.44), ("053", 0.53), ("062", 0.62), ("071", 0.71), ("080", 0.80)]
    for band in range(16):
        xs = [v for tag, v in points if f"lo_b{band}_v{tag}_ghz" in f]
        ys = [f[f"lo_b{band}_v{tag}_ghz"] for tag, v in points if f"lo_b{band}_v{tag}_ghz" in f]
        line, = ax.plot(xs, ys, marker=".", lw=1, label=str(band) if band % 3 == 0 else None)
        ks = [(v, f[f"dfdv_b{band}_v{tag}_mhz_v"]) for tag, v in points if f"dfdv_b{band}_v{tag}_mhz_v" in f]
        ak.plot([v for v, _ in ks], [k for _, k in ks], marker=".", lw=1, color=line.get_color())
    ax.axhspan(1.87, 1.94, color="0.85", zorder=0, label="1.87-1.94 GHz")
    ak.axhspan(60, 120, color="0.9", zorder=0)
    ax.set_ylabel("LO (GHz)")
    ak.set_ylabel("local dF/dV at the VCO (MHz/V)")
    ak.set_xlabel("vtune (V), window of the vt_lo / vt_hi thresholds")
    ax.set_title(f"MEELO tuning curves, 16 bands, {corner} (tuning bench)")
    ax.legend(fontsize=7, ncol=2, title="band", title_fontsize=7)
    for a in (ax, ak):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def lock(corner, out, trace=None, run="loop bench"):
    trace = Path(trace) if trace else RUNS / "meelo.sim.loop" / "spec" / "loop" / corner / "lock_trace.csv"
    rows = list(csv.DictReader(trace.open()))
    k = [int(r["cycle"]) for r in rows]
    col = lambda name: [float(r[name]) for r in rows]  # noqa: E731
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=90, sharex=True)
    raw = a1.twinx()
    raw.plot(k, col("raw_ps"), ".", color="0.75", ms=3)
    raw.set_ylabel("raw phase error (ps, grey)", fontsize=7, color="0.5")
    raw.tick_params(labelsize=7, colors="0.5")
    a1.plot(k, [c - d for c, d in zip(col("corrected_ps"), col("drift_ps"))], "o-", ms=3,
            label="transistors, less T_LO*sum(y - F/2^20) and the pre-roll drift")
    a1.plot(k, [c - d for c, d in zip(col("model_corrected_ps"), col("drift_ps"))], "--", color="C3",
            label="model (model/trajectory.py)")
    a1.set_ylabel("phase error less the\nmodulator's phase (ps)")
    a1.legend(fontsize=6)
    a1.set_title(f"MEELO loop on transistors, 200 ps step, {corner}\n({run})", fontsize=10)
    a2.plot(k, [1e3 * v for v in col("vtune_v")], "o-", ms=3, label="transistors")
    a2.plot(k, [1e3 * v for v in col("model_vtune_v")], "--", color="C3", label="model")
    a2.set_ylabel("vtune (mV)")
    a2.set_xlabel("reference cycle after the step")
    a2.legend(fontsize=6)
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--only", choices=["tuning", "lock"], help="one plot only")
    ap.add_argument("--log", help="a tuning run log or a loop lock_trace.csv other than the last run's")
    ap.add_argument("--run", default="loop bench", help="the run named in the lock plot's title")
    a = ap.parse_args()
    plots = ROOT / "docs" / "plots"
    plots.mkdir(parents=True, exist_ok=True)
    if a.only != "lock":
        tuning(a.corner, plots / f"tuning_{a.corner}.png", a.log if a.only == "tuning" else None)
    if a.only != "tuning":
        lock(a.corner, plots / f"lock_{a.corner}.png", a.log if a.only == "lock" else None, a.run)


if __name__ == "__main__":
    main()
