#!/usr/bin/env python3
"""MEELO loop bench: the whole synthesizer on transistors, with the MASH RTL in ngspice's d_cosim.

Architecture section 6 and design review DR-1, DR-2, DR-8. Both sessions run the loop deck
(benches/loop.sp around blocks/pll.sp) at the corner, with the one TMAX of benches/tmax.inc, from the
same start: the operating point with every loop-filter node held at the trial vtune (CP in hold, PFD
in reset, MASH reset) and a 100 mV kick across the tank, released at t = 0.

  A. preset, open loop: the pump's output forced through 1 ohm and vtune through 2 kohm (which keeps
     the varactor's ripple on C3, as in the loop) from a bench source; after the start-up (28 ns)
     the LO is measured from the tank's zero crossings over 10 ns, the source is moved (secant, then
     inverse quadratic steps; the band is stepped if the channel lies outside the window:
     next_trial), and so on in the same transient until the LO is within 10 ppm of N f_ref.
  B. the loop: the same deck, every filter node at the preset, vtune and the pump's output forced
     from the same source until the release. 10 reference cycles of pre-roll in hold with the MASH
     running; at 9 cycles the transient stops, the
     bench reads the LO frequency over the settled pre-roll (preset_ppm) and the fdiv edges so far,
     predicts the fdiv edge after the 10 cycles (last edge + the twin's moduli x T_LO), and places the
     first reference edge at it + the static offset + 200 ps, with hold and the PFD reset released
     half a reference period before; then 40 reference cycles.

Judged (DR-1): no cycle slip, every raw phase error inside +-2 ns, and the phase error less the
modulator's T_LO * sum(y - F/2^20) (about its mean over the 40 cycles) at the last 4 edges between 0
and the step. y comes from the d_cosim stream (the P loaded on each fdiv edge); the LO cycles counted in
each division cycle check P's timing (DR-6) and the twin checks the stream.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR),
or by hand: model/loop.py --header H --netlist N --dir D [--behavioural vco,div2,...].
"""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash  # noqa: E402  bit-exact twin of rtl/mash111.sv
from ngshared import Session, SimulationError, run_in_process  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 75e6
T_REF = 1.0 / F_REF
LO_CHANNEL = 1897.344e6          # DECT carrier 0 (EU), middle of the 1.87-1.94 GHz range
STEP = 200e-12                   # the specification's phase step
CP_OFFSET = 0.0                  # the pump's own static phase offset (mismatch x reset overlap), first cut 0
PREROLL = 10                     # reference cycles in hold before the step (DR-2)
CYCLES = 40                      # reference cycles judged
PPM_TOL = 20.0                   # preset accuracy (DR-2); the search aims at half of it
WINDOW = (0.35, 0.80)            # vt_lo / vt_hi: the window the band logic keeps vtune in
RAW_WINDOW = 2e-9                # raw phase-error window (DR-1)
START = 28e-9                    # tank, div2 and bias settled from the kick (loop bench, tt)
MEASURE = 10e-9                  # one frequency reading: zero crossings over 10 ns
R_FORCE_VTUNE = 2e3              # vtune's forcing resistor: >> C3's 15 ohm at f_VCO, tau with C3 ~6 ns
MOVE = 20e-9                     # settling after vtune moves (3 tau of 2 kohm // 53 kohm with C3);
                                 # a band change waits 3 times as long
MAX_TRIALS = 16                  # preset readings, by count
KICK = 0.05                      # +-50 mV across the tank in the operating point
# Latches with a symmetric operating point get a side in the operating point (DR-2): div2's I and Q
# outputs as in its running state (benches/div2.sp, tt), and mmd_cml's four CML latches
# (benches/divider.sp); released at t = 0 with the kick.
LATCH_IC = {"xpll.ip": 1.26, "xpll.in": 0.90, "xpll.qp": 1.22, "xpll.qn": 0.90,
            "xpll.xmmd.x0.xp": 1.2, "xpll.xmmd.x0.xn": 0.8, "xpll.xmmd.x0.yp": 1.2, "xpll.xmmd.x0.yn": 0.7,
            "xpll.xmmd.x0.zp": 0.8, "xpll.xmmd.x0.zn": 1.2, "xpll.xmmd.x0.mp": 0.7, "xpll.xmmd.x0.mn": 1.2}
