"""Lock counts of rtl/lock_detect.sv from the loop model: the worst settling time to 2 ppm.

The loop is model/trajectory.py's sampled loop (tristate PFD edge by edge, the third-order filter
integrated exactly between edges, the divider's moduli from the MASH twin model/mash.py), on the
filter, pump current and local K_VCO measured at each corner by the budget bench (CI on commit
11a22e1, `budget` at tt, ss and ff); bandwidth and phase margin from model/loopeq.py.

Loops, at each corner (filter of that corner, the VCO's capacitance at vtune added to C3):
  bw120, bw180   the channel point's K_VCO with Icp scaled so that the -3 dB bandwidth is the
                 loop_bandwidth row's 120 and 180 kHz: any loop that meets the row lies between;
  bud_lo, bud_hi the budget's own points of lowest and highest bandwidth (K, Icp at their code).
Cases (the loop closes at t_rel, the PFD's rst released half a reference cycle before the first
compared reference edge; the start phase is counted from the phase the locked loop holds, i.e.
the modulator's long-run mean, as model/loop.py's static offset):
  cold  after the band search, vtune at vmid: the LO off by the nearest band's residual, up to
        half the corner's widest band step plus the search's 1/8 step (DR-3), either sign; the
        MMD restarted with no stored phase: +-(2 T_LO of modulator phase + 0.8 ns of MMD delay,
        DR-2) = +-1.9 ns; the MASH from a running state;
  step  a band step after lock (vt_lo / vt_hi, the sequencer's STEP): the loop stays closed and
        the LO jumps by a whole band step, the corner's widest, either sign; it relocks on the
        cold count, so the cold count covers the worst of cold and step;
  wake  standby or a lost reference (the relock row's case, R-20): the relock bench's own loop at
        each corner (model/relock.py at 85 C: the filter, K, the pump's gear and its charge curves
        with fast low and high measured on transistors, Icp for the row's least bandwidth, 120 kHz),
        its measured droop after 10 ms, its release phases, the 100 MASH states and both droop signs,
        the gear of rtl/standby.sv, worst found as model/relock.py's worst_wake finds it. The cases
        come from the bench's run folders (wake_case.json) through --wake-from, and are kept in
        tb/wake_cases.json (generated) so that the count and its pytest recompute from them.
Settling: the LO's mean frequency over each division cycle, N[k] / (t_fdiv[k+1] - t_fdiv[k]),
against N f_ref; the settling time is the end of the last cycle off by more than 2 ppm, from the
release. In lock the modulator alone moves it by up to ~1.2 ppm (printed: ripple; above 1.5 ppm
the script stops: no settling figure); a case that has not settled within 85 % of its run is an
error, not a figure.

The counts are the worst settling times in reference cycles, rounded up; lock_detect counts win
from the first cycle of its unbroken run, which starts at or after the release, so the count
covers the settling whatever win does before it.

    python tb/settle_from_model.py           every case, the worst, the counts, the RTL's check
    python tb/settle_from_model.py --write   also rewrites tb/settle_figures.py (generated)
"""

import argparse
import math
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loopeq, mash, trajectory  # noqa: E402

F_REF = 75e6
T_REF = 1 / F_REF
TOL_PPM = 2.0
V_MID = 0.575
BW_ROW = (120e3, 180e3)
COLD_PHASE = 1.9e-9          # 2 T_LO (1.07 ns) of modulator phase + 0.8 ns of MMD delay (DR-2)
GEAR_ICP = 3.8               # the pump's fast: Icp x3.8 (cp bench, fast over normal, 3.53-3.83 over codes 0 and 15 and the
                             # corners, commit 800d609; the relock bench measures it)
MASH_COLD = (1000,)          # fdiv edges the twin has run from reset at the close
MASH_WAKE = (1000, 3001)
CYCLES_COLD = 6000           # 80 us
CYCLES_STEP = 7500           # 100 us
CYCLES_RELOCK = 1500         # 20 us: model/relock.py's run
RIPPLE_MAX = 0.75            # the modulator's own ripple in lock must stay under 3/4 of TOL_PPM
LONG_RUN = 4000              # cycles of the twin for its long-run mean phase (model/loop.py's)

