"""MEELO relock bench: the relock row (relock.relock_us <= 12 us, at 85 C at every process corner).

Architecture section 3, DR-5, R-9, R-10, R-11 and the second review's cases 2 and 3. One command bench
at the corner (signoff runs it at 85 C), every block in cell; it shares no result with another bench:

  1. the park deck (benches/park.sp) on transistors at the corner: the standby entry's and the wake's
     step of the filter's charge level and the leakage into the filter at the parked point, at vtune
     0.35, 0.575 and 0.80 V, with the local K measured in the same deck; held to the park budget of
     benches/park_budget.py (entry and wake <= 5 ppm, leakage <= 40 pA, pump <= 20, VCO <= 10);
  2. the filter (model/measure.py's fit of the lf block's admittance, with fast_r low and high: C_tot,
     R1 and R1 in the gear) and the pump's current at the channel band's trim code with fast low and
     high (the gear's ratio), both at the corner;
  3. the logic's cocotb cases of cold start, standby and wake, the lost reference and the PFD's reset
     (tb/test_logic.py on Icarus): all must pass, and the wake case gives the time from sby's fall to
     the PFD's release (the bias and VCO's 0.5 us, the pump's 0.3 us lead, the synchronisers);
  4. the loop model (tb/settle_from_model.py on model/trajectory.py): the droop after 10 ms of standby
     is, at each park level, the entry step + the leakage x 10 ms / C_tot + the wake step, through the
     local K; the model takes its worst magnitude with either sign. The loop is the corner's measured
     filter with the park's local K at 0.575 V and Icp set so that the -3 dB bandwidth is the
     loop_bandwidth row's least, 120 kHz (the lowest any loop that meets the row can have); the wake's
     gear of rtl/standby.sv (T_FAST cycles of Icp x the measured ratio with R1 in the gear, then
     T_FAST_R cycles of R1 in the gear alone); the release phase over one LO period about the stored
     MASH phase (the mmd's synchronous release rounds sync's fall to a whole LO period), nine phases
     from -T_LO/2 to +T_LO/2; three MASH states.

relock_us = the wake's lead (cocotb) + the worst settling time to 2 ppm from the release (the model),
printed with the case that sets it. The release phase of +-T_LO/2 stands on the mmd's synchronous release
(architecture section 3, DR-5): where the corner's netlist has an mmd whose sync port reaches no device,
the divider runs free through the wake and the release phase is anywhere within a reference period (the
wake bench read -5.04 ns at ss on such a divider), so the bench prints the model's figure at +-T_LO/2 as
relock_if_sync_us and no relock_us. A figure that cannot be measured (an ngspice error, a missing park
figure, a failed cocotb case, a model case that does not settle within its run) prints no relock_us.

    signoff sim signoff/meelo.toml relock --corner tt --at temp=85     (make relock: tt, ss and ff)
"""
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

from model import loopeq, measure, trimtable  # noqa: E402
import park_budget  # noqa: E402
import run_logic  # noqa: E402
import settle_from_model as sfm  # noqa: E402

T_STANDBY = 10e-3                 # the row's standby: 10 ms
LEVELS = ("035", "0575", "080")   # the park deck's filter levels
BW_LOWEST = 120e3                 # the loop_bandwidth row's least -3 dB bandwidth
PHASES = np.linspace(-0.5, 0.5, 9)  # release phase in LO periods about the stored MASH phase
# fdiv edges the MASH twin has run when the loop is released: 100 states drawn once with a fixed seed
MASH_STATES = tuple(sorted(int(k) for k in np.random.default_rng(20261223).integers(1000, 1000 + 2**16, 100)))
TOP = 16                          # screened cases run exactly (worst_wake)
CYCLES = 1500                     # 20 us of reference cycles from the release
GEAR_WINDOW = (-50, -25, 0, 25, 50)  # the gear's length about rtl/standby.sv's T_FAST
RELEASE_SLACK = 5e-12             # s: the release phase may pass +-T_LO/2 by this much
CURVE_OFFSETS = [x * 1e-9 for x in (-1.2, -0.6, -0.2, 0.0, 0.2, 0.6, 1.2)]  # the loop bench's pump curve
SETTLED_SHARE = 0.85              # a case not settled within this share of its run is no figure
V_MID = 0.575
LOGIC_CASES = ["cold_start_order", "standby_keeps_state_and_wakes_in_order",
               "standby_repeated_no_false_ref_loss", "lost_reference", "lost_reference_every_phase",
               "pfd_reset_whenever_hold"]


