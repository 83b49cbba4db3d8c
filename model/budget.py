#!/usr/bin/env python3
"""MEELO budget bench: the blocks measured at the corner, then the loop model (architecture section 5).

Run by signoff as a command bench (`signoff sim signoff/meelo.toml budget --corner C`, or
`make budget CORNER=C`): reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, one
ngspice thread at a time. Every figure is an ESTIMATE from the loop's linear model with the
measured block parameters (model/measure.py, model/loopeq.py).

Points: the channels at both ends and the middle of the LO range (1.870, 1.905, 1.940 GHz) at the
vtune where the VCO gives them, and vtune at 0.35 and 0.80 V in each of those bands. At each point
the pump's trim is the code the logic sets for the point's band: trim = table[band], the reset table
of rtl/regs.sv (model/trimtable.py; tb/trim_table.py chose it over the window and the corners). The
logic cannot measure K, so across a band's window the loop's gain follows the local K; the table is
fixed, its Icp the corner's.
The VCO's capacitance at vtune adds to C3. Printed: bw_khz (the point whose bandwidth lies nearest an edge of, or
farthest outside, 120-180 kHz), pm_deg (least), and the phase noise, jitter and spur at the worst
channel point.

The loop's gain is the pump's effective one, not its DC Icp. The PFD + pump's charge per cycle is not
Icp x offset: it has an offset and a slope that departs from the DC current near zero offset (R-4,
benches/cp_linearity.sp). Under the modulator the divider edge's phase error each cycle is x + dt_k,
dt_k spread over about +-1 ns (measure.mash_phase), so what the loop integrates is the mean charge
Q(x) = mean_k q(x + dt_k); it holds x at Q's zero x0, and a small phase change moves the charge by
dQ/dx there: that slope is the Icp of the loop's linear model (A, G, bandwidth, margin, and the
PFD-referred noise's scale), measure.effective_pump, at each point with that point's MASH sequence
and its pump current. The DC-Icp figures are printed beside it (bw_dc_*, pm_dc_*) for comparison.

Noise sources measured at the corner: the VCO (ISF and .noise), the pump (.noise in the on state),
the pump's charge error under the MASH, the filter's resistors, div2 (its master latch's .noise at its
switching bias over I's slew, LO-referred: measure.div2_noise), and the edges of the retimed fdiv and
both PFD flops (each stage's .noise at its switching bias over its slew: measure.edge_jitter). One
stated assumption remains: the reference, an external 75 MHz crystal oscillator, at -150 dBc/Hz flat.

Cost: 52 ngspice decks, printed by measurement as cost_*_cpu_s (at tt 804 s of ngspice, budget bench,
commit 43cfa6e). The VCO decks (ISF, kvco, lo) solve with KLU and every transient deck keeps only the
vectors it writes: the same figures at tt, ss and ff (commit 43cfa6e against e31699b; the trials and
their timings: docs/cost.md). The edge slew deck keeps gmin stepping until the mmd's start state is
preset (signoff/pending edge-deck-start). The ISF, kvco, lo, edge and pumpcyc step limits bind
(accepted points within ~1-2 % of length / step; coarser, the figures move: see model/measure.py):
  ISF     3 transients (one a channel point), 20 kicks 8 cycles apart at 200 steps a cycle (the
          architecture's step for ISF runs), ~48 ns: ~1/3 of the bench
  kvco    9 vco_steps (25 ns at the shared TMAX of benches/tmax.inc, DR-8): the window's ends of the
          three bands, read by the lock search and the window points alike, and one a lock point
  cp      the pump-curve deck (benches/cp_linearity.sp, two pairs, 407 ns as that bench runs it)
  edge    the edge slew deck (12.5 ns at 2 ps), one DC sweep and one .noise deck a path
  pumpcyc 3 transients a channel (22 ns at 10 ps: +-20 ps, then the lock offset)
  lo      ~7 vmid probes (11.1 ns at TMAX) choosing the bands
  the ops, .noise decks, lf fit and div2's stage: ~1 min; Python ~20 s (the MASH twin's 2^16 cycles a
  point). Inside one run no VCO point, pump current, pump noise or pump-in-lock cycle is simulated
  twice (model/measure.py Corner.memo). edge_cost_cpu_s and div2_cost_cpu_s as before.
"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopeq  # noqa: E402
import trimtable  # noqa: E402
import measure as ms  # noqa: E402

F_REF = 75e6
T_REF = 1 / F_REF
CHANNELS = (1.870e9, 1.905e9, 1.940e9)
BW_BAND = (120e3, 180e3)


def bw_margin(bw):
    """Distance (Hz) of a bandwidth inside the 120-180 kHz band from its nearer edge (negative outside)."""
    return min(bw - BW_BAND[0], BW_BAND[1] - bw)


def with_vco(filt, c_vt):
    """The filter as the loop sees it: the VCO's capacitance at vtune adds to C3."""
    return dict(filt, c3=filt["c3"] + c_vt)


