#!/usr/bin/env python3
"""MEELO wake bench: the wake transient on transistors (pfd, cp, lf, vco, div2, mmd, the gear shift).

Architecture section 3 (the wake order), design review R-5, R-11 and the second review's case 3. The
loop deck of model/loop.py (the same cells, MASH RTL in d_cosim, TMAX and step control), started as a
wake starts, from its release through the gear shift's first ~0.5 us. A design aid, run once: a whole
relock (12 us) on transistors would cost hours.

  1. The preset search of model/loop.py in this deck (first guess, the tank's settled orbit, the search
     to 10 ppm of N f_ref, the local K at the preset): the band and vtune the locked loop holds.
  2. The wake's start: the filter forced to the preset vtune plus the settle model's worst wake droop,
     DROOP_PPM of the LO through the local K (dv = DROOP_PPM f_target / K_LO), for WAKE_MOVE; the LO
     read there, forced, as the model's f0. The pump's bias runs from the operating point with hold low:
     the deck begins at the end of the 0.3 us lead from hold's fall to rst's (the pump's restart, R-5).
     The PFD is in rst, sync = 1 holds the MMD, fast = 1 from the operating point (the gear).
  3. The release, as rtl/standby.sv's CMD_CLOSE gives it: the reference runs on a grid fixed to the
     deck's time origin (it does not look at fdiv); sync falls TCQ after a rising edge of ref (the
     bench's forcing with it, as standby.sv releases force), rst TCQ after the falling edge that
     follows; fast stays high over the whole run. Then CYCLES reference cycles from the first rising
     edge after the release.

Today's mmd ignores sync (signoff/pending mmd-sync), so its divider runs through the whole deck and the
first compared fdiv edge is wherever it falls against the reference grid: the release phase printed is
what this circuit gives, not the stored MASH phase that a synchronous release will give. The pfd's
`locked` port (R-10), once pll has it, is tied low: lock_detect's locked is low through a wake
(rtl/sequencer.sv: ld_en is low in SLEEP, UP and CLOSE and lock_detect clears locked while en is low;
in ACQ it counts LOCK_WAKE = 1691 cycles of win before it rises).

Judged:
  slip              0 when each cycle's phase error t_ref[k] - t_fdiv[k] (the k-th fdiv edge after the
                    release, as the tristate PFD pairs them) stays inside +-T_ref/2 and no two
                    neighbours differ by more than T_ref/2 (no wrap); 1 otherwise, or with an edge missing
  vtune_error_pct   100 max_k |v_tr[k] - v_model[k]| / max_k |v_model[k] - v_model[0]| (architecture
                    section 5, as model/loop.py), vtune sampled just before each reference edge, against
                    model/trajectory.py from the deck's own first fdiv edge and release, the MASH twin's
                    moduli from that edge, with the gear: the loop on p_fast (the pump's Icp at fast and
                    the filter's R1 at fast, measured at the corner by model/measure.py) from the release
                    for T_FAST cycles (rtl/standby.sv), on p after. The pump's charge curve at fast (the
                    PFD + pump at the trim code and the start's vtune, model/measure.py's pump_cycles)
                    carries the reset overlap's charge.
  follows_model     1 when vtune_error_pct <= the vtune row's 20 %.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR),
or by hand: model/wake.py --header H --netlist N --dir D [--cycles K] [--behavioural vco,div2,...].
"""
import math
import re
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402  the loop bench: its deck, preset search, MASH deck and judging helpers
import measure  # noqa: E402  block measurements at the corner
import trajectory  # noqa: E402  the sampled loop
from ngshared import SimulationError, run_in_process  # noqa: E402

ROOT = loop.ROOT
F_REF, T_REF = loop.F_REF, loop.T_REF

CYCLES = 37                      # reference cycles judged from the first edge after the release: 0.49 us
                                 # of the gear's 3-8 us; each costs about what a loop bench cycle does
DROOP_PPM = -18.0                # the settle model's worst wake case (tb/settle_figures.py: ss, -18 ppm,
                                 # the whole droop budget of architecture section 3)
TCQ = 150e-12                    # standby.sv's flops' clock-to-q (as model/loop.py's MASH deck takes it)
WAKE_MOVE = 30e-9                # forcing to the drooped vtune before the reference starts: ~10 tau of
                                 # vtune's 1 kohm forcing with C3, then the LO read from WAKE_READ on
