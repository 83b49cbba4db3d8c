#!/usr/bin/env python3
"""MEELO loop bench: the whole synthesizer on transistors, with the MASH RTL in ngspice's d_cosim.

Architecture section 6 and design review DR-1, DR-2, DR-8. Every run is the same deck from the same
start: the operating point with every loop-filter node held at the preset vtune (CP in hold, PFD in
reset) and a 100 mV kick across the tank, released at t = 0.
  1. preset: open loop, vtune forced (the filter starts at the trial voltage and the pump is in hold),
     a secant search on the measured slope (the band stepped if needed) until the LO, measured from
     the tank's zero crossings after the start-up has settled, is within 20 ppm of N f_ref: in this
     deck, with these loads and this TMAX;
  2. the loop: 10 reference cycles of pre-roll in hold with the MASH running (the tank, coil current,
     div2 latches and bias settle in the first ~30 ns), then the first reference edge at the fdiv
     edge after them + the static offset + 200 ps (hold and PFD reset released half a reference
     period before it), then 40 reference cycles. That fdiv edge is predicted from the last preset
     trial, the same run up to its end: its last fdiv edge plus the twin's moduli times the LO period
     it measured (the bench prints the prediction's error).
Judged (DR-1): no cycle slip, every raw phase error inside +-2 ns, and the phase error less the
modulator's T_LO * sum(y - F/2^20) at the last 4 edges between 0 and the step.

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR),
or by hand: python3 model/loop.py --header H --netlist N --dir D [--behavioural vco,div2,...].
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash  # noqa: E402  bit-exact twin of rtl/mash111.sv

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

F_REF = 75e6
T_REF = 1.0 / F_REF
LO_CHANNEL = 1897.344e6          # DECT carrier 0 (EU), middle of the 1.87-1.94 GHz range
STEP = 200e-12                   # the specification's phase step
CP_OFFSET = 0.0                  # the pump's own static phase offset (mismatch x reset pulse), first cut 0
MASH_RESET_END = 2.1e-9          # the MASH leaves reset at 2.05 ns; fdiv edges after it clock it
PREROLL = 10                     # reference cycles in hold before the step (DR-2)
CYCLES = 40                      # reference cycles judged
PPM_TOL = 20.0                   # preset accuracy (DR-2)
WINDOW = (0.30, 0.85)            # tuning window of the charge pump
RAW_WINDOW = 2e-9                # raw phase-error window (DR-1)
MEASURE = 40e-9                  # one preset trial: start-up, then 12 ns of zero crossings, which hold
                                 # at least one fdiv edge (cycles <= 15.5 ns)
SETTLE = 28e-9                   # tank, div2 and bias settled from the kick (loop bench, tt)
KICK = 0.05                      # +-50 mV across the tank in the operating point
MAX_TRIALS = 12                  # preset trials, by count
BAND_TT = 8                      # band that holds the channel at tt by the VCO's design (blocks/vco.sp)
BAND_ADDS_CAP = True             # a higher band code adds tank capacitance: lower frequency
TRIM = 0                         # CP trim code (blocks/cp.sp)
K_GUESS_PPM_PER_V = 26000.0      # first slope guess: K_VCO 100 MHz/V is 50 MHz/V at the LO, 2.6 %/V
BAND_STEP_PPM = 16000.0          # one band step at the LO, ~30 MHz at the VCO (blocks/vco.sp)


def channel(f_lo):
    """N_int and F for an LO frequency."""
    n = f_lo / F_REF
    n_int = int(math.floor(n))
    frac = int(round((n - n_int) * 2**20))
    return n_int, frac


# ---------------------------------------------------------------- ngspice plumbing

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


def read_raw(path):
    """ngspice binary raw file (real, one plot) -> {name: array}."""
    data = Path(path).read_bytes()
    marker = b"Binary:\n"
    head, _, body = data.partition(marker)
    if not body:
        raise RuntimeError(f"{path}: no binary section")
    lines = head.decode("latin-1").splitlines()
    nvars = npts = None
    names = []
    in_vars = False
    for line in lines:
        if line.startswith("No. Variables:"):
            nvars = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            npts = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.startswith("\t"):
            names.append(line.split("\t")[2].lower())
    values = np.frombuffer(body[: nvars * npts * 8], dtype="<f8").reshape(npts, nvars)
    return {name: values[:, i] for i, name in enumerate(names)}


def crossings(t, x, level=0.0, rising=True):
    """Times where x crosses level (linear interpolation between time points)."""
    s = x - level
    if rising:
        idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.nonzero((s[:-1] > 0) & (s[1:] <= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


class Bench:
    def __init__(self, header, netlist, workdir, behavioural=(), vdd=1.2, log=print, constant_p=False):
        self.header = Path(header).resolve()
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.log = log
        self.runs = 0
        self.sim_seconds = 0.0
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
        (self.workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        self.n_int, self.frac = channel(LO_CHANNEL)
        self.n_mean = self.n_int + self.frac / 2**20
        self.f_target = self.n_mean * F_REF
        self.constant_p = constant_p
        self.cells = self.workdir / "loop_cells.spice"
        cells = assemble(Path(netlist).read_text(), behavioural, self.n_int, self.frac)
        self.cells.write_text(cells)
        self.lf_nodes = ["vtune", "cpout"] + [f"xpll.xlf.{n}" for n in inner_nodes(cells, "lf")]
        if "mmd" in behavioural:
            # the behavioural divider carries the MASH (one Icarus d_cosim a simulation)
            build_behavioural_mmd(self.workdir)
            (self.workdir / "mash_cosim.inc").write_text("* the MASH runs inside the behavioural mmd\n")
        else:
            mash_build(self.workdir, self.n_int, self.frac, constant_p)

    # one ngspice run of the loop deck
    def run(self, name, p, tstop, tsave, ic=None, save=None, uic=True):
        """p: deck parameters; tsave: first time saved; ic: {node: volts}, a uic start unless uic=False
        (then the operating point is solved with those nodes held, which kicks the tank)."""
        params = dict(p)
        params.setdefault("tref0", 1.0)          # no reference edge
        params.setdefault("trel", 1.0)           # hold and PFD reset for the whole run
        lines = [f"* MEELO loop bench, run {name}",
                 f".include {self.header}",
                 f".include {self.cells}",
                 f".include {ROOT}/benches/tmax.inc",
                 ".param " + " ".join(f"{k}={v:.12g}" for k, v in params.items()),
                 f".include {ROOT}/benches/loop.sp"]
        if ic:
            lines.append(".ic " + " ".join(f"v({n})={v:.9g}" for n, v in ic.items()))
        uic = " uic" if ic and uic else ""
        lines.append(f".tran 1p {tstop:.12g} {tsave:.12g} {{tmax}}{uic}")
        lines += [".control", "set filetype=binary", "run", "rusage totiter traniter tranpoints",
                  f"write {name}.raw {' '.join(save) if save else 'all'}", ".endc", ".end"]
        deck = self.workdir / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        start = time.time()
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=self.workdir, capture_output=True, text=True)
        elapsed = time.time() - start
        self.sim_seconds += elapsed
        self.runs += 1
        (self.workdir / f"{name}.log").write_text(proc.stdout + proc.stderr)
        bad = [ln for ln in (proc.stdout + proc.stderr).splitlines()
               if re.search(r"(?i)\berror\b|aborted|timestep too small|singular matrix", ln)
               and "Error on line 0" not in ln]
        if proc.returncode != 0 or bad or not (self.workdir / f"{name}.raw").exists():
            raise RuntimeError(f"ngspice run {name} failed (exit {proc.returncode}): " + "; ".join(bad[:5]))
        self.log(f"# run {name}: {tstop*1e9:.1f} ns simulated in {elapsed:.0f} s")
        return read_raw(self.workdir / f"{name}.raw")

    def base(self, band, vpre):
        p = {f"b{i}": (band >> i) & 1 for i in range(4)}
        p.update({f"t{i}": (TRIM >> i) & 1 for i in range(3)})
        p["vpre"] = vpre
        return p


def assemble(netlist, behavioural, n_int, frac):
    """The corner's cells, with the named blocks replaced by their behavioural stand-ins, and the levels
    above (mmd.sp, pll.sp)."""
    text = netlist
    for block in behavioural:
        if block == "mmd":
            for leaf in ("mmd_cml", "mmd_cmos"):
                text = drop_subckt(text, leaf)
        else:
            text = drop_subckt(text, block)
    parts = [text]
    for block in behavioural:
        text = (ROOT / "benches" / "behavioural" / f"{block}.sp").read_text()
        parts.append(text.replace('sim_args=["mmd_mash_beh.vvp"]',
                                  f'sim_args=["mmd_mash_beh.vvp" "+nint={n_int}" "+frac={frac}"]'))
    if "mmd" not in behavioural:
        parts.append((ROOT / "blocks" / "mmd.sp").read_text())
    parts.append((ROOT / "blocks" / "pll.sp").read_text())
    return "\n".join(parts)


def inner_nodes(text, name):
    """The nodes of a subcircuit that are not its ports (from its element lines)."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", text, re.I | re.M | re.S)
    if not m:
        raise RuntimeError(f"no subcircuit {name}")
    head = m.group(1).split()
    ports = {t.lower() for t in head if "=" not in t}
    body = re.sub(r"\n\+", " ", m.group(2))
    nodes = set()
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4, "f": 2}.get(kind)
        if kind == "x":
            count = len([w for w in words[1:] if "=" not in w]) - 1
        if count is None:
            continue
        nodes.update(w.lower() for w in words[1:1 + count])
    return sorted(nodes - ports - {"0"})