class RelockError(Exception):
    pass


def park(c):
    """The park deck at the corner: its figures (park_budget's parser: an ngspice error fails it)."""
    text = (ROOT / "benches" / "park.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.include\s+benches/", f".include {ROOT / 'benches'}/", body, flags=re.M)
    body = re.sub(r"^\.end\s*$", "", body, flags=re.M)
    try:
        _, work = c.run("park", body, title.strip())
    except measure.MeasureError as e:
        raise RelockError(f"park deck: {e}")
    try:
        fig = park_budget.figures(work / "run.log")
    except SystemExit as e:
        raise RelockError(str(e))
    need = [f"{k}_{v}_{u}" for v in LEVELS for k, u in (("entry", "ppm"), ("wake", "ppm"), ("leak", "pa"),
                                                          ("k", "mhz_v"), ("f_vco", "ghz"))]
    need += list(park_budget.BUDGET)
    missing = [k for k in need if k not in fig]
    if missing:
        raise RelockError("park deck: not printed: " + ", ".join(missing))
    return fig


def droops(fig, c_tot):
    """The droop after T_STANDBY at each level, ppm of the LO: entry + leakage x T / C_tot + wake."""
    out = {}
    for v in LEVELS:
        ppm_per_v = fig[f"k_{v}_mhz_v"] * 1e6 / (fig[f"f_vco_{v}_ghz"] * 1e9) * 1e6
        leak_ppm = fig[f"leak_{v}_pa"] * 1e-12 * T_STANDBY / c_tot * ppm_per_v
        out[v] = fig[f"entry_{v}_ppm"] + leak_ppm + fig[f"wake_{v}_ppm"]
    return out


def gear_ratio(c, band):
    """The pump's current with fast over without, at the band's trim code, out at vmid."""
    code = trimtable.logic_trim(band)
    slow, fast = measure.pump_current_table(c, [(code, False, V_MID), (code, True, V_MID)])
    return code, fast["icp"] / slow["icp"]


def pump_curves(c, code):
    """The PFD + pump's net charge a cycle against d = t_fdiv - t_ref (model/measure.py pump_cycles, out at
    vmid) at the trim code with fast low and with fast high (R-22): (offsets, charges) each."""
    out = []
    for fast in (False, True):
        cyc = measure.pump_cycles(c, code, V_MID, CURVE_OFFSETS, fast=fast)
        out.append((list(CURVE_OFFSETS), [float(r["q"]) for r in cyc]))
    return out


def lock_offset(curve):
    """The offset (s) at which a charge curve crosses zero: where that pump's loop locks."""
    x, q = np.asarray(curve[0]), np.asarray(curve[1])
    if not np.all(np.diff(q) > 0):
        raise RelockError("the pump's charge does not rise with the offset over the curve")
    return float(np.interp(0.0, q, x))


def logic(work):
    """The cocotb cases; the wake's times from the standby case."""
    order = work / "wake_order.json"
    if order.exists():
        order.unlink()
    os.environ["MEELO_WAKE_ORDER"] = str(order)
    try:
        res = run_logic.run(work, {}, LOGIC_CASES)
    except Exception as e:  # noqa: BLE001  (a build or simulator failure: no verdict)
        raise RelockError(f"cocotb did not run: {type(e).__name__}: {run_logic.one_line(e)}")
    if res is None:
        raise RelockError("cocotb left no results file")
    failed = [n for n in LOGIC_CASES if not res.get(n, (False, ""))[0]]
    for n in LOGIC_CASES:
        ok, msg = res.get(n, (False, "did not run or report"))
        print(f"# logic case {n}: {'pass' if ok else 'FAIL ' + run_logic.one_line(msg)[:300]}")
    if not order.exists():
        raise RelockError("the cocotb wake case wrote no wake order")
    return len(LOGIC_CASES), len(failed), json.loads(order.read_text())