WAKE_READ = loop.MOVE            # the LO at the drooped vtune is read from this long after the move to sync
LEAD_CYCLES = 2                  # reference edges before the one on which sync falls
FOLLOW_PCT = 20.0                # the vtune row's tolerance (loop.TRAJECTORY_TOL_PCT)
PUMP_OFFSETS = loop.PUMP_CURVE_OFFSETS


def standby_param(name):
    """A parameter's default in rtl/standby.sv (the product's value)."""
    m = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", (ROOT / "rtl" / "standby.sv").read_text())
    if not m:
        raise SystemExit(f"rtl/standby.sv: no parameter {name}")
    return int(m.group(1))


# ---------------------------------------------------------------- the deck

def wake_body(body, cells):
    """benches/loop.sp's body with the wake's controls: fast high from the operating point, sync a PWL
    held high until the bench sets its fall (as rst's), and pll's `locked` (once the pfd has it) low.
    Every control must be found once: a deck that cannot be set up fails, it is not run as the loop's."""
    out, n = re.subn(r"(?m)^Vfast\s+fast\s+0\s+.*$", "Vfast fast 0 {vdd}", body)
    if n == 1:
        out, n = re.subn(r"(?m)^Vfastr\s+fast_r\s+0\s+.*$", "Vfastr fast_r 0 {vdd}", out)
    if n != 1:
        raise SimulationError("benches/loop.sp: no single Vfast source to raise")
    out, n = re.subn(r"(?m)^Vsync\s+sync\s+0\s+.*$", "Vsync sync 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)", out)
    if n != 1:
        raise SimulationError("benches/loop.sp: no single Vsync source to hold the MMD with")
    pll_ports = loop.subckt_body(cells, "pll")[0]
    if "locked" in pll_ports:
        inst = re.search(r"(?ms)^Xpll\s.*?\bpll\s*$", out)
        if not inst or "locked" not in re.sub(r"\n\+", " ", inst.group(0)).split():
            raise SimulationError("pll has a port locked that benches/loop.sp's Xpll does not connect")
        out, n = re.subn(r"(?m)^V\w*\s+locked\s+0\s+.*$", "Vlocked locked 0 0", out)
        if n == 0:
            out += "\nVlocked locked 0 0\n"
        elif n > 1:
            raise SimulationError("benches/loop.sp: more than one source on locked")
    return ("* the loop bench's body (benches/loop.sp) with the wake's controls (model/wake.py): fast high,\n"
            "* sync holding the MMD until its fall, locked low (lock_detect's, through a wake)\n" + out)


class WakeBench(loop.Bench):
    """The loop deck at one corner with the wake's controls."""

    def __init__(self, *args, cycles=CYCLES, **kw):
        super().__init__(*args, **kw)
        self.cycles = cycles

    def deck(self, name, band, trim, v, tstop, start):
        path = super().deck(name, band, trim, v, tstop, start)
        include = f".include {ROOT / 'benches' / 'loop.sp'}"
        text = path.read_text()
        if text.count(include) != 1:
            raise SimulationError("the loop deck does not include benches/loop.sp once")
        cells = (self.workdir / "loop_cells.spice").read_text()
        body = wake_body((ROOT / "benches" / "loop.sp").read_text(), cells)
        if text.count("\n.save ") != 1:
            raise SimulationError("the loop deck has no single .save line")
        text = text.replace("\n.save ", "\n.save v(sync) v(rst) v(fast) ", 1)
        path.write_text(text.replace(include, body))
        return path


def wake_times(t_now):
    """The reference grid's edge on which sync falls: the first edge of the grid k T_REF (fixed to the
    deck's origin, blind to fdiv) with LEAD_CYCLES edges between WAKE_MOVE after t_now and it.
    Returns (first reference edge of the pulse, sync's edge, sync's fall, rst's fall, first compared edge)."""
    k = math.ceil((t_now + WAKE_MOVE) / T_REF) + LEAD_CYCLES
    t_edge = k * T_REF
    return (t_edge - LEAD_CYCLES * T_REF, t_edge, t_edge + TCQ, t_edge + T_REF / 2 + TCQ, t_edge + T_REF)