# R1 in the gear over R1 at vmid (lf_gear bench, r1_fast_kohm over r1_off_kohm, at tt / ss / ff on blocks/lf.sp's
# R1/2 leg, commit 176dcc0's tree; the relock bench measures it at its corner)
R1_GEAR = {"tt": 7.1877 / 14.429, "ss": 8.0722 / 16.026, "ff": 6.3819 / 12.886}
# Measured at the corners: filter (budget bench's lf fit; R1 in the gear as R1_GEAR of it), the widest band
# step at vmid among the bands that cover 1.87-1.94 GHz (tuning bench, lo_b*_v053/v062 read at
# 0.575 V), and the budget's points: (name, LO Hz, K_VCO Hz/V at the VCO, Icp A at the table's
# code, capacitance at vtune F, bandwidth Hz as the budget printed it). CI on commit 11a22e1.
CORNERS = {
    "tt": dict(filt=dict(r1=14.43e3, c1=612.6e-12, c2=25.55e-12, r3=57.51e3, c3=2.495e-12),
               r1_fast=14.43e3 * R1_GEAR["tt"], step=14.16e6,
               channel=("b7_v0.568", 1.905e9, 89.8e6, 24.35e-6, 69e-15, 152.0e3),
               bud_lo=("b7_v0.800", 1.9149e9, 77.4e6, 26.13e-6, 54e-15, 138.7e3),
               bud_hi=("b7_v0.568", 1.905e9, 89.8e6, 24.35e-6, 69e-15, 152.0e3)),
    "ss": dict(filt=dict(r1=16.03e3, c1=674e-12, c2=28.11e-12, r3=63.97e3, c3=2.743e-12),
               r1_fast=16.03e3 * R1_GEAR["ss"], step=14.93e6,
               channel=("b5_v0.707", 1.905e9, 84.6e6, 22.83e-6, 54e-15, 151.4e3),
               bud_lo=("b2_v0.800", 1.94924e9, 78.9e6, 24.53e-6, 48e-15, 148.0e3),
               bud_hi=("b7_v0.485", 1.87001e9, 89.1e6, 22.87e-6, 70e-15, 163.5e3)),
    "ff": dict(filt=dict(r1=12.89e3, c1=551.3e-12, c2=22.99e-12, r3=51.27e3, c3=2.247e-12),
               r1_fast=12.89e3 * R1_GEAR["ff"], step=13.29e6,
               channel=("b9_v0.542", 1.905e9, 92.5e6, 27.36e-6, 75e-15, 154.7e3),
               bud_lo=("b9_v0.800", 1.9163e9, 79.2e6, 31.91e-6, 60e-15, 153.5e3),
               bud_hi=("b13_v0.350", 1.85626e9, 59.5e6, 43.66e-6, 94e-15, 163.7e3)),
}


def rtl_param(path, name):
    """A parameter's default in an RTL file (the product's value)."""
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", (ROOT / path).read_text())
    if not m:
        raise SystemExit(f"{path}: no parameter {name}")
    return int(m.group(1))


def channel_words(f_lo):
    n = f_lo / F_REF
    n_int = int(n)
    frac = round((n - n_int) * mash.ACC_MOD)
    return n_int, frac


def icp_for_bandwidth(want, k_lo, n, filt, lo, hi, steps):
    """The pump current (A) between lo and hi at which model/loopeq.py's -3 dB bandwidth is want (Hz):
    the bandwidth rises with Icp, so a bisection in log Icp, steps halvings."""
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        bw = loopeq.loop_figures(mid, k_lo, n, filt)["bw"]
        lo, hi = (mid, hi) if bw < want else (lo, mid)
    return math.sqrt(lo * hi)


def loop(corner, kind):
    """One loop: dict with LoopParams fields but f0 and v0, its LO, name, bandwidth and margin."""
    c = CORNERS[corner]
    if kind in ("bud_lo", "bud_hi"):
        name, f_lo, k, icp, c_vt, _ = c[kind]
    else:
        name, f_lo, k, icp0, c_vt, _ = c["channel"]
        want = BW_ROW[0] if kind == "bw120" else BW_ROW[1]
        filt = dict(c["filt"], c3=c["filt"]["c3"] + c_vt)
        icp = icp_for_bandwidth(want, k / 2, f_lo / F_REF, filt, 0.2 * icp0, 5 * icp0, 40)
    n_int, frac = channel_words(f_lo)
    f_lo = (n_int + frac / mash.ACC_MOD) * F_REF
    filt = dict(c["filt"], c3=c["filt"]["c3"] + c_vt)
    fig = loopeq.loop_figures(icp, k / 2, f_lo / F_REF, filt)
    return dict(corner=corner, kind=kind, name=name, f_lo=f_lo, n_int=n_int, frac=frac, k_lo=k / 2,
                icp=icp, filt=filt, r1_fast=c["r1_fast"], gear_icp=GEAR_ICP, bw=fig["bw"], pm=fig["pm"])


