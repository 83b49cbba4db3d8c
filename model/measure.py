"""MEELO block measurements at one corner, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Each measurement is a plain ngspice batch deck (the corner's header, the corner's cells, a few lines of
stimulus) run in its own subfolder of the run folder, one thread, and read back from what it prints
("name = number") or writes (wrdata). Nothing is read from a block's nominal values; nothing is cached
between benches. A simulation that fails, or a figure that is missing or not finite, raises
MeasureError: a check that cannot run fails.

    c = Corner.from_env()
    pump_current(c, code, fast=False, vout=0.575)  -> Icp in A: mean of up and dn at that trim code
    filter_values(c)                               -> r1, c1, c2, r3, c3 (ohm, F) fitted to the lf
                                                      block's simulated admittance at the corner
    kvco_local(c, band, vtune)                     -> local dF/dV of the VCO in Hz/V (at the VCO)
    lo_frequency(c, band, vtune)                   -> the LO (div2 I) in Hz, same deck
    trim_code(k_vco, icp_by_code, product)         -> the pump trim code for a measured local K

The pump's trim ports are read from its subcircuit line, so 3 (trim0..2) or 4 (trim0..3) bits serve.
"""
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NGSPICE = os.environ.get("NGSPICE", "ngspice")
VMID = 0.575                      # the bias block's vmid and the tuning window's middle
FATAL = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|not converge|can't find|"
                   r"no such|unknown subckt|fatal")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