MASH_RESET_END = 2.1e-9          # the MASH leaves reset at 2.05 ns; fdiv edges after it clock it
BAND_TT = 8                      # band that holds the channel at tt (tuning bench, tt): first guess
BAND_ADDS_CAP = True             # a higher band code adds tank capacitance: lower frequency
TRIM = 0                         # CP trim code (blocks/cp.sp)
K_GUESS_PPM_PER_V = 31600.0      # first slope guess: K_VCO ~120 MHz/V at the VCO near the channel (tt)
K_FLOOR_PPM_PER_V = 15800.0      # K_VCO's floor, 60 MHz/V at the VCO (DR-3): the search leaves a band
                                 # toward whose channel the measured slope falls below it
K_MIN_PPM_PER_V = 3000.0         # least slope the search uses (~11 MHz/V at the VCO): below it the
                                 # varactor is saturated and the channel is the next band's
BAND_STEP_PPM = 6600.0           # one band step at the LO: ~25 MHz at the VCO (blocks/vco.sp)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""

MASH_DECK = """* MASH 1-1-1 RTL (rtl/mash111.sv under tb/mash_cosim.sv) in d_cosim, clocked by fdiv's rising edge.
* rst_n: high, low, high before the first fdiv edge (d_cosim starts its inputs at 0, so only a falling
* edge resets the modulator). P leaves 185 ps after fdiv crosses mid-rail (150 ps stands for the
* register's clock-to-q).
Vmrst rst_n 0 PWL(0 {{vdd}} 0.5n {{vdd}} 0.55n 0 2n 0 2.05n {{vdd}})
Amash_in [fdiv rst_n] [fdiv_d rst_n_d] mash_adc
.model mash_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p)
Amash [fdiv_d rst_n_d] [p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] mash
.model mash d_cosim simulation="ivlng" delay=150p
+ sim_args=["mash_cosim.vvp" "+nint={n_int}" "+frac={frac}"]
Amash_out [p3_d p2_d p1_d p0_d y3_d y2_d y1_d y0_d] [p3 p2 p1 p0 y3 y2 y1 y0] mash_dac
.model mash_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p)
"""

SAVE = ["v(xpll.tp)", "v(xpll.tn)", "v(fdiv)", "v(ref)", "v(vtune)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
        "i(vdd)", "v(up)", "v(dn)", "v(xpll.ip)", "v(xpll.in)", "v(win)"]


def channel(f_lo):
    """N_int and F for an LO frequency."""
    n = f_lo / F_REF
    n_int = int(math.floor(n))
    return n_int, int(round((n - n_int) * 2**20))


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses level (linear interpolation between time points)."""
    s = x - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def lo_frequency(t, tank, t0, t1):
    """LO = f_VCO / 2 from a straight-line fit to the tank's rising zero crossings in [t0, t1]."""
    tc = crossings(t, tank)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < 10:
        raise SimulationError("the tank does not oscillate")
    return 0.5 / np.polyfit(np.arange(len(tc)), tc, 1)[0]


# ---------------------------------------------------------------- the deck

def drop_subckt(text, name):
    return re.sub(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text, flags=re.I | re.M | re.S)


def assemble(netlist, behavioural, n_int, frac):
    """The corner's cells, with the named blocks replaced by their behavioural stand-ins, and the levels
    above (mmd.sp, pll.sp)."""
    text = netlist
    for block in behavioural:
        for name in (("mmd_cml", "mmd_cmos") if block == "mmd" else (block,)):
            text = drop_subckt(text, name)
    parts = [text]
    for block in behavioural:
        stand_in = (ROOT / "benches" / "behavioural" / f"{block}.sp").read_text()
        parts.append(stand_in.replace('sim_args=["mmd_mash_beh.vvp"]',
                                      f'sim_args=["mmd_mash_beh.vvp" "+nint={n_int}" "+frac={frac}"]'))
    if "mmd" not in behavioural:
        parts.append((ROOT / "blocks" / "mmd.sp").read_text())
    parts.append((ROOT / "blocks" / "pll.sp").read_text())
    return "\n".join(parts)