def moduli_from(lp, k0, n):
    """Moduli of n division cycles from the twin's edge k0 on, and its long-run mean phase there."""
    _, ps, _ = mash.mash_sequence(lp["n_int"], lp["frac"], k0 + max(n, LONG_RUN) + 1)
    mod = 16 + np.array(ps[k0:])
    n_mean = lp["n_int"] + lp["frac"] / mash.ACC_MOD
    phase = np.concatenate([[0.0], np.cumsum(mod[:LONG_RUN] - n_mean)])
    return mod[:n + 1], float(np.mean(phase[:LONG_RUN]))


def gear_stages(lp, p, t_rel, gear_cycles, gear_r_cycles):
    """The wake's gear as model/trajectory.py takes it, timed as rtl/standby.sv drives it: fast and
    fast_r rise on the rising edge of ref after the one on which sync falls, half a reference cycle
    after the PFD's release (t_rel); then the pump's current x gear_icp with the filter's R1 at fast
    for gear_cycles reference cycles, then R1 at fast alone for gear_r_cycles more. Each stage takes
    its pump's charge curve where lp has them (lp["curve"] with fast low, lp["curve_fast"] with fast
    high, R-22); without them the pump gives Icp d alone."""
    if not gear_cycles:
        return None
    t_on = t_rel + T_REF / 2
    c_n, c_f = lp.get("curve"), lp.get("curve_fast")
    stages = [(p, t_on, c_n), (replace(p, icp=lp["gear_icp"] * p.icp, r1=lp["r1_fast"]),
                               t_on + gear_cycles * T_REF, c_f)]
    if gear_r_cycles:
        stages.append((replace(p, r1=lp["r1_fast"]), t_on + (gear_cycles + gear_r_cycles) * T_REF, c_n))
    return stages


def settle(lp, df_ppm, phase, k0, cycles, gear_cycles=0, gear_r_cycles=0):
    """Settling time (s, from the release) to TOL_PPM, the largest phase error (s), each division
    cycle's LO error (ppm) and the run's span (s)."""
    t_lo = 1 / lp["f_lo"]
    mod, s_bar = moduli_from(lp, k0, cycles + 2)
    p = trajectory.LoopParams(icp=lp["icp"], k_lo=lp["k_lo"], f0=lp["f_lo"] * (1 + df_ppm * 1e-6),
                              v0=V_MID, **lp["filt"])
    t_first = 1e-6
    t_rel = t_first - T_REF / 2
    gear = gear_stages(lp, p, t_rel, gear_cycles, gear_r_cycles)
    # the locked loop holds t_ref - t_fdiv = T_LO (s_bar - s_k): the first edge there, less `phase`
    r = trajectory.simulate(p, mod, t_first, t_first - t_lo * s_bar - phase, t_rel, cycles, gear=gear,
                            curve=lp.get("curve"), sample=False)
    fd = r["fdiv"]
    n_cyc = len(fd) - 1
    err_ppm = (mod[:n_cyc] / np.diff(fd) / lp["f_lo"] - 1) * 1e6
    bad = np.nonzero(np.abs(err_ppm) > TOL_PPM)[0]
    t_settle = (fd[bad[-1] + 1] - t_rel) if len(bad) else 0.0
    return float(t_settle), float(np.max(np.abs(r["errors"]))), err_ppm, fd[-1] - t_rel


WAKE_CASES = ROOT / "tb" / "wake_cases.json"


def wake_loops():
    """The relock bench's loops and cases at each corner, as tb/wake_cases.json keeps them."""
    import json
    if not WAKE_CASES.exists():
        raise SystemExit(f"no {WAKE_CASES.relative_to(ROOT)}: run with --wake-from the relock bench's folders")
    return json.loads(WAKE_CASES.read_text())