"""


class MeasureError(RuntimeError):
    """A measurement that could not run or gave no figure."""


def tmax():
    """The one transient step limit of benches/tmax.inc (DR-8), in s."""
    m = re.search(r"^\.param\s+tmax\s*=\s*([0-9.eE+-]+)", (ROOT / "benches" / "tmax.inc").read_text(), re.M)
    if not m:
        raise MeasureError("benches/tmax.inc holds no .param tmax")
    return float(m.group(1))


@dataclass
class Corner:
    """One corner as signoff sets it for a command bench."""
    name: str
    header: Path
    netlist: Path
    dir: Path
    vdd: float
    temp: float
    runs: dict = field(default_factory=dict)      # subfolder -> CPU seconds of its ngspice run

    @classmethod
    def from_env(cls, env=None):
        env = os.environ if env is None else env
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                               "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
        if missing:
            raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
        return cls(name=env["SIGNOFF_CORNER"], header=Path(env["SIGNOFF_HEADER"]).resolve(),
                   netlist=Path(env["SIGNOFF_NETLIST"]).resolve(), dir=Path(env["SIGNOFF_DIR"]).resolve(),
                   vdd=float(env["SIGNOFF_VDD"]), temp=float(env["SIGNOFF_TEMP"]))

    # ------------------------------------------------------------ the corner's cells
    def ports(self, cell):
        """The port list of a subcircuit in the corner's netlist."""
        text = re.sub(r"\n\+", " ", self.netlist.read_text())
        m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.I | re.M)
        if not m:
            raise MeasureError(f"no subcircuit {cell} in {self.netlist.name}")
        return [p for p in m.group(1).split() if "=" not in p]

    def inst(self, name, cell, conn):
        """An instance line of cell, its ports connected by name from conn (every port must be named)."""
        ports = self.ports(cell)
        missing = [p for p in ports if p.lower() not in conn]
        if missing:
            raise MeasureError(f"{cell}: no connection given for port(s) {', '.join(missing)}")
        return f"{name} " + " ".join(conn[p.lower()] for p in ports) + f" {cell}"

    def trim_ports(self):
        return sorted((p.lower() for p in self.ports("cp") if re.fullmatch(r"trim\d+", p.lower())),
                      key=lambda p: int(p[4:]))

    # ------------------------------------------------------------ one deck, one folder
    def run(self, sub, body, title):
        """Run a batch deck (header, cells, body) in DIR/sub; return its printed figures and the folder."""
        work = self.dir / sub
        work.mkdir(parents=True, exist_ok=True)
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2"
        (work / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
        deck = work / "deck.sp"
        deck.write_text(f"MEELO {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        t0 = os.times()
        with open(work / "run.log", "w") as log:
            proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=1800)
        t1 = os.times()
        self.runs[sub] = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        text = (work / "run.log").read_text(errors="replace")
        bad = [ln for ln in text.splitlines() if FATAL.search(ln) and "warning" not in ln.lower()]
        if proc.returncode != 0 or bad:
            raise MeasureError(f"{sub}: ngspice exit {proc.returncode}: " + "; ".join(bad[:4]))
        figures = {}
        for line in text.splitlines():
            m = FIGURE.match(line)
            if m:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    continue
        return figures, work

    def vsrc(self):
        return f"Vdd vdd 0 {self.vdd}\nVss vss 0 0\n"


def need(figures, names, sub):
    """The named figures, each finite, or MeasureError."""
    out = []
    for n in names:
        v = figures.get(n)
        if v is None or not math.isfinite(v):
            raise MeasureError(f"{sub}: no figure {n}")
        out.append(v)
    return out


def bits(code, ports):
    """Trim code to a port -> level map (LSB first); code must fit the ports."""
    if not 0 <= code < 2 ** len(ports):
        raise MeasureError(f"trim code {code} does not fit {len(ports)} trim bits")
    return {p: ("hi" if (code >> i) & 1 else "0") for i, p in enumerate(ports)}


def bias_lines(c, name, en="hi", load_unused=True, **outputs):
    """A transistor bias block; outputs named in **outputs go to those nets, the others into 50 kohm
    (about a consumer diode's 0.5 V at 10 uA)."""
    conn = {"en": en, "vdd": "vdd", "vss": "0"}
    extra = []
    for p in c.ports("bias"):
        pl = p.lower()
        if pl in conn:
            continue
        if pl in outputs:
            conn[pl] = outputs[pl]
        else:
            conn[pl] = f"{name}_{pl}"
            if load_unused and pl.startswith("ib"):
                extra.append(f"R{name}_{pl} {name}_{pl} 0 50k")
    return "\n".join([c.inst(f"X{name}", "bias", conn)] + extra)


# ---------------------------------------------------------------- pump

def pump_current(c, code, fast=False, vout=VMID):
    """Icp in A at a trim code: the mean of the up current (up alone on) and the dn current (dn alone
    on), out held at vout, each pump biased from its own transistor bias block (ib_cp, vmid)."""
    return pump_currents(c, code, fast, vout)["icp"]


def pump_currents(c, code, fast=False, vout=VMID):
    """Up and dn currents (A), their mean icp and mismatch (up - dn)/mean at a code and vout."""
    trims = c.trim_ports()
    lv = bits(code, trims)
    lines = [c.vsrc(), "Vhi hi 0 {vdd}".replace("{vdd}", str(c.vdd)), f"Vo out 0 {vout}"]
    for side, (up, upb, dn, dnb) in (("u", ("hi", "0", "0", "hi")), ("d", ("0", "hi", "hi", "0"))):
        lines.append(bias_lines(c, f"b{side}", ib_cp=f"ib{side}", vmid=f"vm{side}"))
        conn = {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "ib": f"ib{side}", "fast": "hi" if fast else "0",
                "hold": "0", "force": "0", "vmid": f"vm{side}", "out": f"o{side}", "vt_lo": f"l{side}",
                "vt_hi": f"h{side}", "vdd": "vdd", "vss": "0"}
        conn.update(lv)
        lines.append(c.inst(f"Xcp{side}", "cp", conn))
        lines.append(f"Vs{side} o{side} out 0")
    lines.append(".control\nop\nlet iu = i(vsu)\nlet id = -i(vsd)\necho \"i_up = $&iu\"\necho \"i_dn = $&id\"\n.endc")
    sub = f"icp_c{code}{'_fast' if fast else ''}_v{vout:.3f}"
    figs, _ = c.run(sub, "\n".join(lines), f"pump current, code {code}, fast {int(fast)}, out {vout} V")
    iu, idn = need(figs, ["i_up", "i_dn"], sub)
    if iu <= 0 or idn <= 0:
        raise MeasureError(f"{sub}: pump current not flowing (up {iu:.3g} A, dn {idn:.3g} A)")
    icp = 0.5 * (iu + idn)
    return {"up": iu, "dn": idn, "icp": icp, "mismatch": (iu - idn) / icp}


# Icp x K_VCO (A.Hz/V, K at the VCO) that blocks/lf.sp is computed for: the trim keeps the loop's
# gain at it (DR-4). First cut: 21 uA x 100 MHz/V.
ICP_K_DESIGN = 21e-6 * 100e6


def trim_code(k_vco, icp_by_code, product):
    """The trim code whose Icp x K_VCO comes nearest to product (A.Hz/V at the VCO): the table the
    logic's registers hold (DR-4). icp_by_code: {code: Icp in A} as measured at the corner."""
    return min(icp_by_code, key=lambda code: abs(math.log(icp_by_code[code] * k_vco / product)))


def trim_table(icp_by_code, product, k_lo=40e6, k_hi=160e6):
    """Boundaries of the trim table: [(k_from, k_to, code)], K at the VCO in Hz/V. Each code serves the
    K range where its Icp x K is nearest to product (geometric midpoints between codes)."""
    codes = sorted(icp_by_code, key=lambda k: -icp_by_code[k])      # largest Icp first: smallest K
    rows, k = [], k_lo
    for a, b in zip(codes, codes[1:]):
        edge = product / math.sqrt(icp_by_code[a] * icp_by_code[b])
        if edge > k:
            rows.append((k, min(edge, k_hi), a))
            k = edge
        if k >= k_hi:
            break
    if k < k_hi:
        rows.append((k, k_hi, codes[-1]))
    return rows


# ---------------------------------------------------------------- filter

def lf_admittance(c, fast=False, vin=VMID, freqs=(10.0, 1e9, 20)):
    """Input admittance Y(f) of the lf block (in driven, vtune unloaded), complex array, and f."""
    fstart, fstop, per_dec = freqs
    conn = {"in": "in", "fast": "hi" if fast else "0", "vtune": "vt", "vdd": "vdd", "vss": "0"}
    body = "\n".join([c.vsrc(), f"Vhi hi 0 {c.vdd}", f"Vin in 0 DC {vin} AC 1", c.inst("Xlf", "lf", conn),
                      f".control\nac dec {per_dec} {fstart} {fstop}\nlet y = -i(vin)\n"
                      "wrdata lf_y.txt real(y) imag(y)\n.endc"])
    sub = f"lf_fit{'_fast' if fast else ''}"
    _, work = c.run(sub, body, f"lf input admittance, fast {int(fast)}")
    d = np.loadtxt(work / "lf_y.txt")
    if d.ndim != 2 or d.shape[0] < 10:
        raise MeasureError(f"{sub}: no admittance written")
    f = d[:, 0]
    y = d[:, 1] + 1j * d[:, 3]
    return f, y


def lf_model_y(p, f):
    """Y(f) of R1-C1 // C2 // R3-C3 (vtune unloaded)."""
    r1, c1, c2, r3, c3 = p
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)