def inner_nodes(text, name):
    """The inner nodes of a subcircuit that its passives (R, C, rppd, cap_cmim) touch."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise RuntimeError(f"no subcircuit {name}")
    ports = {t.lower() for t in m.group(1).split() if "=" not in t}
    nodes = set()
    for line in re.sub(r"\n\+", " ", m.group(2)).splitlines():
        words = [w.lower() for w in line.split()]
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] in "rc":
            nodes.update(words[1:3])
        elif words[0][0] == "x":
            plain = [w for w in words[1:] if "=" not in w]
            if plain and plain[-1] in ("rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"):
                nodes.update(plain[:2])
    return sorted(nodes - ports - {"0"})


class Bench:
    """The loop deck at one corner, in one run folder."""

    def __init__(self, header, netlist, workdir, behavioural=(), vdd=1.2):
        self.header = Path(header).resolve()
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.behavioural = list(behavioural)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
        (self.workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        self.n_int, self.frac = channel(LO_CHANNEL)
        self.n_mean = self.n_int + self.frac / 2**20
        self.f_target = self.n_mean * F_REF
        cells = assemble(Path(netlist).read_text(), self.behavioural, self.n_int, self.frac)
        (self.workdir / "loop_cells.spice").write_text(cells)
        self.lf_nodes = ["vtune", "cpout"] + [f"xpll.xlf.{n}" for n in inner_nodes(cells, "lf")]
        if "mmd" in self.behavioural:
            # the behavioural divider carries the MASH (one Icarus d_cosim a simulation)
            subprocess.run(["iverilog", "-g2012", "-s", "mmd_mash_beh", "-o", str(self.workdir / "mmd_mash_beh.vvp"),
                            str(ROOT / "rtl" / "mash111.sv"), str(ROOT / "benches" / "behavioural" / "mmd_mash_beh.sv")],
                           check=True)
            (self.workdir / "mash_cosim.inc").write_text("* the MASH runs inside the behavioural mmd\n")
        else:
            subprocess.run(["sh", str(ROOT / "tb" / "build_mash_cosim.sh"), str(self.workdir)], check=True)
            (self.workdir / "mash_cosim.inc").write_text(MASH_DECK.format(n_int=self.n_int, frac=self.frac))

    def deck(self, name, band, v, tstop):
        """A run deck: header, cells, TMAX, parameters, the loop body, the bench's vtune forcing, the
        start and the transient. The pump's output is forced through 1 ohm and vtune through 2 kohm from
        vpreset until trel: the source holds the filter's DC while the tank starts, but vtune keeps the
        ripple that the varactor's current makes on C3 (15 ohm at 3.8 GHz), so the tank runs at the
        frequency it will have once released."""
        p = {f"b{i}": (band >> i) & 1 for i in range(4)}
        p.update({f"t{i}": (TRIM >> i) & 1 for i in range(3)})
        p.update(vpre=v, tref0=1.0, trel=1.0)            # no reference edge, hold and reset throughout
        ic = {n: v for n in self.lf_nodes}
        ic.update({"xpll.tp": 0.6 + KICK, "xpll.tn": 0.6 - KICK})
        ic.update({n: val for n, val in LATCH_IC.items()
                   if not ("div2" in self.behavioural and n.startswith("xpll.") and n.count(".") == 1)
                   and not ("mmd" in self.behavioural and n.startswith("xpll.xmmd."))})
        lines = [f"* MEELO loop bench, {name}",
                 f".include {self.header}",
                 f".include {self.workdir / 'loop_cells.spice'}",
                 f".include {ROOT / 'benches' / 'tmax.inc'}",
                 ".param " + " ".join(f"{k}={val:.12g}" for k, val in p.items()),
                 f".include {ROOT / 'benches' / 'loop.sp'}",
                 "* bench: vtune and the pump's output forced from vpreset until trel",
                 f"Vpreset vpreset 0 {v:.9g}",
                 "Vpctl pctl 0 PWL(0 1 {trel} 1 {trel+20p} 0)",
                 "Spreset1 vtune vpr1 pctl 0 swpreset",
                 f"Rpreset1 vpr1 vpreset {R_FORCE_VTUNE:g}",
                 "Spreset2 cpout vpreset pctl 0 swpreset",
                 ".model swpreset sw vt=0.5 vh=0.05 ron=1 roff=1e13",
                 ".ic " + " ".join(f"v({n})={val:.9g}" for n, val in ic.items()),
                 ".save " + " ".join(SAVE),
                 f".tran 1p {tstop:.12g} 0 {{tmax}}",
                 ".end"]
        path = self.workdir / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path


def twin_moduli(bench, m0, n):
    """Moduli of the n division cycles that start at the MASH's edges m0, m0+1, ... (1-based), from
    model/mash.py: the cycle that fdiv edge m starts counts 16 + the P that the MASH loads on edge m
    (it leaves 185 ps after the edge; the mmd's cells read their p bits from ~2.6 ns after it,
    blocks/mmd.sp)."""
    _, ps, _ = mash.mash_sequence(bench.n_int, bench.frac, m0 + n)
    return 16 + np.array(ps[m0 - 1: m0 - 1 + n])   # ps[m-1] = P loaded on edge m


def static_offset(bench, m0):
    """The reference-to-fdiv offset that the locked loop holds at the first judged edge: the pump's own
    offset, plus the modulator's mean phase over the judged cycles about its phase at that edge
    (T_LO * mean_k sum_{j<k} (N_j - N)), since in lock the pump's mean charge is zero."""
    s = np.concatenate([[0.0], np.cumsum(twin_moduli(bench, m0, CYCLES) - bench.n_mean)])[:CYCLES]
    return CP_OFFSET + T_REF / bench.n_mean * float(np.mean(s))