def wake_worst(cases):
    """The worst wake over the corners' relock cases (model/relock.py's worst_wake on each, at the gear
    of rtl/standby.sv): (settling s, label, case)."""
    sys.path.insert(0, str(ROOT / "model"))
    from model import relock
    t_fast = rtl_param("rtl/standby.sv", "T_FAST")
    t_fast_r = rtl_param("rtl/standby.sv", "T_FAST_R")
    worst = (-1.0, "", None)
    for corner, w in sorted(cases.items()):
        ts, case, scr = relock.worst_wake(w["lp"], w["droop_ppm"], t_fast, t_fast_r, phases=w["phases"])
        print(f"#   wake {corner}: droop {w['droop_ppm']:.2f} ppm, settled to {TOL_PPM:.0f} ppm at "
              f"{ts * 1e6:6.3f} us (screen's error {scr * 1e6:.3f} us)")
        label = (f"{corner} relock loop ({w['lp']['bw'] / 1e3:.1f} kHz) wake: {case['droop_ppm']:+.2f} ppm, "
                 f"phase {case['phase_tlo']:+.3f} T_LO, MASH at edge {case['k0']}, gear shift {t_fast} + "
                 f"{t_fast_r} cycles")
        full = dict(corner=corner, kind="relock", df_ppm=case["droop_ppm"],
                    phase_s=case["phase_tlo"] / w["lp"]["f_lo"], k0=case["k0"], cycles=CYCLES_RELOCK,
                    gear=t_fast, gear_r=t_fast_r)
        if ts > worst[0]:
            worst = (ts, label, full)
    return worst


def settle_case(case):
    """Settling time (s) of one stored case (tb/settle_figures.py): the pytest's recomputation."""
    if case["kind"] == "relock":
        lp = wake_loops()[case["corner"]]["lp"]
        return settle(lp, case["df_ppm"], case["phase_s"], case["k0"], case["cycles"], case["gear"],
                      case["gear_r"])[0]
    lp = loop(case["corner"], case["kind"])
    return settle(lp, case["df_ppm"], case["phase_s"], case["k0"], case["cycles"], case["gear"],
                  case.get("gear_r", 0))[0]


def run_cases(corners=("tt", "ss", "ff"), kinds=("bw120", "bw180", "bud_lo", "bud_hi"), only=None):
    """Every case; returns {family: [(settle_s, label, case)]} and the ripple in lock per loop."""
    t_fast = rtl_param("rtl/standby.sv", "T_FAST")
    t_fast_r = rtl_param("rtl/standby.sv", "T_FAST_R")
    out = {"cold": []}
    ripple = []
    for corner in corners:
        c = CORNERS[corner]
        for kind in kinds:
            lp = loop(corner, kind)
            print(f"# loop {corner} {kind} ({lp['name']}): LO {lp['f_lo'] / 1e9:.4f} GHz, K_VCO "
                  f"{2 * lp['k_lo'] / 1e6:.1f} MHz/V, Icp {lp['icp'] * 1e6:.2f} uA, bw "
                  f"{lp['bw'] / 1e3:.1f} kHz, pm {lp['pm']:.1f} deg")
            t_lo = 1 / lp["f_lo"]
            cases = []
            if only in (None, "ripple"):
                _, _, e, span = settle(lp, 0.0, 0.0, MASH_WAKE[0], 1500)
                rip = float(np.max(np.abs(e[300:])))
                ripple.append(rip)
                print(f"#   lock, no error: the modulator moves the cycle's LO by at most {rip:.2f} ppm")
                if rip > RIPPLE_MAX * TOL_PPM:
                    raise SystemExit(f"{corner} {kind}: modulator ripple {rip:.2f} ppm, too near "
                                     f"{TOL_PPM} ppm for a settling figure")
            df_cold = (0.5 + 0.125) * c["step"] / lp["f_lo"] * 1e6
            if only in (None, "cold"):
                for sign in (1, -1):
                    for ph in (-COLD_PHASE, COLD_PHASE):
                        for k0 in MASH_COLD:
                            cases.append(("cold", sign * df_cold, ph, k0, CYCLES_COLD, 0))
            if only in (None, "cold", "step"):
                for sign in (1, -1):
                    cases.append(("step", sign * c["step"] / lp["f_lo"] * 1e6, 0.0, MASH_COLD[0],
                                  CYCLES_STEP, 0))
            for what, df, ph, k0, cyc, gear in cases:
                gear_r = t_fast_r if gear else 0
                fam = "cold"                                        # a band step relocks on the cold count
                ts, emax, _, span = settle(lp, df, ph, k0, cyc, gear, gear_r)
                case = dict(corner=corner, kind=kind, df_ppm=df, phase_s=ph, k0=k0, cycles=cyc, gear=gear,
                            gear_r=gear_r)
                label = (f"{corner} {kind} {what}: {df:+.0f} ppm, phase {ph * 1e9:+.3f} ns, MASH at edge "
                         f"{k0}{', gear shift %d + %d cycles' % (gear, gear_r) if gear else ''}")
                if ts > 0.85 * span:
                    raise SystemExit(f"{label}: not settled within 85 % of the run ({span * 1e6:.1f} us)")
                print(f"#   {what}: {df:+8.1f} ppm, phase {ph * 1e9:+.3f} ns, MASH edge {k0}: settled to "
                      f"{TOL_PPM:.0f} ppm at {ts * 1e6:6.2f} us, largest phase error {emax * 1e9:.2f} ns")
                out[fam].append((ts, label, case))
    return out, ripple


