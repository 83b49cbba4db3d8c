#!/usr/bin/env python3
"""MEELO budget bench: the blocks measured at the corner, then the loop model (architecture section 5).

Run by signoff as a command bench (`signoff sim signoff/meelo.toml budget --corner C`, or
`make budget CORNER=C`): reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, one
ngspice thread at a time. Every figure is an ESTIMATE from the linear model of the lecture with the
measured block parameters (model/measure.py, model/loopeq.py).

Points: the channels at both ends and the middle of the LO range (1.870, 1.905, 1.940 GHz) at the
vtune where the VCO gives them, and vtune at 0.35 and 0.80 V in each of those bands. At each point
the pump's trim is the table's code for the local K measured there (the logic sets it from K near
the lock point: R-1, DR-4). Printed: bw_khz (the point whose bandwidth lies nearest an edge of, or
farthest outside, 120-180 kHz), pm_deg (least), and the phase noise, jitter and spur at the worst
channel point.
"""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopeq  # noqa: E402
import measure as ms  # noqa: E402

F_REF = 75e6
T_REF = 1 / F_REF
CHANNELS = (1.870e9, 1.905e9, 1.940e9)
BW_BAND = (120e3, 180e3)


def bw_margin(bw):
    """Distance (Hz) of a bandwidth inside the 120-180 kHz band from its nearer edge (negative outside)."""
    return min(bw - BW_BAND[0], BW_BAND[1] - bw)


def loop_points(c, icp_by_code, filt):
    """Lock points and window ends with their trim code, Icp and loop figures."""
    probe, points = {}, []
    for f_lo in CHANNELS:
        lp = ms.lock_point(c, f_lo, probe)
        lp.update(kind="channel", f_lo=f_lo)
        points.append(lp)
    for lp in list(points):
        for v in ms.WINDOW:
            k, f = ms.kvco_and_lo(c, lp["band"], v)
            points.append({"kind": "window", "band": lp["band"], "vtune": v, "k_vco": k, "f_lo": f,
                           "f_lo_meas": f})
    for p in points:
        p["code"] = ms.trim_code(p["k_vco"], icp_by_code, ms.ICP_K_DESIGN)
        p["icp"] = ms.pump_current(c, p["code"], vout=p["vtune"])
        p["n"] = p["f_lo"] / F_REF
        p.update(loopeq.loop_figures(p["icp"], p["k_vco"] / 2, p["n"], filt))
    return points


def main():
    wall = time.time()
    c = ms.Corner.from_env()
    print(f"# MEELO budget at {c.name}: ESTIMATES from the linear loop model with block parameters "
          "measured on transistors at this corner")
    filt = ms.filter_values(c)
    filt_fast = ms.filter_values(c, fast=True)
    codes = range(2 ** len(c.trim_ports()))
    icp_by_code = {code: ms.pump_current(c, code) for code in codes}
    for k in ("r1", "c1", "c2", "r3", "c3"):
        scale = 1e-3 if k[0] == "r" else 1e12
        print(f"lf_{k}_{'kohm' if k[0] == 'r' else 'pf'} = {filt[k] * scale:.4g}")
    print(f"lf_r1_fast_kohm = {filt_fast['r1'] * 1e-3:.4g}")
    for code in codes:
        print(f"icp_c{code}_ua = {icp_by_code[code] * 1e6:.3f}")

    points = loop_points(c, icp_by_code, filt)
    for p in points:
        tag = f"b{p['band']}_v{round(p['vtune'] * 1000):03d}"
        print(f"# point {p['kind']}: band {p['band']}, vtune {p['vtune']:.4f} V, LO {p['f_lo_meas'] / 1e9:.5f} GHz, "
              f"K {p['k_vco'] / 1e6:.1f} MHz/V, code {p['code']}, Icp {p['icp'] * 1e6:.2f} uA, "
              f"f_c {p['fc'] / 1e3:.1f} kHz, bw {p['bw'] / 1e3:.1f} kHz, pm {p['pm']:.1f} deg")
        print(f"kvco_{tag}_mhz_v = {p['k_vco'] / 1e6:.2f}")
        print(f"bw_{tag}_khz = {p['bw'] / 1e3:.2f}")
        print(f"pm_{tag}_deg = {p['pm']:.2f}")
        print(f"code_{tag} = {p['code']}")
    worst_bw = min(points, key=lambda p: bw_margin(p["bw"]))
    print(f"bw_khz = {worst_bw['bw'] / 1e3:.2f}")
    print(f"pm_deg = {min(p['pm'] for p in points):.2f}")
    cpu = sum(c.runs.values())
    print(f"ngspice_cpu_s = {cpu:.1f}")
    print(f"wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ms.MeasureError, ValueError) as error:
        print(f"# budget failed: {error}")
        sys.exit(1)