# ---------------------------------------------------------------- session A: the preset

def inverse_quadratic(points):
    """vtune at which the quadratic through three (vtune, ppm) readings, taken as vtune(ppm), gives
    0 ppm; None if two readings share a ppm."""
    (v0, p0), (v1, p1), (v2, p2) = points
    if p0 == p1 or p1 == p2 or p0 == p2:
        return None
    return (v0 * p1 * p2 / ((p0 - p1) * (p0 - p2)) + v1 * p0 * p2 / ((p1 - p0) * (p1 - p2))
            + v2 * p0 * p1 / ((p2 - p0) * (p2 - p1)))


def next_trial(readings, k_ppm):
    """The preset search's next trial from its readings (band, vtune, LO, ppm), the last one being
    the current: returns (band, vtune, settle, slope in ppm/V).

    In a band: a secant step on the last two readings of the band (the first on the slope guess);
    from the third reading on, inverse quadratic interpolation through the last three, which follows
    the varactor's C-V as it flattens near the window's top (at ss the secant crept up on it). When
    the channel lies outside the band's window, or further on where the measured slope has fallen
    below K_VCO's floor (the MOS varactor's top, where the loop's gain would be a fraction of its
    design value), the band steps toward it, by as many steps as the
    offset holds, and the search restarts at the vtune that the band step (BAND_STEP_PPM a step) and
    the slope predict, kept 50 mV inside the window, on the slope guess again; a band change waits
    three times as long. A band is entered at most twice (so two bands can't take turns until the
    trial count runs out; beyond that the band's window edge is taken), and a band entered the second
    time keeps its flat part: the search came back because the next band could not reach the
    channel inside its window."""
    band, v, _, p = readings[-1]
    visited = [rb for rb, _, _, _ in readings]
    entries = {b: sum(1 for i, x in enumerate(visited) if x == b and (i == 0 or visited[i - 1] != b))
               for b in set(visited)}
    same = [(rv, rp) for rb, rv, _, rp in readings if rb == band]
    flat = False
    if len(same) > 1 and same[-2][0] != v and same[-2][1] != p:
        k_ppm = (p - same[-2][1]) / (v - same[-2][0])
        flat = abs(k_ppm) < K_FLOOR_PPM_PER_V and entries[band] == 1
        # a flat or reversed slope means the varactor has saturated: the guess's sign, K_MIN at least
        k_ppm = math.copysign(max(k_ppm * math.copysign(1, K_GUESS_PPM_PER_V), K_MIN_PPM_PER_V),
                              K_GUESS_PPM_PER_V)
    v_next = v - p / k_ppm
    if len(same) > 2:
        pts = sorted(same[-3:])
        rising = all((b[1] - a[1]) * K_GUESS_PPM_PER_V > 0 for a, b in zip(pts, pts[1:]))
        vq = inverse_quadratic(same[-3:]) if rising else None
        # taken only on the secant's side of v and within 0.2 V of the readings
        if vq is not None and (vq - v) * (v_next - v) > 0 and pts[0][0] - 0.2 <= vq <= pts[-1][0] + 0.2:
            v_next = vq
    # toward a flat slope the loop would have too little gain: that part of the band is left to the
    # next band, as the band logic's vt_hi / vt_lo step would leave it (0.763 V at ss, benches/cp.sp)
    if WINDOW[0] <= v_next <= WINDOW[1] and not (flat and (v_next - v) * (v - same[-2][0]) > 0):
        return band, v_next, MOVE, k_ppm
    steps = max(1, int(round(abs(v_next - v) * abs(k_ppm) / BAND_STEP_PPM)))
    higher_f = (v_next > v) == (k_ppm > 0)
    new = band + ((-steps if higher_f else steps) if BAND_ADDS_CAP else (steps if higher_f else -steps))
    if entries.get(new, 0) > 1:
        # that band has been entered twice already: stay, and take this band's window edge
        return band, min(max(v_next, WINDOW[0]), WINDOW[1]), MOVE, k_ppm
    if not 0 <= new <= 15:
        raise SimulationError("no band holds the channel within the tuning window")
    p_new = p + steps * BAND_STEP_PPM * (1 if higher_f else -1)
    v_new = min(max(v - p_new / k_ppm, WINDOW[0] + 0.05), WINDOW[1] - 0.05)
    return new, v_new, 3 * MOVE, K_GUESS_PPM_PER_V