def drop_subckt(text, name):
    pattern = re.compile(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", re.I | re.M | re.S)
    return pattern.sub("", text)


def build_behavioural_mmd(workdir):
    subprocess.run(["iverilog", "-g2012", "-s", "mmd_mash_beh", "-o", str(Path(workdir) / "mmd_mash_beh.vvp"),
                    str(ROOT / "rtl" / "mash111.sv"), str(ROOT / "benches" / "behavioural" / "mmd_mash_beh.sv")],
                   check=True)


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


def mash_build(workdir, n_int, frac, constant=False):
    """Compiles the MASH RTL for d_cosim into the run folder and writes the deck lines that hang it on
    fdiv, with this run's N_int and F. constant=True (a development aid) holds P at N_int - 16."""
    if constant:
        pv = n_int - 16
        (Path(workdir) / "mash_cosim.inc").write_text(
            "".join(f"Vp{i} p{i} 0 {{vdd*{(pv >> i) & 1}}}\n" for i in range(4)))
        return
    subprocess.run(["sh", str(ROOT / "tb" / "build_mash_cosim.sh"), str(workdir)], check=True)
    (Path(workdir) / "mash_cosim.inc").write_text(MASH_DECK.format(n_int=n_int, frac=frac))


# ---------------------------------------------------------------- the bench

def tank(raw):
    return raw["time"], raw["v(xpll.tp)"] - raw["v(xpll.tn)"]


def lo_frequency(raw):
    t, x = tank(raw)
    tc = crossings(t, x)
    tc = tc[tc > SETTLE]
    if len(tc) < 10:
        raise RuntimeError("the tank does not oscillate")
    k = np.arange(len(tc))
    period = np.polyfit(k, tc, 1)[0]
    return 0.5 / period                      # LO = f_VCO / 2


def start(bench, v):
    """.ic nodes of a run: every node of the loop filter at v, and the tank kicked apart."""
    ic = {n: v for n in bench.lf_nodes}
    ic.update({"xpll.tp": 0.6 + KICK, "xpll.tn": 0.6 - KICK})
    return ic


def preset_search(bench, band):
    """Secant search on the forced vtune (band stepped when the channel lies outside the window) until the
    LO is within PPM_TOL/2 of N f_ref."""
    trial = {}

    def ppm_at(v, tag):
        raw = bench.run(f"preset_{tag}", bench.base(band, v), MEASURE, 0.0, ic=start(bench, v),
                        save=["v(xpll.tp)", "v(xpll.tn)", "v(fdiv)"])
        f = lo_frequency(raw)
        ppm = (f / bench.f_target - 1) * 1e6
        bench.log(f"# band {band} vtune {v:.5f} V: LO {f/1e9:.6f} GHz, {ppm:+.1f} ppm")
        trial[v] = (f, fdiv_edges(raw, bench.vdd))
        return ppm
    trials = 0
    k_ppm = K_GUESS_PPM_PER_V
    v, p = sum(WINDOW) / 2, ppm_at(sum(WINDOW) / 2, "t0")
    trials = 1
    while abs(p) > PPM_TOL / 2:
        if trials >= MAX_TRIALS:
            raise RuntimeError(f"preset search did not reach {PPM_TOL/2} ppm in {MAX_TRIALS} trials")
        v_next = v - p / k_ppm                                  # secant step on the measured slope
        if not WINDOW[0] <= v_next <= WINDOW[1]:
            # the channel lies outside this band's window: step the band toward it, restart at vmid
            steps = max(1, int(round(abs(v_next - sum(WINDOW) / 2) * k_ppm / BAND_STEP_PPM)))
            higher_f = v_next > v if k_ppm > 0 else v_next < v
            band += (-steps if higher_f else steps) if BAND_ADDS_CAP else (steps if higher_f else -steps)
            if not 0 <= band <= 15:
                raise RuntimeError("no band holds the channel within the tuning window")
            v, p = sum(WINDOW) / 2, ppm_at(sum(WINDOW) / 2, f"t{trials}")
            trials += 1
            continue
        p_next = ppm_at(v_next, f"t{trials}")
        trials += 1
        if v_next != v and p_next != p:
            k_ppm = (p_next - p) / (v_next - v)
        v, p = v_next, p_next
    f_lo, edges = trial[v]
    return band, v, p, f_lo, edges


SAVE = ["v(xpll.tp)", "v(xpll.tn)", "v(fdiv)", "v(ref)", "v(vtune)", "v(p0)", "v(p1)", "v(p2)", "v(p3)",
        "i(vdd)", "v(up)", "v(dn)", "v(xpll.ip)", "v(xpll.in)", "v(win)"]


def fdiv_edges(raw, vdd):
    return crossings(raw["time"], raw["v(fdiv)"], vdd / 2)


def judge(bench, raw, t_first, m0):
    """Phase errors, the modulator's correction, the verdict and the diagnostics."""
    vdd = bench.vdd
    t = raw["time"]
    t_ref = t_first + T_REF * np.arange(CYCLES)
    fd = fdiv_edges(raw, vdd)
    # pair each reference edge with the nearest fdiv edge; a slip shows as a missing or doubled edge
    nearest = [int(np.argmin(np.abs(fd - tr))) for tr in t_ref]
    errors = t_ref - fd[nearest]
    slip = len(set(nearest)) != CYCLES
    inside = (fd > t_ref[0] - T_REF / 2) & (fd < t_ref[-1] + T_REF / 2)
    if not slip and np.any(np.diff(fd[inside]) < 0.5 * T_REF):
        slip = True
    if inside.sum() != CYCLES:
        slip = True
    # LO cycles counted in each division cycle, from the div2 I output
    lo_rise = crossings(t, raw["v(xpll.ip)"] - raw["v(xpll.in)"])
    fd_k = fd[inside]
    counted = np.array([np.count_nonzero((lo_rise > a) & (lo_rise <= b)) for a, b in zip(fd_k[:-1], fd_k[1:])])
    # the modulator's y for each division cycle, from the d_cosim stream: P read before fdiv edge j sets
    # the modulus of the cycle that edge j starts (the MMD takes P on fdiv's rising edge, blocks/mmd.sp).
    # The LO cycles counted between fdiv edges check that timing (DR-6).
    if bench.constant_p:
        p_before = np.full(len(fd_k), bench.n_int - 16)
    else:
        p_before = p_stream(raw, vdd, fd_k)
    y = (16 + p_before[:-1]) - bench.n_int
    p_timing_ok = bool(np.array_equal(counted, 16 + p_before[:-1]))
    twin_ok = bool(np.array_equal(16 + p_before[:CYCLES], twin_moduli(bench, m0, len(p_before[:CYCLES]))))
    # the modulator's phase T_LO * sum_{j<k} (y_j - F/2^20), taken about its mean over the judged cycles
    t_lo = T_REF / bench.n_mean
    s = np.concatenate([[0.0], np.cumsum(y - bench.frac / 2**20)])[:CYCLES]
    corrected = errors + t_lo * (s - np.mean(s))
    last = corrected[-4:]
    locked = (not slip) and bool(np.all(np.abs(errors) <= RAW_WINDOW)) and bool(np.all((last >= 0) & (last <= STEP)))
    # vtune just before each reference edge
    vt = np.interp(t_ref - 0.1e-9, t, raw["v(vtune)"])
    # supply power over the 40 cycles
    sel = (t >= t_ref[0]) & (t <= t_ref[-1])
    power = -np.trapezoid(raw["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    return dict(locked=int(locked), errors=errors, corrected=corrected, vtune=vt, power_mw=power * 1e3,
                p_timing_ok=p_timing_ok, twin_ok=twin_ok, counted=counted, y=y, slip=slip)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    ap.add_argument("--behavioural", default="", help="blocks replaced by benches/behavioural stand-ins")
    ap.add_argument("--constant-p", action="store_true", help="development aid: P held at N_int - 16, no MASH")
    a = ap.parse_args()
    if not (a.header and a.netlist and a.dir):
        ap.error("needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (or --header, --netlist, --dir)")
    behavioural = [b for b in a.behavioural.split(",") if b]
    bench = Bench(a.header, a.netlist, a.dir, behavioural, a.vdd, constant_p=a.constant_p)
    wall = time.time()

    # 1. preset in this deck
    band, vpre, ppm, f_lo, edges = preset_search(bench, BAND_TT)
    ic = start(bench, vpre)
    p = bench.base(band, vpre)
    # 2. the fdiv edge after the pre-roll: the trial's last edge (the MASH's edge m_last), then the twin's
    #    moduli at the LO period the trial measured
    edges = edges[edges > MASH_RESET_END]
    if not len(edges):
        raise RuntimeError("no fdiv edge after the MASH's reset in the preset trial")
    m_last = len(edges)
    moduli = twin_moduli(bench, m_last, 2 * PREROLL)
    t_pred = edges[-1] + np.concatenate([[0.0], np.cumsum(moduli)]) / f_lo    # edges m_last, m_last+1, ...
    i0 = int(np.nonzero(t_pred > PREROLL * T_REF)[0][0])
    m0 = m_last + i0                                   # the MASH edge that starts the judged cycles
    offset = static_offset(bench, m0)
    t_first = t_pred[i0] + offset + STEP
    p.update(tref0=t_first, trel=t_first - T_REF / 2)
    tstop = t_first + (CYCLES - 1) * T_REF + 0.4 * T_REF
    raw = bench.run("loop", p, tstop, 0.0, ic=ic, save=SAVE)
    r = judge(bench, raw, t_first, m0)
    fd_all = fdiv_edges(raw, bench.vdd)
    pred_err = fd_all[np.argmin(np.abs(fd_all - t_pred[i0]))] - t_pred[i0]

    out = Path(a.dir) / "lock_trace.csv"
    with out.open("w") as f:
        f.write("cycle,raw_ps,corrected_ps,vtune_v,y\n")
        for k in range(CYCLES):
            yk = r["y"][k] if k < len(r["y"]) else ""
            f.write(f"{k},{r['errors'][k]*1e12:.3f},{r['corrected'][k]*1e12:.3f},{r['vtune'][k]:.6f},{yk}\n")
    print(f"band = {band}")
    print(f"vpreset_v = {vpre:.5f}")
    print(f"preset_ppm = {ppm:.2f}")
    print(f"step_ps = {r['corrected'][0]*1e12:.2f}")
    print(f"step_raw_ps = {r['errors'][0]*1e12:.2f}")
    print(f"static_offset_ps = {offset*1e12:.2f}")
    print(f"edge_prediction_ps = {pred_err*1e12:.2f}")
    print(f"raw_max_ps = {np.max(np.abs(r['errors']))*1e12:.2f}")
    print(f"corrected_last_ps = {r['corrected'][-1]*1e12:.2f}")
    print(f"p_timing_ok = {int(r['p_timing_ok'])}")
    print(f"mash_twin_ok = {int(r['twin_ok'])}")
    print(f"tmax_ps = {tmax_seconds()*1e12:.3f}")
    print(f"sim_runs = {bench.runs}")
    print(f"wall_s = {time.time()-wall:.0f}")
    print(f"power_mw = {r['power_mw']:.3f}")
    print(f"locked = {r['locked']}")
    return 0


def tmax_seconds():
    m = re.search(r"tmax\s*=\s*([0-9.eE+-]+)", (ROOT / "benches" / "tmax.inc").read_text())
    return float(m.group(1))


def twin_moduli(bench, m0, n):
    """Moduli of the n division cycles that start at the MASH's edges m0, m0+1, ... (1-based), from
    model/mash.py: the cycle that fdiv edge m starts counts 16 + the P held before edge m."""
    if bench.constant_p:
        return np.full(n, bench.n_int)
    _, ps, _ = mash.mash_sequence(bench.n_int, bench.frac, m0 + n)
    p_before = [mash.P_RESET] + list(ps)          # p_before[m-1] = P held before edge m
    return 16 + np.array(p_before[m0 - 1: m0 - 1 + n])


def static_offset(bench, m0):
    """The reference-to-fdiv offset that the locked loop holds at the first judged edge: the pump's own
    offset, plus the modulator's mean phase over the judged cycles about its phase at that edge
    (T_LO * mean_k sum_{j<k} (N_j - N)), since in lock the pump's mean charge is zero."""
    n = twin_moduli(bench, m0, CYCLES)
    s = np.concatenate([[0.0], np.cumsum(n - bench.n_mean)])[:CYCLES]
    return CP_OFFSET + T_REF / bench.n_mean * float(np.mean(s))


def p_stream(raw, vdd, edges):
    """P from the d_cosim stream, read 0.1 ns before each given fdiv edge (it changes 185 ps after one)."""
    t = raw["time"]
    bits = [np.interp(edges - 0.1e-9, t, raw[f"v(p{i})"]) > vdd / 2 for i in range(4)]
    return sum(b.astype(int) << i for i, b in enumerate(bits))


if __name__ == "__main__":
    sys.exit(main())