def fit_filter(f, y):
    """The five element values that best fit a measured admittance (log-magnitude and phase)."""
    from scipy.optimize import least_squares
    w = 2 * np.pi * f
    c_tot = (y[0].imag / w[0])                             # all three capacitors at the lowest frequency
    g_hf = y[-1].real                                      # 1/R1 + 1/R3 at the top
    if not (c_tot > 0 and g_hf > 0):
        raise MeasureError("lf admittance is not a filter's (no capacitance or no conductance)")

    def resid(q):
        with np.errstate(all="ignore"):
            e = np.log(lf_model_y(np.exp(q), f) / y)
        e = np.where(np.isfinite(e), e, 1e3)          # a diverging trial is a bad fit, not a crash
        return np.concatenate([e.real, e.imag])

    best = None
    for share1 in (0.9, 0.95):
        for share3 in (0.003, 0.01, 0.03):
            for rshare in (0.1, 0.2, 0.5):
                r1 = 1 / (g_hf * (1 - rshare)) if rshare < 1 else 1 / g_hf
                r3 = 1 / (g_hf * rshare)
                p0 = [r1, c_tot * share1, c_tot * (1 - share1 - share3), r3, c_tot * share3]
                sol = least_squares(resid, np.log(p0), method="lm", xtol=1e-12, ftol=1e-12)
                if best is None or sol.cost < best.cost:
                    best = sol
    p = np.exp(best.x)
    rms = math.sqrt(2 * best.cost / len(f) / 2)
    # order the two RC branches: R1-C1 is the large capacitor (the zero), R3-C3 the small one
    if p[1] < p[4]:
        p = np.array([p[3], p[4], p[2], p[0], p[1]])
    return p, rms


def filter_values(c, fast=False):
    """r1, c1, c2, r3, c3 (ohm, F) of the lf block at the corner, fitted to its simulated input
    admittance from 10 Hz to 1 GHz (in at vmid, fast as given); fit_rms is the fit's rms error of
    ln(Y). With fast the fitted r1 is the shorted value."""
    f, y = lf_admittance(c, fast=fast)
    return elements_from_admittance(f, y)