def preset(bench, band):
    """The search on the forced vtune in one open-loop transient. Returns band, vtune, ppm, readings."""
    v = sum(WINDOW) / 2
    deck = bench.deck("preset", band, v, START + MAX_TRIALS * (3 * MOVE + MEASURE))   # the longest search
    s = Session(bench.workdir, "preset.log")
    s.load(deck)
    readings = []
    t_end = START + MEASURE
    s.run_to(t_end)
    k_ppm = K_GUESS_PPM_PER_V
    while True:
        f = lo_frequency(s.vec("time"), s.vec("v(xpll.tp)") - s.vec("v(xpll.tn)"), t_end - MEASURE, t_end)
        p = (f / bench.f_target - 1) * 1e6
        readings.append((band, v, f, p))
        print(f"# preset reading: band {band}, vtune {v:.5f} V, LO {f/1e9:.6f} GHz, {p:+.1f} ppm", flush=True)
        if abs(p) <= PPM_TOL / 2:
            break
        if len(readings) >= MAX_TRIALS:
            raise SimulationError(f"preset search did not reach {PPM_TOL/2} ppm in {MAX_TRIALS} readings")
        band_next, v, settle, k_ppm = next_trial(readings, k_ppm)
        if band_next != band:
            band = band_next
            for i in range(4):
                s.command(f"alter vb{i} dc = {bench.vdd * ((band >> i) & 1):.6g}")
        s.command(f"alter vpreset dc = {v:.9g}")
        t_end += settle + MEASURE
        s.run_to(t_end, resume=True)
    s.close()
    return band, v, p, readings


# ---------------------------------------------------------------- session B: the loop