def lowest_loop(corner, filt, k_vco, f_lo, r1_fast, gear_icp):
    """The loop of tb/settle_from_model.py on the measured filter and K, Icp set for BW_LOWEST."""
    n_int, frac = sfm.channel_words(f_lo)
    f_lo = (n_int + frac / sfm.mash.ACC_MOD) * sfm.F_REF
    icp = sfm.icp_for_bandwidth(BW_LOWEST, k_vco / 2, f_lo / sfm.F_REF, filt, 1e-6, 1e-3, 50)
    fig = loopeq.loop_figures(icp, k_vco / 2, f_lo / sfm.F_REF, filt)
    return dict(corner=corner, kind="bw120", name="measured", f_lo=f_lo, n_int=n_int, frac=frac,
                k_lo=k_vco / 2, icp=icp, filt=filt, r1_fast=r1_fast, gear_icp=gear_icp, bw=fig["bw"],
                pm=fig["pm"])


def _settle_estimate(err):
    """The settling time (s, from the release) that a division-cycle error sequence (ppm) gives, its
    cycles taken as whole reference periods from the first compared edge (half a period after the
    release): the screen's estimate; the exact runs read the divider's edges."""
    bad = np.nonzero(np.abs(err) > sfm.TOL_PPM)[0]
    return (bad[-1] + 1.5) * sfm.T_REF if len(bad) else 0.0


def _exact(lp, droop, ph, k0, cycles, t_fast, t_fast_r):
    ts, _, err, span = sfm.settle(lp, droop, ph / lp["f_lo"], k0, cycles, t_fast, t_fast_r)
    if ts > SETTLED_SHARE * span:
        raise RelockError(f"droop {droop:+.2f} ppm, phase {ph:+.3f} T_LO, MASH edge {k0}, gear {t_fast} + "
                          f"{t_fast_r} cycles: not settled within {SETTLED_SHARE:.0%} of {span * 1e6:.1f} us")
    return ts, err


def worst_wake(lp, droop_ppm, t_fast, t_fast_r, phases=PHASES, states=MASH_STATES, cycles=CYCLES, top=TOP):
    """The worst settling time (s, from the release) over droop sign, release phase (LO periods) and
    MASH state, its case, and the screen's largest error (s) on the cases run exactly.

    Every (sign, phase) case runs exactly at the first MASH state; every state runs exactly with no
    droop and no release phase. The loop is linear but for the PFD's pulse timing and the pump's curve,
    so the error sequence of a case (sign, phase, k0) is screened as the state's own sequence plus the
    first state's departure for (sign, phase); the `top` cases the screen ranks slowest then run exactly,
    and the worst exact figure is returned. RelockError when a case does not settle within
    SETTLED_SHARE of its run."""
    k_ref = states[0]
    signs = (1, -1) if droop_ppm else (1,)
    worst = (-1.0, None)
    done = {}
    base = {k0: _exact(lp, 0.0, 0.0, k0, cycles, t_fast, t_fast_r)[1] for k0 in states}
    dev = {}
    for sign in signs:
        for ph in phases:
            d = sign * abs(droop_ppm)
            ts, err = _exact(lp, d, float(ph), k_ref, cycles, t_fast, t_fast_r)
            done[(d, float(ph), k_ref)] = ts
            n = min(len(err), len(base[k_ref]))
            dev[(d, float(ph))] = err[:n] - base[k_ref][:n]
    est = []
    for k0 in states[1:]:
        for (d, ph), dv in dev.items():
            n = min(len(dv), len(base[k0]))
            est.append((_settle_estimate(base[k0][:n] + dv[:n]), d, ph, k0))
    est.sort(key=lambda x: -x[0])
    screen_err = 0.0
    for t_est, d, ph, k0 in est[:top]:
        ts, _ = _exact(lp, d, ph, k0, cycles, t_fast, t_fast_r)
        done[(d, ph, k0)] = ts
        screen_err = max(screen_err, abs(ts - t_est))
    for (d, ph, k0), ts in done.items():
        if ts > worst[0]:
            worst = (ts, dict(droop_ppm=d, phase_tlo=ph, k0=k0))
    return worst[0], worst[1], screen_err