def wake_session(s, bench, state):
    """From the preset search's end: the droop, the release and bench.cycles reference cycles."""
    vdd, cycles = bench.vdd, bench.cycles
    t0 = state["t_end"]
    k_lo = state["k_ppm"] * 1e-6 * bench.f_target                       # Hz/V at the LO
    dv = DROOP_PPM * 1e-6 * bench.f_target / k_lo
    v_wake = state["vpre"] + dv
    t_pulse, t_edge, t_sync, t_rel, t_first = wake_times(t0)
    tstop = t_first + (cycles - 1) * T_REF + T_REF / 2 + 0.5e-9          # the last fdiv edge may lag T/2
    if tstop > state["t_max"]:
        raise SimulationError(f"the deck's transient ends at {state['t_max']*1e9:.0f} ns, before the wake's "
                              f"{tstop*1e9:.0f} ns: fewer cycles")
    s.command(f"alter vpreset dc = {v_wake:.9g}")
    s.command(f"alter @vref[pulse] = [ 0 {vdd} {t_pulse - 10e-12:.12g} 20p 20p {T_REF/2 - 20e-12:.12g} {T_REF:.12g} ]")
    s.command(f"alter @vsync[pwl] = [ 0 {vdd} {t_sync:.12g} {vdd} {t_sync + 20e-12:.12g} 0 ]")
    s.command(f"alter @vpctl[pwl] = [ 0 1 {t_sync:.12g} 1 {t_sync + 20e-12:.12g} 0 ]")
    s.command(f"alter @vrst[pwl] = [ 0 {vdd} {t_rel:.12g} {vdd} {t_rel + 20e-12:.12g} 0 ]")
    s.run_to(tstop, resume=True)
    counts, cpu = loop.tran_counts(s), loop.own_cpu_s()
    raw = {name: s.vec(name) for name in ["time"] + loop.SAVE + ["v(sync)", "v(rst)", "v(fast)"]}
    s.close()
    t = raw["time"]
    # the LO at the drooped vtune, forced, from WAKE_READ after the move to sync's fall: the model's f0
    f_wake = loop.lo_frequency(t, raw["v(xpll.tp)"] - raw["v(xpll.tn)"], t0 + WAKE_READ, t_sync)
    v_read = loop.window_mean(t, raw["v(vtune)"], t0 + WAKE_READ, t_sync)
    np.savez_compressed(bench.workdir / "wake_vectors.npz", **{k.replace("/", "_"): x for k, x in raw.items()})
    return dict(state, raw=raw, v_wake=v_wake, dv=dv, k_lo=k_lo, f_wake=f_wake, v_read=v_read, t_sync=t_sync,
                t_rel=t_rel, t_first=t_first, t_edge=t_edge, tstop=tstop, counts=counts, cpu=cpu)


# ---------------------------------------------------------------- the verdict

def phase_errors(t_ref, fdiv, t_rel):
    """t_ref[k] - t_fdiv[k], the k-th fdiv edge after the release paired with the k-th reference edge as
    the tristate PFD pairs them (as many as there are edges)."""
    fd = np.asarray(fdiv)[np.asarray(fdiv) > t_rel]
    n = min(len(t_ref), len(fd))
    return np.asarray(t_ref[:n]) - fd[:n]


def slipped(errors, cycles):
    """1 if an edge is missing, a phase error leaves +-T_ref/2, or two neighbours differ by more than
    T_ref/2 (a wrap); 0 otherwise."""
    e = np.asarray(errors)
    return int(len(e) < cycles or bool(np.any(np.abs(e) >= T_REF / 2))
               or bool(np.any(np.abs(np.diff(e)) > T_REF / 2)))


def vtune_error_pct(v_tr, v_model):
    """100 max_k |v_tr[k] - v_model[k]| / max_k |v_model[k] - v_model[0]| (architecture section 5)."""
    v_tr, v_model = np.asarray(v_tr), np.asarray(v_model)
    swing = float(np.max(np.abs(v_model - v_model[0])))
    return 100 * float(np.max(np.abs(v_tr - v_model))) / swing if swing > 0 else math.inf


def judge(raw, vdd, t_ref, t_rel, f_lo, v_model):
    """The verdict on a run's waveforms (time, v(fdiv), v(vtune)): phase errors, slip, vtune against the
    model's (sampled as model/loop.py samples it), follows_model."""
    t = raw["time"]
    fd = loop.crossings(t, raw["v(fdiv)"], vdd / 2)
    errors = phase_errors(t_ref, fd, t_rel)
    cycles = len(t_ref)
    vt = loop.sample_vtune(t, raw["v(vtune)"], t_ref, f_lo)
    err = vtune_error_pct(vt, v_model)
    return dict(errors=errors, slip=slipped(errors, cycles),
                largest=float(np.max(np.abs(errors))) if len(errors) else math.inf,
                release_phase=float(errors[0]) if len(errors) else math.nan,
                vtune=vt, vtune_error_pct=err, follows_model=int(err <= FOLLOW_PCT))