FIGURES = ROOT / "tb" / "settle_figures.py"


def write_figures(worst, counts):
    lines = [
        '"""Generated by tb/settle_from_model.py --write: do not edit. The model\'s worst settling',
        'times to 2 ppm and the lock counts that cover them (rtl/lock_detect.sv), read by',
        'tb/test_logic.py and checked against the script by tests/test_settle_model.py."""',
        "",
    ]
    for fam in ("cold", "wake"):
        ts, label, case = worst[fam]
        lines.append(f"{fam.upper()}_SETTLE_US = {ts * 1e6:.3f}")
        lines.append(f"{fam.upper()}_CYCLES = {counts[fam]}")
        lines.append(f"{fam.upper()}_WORST = {label!r}")
        lines.append(f"{fam.upper()}_CASE = {case!r}")
    FIGURES.write_text("\n".join(lines) + "\n")


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--write", action="store_true", help="rewrite tb/settle_figures.py")
    ap.add_argument("--wake-from", nargs="+", metavar="DIR",
                    help="the relock bench's run folders (wake_case.json in each): rewrite tb/wake_cases.json")
    args = ap.parse_args()
    t0 = time.process_time()
    if args.wake_from:
        import json
        cases = {}
        for d in args.wake_from:
            w = json.loads((Path(d) / "wake_case.json").read_text())
            cases[w["lp"]["corner"]] = dict(lp=w["lp"], droop_ppm=w["droop_ppm"], phases=w["phases"])
        WAKE_CASES.write_text(json.dumps(cases, indent=1) + "\n")
        print(f"# wrote {WAKE_CASES.relative_to(ROOT)} from {len(cases)} relock run(s)")
    out, ripple = run_cases()
    out["wake"] = [wake_worst(wake_loops())]
    worst, counts = {}, {}
    for fam in ("cold", "wake"):
        worst[fam] = max(out[fam], key=lambda x: x[0])
        counts[fam] = math.ceil(worst[fam][0] / T_REF)
        print(f"# worst {fam}: {worst[fam][1]}")
        print(f"{fam}_settle_us = {worst[fam][0] * 1e6:.2f}")
        print(f"{fam}_cycles = {counts[fam]}")
    print(f"lock_ripple_ppm = {max(ripple):.3f}")
    ok = 1
    for fam, name in (("cold", "LOCK_COLD"), ("wake", "LOCK_WAKE")):
        have = rtl_param("rtl/lock_detect.sv", name)
        good = have >= counts[fam]
        ok &= good
        print(f"# rtl/lock_detect.sv {name} = {have}: {'covers' if good else 'does NOT cover'} "
              f"the model's {counts[fam]}")
    print(f"rtl_counts_ok = {ok}")
    print(f"# cpu {time.process_time() - t0:.0f} s")
    if args.write:
        write_figures(worst, counts)
        print(f"# wrote {FIGURES.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