def synchronous_release(netlist=ROOT / "blocks" / "mmd.sp"):
    """True when the mmd subcircuit (blocks/mmd.sp, the level above the mmd's cells, which the decks
    include) connects its sync port to one of its own devices."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    m = re.search(r"^\.subckt\s+mmd\s+(.*?)$(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise RelockError("the netlist has no mmd subcircuit")
    ports = m.group(1).split()
    if "sync" not in [p.lower() for p in ports]:
        raise RelockError("the mmd has no sync port")
    for line in m.group(2).splitlines():
        words = line.split()
        if words and not line.lstrip().startswith("*") and "sync" in [w.lower() for w in words[1:]]:
            return True
    return False


def release_window(c):
    """The release phase measured on transistors at the corner, (least, largest) in LO periods about the
    reference edge plus the stored MASH phase, or None where the divider has no synchronous release."""
    if not synchronous_release():
        return None
    raise RelockError("the mmd's sync reaches a device, but no release deck measures its phase yet "
                      "(benches/mmd_sync.sp)")


def main():
    try:
        c = measure.Corner.from_env()
    except measure.MeasureError as e:
        print(f"# {e}")
        return 2
    corner = c.name
    if corner not in sfm.CORNERS:
        print(f"# relock: no channel point for corner {corner}")
        return 2
    try:
        fig = park(c)
        bad = park_budget.misses(fig)
        for k in park_budget.BUDGET:
            print(f"park_{k} = {fig[k]:.4g}")
        print(f"park_ok = {int(not bad)}")
        for b in bad:
            print(f"# park budget missed: {b}")

        fil = measure.filter_values(c)
        fil_fast = measure.filter_values(c, fast=True)
        c_tot = fil["c1"] + fil["c2"] + fil["c3"]
        print(f"# filter at the corner: R1 {fil['r1'] / 1e3:.3f} kohm, C1 {fil['c1'] * 1e12:.1f} pF, C2 "
              f"{fil['c2'] * 1e12:.2f} pF, R3 {fil['r3'] / 1e3:.2f} kohm, C3 {fil['c3'] * 1e12:.3f} pF; R1 in "
              f"the gear {fil_fast['r1'] / 1e3:.3f} kohm")
        print(f"r1_gear_ratio = {fil_fast['r1'] / fil['r1']:.4f}")

        band = int(sfm.CORNERS[corner]["channel"][0].split("_")[0][1:])
        code, ratio = gear_ratio(c, band)
        print(f"# the pump at band {band}'s trim code {code}, out at {V_MID} V: fast / normal")
        print(f"icp_gear_ratio = {ratio:.3f}")
        curve, curve_fast = pump_curves(c, code)
        off, off_fast = lock_offset(curve), lock_offset(curve_fast)
        print("# pump charge curves (d = t_fdiv - t_ref, ps: fC, fast low | fast high): "
              + ", ".join(f"{x * 1e12:.0f}: {q * 1e15:.2f} | {qf * 1e15:.2f}"
                          for x, q, qf in zip(curve[0], curve[1], curve_fast[1])))
        print(f"pump_offset_ps = {off * 1e12:.2f}")
        print(f"pump_offset_fast_ps = {off_fast * 1e12:.2f}")
        print(f"lock_step_ps = {(off - off_fast) * 1e12:.2f}")

        dr = droops(fig, c_tot)
        for v, d in dr.items():
            print(f"droop_{v}_ppm = {d:+.3f}")
        droop = max(abs(d) for d in dr.values())
        print(f"droop_ppm = {droop:.3f}")

        n_cases, n_fail, order = logic(c.dir / "logic")
        print(f"logic_cases = {n_cases}")
        print(f"logic_failures = {n_fail}")
        if n_fail:
            raise RelockError(f"{n_fail} cocotb case(s) failed")
        lead = order["sby_fall_to_rst_us"] * 1e-6
        print(f"wake_lead_us = {lead * 1e6:.3f}")

        t_fast = sfm.rtl_param("rtl/standby.sv", "T_FAST")
        t_fast_r = sfm.rtl_param("rtl/standby.sv", "T_FAST_R")
        lock_wake = sfm.rtl_param("rtl/lock_detect.sv", "LOCK_WAKE")
        print(f"gear_cycles = {t_fast}")
        print(f"gear_r_cycles = {t_fast_r}")
        print(f"lock_wake_cycles = {lock_wake}")
        k_vco = fig["k_0575_mhz_v"] * 1e6
        filt = dict(r1=fil["r1"], c1=fil["c1"], c2=fil["c2"], r3=fil["r3"], c3=fil["c3"])
        f_lo = sfm.CORNERS[corner]["channel"][1]
        lp = lowest_loop(corner, filt, k_vco, f_lo, fil_fast["r1"], ratio)
        lp.update(curve=curve, curve_fast=curve_fast)
        print(f"# loop: LO {lp['f_lo'] / 1e9:.4f} GHz, K_VCO {k_vco / 1e6:.1f} MHz/V, Icp {lp['icp'] * 1e6:.2f} uA "
              f"(x{ratio:.2f} in the gear), bandwidth {lp['bw'] / 1e3:.1f} kHz, margin {lp['pm']:.1f} deg")

        window = release_window(c)
        phases = PHASES if window is None else np.linspace(window[0], window[1], len(PHASES))
        if window is not None:
            print(f"release_min_tlo = {window[0]:+.4f}")
            print(f"release_max_tlo = {window[1]:+.4f}")
        worst = {}
        for dl in GEAR_WINDOW:
            ts, case, scr = worst_wake(lp, droop, t_fast + dl, t_fast_r, phases=phases)
            worst[dl] = (ts, case, scr)
            tag = f"{'p' if dl > 0 else 'm' if dl < 0 else ''}{abs(dl)}" if dl else "nominal"
            print(f"# gear {t_fast + dl} + {t_fast_r} cycles: settled at {ts * 1e6:.3f} us, worst case droop "
                  f"{case['droop_ppm']:+.2f} ppm, release phase {case['phase_tlo']:+.3f} T_LO, MASH at edge "
                  f"{case['k0']}; the screen's largest error on the {TOP} exact cases {scr * 1e6:.3f} us")
            if dl:
                print(f"settle_gear_{tag}_us = {ts * 1e6:.3f}")
        ts, case, _ = worst[0]
        print(f"# worst over {len(MASH_STATES)} MASH states, {len(phases)} release phases and both droop signs, "
              f"nominal gear: droop {case['droop_ppm']:+.2f} ppm, release phase {case['phase_tlo']:+.3f} T_LO, "
              f"MASH at edge {case['k0']}")
        print(f"settle_us = {ts * 1e6:.3f}")
        print(f"relock_window_max_us = {(lead + max(w[0] for w in worst.values())) * 1e6:.3f}")
        (c.dir / "wake_case.json").write_text(json.dumps(dict(
            lp={k: v for k, v in lp.items()}, droop_ppm=droop, phases=[float(x) for x in phases],
            t_fast=t_fast, t_fast_r=t_fast_r, lead_us=lead * 1e6, settle_us=ts * 1e6, case=case), indent=1))

        if "sby_fall_to_lo_en_us" not in order:
            print(f"relock_if_sync_us = {(lead + ts) * 1e6:.3f}")
            raise RelockError("the cocotb wake case gives no time from sby's fall to lo_en (R-20: not built yet)")
        t_lo_en = order["sby_fall_to_lo_en_us"] * 1e-6
        print(f"lo_en_after_sby_us = {t_lo_en * 1e6:.3f}")
        if window is None:
            print(f"relock_if_sync_us = {(lead + ts) * 1e6:.3f}")
            raise RelockError("blocks/mmd.sp connects sync to no device: no synchronous release, so the "
                              "release phase is not bounded (signoff/pending mmd-sync)")
        if max(abs(window[0]), abs(window[1])) > 0.5 + RELEASE_SLACK * lp["f_lo"]:
            raise RelockError(f"the measured release phase {window[0]:+.3f} .. {window[1]:+.3f} T_LO exceeds "
                              f"+-T_LO/2 by more than {RELEASE_SLACK * 1e12:.0f} ps")
        gear_end = lead + (t_fast + t_fast_r + 0.5) * sfm.T_REF
        if t_lo_en < gear_end:
            raise RelockError(f"lo_en at {t_lo_en * 1e6:.3f} us rises inside the gear (it ends at "
                              f"{gear_end * 1e6:.3f} us)")
        if t_lo_en < lead + ts:
            raise RelockError(f"lo_en at {t_lo_en * 1e6:.3f} us rises before the model's worst case is within "
                              f"{sfm.TOL_PPM:.0f} ppm ({(lead + ts) * 1e6:.3f} us): LOCK_WAKE {lock_wake} is short")
        print(f"relock_us = {t_lo_en * 1e6:.3f}")
    except (RelockError, measure.MeasureError) as e:
        print(f"# relock: no figure: {e}")
        return 1
    finally:
        use = [resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
        print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in use) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