def gear_curve(curve_fast, icp_fast, icp):
    """The charge curve to hand model/trajectory.py for a run inside the gear: it applies q(d) - Icp d at
    the later edge with the Icp of its p, so q_fast(d) - (Icp_fast - Icp) d gives q_fast(d) - Icp_fast d,
    the fast pump's rest of charge, while the loop runs on p_fast."""
    x, q = curve_fast
    return np.asarray(x), np.asarray(q) - (icp_fast - icp) * np.asarray(x)


def main():
    ap = loop.bench_parser(__doc__)
    ap.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the release")
    a = loop.bench_args(ap)
    wall = time.time()
    bench = WakeBench(a.header, a.netlist, a.dir, [b for b in a.behavioural.split(",") if b], a.vdd, a.temp,
                      a.corner, cycles=a.cycles)
    c = bench.corner
    filt = {k: float(x) for k, x in measure.filter_values(c).items() if k != "fit_rms"}
    filt_fast = {k: float(x) for k, x in measure.filter_values(c, fast=True).items() if k != "fit_rms"}
    print("# filter at the corner: " + ", ".join(f"{k} {x:.4g}" for k, x in filt.items()))
    print("# filter at the corner, fast: " + ", ".join(f"{k} {x:.4g}" for k, x in filt_fast.items()))
    band0, v0, k0, step0, cm0, _ = loop.first_guess(bench)
    start, v_start = loop.tank_start(bench, band0, v0, k0, cm0)
    trim = loop.choose_trim(band0)
    run = run_in_process(loop.loop_session, bench, (band0, v_start, k0, step0, start, trim), wake_session)
    raw, vdd = run["raw"], bench.vdd
    t = raw["time"]
    print(f"band = {run['band']}")
    print(f"trim = {run['trim']}")
    print(f"vpreset_v = {run['vpre']:.5f}")
    print(f"preset_search_ppm = {run['readings'][-1][3]:.2f}")
    print(f"kvco_local_mhz_per_v = {2 * run['k_lo'] / 1e6:.2f}")
    print(f"droop_ppm = {DROOP_PPM:.1f}")
    print(f"droop_mv = {run['dv']*1e3:.4f}")
    print(f"vwake_v = {run['v_wake']:.5f}")
    print(f"vwake_read_uv = {(run['v_read'] - run['v_wake'])*1e6:.1f}")
    print(f"wake_lo_ppm = {(run['f_wake'] / bench.f_target - 1) * 1e6:.2f}")
    # the pump and filter at the corner: Icp and the fast pump's charge curve at the trim code and vtune
    icp = measure.pump_current(c, run["trim"], vout=run["v_wake"])
    icp_fast = measure.pump_current(c, run["trim"], fast=True, vout=run["v_wake"])
    cyc = measure.pump_cycles(c, run["trim"], run["v_wake"], PUMP_OFFSETS, fast=True)
    curve_fast = (np.array(PUMP_OFFSETS), np.array([r["q"] for r in cyc]))
    t_fast = standby_param("T_FAST")
    print(f"icp_ua = {icp*1e6:.3f}")
    print(f"icp_fast_ua = {icp_fast*1e6:.3f}")
    print(f"icp_fast_ratio = {icp_fast / icp:.3f}")
    print(f"r1_kohm = {filt['r1']/1e3:.4f}")
    print(f"r1_fast_kohm = {filt_fast['r1']/1e3:.4f}")
    print(f"r1_fast_ratio = {filt_fast['r1'] / filt['r1']:.3f}")
    print("# fast pump charge curve (d = t_fdiv - t_ref, ps: fC): "
          + ", ".join(f"{x*1e12:.0f}: {q*1e15:.3f}" for x, q in zip(*curve_fast)))
    print(f"gear_cycles = {t_fast}")
    # the reference edges judged, the deck's own first fdiv edge after the release and its MASH edge
    cycles = bench.cycles
    t_ref = run["t_first"] + T_REF * np.arange(cycles)
    fd = loop.crossings(t, raw["v(fdiv)"], vdd / 2)
    after = fd[fd > run["t_rel"]]
    if not len(after):
        raise SimulationError("no fdiv edge after the release: the divider does not run")
    t_fd0 = float(after[0])
    m0 = int(np.count_nonzero((fd > loop.MASH_RESET_END) & (fd <= t_fd0)))
    moduli = loop.twin_moduli(bench, m0, cycles + 1)
    fd_k = after[:cycles]
    twin_ok = bool(np.array_equal(16 + loop.p_stream(raw, vdd, fd_k), moduli[:len(fd_k)]))
    params = trajectory.LoopParams(icp=icp, k_lo=run["k_lo"], f0=run["f_wake"], v0=run["v_wake"], **filt)
    p_fast = replace(params, icp=icp_fast, r1=filt_fast["r1"])
    model = trajectory.simulate(params, moduli, run["t_first"], t_fd0, run["t_rel"], cycles, t_ref=t_ref,
                                curve=gear_curve(curve_fast, icp_fast, icp),
                                gear=(p_fast, run["t_rel"] + t_fast * T_REF))
    r = judge(raw, vdd, t_ref, run["t_rel"], run["f_wake"], model["vtune"])
    with (Path(a.dir) / "wake_trace.csv").open("w") as out:
        out.write("cycle,t_ref_ns,phase_error_ps,model_phase_error_ps,vtune_v,model_vtune_v\n")
        for k in range(cycles):
            e = r["errors"][k] * 1e12 if k < len(r["errors"]) else math.nan
            em = model["errors"][k] * 1e12 if k < len(model["errors"]) else math.nan
            out.write(f"{k},{t_ref[k]*1e9:.4f},{e:.3f},{em:.3f},{r['vtune'][k]:.6f},{model['vtune'][k]:.6f}\n")
    for k in range(cycles):
        e = r["errors"][k] * 1e12 if k < len(r["errors"]) else math.nan
        em = model["errors"][k] * 1e12 if k < len(model["errors"]) else math.nan
        print(f"# cycle {k}: phase error {e:.2f} ps (model {em:.2f}), vtune {r['vtune'][k]:.6f} V "
              f"(model {model['vtune'][k]:.6f})")
    # the controls as the deck gave them: sync's fall after ref's rising edge, rst's after the falling
    # edge that follows, fast high over the whole run
    ref_up = loop.crossings(t, raw["v(ref)"], vdd / 2)
    ref_dn = loop.crossings(t, raw["v(ref)"], vdd / 2, rising=False)
    sync_fall = loop.crossings(t, raw["v(sync)"], vdd / 2, rising=False)
    rst_fall = loop.crossings(t, raw["v(rst)"], vdd / 2, rising=False)
    if len(sync_fall) != 1 or len(rst_fall) != 1:
        raise SimulationError("sync and rst must each fall once")
    up_before = ref_up[ref_up < sync_fall[0]]
    dn_between = ref_dn[(ref_dn > sync_fall[0]) & (ref_dn < rst_fall[0])]
    if not len(up_before) or len(dn_between) != 1:
        raise SimulationError("sync does not fall after a rising edge of ref with rst after the falling edge")
    print(f"sync_after_ref_rise_ps = {(sync_fall[0] - up_before[-1])*1e12:.1f}")
    print(f"rst_after_ref_fall_ps = {(rst_fall[0] - dn_between[0])*1e12:.1f}")
    print(f"fast_min_v = {float(np.min(raw['v(fast)'][t >= run['t_rel']])):.4f}")
    print(f"fdiv_edge0_after_release_ns = {(t_fd0 - run['t_rel'])*1e9:.4f}")
    print(f"mash_edge0 = {m0}")
    print(f"mash_twin_ok = {int(twin_ok)}")
    print(f"release_phase_ps = {r['release_phase']*1e12:.2f}")
    print(f"largest_phase_error_ps = {r['largest']*1e12:.2f}")
    print(f"vtune_swing_model_mv = {1e3*np.max(np.abs(model['vtune'] - model['vtune'][0])):.3f}")
    print(f"vtune_error_pct = {r['vtune_error_pct']:.1f}")
    print(f"cycles = {cycles}")
    print(f"wake_ns = {(run['tstop'] - run['t_rel'])*1e9:.1f}")
    print(f"tmax_ps = {loop.tmax_seconds()*1e12:.3f}")
    decks = dict(c.runs, **run["decks"])
    print("# measurement decks, CPU s: " + ", ".join(f"{k} {v:.1f}" for k, v in decks.items()))
    print(f"decks_cpu_min = {sum(decks.values()) / 60:.2f}")
    print(f"preroll_cpu_min = {run['cpu_search'] / 60:.2f}")
    print(f"tran_points = {run['counts'][0]}")
    print(f"newton_iters = {run['counts'][1]}")
    print(f"session_cpu_min = {run['cpu'] / 60:.2f}")
    print(f"wall_s = {time.time()-wall:.0f}")
    print(f"cpu_min = {loop.cpu_minutes():.1f}")
    print(f"slip = {r['slip']}")
    print(f"follows_model = {r['follows_model']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