def closed_loop(bench, band, v):
    """The 10-cycle pre-roll, the step placed from the predicted fdiv edge, and the 40 cycles."""
    deck = bench.deck("loop", band, v, PREROLL * T_REF + (CYCLES + 1) * T_REF)
    s = Session(bench.workdir, "loop.log")
    s.load(deck)
    t_stop = (PREROLL - 1) * T_REF
    s.run_to(t_stop)
    t = s.vec("time")
    tank = s.vec("v(xpll.tp)") - s.vec("v(xpll.tn)")
    f_lo = lo_frequency(t, tank, START + 10e-9, t_stop)
    drift = [(a, (lo_frequency(t, tank, a, a + 20e-9) / bench.f_target - 1) * 1e6)
             for a in np.arange(START, t_stop - 20e-9, 20e-9)]
    edges = crossings(t, s.vec("v(fdiv)"), bench.vdd / 2)
    edges = edges[edges > MASH_RESET_END]
    if not len(edges):
        # the divider is stalled: the loop can't close, and the verdict says so (main prints locked = 0)
        s.close()
        return dict(stalled=True, f_lo=f_lo, drift=drift, edges=0)
    m_last = len(edges)
    t_pred = edges[-1] + np.concatenate([[0.0], np.cumsum(twin_moduli(bench, m_last, 4))]) / f_lo
    i0 = int(np.nonzero(t_pred > PREROLL * T_REF)[0][0])
    m0 = m_last + i0                                   # the MASH edge that starts the judged cycles
    offset = static_offset(bench, m0)
    t_first = t_pred[i0] + offset + STEP
    t_rel = t_first - T_REF / 2
    if t_rel <= t_stop:
        raise SimulationError("the release would fall before the transient's stop")
    vdd = bench.vdd
    s.command(f"alter @vref[pulse] = [ 0 {vdd} {t_first - 10e-12:.12g} 20p 20p {T_REF/2 - 20e-12:.12g} {T_REF:.12g} ]")
    for src in ("vhold", "vrst"):
        s.command(f"alter @{src}[pwl] = [ 0 {vdd} {t_rel:.12g} {vdd} {t_rel + 20e-12:.12g} 0 ]")
    s.command(f"alter @vpctl[pwl] = [ 0 1 {t_rel:.12g} 1 {t_rel + 20e-12:.12g} 0 ]")
    tstop = t_first + (CYCLES - 1) * T_REF + 0.4 * T_REF
    s.run_to(tstop, resume=True)
    raw = {name: s.vec(name) for name in ["time"] + SAVE}
    s.close()
    np.savez_compressed(bench.workdir / "loop_vectors.npz", **{k.replace("/", "_"): v for k, v in raw.items()})
    return dict(raw=raw, t_first=t_first, m0=m0, offset=offset, f_lo=f_lo, t_pred=t_pred[i0], drift=drift,
                edges=m_last, stalled=False)


def p_stream(raw, vdd, edges):
    """P from the d_cosim stream, read 1 ns after each given fdiv edge: the P loaded on that edge
    (it leaves 185 ps after the edge and holds to 185 ps after the next)."""
    t = raw["time"]
    bits = [np.interp(edges + 1e-9, t, raw[f"v(p{i})"]) > vdd / 2 for i in range(4)]
    return sum(b.astype(int) << i for i, b in enumerate(bits))