def loop_points(c, filt, lin, more_icp=()):
    """Lock points and window ends with their trim code, Icp, effective Icp under the MASH and loop
    figures (the effective gain's; the DC Icp's as bw_dc, pm_dc). more_icp: further (code, fast,
    vout) pump currents to measure in the points' Icp deck (read back with ms.pump_current_table)."""
    probe, points = {}, []
    for f_lo in CHANNELS:
        lp = ms.lock_point(c, f_lo, probe)
        lp.update(kind="channel", f_lo=f_lo)
        points.append(lp)
    for lp in list(points):
        for v in ms.WINDOW:
            r = ms.vco_step(c, lp["band"], v)
            points.append({"kind": "window", "band": lp["band"], "vtune": v, "k_vco": r["k_vco"],
                           "c_vt": r["c_vt"], "f_lo": r["f_lo"], "f_lo_meas": r["f_lo"]})
    for p in points:
        p["code"] = trimtable.logic_trim(p["band"])            # the logic's table: trim = table[band]
    # every point's Icp at its own vtune, in one operating-point deck (a repeated code and vtune once)
    icps = ms.pump_current_table(c, [(p["code"], False, p["vtune"]) for p in points] + list(more_icp), sub="icp_points")
    for p, r in zip(points, icps):
        p["icp"] = r["icp"]
        p["n"] = p["f_lo"] / F_REF
        p["filt"] = with_vco(filt, p["c_vt"])
        n_int, frac = int(p["n"]), round((p["n"] - int(p["n"])) * 2**20)
        p["dt_mash"] = ms.mash_phase(n_int, frac, p["f_lo"])
        p["curve"] = ms.charge_curve_for(lin, p["icp"])
        p["icp_eff"], p["x0"] = ms.effective_pump(p["curve"][0], p["curve"][1], p["dt_mash"])
        dc = loopeq.loop_figures(p["icp"], p["k_vco"] / 2, p["n"], p["filt"])
        p.update(bw_dc=dc["bw"], pm_dc=dc["pm"])
        p.update(loopeq.loop_figures(p["icp_eff"], p["k_vco"] / 2, p["n"], p["filt"]))
    return points


# The one stated assumption (not measured here): the reference, an external 75 MHz crystal
# oscillator outside MEELO, whose phase noise is flat at -150 dBc/Hz over the offsets that matter
# (10 kHz-10 MHz).
L_REF_DBC = -150.0
OFFSETS = {"pn_1m728_dbc": 1.728e6, "pn_3m456_dbc": 3.456e6, "pn_5m184_dbc": 5.184e6}
MASK = [(1.728e6, -92.0), (3.456e6, -111.0), (5.184e6, -117.0)]     # the receive mask (specification)