def elements_from_admittance(f, y):
    """The fitted elements, or MeasureError when the admittance is not R1-C1 // C2, R3-C3: a fit worse
    than 5 % rms in ln Y, or a zero or pole outside the measured band (a capacitor standing in for a
    short or a resistor standing in for an open)."""
    p, rms = fit_filter(f, y)
    r1, c1, c2, r3, c3 = p
    f_zero, f_pole3 = 1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r3 * c3)
    if rms > 0.05:
        raise MeasureError(f"lf fit: rms error of ln Y {rms:.3f}: the block is not R1-C1 // C2, R3-C3")
    if not (10 * f[0] < f_zero < f_pole3 < f[-1] / 10):
        raise MeasureError(f"lf fit: zero {f_zero:.3g} Hz, R3-C3 pole {f_pole3:.3g} Hz not inside the band")
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3, "fit_rms": rms}


# ---------------------------------------------------------------- VCO

def vco_deck(c, band, vtunes, t_stop, t_meas, step=None, extra=""):
    """VCO + coil + div2 + bias on transistors at the corner (div2 loaded as in the tuning bench), one
    transient per vtune in vtunes (alterparam, reset), each writing the tank and div2 I to wrdata files."""
    step = tmax() if step is None else step
    b = [(band >> i) & 1 for i in range(4)]
    conn = {"outp": "tp", "outn": "tn", "vtune": "vtune", "park": "0", "ib": "ibv", "en": "hi",
            "vdd": "vdd", "vss": "0"}
    for i in range(4):
        conn[f"band{i}"] = "hi" if b[i] else "0"
    for p in c.ports("vco"):                        # any reference input a later VCO adds: from the bias block
        if p.lower() not in conn and p.lower() == "vmid":
            conn["vmid"] = "vmidb"
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", ".param vt = 0.575", "Vt vtune 0 {vt}",
             bias_lines(c, "b", ib_vco="ibv", ib_cml0="ibd", vmid="vmidb"),
             c.inst("Xvco", "vco", conn),
             c.inst("Xl", "coil", {"a": "tp", "b": "tn", "vss": "0"}),
             c.inst("Xdiv2", "div2", {"inp": "tp", "inn": "tn", "ip": "ip", "in": "in", "qp": "qp", "qn": "qn",
                                      "ib": "ibd", "en": "hi", "vdd": "vdd", "vss": "0"}),
             "* div2's loads as in the loop (tuning bench): 12 um of lv NMOS gate on each output",
             "XLip 0 ip 0 0 sg13_lv_nmos w=12u l=0.13u ng=4", "XLin 0 in 0 0 sg13_lv_nmos w=12u l=0.13u ng=4",
             "XLqp 0 qp 0 0 sg13_lv_nmos w=12u l=0.13u ng=4", "XLqn 0 qn 0 0 sg13_lv_nmos w=12u l=0.13u ng=4",
             "Ik tp tn PULSE(0 1.5m 10p 10p 10p 200p)", "Ikd ip 0 PULSE(0 200u 10p 10p 10p 300p)", extra,
             ".control"]
    for i, v in enumerate(vtunes):
        lines += [f"alterparam vt = {v:.6f}", "reset", f"tran 2p {t_stop:.4g} 0 {step:.4g}",
                  "let vd = v(tp) - v(tn)", "let vi = v(ip) - v(in)",
                  f"wrdata vco_{i}.txt vd vi", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def zero_crossings(t, x):
    s = x
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0))[0]
    frac = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def period_fit(tc):
    """Period from a straight-line fit to crossing times."""
    return np.polyfit(np.arange(len(tc)), tc, 1)[0]


def read_vco(work, i, t0, t1):
    """(f_VCO, f_LO) in Hz from one wrdata file over [t0, t1]; the LO must be half the VCO (0.1 %)."""
    d = np.loadtxt(work / f"vco_{i}.txt")
    t, vd, vi = d[:, 0], d[:, 1], d[:, 3]
    keep = (t >= t0) & (t <= t1)
    tc = zero_crossings(t[keep], vd[keep])
    tl = zero_crossings(t[keep], vi[keep])
    if len(tc) < 16 or len(tl) < 8:
        raise MeasureError(f"{work.name}: the tank does not oscillate or div2 does not divide")
    fv, fl = 1 / period_fit(tc), 1 / period_fit(tl)
    if abs(2 * fl / fv - 1) > 1e-3:
        raise MeasureError(f"{work.name}: LO {fl:.6g} Hz is not half the VCO {fv:.6g} Hz")
    return fv, fl