def judge(bench, run):
    """Phase errors, the modulator's correction, the verdict and the diagnostics."""
    raw, vdd, t = run["raw"], bench.vdd, run["raw"]["time"]
    t_ref = run["t_first"] + T_REF * np.arange(CYCLES)
    fd = crossings(t, raw["v(fdiv)"], vdd / 2)
    nearest = [int(np.argmin(np.abs(fd - tr))) for tr in t_ref]
    errors = t_ref - fd[nearest]
    inside = (fd > t_ref[0] - T_REF / 2) & (fd < t_ref[-1] + T_REF / 2)
    fd_k = fd[inside]
    slip = len(set(nearest)) != CYCLES or len(fd_k) != CYCLES or bool(np.any(np.diff(fd_k) < 0.5 * T_REF))
    # LO cycles counted in each division cycle, from the div2 I output
    lo_rise = crossings(t, raw["v(xpll.ip)"] - raw["v(xpll.in)"])
    counted = np.array([np.count_nonzero((lo_rise > a) & (lo_rise <= b)) for a, b in zip(fd_k[:-1], fd_k[1:])])
    # y of each division cycle from the d_cosim stream: the P loaded on fdiv edge j sets the modulus of
    # the cycle that edge j starts; the counted LO cycles check that timing (DR-6), the twin the stream
    p_loaded = p_stream(raw, vdd, fd_k)
    y = 16 + p_loaded[:-1] - bench.n_int
    p_timing_ok = bool(np.array_equal(counted, 16 + p_loaded[:-1]))
    twin_ok = bool(np.array_equal(16 + p_loaded, twin_moduli(bench, run["m0"], len(p_loaded))))
    # the modulator's phase T_LO * sum_{j<k} (y_j - F/2^20), taken about its mean over the judged cycles
    s = np.concatenate([[0.0], np.cumsum(y - bench.frac / 2**20)])[:CYCLES]
    s = np.pad(s, (0, CYCLES - len(s)), mode="edge")
    corrected = errors + T_REF / bench.n_mean * (s - np.mean(s))
    last = corrected[-4:]
    locked = (not slip) and bool(np.all(np.abs(errors) <= RAW_WINDOW)) and bool(np.all((last >= 0) & (last <= STEP)))
    # vtune just before each reference edge, averaged over 4 VCO periods (its ripple from the varactor
    # is ~4 mV peak-to-peak at f_VCO)
    t_vco = 0.5 / bench.f_target
    vtune = np.array([np.mean(raw["v(vtune)"][(t > tr - 0.1e-9 - 4 * t_vco) & (t <= tr - 0.1e-9)]) for tr in t_ref])
    sel = (t >= t_ref[0]) & (t <= t_ref[-1])
    power = -np.trapezoid(raw["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    return dict(locked=int(locked), errors=errors, corrected=corrected, vtune=vtune, power_mw=power * 1e3,
                p_timing_ok=p_timing_ok, twin_ok=twin_ok, y=y, slip=slip, fdiv=fd)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    ap.add_argument("--behavioural", default="", help="blocks replaced by benches/behavioural stand-ins")
    a = ap.parse_args()
    if not (a.header and a.netlist and a.dir):
        ap.error("needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (or --header, --netlist, --dir)")
    wall = time.time()
    bench = Bench(a.header, a.netlist, a.dir, [b for b in a.behavioural.split(",") if b], a.vdd)

    band, vpre, ppm_a, readings = run_in_process(preset, bench, BAND_TT)
    t_a = time.time() - wall
    run = run_in_process(closed_loop, bench, band, vpre)
    ppm_b = (run["f_lo"] / bench.f_target - 1) * 1e6
    for t0, ppm in run["drift"]:
        print(f"# pre-roll LO from {t0*1e9:.0f} ns over 20 ns: {ppm:+.1f} ppm")
    print(f"band = {band}")
    print(f"vpreset_v = {vpre:.5f}")
    print(f"preset_search_ppm = {ppm_a:.2f}")
    print(f"preset_ppm = {ppm_b:.2f}")
    print(f"fdiv_edges_preroll = {run['edges']}")
    if run["stalled"]:
        print("# the divider gave no fdiv edge in the 9-cycle pre-roll: no step is placed, the loop can't close")
        locked = 0
    else:
        r = judge(bench, run)
        fd = r["fdiv"]
        pred_err = fd[np.argmin(np.abs(fd - run["t_pred"]))] - run["t_pred"]
        with (Path(a.dir) / "lock_trace.csv").open("w") as out:
            out.write("cycle,raw_ps,corrected_ps,vtune_v,y\n")
            for k in range(CYCLES):
                yk = r["y"][k] if k < len(r["y"]) else ""
                out.write(f"{k},{r['errors'][k]*1e12:.3f},{r['corrected'][k]*1e12:.3f},{r['vtune'][k]:.6f},{yk}\n")
        print(f"step_ps = {r['corrected'][0]*1e12:.2f}")
        print(f"step_raw_ps = {r['errors'][0]*1e12:.2f}")
        print(f"static_offset_ps = {run['offset']*1e12:.2f}")
        print(f"edge_prediction_ps = {pred_err*1e12:.2f}")
        print(f"raw_max_ps = {np.max(np.abs(r['errors']))*1e12:.2f}")
        print(f"corrected_last_ps = {r['corrected'][-1]*1e12:.2f}")
        print(f"p_timing_ok = {int(r['p_timing_ok'])}")
        print(f"mash_twin_ok = {int(r['twin_ok'])}")
        print(f"power_mw = {r['power_mw']:.3f}")
        locked = r["locked"]
    print(f"tmax_ps = {tmax_seconds()*1e12:.3f}")
    print(f"preset_s = {t_a:.0f}")
    print(f"wall_s = {time.time()-wall:.0f}")
    print(f"locked = {locked}")
    return 0


def tmax_seconds():
    m = re.search(r"tmax\s*=\s*([0-9.eE+-]+)", (ROOT / "benches" / "tmax.inc").read_text())
    return float(m.group(1))


if __name__ == "__main__":
    sys.exit(main())