def noise_at(c, p, s_lf_vt, edges, f):
    """The LO's phase noise by source (two-sided rad^2/Hz) at one channel point. edges: two-sided
    timing noise (s^2/Hz at f) of the fdiv and PFD edges together (measure.edge_jitter). The loop
    is the effective gain's (icp_eff); PFD-referred sources are scaled by it."""
    filt = p["filt"]
    icp = p["icp_eff"]
    a = loopeq.open_loop(icp, p["k_vco"] / 2, p["n"], filt)
    s_vco, info = ms.vco_phase_noise(c, p["band"], p["vtune"], 2 * p["f_lo_meas"], f)
    lock = ms.pump_in_lock(c, p["code"], p["vtune"])
    dt_mash = p["dt_mash"]
    # pump: on-state noise through the time it is on each cycle (both sources through the reset
    # overlap, one through the modulator's phase); white noise scales with the duty, flicker with its square
    s_cp = ms.pump_noise(c, p["code"], p["vtune"], f)
    white = ms.pump_noise(c, p["code"], p["vtune"], np.array([1e7, 3e7]))[-1]
    t_both = min(lock["t_up"], lock["t_dn"])
    duty = (t_both + 0.5 * np.mean(np.abs(dt_mash))) / T_REF
    s_en_cp = loopeq.one_to_two_sided(duty * white + duty ** 2 * np.clip(s_cp - white, 0, None)) / icp ** 2
    curve = p["curve"]
    s_en_nl, e_rms = ms.charge_error_noise(curve[0], curve[1], p["x0"], icp, dt_mash, f, slope=icp)
    s_en_edges = edges / T_REF ** 2                     # timing noise as a fraction of the period
    s_en_ref = 10 ** (L_REF_DBC / 10) / (2 * np.pi) ** 2 * np.ones_like(f)
    s_div2, d2 = ms.div2_noise(c, p["band"], p["vtune"], p["f_lo_meas"], f)
    src = {
        "VCO (ISF, .noise)": loopeq.s_out_vco(f, a, loopeq.one_to_two_sided(s_vco) / 4),
        "pump (.noise, on time)": loopeq.s_out_pfd(f, a, p["n"], s_en_cp),
        "pump charge error x MASH": loopeq.s_out_pfd(f, a, p["n"], s_en_nl),
        "MASH quantization": loopeq.s_out_sd(f, a, T_REF),
        "filter resistors (.noise)": loopeq.s_out_lf(f, a, p["k_vco"] / 2, loopeq.one_to_two_sided(s_lf_vt)),
        "divider + PFD edges (.noise, v_n/slew)": loopeq.s_out_pfd(f, a, p["n"], s_en_edges),
        "div2 (.noise, v_n/slew)": loopeq.s_out_lo(f, a, s_div2),
        "reference (assumed: crystal)": loopeq.s_out_pfd(f, a, p["n"], s_en_ref),
    }
    z_vt = abs(loopeq.freq_resp(loopeq.z_lf(filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"]), F_REF))
    spur = loopeq.ref_spur_dbc(abs(lock["i1"]), z_vt, p["k_vco"] / 2, F_REF)
    return src, {"spur": spur, "lock": lock, "duty": duty, "e_rms": e_rms, "isf": info, "div2": d2}


def plot(path, corner, f, src, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7.5, 4.6), dpi=90)
    total = sum(src.values())
    for name, s in src.items():
        ax.semilogx(f, loopeq.dbc(s), lw=1.2, label=name)
    ax.semilogx(f, loopeq.dbc(total), "k", lw=2.2, label="total")
    for fo, lim in MASK:
        ax.plot([fo], [lim], "rv", ms=9)
    ax.step([1e4] + [m[0] for m in MASK] + [f[-1]], [-92, -92, -111, -117, -117], "r--", where="post",
            lw=1, label="receive mask (limits at 1.728/3.456/5.184 MHz)")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-180, -60)
    ax.set_xlabel("offset from the LO (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"MEELO LO phase noise by source at {corner} (estimate): {label}", fontsize=9)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)


def main():
    wall = time.time()
    c = ms.Corner.from_env()
    print(f"# MEELO budget at {c.name}: ESTIMATES from the linear loop model with block parameters "
          "measured on transistors at this corner")
    filt = ms.filter_values(c)
    filt_fast = ms.filter_values(c, fast=True)
    lin = ms.cp_linearity(c)
    # Icp at vmid of the codes the logic's table holds (the cp bench prints every code's), in the
    # points' own Icp deck (loop_points)
    table = [trimtable.logic_trim(b) for b in range(16)]
    codes = sorted(set(table))
    points = loop_points(c, filt, lin, [(code, False, ms.VMID) for code in codes])
    icp_by_code = {code: r["icp"] for code, r in zip(codes, ms.pump_current_table(c, [(code, False, ms.VMID) for code in codes]))}
    for k in ("r1", "c1", "c2", "r3", "c3"):
        scale = 1e-3 if k[0] == "r" else 1e12
        print(f"lf_{k}_{'kohm' if k[0] == 'r' else 'pf'} = {filt[k] * scale:.4g}")
    print(f"lf_r1_fast_kohm = {filt_fast['r1'] * 1e-3:.4g}")
    for code in codes:
        print(f"icp_c{code}_ua = {icp_by_code[code] * 1e6:.3f}")
    print("# the logic's trim table (rtl/regs.sv TRIM_RESET), band: code (Icp here) = "
          + ", ".join(f"{b}: {code} ({icp_by_code[code] * 1e6:.1f} uA)" for b, code in enumerate(table)))

    for p in points:
        tag = f"b{p['band']}_v{round(p['vtune'] * 1000):03d}"
        print(f"# point {p['kind']}: band {p['band']}, vtune {p['vtune']:.4f} V, LO {p['f_lo_meas'] / 1e9:.5f} GHz, "
              f"K {p['k_vco'] / 1e6:.1f} MHz/V, C at vtune {p['c_vt'] * 1e15:.0f} fF, code {p['code']}, Icp {p['icp'] * 1e6:.2f} uA, "
              f"f_c {p['fc'] / 1e3:.1f} kHz, bw {p['bw'] / 1e3:.1f} kHz, pm {p['pm']:.1f} deg")
        print(f"kvco_{tag}_mhz_v = {p['k_vco'] / 1e6:.2f}")
        print(f"bw_{tag}_khz = {p['bw'] / 1e3:.2f}")
        print(f"pm_{tag}_deg = {p['pm']:.2f}")
        print(f"code_{tag} = {p['code']}")
        print(f"# {tag}: effective Icp under the MASH {p['icp_eff'] * 1e6:.2f} uA against DC {p['icp'] * 1e6:.2f} uA "
              f"({(p['icp_eff'] / p['icp'] - 1) * 100:+.1f} %), mean charge zero at {p['x0'] * 1e12:.1f} ps; "
              f"with the DC Icp: bw {p['bw_dc'] / 1e3:.1f} kHz, pm {p['pm_dc']:.1f} deg")
        print(f"icp_eff_{tag}_ua = {p['icp_eff'] * 1e6:.3f}")
        print(f"gain_eff_{tag}_pct = {(p['icp_eff'] / p['icp'] - 1) * 100:.2f}")
        print(f"lock_offset_{tag}_ps = {p['x0'] * 1e12:.2f}")
        print(f"bw_dc_{tag}_khz = {p['bw_dc'] / 1e3:.2f}")
        print(f"pm_dc_{tag}_deg = {p['pm_dc']:.2f}")
    worst_bw = min(points, key=lambda p: bw_margin(p["bw"]))
    print(f"bw_khz = {worst_bw['bw'] / 1e3:.2f}")
    print(f"pm_deg = {min(p['pm'] for p in points):.2f}")
    print(f"bw_dc_khz = {min(points, key=lambda p: bw_margin(p['bw_dc']))['bw_dc'] / 1e3:.2f}")
    print(f"pm_dc_deg = {min(p['pm_dc'] for p in points):.2f}")

    # ---- noise and spur at the three channel points
    f = np.unique(np.concatenate([np.logspace(3, 7.5, 271), list(OFFSETS.values()), [1e4, 1e7]]))
    channel = [p for p in points if p["kind"] == "channel"]
    mid = channel[len(channel) // 2]
    for s, (x, q, i) in lin.items():
        q0 = float(np.interp(0.0, x, q))
        for sign, name in ((1, "p"), (-1, "m")):
            q1 = float(np.interp(sign * 1e-9, x, q))
            print(f"charge_error_{s}_{name}1ns_pct = {((q1 - q0) / (i * sign * 1e-9) - 1) * 100:.2f}")
    s_lf_vt = ms.lf_noise(c, mid["vtune"], f)
    # the edges: fdiv (mmd_cml's CML-to-CMOS stage and the retiming flip-flop) and both PFD flops,
    # at the middle channel's LO and trim code (the stages' bias does not depend on the channel)
    cpu0 = sum(c.runs.values())
    edge = ms.edge_jitter(c, mid["f_lo"], mid["code"], f)
    for path, r in edge.items():
        print(f"edge_{path}_jitter_ps = {r['sigma'] * 1e12:.4f}")
        print(f"# edge {path}: {r['sigma'] * 1e12:.3f} ps rms from 10 kHz ({r['sigma_hf'] * 1e12:.3f} ps folded from above "
              f"the reference's Nyquist band); by stage (node: fs rms, slew V/ns): "
              + ", ".join(f"{n.split('.')[-1]} {sg * 1e15:.0f} {sr / 1e9:.1f}" for n, sg, sr in r["stages"]))
    edges = sum(r["s_t"] for r in edge.values())
    print(f"edge_cost_cpu_s = {sum(c.runs.values()) - cpu0:.1f}")
    worst = {k: -1e9 for k in OFFSETS}
    worst_j, worst_spur, worst_src = 0.0, -1e9, None
    for p in channel:
        cpu0 = sum(c.runs.values())
        src, extra = noise_at(c, p, s_lf_vt, edges, f)
        total = sum(src.values())
        tag = f"b{p['band']}_v{round(p['vtune'] * 1000):03d}"
        for name, fo in OFFSETS.items():
            i = int(np.argmin(np.abs(f - fo)))
            lead = max(src, key=lambda k: src[k][i])
            print(f"# {tag} at {fo / 1e6:.3f} MHz: total {loopeq.dbc(total[i]):.1f} dBc/Hz, led by {lead} "
                  f"({loopeq.dbc(src[lead][i]):.1f})")
            print(f"{name[:-4]}_{tag}_dbc = {loopeq.dbc(total[i]):.2f}")
            if loopeq.dbc(total[i]) > worst[name]:
                worst[name] = float(loopeq.dbc(total[i]))
                if name == "pn_1m728_dbc":
                    worst_src = (p, src)
        d2 = extra["div2"]
        print(f"div2_jitter_{tag}_fs = {d2['sigma'] * 1e15:.2f}")
        for name, fo in OFFSETS.items():
            i = int(np.argmin(np.abs(f - fo)))
            print(f"{name[:-4]}_div2_{tag}_dbc = {loopeq.dbc(src['div2 (.noise, v_n/slew)'][i]):.2f}")
        print(f"# {tag}: div2 {d2['sigma'] * 1e15:.1f} fs rms an edge (I's slew {d2['slew'] / 1e9:.2f} V/ns, tank "
              f"{d2['tank_peak']:.3f} V peak a side); this point's noise runs took {sum(c.runs.values()) - cpu0:.1f} s of CPU")
        share = {k: loopeq.jitter_rms(f, sv, p["f_lo"]) for k, sv in src.items()}
        print(f"# {tag} jitter by source (ps rms, 10 kHz-10 MHz, adding in power): "
              + ", ".join(f"{k} {v * 1e12:.3f}" for k, v in sorted(share.items(), key=lambda kv: -kv[1])))
        j = loopeq.jitter_rms(f, total, p["f_lo"])
        print(f"jitter_{tag}_ps = {j * 1e12:.3f}")
        print(f"spur_{tag}_dbc = {extra['spur']:.2f}")
        print(f"# {tag}: VCO {extra['isf']['f_vco'] / 1e9:.4f} GHz, ISF rms {extra['isf']['h_rms']:.3g} rad/C, "
              f"pump in lock: offset {extra['lock']['offset'] * 1e12:.1f} ps, up {extra['lock']['t_up'] * 1e12:.0f} ps, "
              f"dn {extra['lock']['t_dn'] * 1e12:.0f} ps, f_ref current {abs(extra['lock']['i1']) * 1e9:.2f} nA; "
              f"pump duty {extra['duty'] * 100:.2f} %, charge error rms {extra['e_rms'] * 1e3:.3f} e-3 of a cycle")
        worst_j = max(worst_j, j)
        worst_spur = max(worst_spur, extra["spur"])
    for name in OFFSETS:
        print(f"{name} = {worst[name]:.2f}")
    print(f"jitter_ps = {worst_j * 1e12:.3f}")
    print(f"spur_dbc = {worst_spur:.2f}")
    p, src = worst_src
    plot(c.dir / f"pn_{c.name}.png", c.name, f, src,
         f"band {p['band']}, vtune {p['vtune']:.3f} V, LO {p['f_lo'] / 1e9:.3f} GHz, code {p['code']}")
    print("# the phase noise, jitter and spur figures, the effective Icp and its loop figures, and the edge_* and "
          "div2_* jitter figures are ESTIMATES (linear model, .noise, ISF, v_n / slew); the reference's noise "
          "is the one stated assumption (an external crystal, -150 dBc/Hz flat)")
    cpu = sum(c.runs.values())
    print(f"div2_cost_cpu_s = {sum(v for k, v in c.runs.items() if k.startswith('div2noise')):.1f}")
    for group in ("isf", "kvco", "lo", "cp_linearity", "pumpcyc", "edge", "vconoise", "icp"):
        print(f"cost_{group}_cpu_s = {sum(v for k, v in c.runs.items() if k.split('_')[0] == group.split('_')[0]):.1f}")
    print(f"ngspice_decks = {len(c.runs)}")
    print(f"ngspice_cpu_s = {cpu:.1f}")
    t = os.times()
    print(f"python_cpu_s = {t.user + t.system:.1f}")
    print(f"wall_s = {time.time() - wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ms.MeasureError, ValueError) as error:
        print(f"# budget failed: {error}")
        sys.exit(1)