KV_DV = 0.015           # +-15 mV about the point: local, and ~10x the frequency reading's resolution
KV_T0, KV_T1 = 3e-9, 11e-9


def vco_frequencies(c, band, vtunes, tag):
    """f_VCO and f_LO (Hz) at each vtune of a band, one deck."""
    body = vco_deck(c, band, vtunes, KV_T1 + 0.1e-9, None)
    _, work = c.run(tag, body, f"VCO + div2, band {band}, vtune " + " ".join(f"{v:.4f}" for v in vtunes))
    return [read_vco(work, i, KV_T0, KV_T1) for i in range(len(vtunes))]


def kvco_local(c, band, vtune):
    """Local dF/dV at the VCO (Hz/V) at vtune in a band: two transients at vtune +- 15 mV (VCO + coil +
    div2 + bias on transistors, trap, the shared TMAX), the tank's frequency from a fit to its zero
    crossings over 3-11 ns (~30 periods)."""
    return kvco_and_lo(c, band, vtune)[0]


def kvco_and_lo(c, band, vtune):
    """(K at the VCO in Hz/V, f_LO at vtune in Hz) from the same two transients."""
    lo, hi = vtune - KV_DV, vtune + KV_DV
    (fv1, fl1), (fv2, fl2) = vco_frequencies(c, band, [lo, hi], f"kvco_b{band}_v{vtune:.4f}")
    return (fv2 - fv1) / (hi - lo), 0.5 * (fl1 + fl2)


def lo_frequency(c, band, vtune):
    """f_LO (Hz) at div2 I for one band and vtune."""
    return vco_frequencies(c, band, [vtune], f"lo_b{band}_v{vtune:.4f}")[0][1]


# ---------------------------------------------------------------- the lock point of a channel

WINDOW = (0.35, 0.80)          # vt_lo / vt_hi: where the band logic keeps vtune
BAND_GUESS = 8


def lock_point(c, f_lo, probe=None):
    """The band and vtune at which the VCO gives f_lo (Hz, at the LO) at the corner, as the band logic
    leaves it (nearest band: the one whose vmid frequency is nearest the channel, then vtune solved
    by Newton steps on the measured local slope), with the local K there. probe caches this call
    chain's own vmid readings {band: f_LO}. Returns dict band, vtune, k_vco (Hz/V at the VCO),
    f_lo_meas, err_ppm. The frequency is the TMAX-step simulation's (DR-8: ~-1000 ppm against a
    fine step, common to the loop deck's preset)."""
    probe = {} if probe is None else probe

    def f_mid(b):
        if b not in probe:
            probe[b] = lo_frequency(c, b, VMID)
        return probe[b]

    b = BAND_GUESS
    f8 = f_mid(b)
    # a higher band code adds capacitance: lower frequency. Step per code from a second band.
    b2 = b + 4 if f8 > f_lo else b - 4
    step = (f8 - f_mid(b2)) / (b2 - b)                # Hz per code (positive: frequency falls with code)
    if step <= 0:
        raise MeasureError(f"band {b2} is not below band {b} in frequency")
    b = min(15, max(0, b + round((f8 - f_lo) / step)))
    for _ in range(6):                               # walk to the nearest band (vmid frequency)
        here = abs(f_mid(b) - f_lo)
        nb = b + (1 if f_mid(b) > f_lo else -1)
        if not 0 <= nb <= 15 or abs(f_mid(nb) - f_lo) >= here:
            break
        b = nb
    v, k, f = VMID, None, f_mid(b)
    for _ in range(4):                               # Newton on the local slope
        k, f = kvco_and_lo(c, b, v)
        dv = (f_lo - f) / (0.5 * k)
        if abs(f / f_lo - 1) < 100e-6:
            break
        v = v + dv
        if not WINDOW[0] - 0.05 <= v <= WINDOW[1] + 0.05:
            raise MeasureError(f"channel {f_lo / 1e9:.4f} GHz: vtune {v:.3f} V leaves the window in band {b}")
    if abs(f / f_lo - 1) > 300e-6:
        raise MeasureError(f"channel {f_lo / 1e9:.4f} GHz: no vtune within 300 ppm in band {b}")
    return {"band": b, "vtune": v, "k_vco": k, "f_lo_meas": f, "err_ppm": (f / f_lo - 1) * 1e6}
