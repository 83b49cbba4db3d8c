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
                  f"wrdata vco_{i}.txt vd vi v(tp) v(tn)", "destroy all"]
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


# ---------------------------------------------------------------- VCO phase noise: ISF and .noise

ISF_KICKS = 24            # charge kicks in the one transient (20-50)
ISF_SPACING = 12          # VCO cycles from kick to kick: 4 to settle, 7 crossings fitted
ISF_SETTLE = 4            # cycles after a kick before its crossings are fitted (amplitude recovered)
ISF_Q = 4e-15             # C, differential: ~1 % of the tank's charge swing, a phase step <~ 0.4 ps
ISF_PULSE = 2e-12         # s, the kick's width (<1 % of a cycle)
ISF_START = 4e-9          # s, tank settled from its start kick
BIAS_POINTS = 16          # points of the cycle at which .noise runs


def vco_isf(c, band, vtune, f_vco_guess):
    """Impulse sensitivity of the VCO's phase to a differential charge: ISF_KICKS kicks of ISF_Q (into
    tp, out of tn) at phases stepping through the cycle, in one transient at 200 steps a cycle. Returns
    (phase in rad from the rising zero crossing of v(tp)-v(tn), h in rad/C, f_VCO, the cycle's
    waveform as (phase, v(tp), v(tn)) arrays)."""
    t0 = 1 / f_vco_guess
    step = t0 / 200
    kick_t = [ISF_START + (k + 1) * ISF_SPACING * t0 + (k / ISF_KICKS) * t0 for k in range(ISF_KICKS)]
    amp = ISF_Q / ISF_PULSE
    pwl = ["0 0"]
    for t in kick_t:
        pwl += [f"{t - ISF_PULSE / 2 - 0.2e-12:.6e} 0", f"{t - ISF_PULSE / 2:.6e} {amp:.6e}",
                f"{t + ISF_PULSE / 2:.6e} {amp:.6e}", f"{t + ISF_PULSE / 2 + 0.2e-12:.6e} 0"]
    kick = "* charge kicks, into tp and out of tn\nIkk tn tp PWL(" + " ".join(pwl) + ")"
    t_stop = kick_t[-1] + ISF_SPACING * t0
    body = vco_deck(c, band, [vtune], t_stop, None, step=step, extra=kick)
    _, work = c.run(f"isf_b{band}_v{vtune:.4f}", body, f"VCO ISF, band {band}, vtune {vtune:.4f}, {ISF_KICKS} kicks")
    d = np.loadtxt(work / "vco_0.txt")
    t, vd, vp, vn = d[:, 0], d[:, 1], d[:, 5], d[:, 7]
    tc = zero_crossings(t, vd)
    edges = [ISF_START] + kick_t + [t_stop]
    lines = []
    for k in range(len(edges) - 1):
        lo = edges[k] + (ISF_SETTLE if k > 0 else 0) * t0
        hi = edges[k + 1] - 0.5 * t0
        idx = np.nonzero((tc > lo) & (tc < hi))[0]
        if len(idx) < 5:
            raise MeasureError(f"ISF: too few crossings between kicks {k - 1} and {k}")
        lines.append(np.polyfit(idx, tc[idx], 1))           # crossing time against global index
    period = float(np.median([ln[0] for ln in lines]))
    phase, h = [], []
    for k, tk in enumerate(kick_t):
        j = np.searchsorted(tc, tk)                          # index of the first crossing after the kick
        before, after = lines[k], lines[k + 1]
        dt = np.polyval(after, j) - np.polyval(before, j)
        crossing_before = np.polyval(before, j - 1)
        phase.append(2 * np.pi * (((tk - crossing_before) / period) % 1.0))
        h.append(-2 * np.pi * dt / period / ISF_Q)
    order = np.argsort(phase)
    # one settled cycle of the waveform, before the first kick
    tz = tc[(tc > ISF_START) & (tc < kick_t[0] - t0)]
    ta = tz[-2]
    ph = np.linspace(0, 2 * np.pi, BIAS_POINTS, endpoint=False)
    ts = ta + ph / (2 * np.pi) * period
    wave = (ph, np.interp(ts, t, vp), np.interp(ts, t, vn))
    return np.asarray(phase)[order], np.asarray(h)[order], 1 / period, wave


def vco_noise_currents(c, band, vtune, wave, f_vco, f_low):
    """.noise at the cycle's bias points: tp and tn held at the waveform's voltages (tail and header
    nodes solved at DC), the short-circuit noise current i_d = (i_tp - i_tn)/2 that the devices push
    into the tank, one-sided A^2/Hz. Returns (S at f_vco with the coil in, shape (points,)) and (S at
    each f_low without the coil, (points, len(f_low))): the coil's noise is taken at the oscillation,
    where its Norton current is the tank's loss; at low frequency it only circulates through the coil."""
    ph, vp, vn = wave
    out = {}
    for with_coil in (True, False):
        conn = {"outp": "tp", "outn": "tn", "vtune": "vtune", "park": "0", "ib": "ibv", "en": "hi",
                "vdd": "vdd", "vss": "0"}
        for i in range(4):
            conn[f"band{i}"] = "hi" if (band >> i) & 1 else "0"
        lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", f"Vt vtune 0 {vtune:.6f}", ".param vpv = 0.6 vnv = 0.6",
                 "Vp tp 0 dc {vpv} ac 0", "Vn tn 0 dc {vnv}",
                 "* i_d = (i(Vp) - i(Vn)) / 2 as a noiseless voltage",
                 "Hp nd1 0 Vp 0.5", "Hn nd nd1 Vn -0.5",
                 bias_lines(c, "b", ib_vco="ibv", vmid="vmidb"), c.inst("Xvco", "vco", conn),
                 ".options sparse"]
        if with_coil:
            lines.append(c.inst("Xl", "coil", {"a": "tp", "b": "tn", "vss": "0"}))
        lines.append(".control")
        for k in range(len(ph)):
            lines += [f"alterparam vpv = {vp[k]:.6f}", f"alterparam vnv = {vn[k]:.6f}", "reset"]
            if with_coil:
                lines.append(f"noise v(nd) Vp lin 1 {f_vco:.6e} {f_vco:.6e}")
            else:
                lines.append(f"noise v(nd) Vp dec 2 {f_low[0]:.4e} {f_low[-1]:.4e}")
            lines += [f"wrdata noise_{k}.txt noise1.onoise_spectrum", "destroy all"]
        lines.append(".endc")
        tag = "rf" if with_coil else "lf"
        _, work = c.run(f"vconoise_{tag}_b{band}_v{vtune:.4f}", "\n".join(lines),
                        f"VCO noise currents at {len(ph)} bias points ({tag})")
        rows = []
        for k in range(len(ph)):
            d = np.atleast_2d(np.loadtxt(work / f"noise_{k}.txt"))
            if with_coil:
                rows.append(d[0, 1] ** 2)
            else:
                rows.append(np.interp(np.log(f_low), np.log(d[:, 0]), np.log(d[:, 1] ** 2)))
        out[tag] = np.array(rows) if with_coil else np.exp(np.array(rows))
    if not (np.all(np.isfinite(out["rf"])) and np.all(out["rf"] > 0) and np.all(np.isfinite(out["lf"]))):
        raise MeasureError("VCO .noise gave no finite noise current")
    return out["rf"], out["lf"]


def vco_phase_noise(c, band, vtune, f_vco_guess, f_off):
    """One-sided S_phi of the VCO at the VCO (rad^2/Hz) at offsets f_off, from the ISF and the noise
    currents at the cycle's bias points (cyclostationary, Hajimiri-Lee):
        S_phi(df) = [ <h^2 S_rf> - <h sqrt(S_rf)>^2 + <h sqrt(S_low(df))>^2 ] / (2 pi df)^2
    the first two terms the white noise near the carrier's harmonics (the DC term taken out), the last
    the low-frequency noise (flicker) through the ISF's mean. Also returns the ISF and its figures."""
    phase, h, f_vco, wave = vco_isf(c, band, vtune, f_vco_guess)
    f_low = np.asarray(f_off, dtype=float)
    s_rf, s_lf = vco_noise_currents(c, band, vtune, wave, f_vco, np.array([f_low.min(), f_low.max()]) if
                                    len(f_low) < 2 else f_low)
    # h at the bias points: periodic interpolation of the kicks
    hp = np.interp(wave[0], np.concatenate([phase - 2 * np.pi, phase, phase + 2 * np.pi]), np.tile(h, 3))
    white = np.mean(hp ** 2 * s_rf) - np.mean(hp * np.sqrt(s_rf)) ** 2
    low = np.mean(hp[:, None] * np.sqrt(s_lf), axis=0) ** 2
    s_phi = (white + low) / (2 * np.pi * f_low) ** 2
    return s_phi, {"phase": phase, "h": h, "f_vco": f_vco, "h_rms": math.sqrt(np.mean(h ** 2)),
                   "h_dc": float(np.mean(hp)), "s_rf": s_rf, "wave": wave}


# ---------------------------------------------------------------- the pump in lock: charge and spur

T_REF = 1 / 75e6
PUMP_TMAX = 10e-12        # s: ~35 points over the ~0.35 ns reset overlap


def pump_cycles(c, code, vout, offsets, fast=False, cycles=2):
    """The PFD and pump (with its transistor bias block) at each phase offset of fb against ref
    (s, positive: fb late, up longer), out held at vout: for each offset the last cycle's net
    charge into out (C), the fundamental of the out current at f_ref (complex amplitude, A) and the
    up and dn pulse widths (s). ref and fb: 75 MHz, 50 ps edges (ref from the crystal's buffer; fb as
    the divider's retiming flop gives it). The window is one reference period centred on the last
    ref edge."""
    trims = c.trim_ports()
    lv = bits(code, trims)
    t_edge = [2e-9 + k * T_REF for k in range(cycles)]      # fb may lead ref by up to 1.2 ns
    conn = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ib": "ibp", "fast": "hi" if fast else "0",
            "hold": "0", "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi",
            "vdd": "vdd", "vss": "0"}
    conn.update(lv)
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", ".param dly = 0", f"Vo o 0 {vout}",
             bias_lines(c, "b", ib_cp="ibp", vmid="vmidb"),
             c.inst("Xpfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "0", "up": "up", "upb": "upb", "dn": "dn",
                                    "dnb": "dnb", "win": "win", "vdd": "vdd", "vss": "0"}),
             c.inst("Xcp", "cp", conn),
             "Cwin win 0 5f",
             f"Vref ref 0 PULSE(0 {c.vdd} {t_edge[0]:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
             f"Vfb fb 0 PULSE(0 {c.vdd} {{{t_edge[0]:.6e} + dly}} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
             ".control"]
    t_stop = t_edge[-1] + T_REF / 2
    for k, d in enumerate(offsets):
        lines += [f"alterparam dly = {d:.6e}", "reset", f"tran 1p {t_stop:.6e} 0 {PUMP_TMAX:.3g}",
                  f"wrdata cyc_{k}.txt i(Vo) v(up) v(dn)", "destroy all"]
    lines.append(".endc")
    sub = f"pumpcyc_c{code}{'_fast' if fast else ''}_v{vout:.3f}_{len(offsets)}"
    _, work = c.run(sub, "\n".join(lines), f"pfd + cp in lock, code {code}, out {vout} V")
    res = []
    t0, t1 = t_edge[-1] - T_REF / 2, t_edge[-1] + T_REF / 2
    for k in range(len(offsets)):
        d = np.loadtxt(work / f"cyc_{k}.txt")
        t, i_src, vu, vd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
        keep = (t >= t0) & (t <= t1)
        tt, ii = t[keep], i_src[keep]                  # current from the pump into out (through Vo)
        q = np.trapezoid(ii, tt)
        i1 = 2 / T_REF * np.trapezoid(ii * np.exp(-2j * np.pi * (tt - t_edge[-1]) / T_REF), tt)
        res.append({"offset": offsets[k], "q": q, "i1": i1, "t_up": pulse_width(tt, vu[keep], c.vdd / 2),
                    "t_dn": pulse_width(tt, vd[keep], c.vdd / 2)})
    return res


def pulse_width(t, v, level):
    """Total time v spends above level in the window."""
    above = v > level
    dt = np.diff(t)
    return float(np.sum(dt[above[:-1] & above[1:]]) + 0.5 * np.sum(dt[above[:-1] ^ above[1:]]))


def pump_in_lock(c, code, vout, fast=False):
    """The offset at which the pump's net charge per cycle is zero (the loop's static offset), found
    from runs at 0 and +-20 ps, and the pump's cycle there: its f_ref current component (A, amplitude)
    and pulse widths. Mismatch, leakage, charge sharing and the reset overlap are all in it."""
    r = pump_cycles(c, code, vout, [-20e-12, 0.0, 20e-12], fast)
    x = np.array([p["offset"] for p in r])
    q = np.array([p["q"] for p in r])
    slope, q0 = np.polyfit(x, q, 1)
    if slope <= 0:
        raise MeasureError(f"pump code {code}: net charge does not rise with the offset")
    d0 = -q0 / slope
    lock = pump_cycles(c, code, vout, [d0], fast)[0]
    lock.update(slope=slope, offset=d0)
    return lock


def pump_charge_curve(c, code, vout, offsets=None):
    """Net charge per cycle (C) against the PFD's phase offset (s): the pump-linearity curve (R-4),
    from the transistor PFD, pump and bias at the corner."""
    offsets = np.round(np.linspace(-1.2e-9, 1.2e-9, 13), 15) if offsets is None else offsets
    r = pump_cycles(c, code, vout, list(offsets))
    return np.array([p["offset"] for p in r]), np.array([p["q"] for p in r])


def pump_noise(c, code, vout, f):
    """One-sided noise current (A^2/Hz) of the pump into out held at vout, in the on state (up and dn
    both on, as through the PFD's reset overlap), at frequencies f; the pump biased by its transistor
    bias block, whose noise is in it. The switch gates sit at the rails, as the PFD's outputs hold them."""
    lv = bits(code, c.trim_ports())
    conn = {"up": "hi", "upb": "0", "dn": "hi", "dnb": "0", "ib": "ibp", "fast": "0", "hold": "0",
            "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi", "vdd": "vdd", "vss": "0"}
    conn.update(lv)
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", f"Vo o 0 dc {vout} ac 0", "* the noise current into Vo as a noiseless voltage",
             "Hi ni 0 Vo 1", bias_lines(c, "b", ib_cp="ibp", vmid="vmidb"), c.inst("Xcp", "cp", conn),
             ".options sparse", ".control",
             f"noise v(ni) Vo dec 5 {min(f):.4e} {max(f):.4e}", "wrdata cpnoise.txt noise1.onoise_spectrum", ".endc"]
    sub = f"cpnoise_c{code}_v{vout:.3f}"
    _, work = c.run(sub, "\n".join(lines), f"pump noise in the on state, code {code}, out {vout} V")
    d = np.loadtxt(work / "cpnoise.txt")
    s = np.exp(np.interp(np.log(f), np.log(d[:, 0]), np.log(d[:, 1] ** 2)))
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError(f"{sub}: no finite noise current")
    return s


def lf_noise(c, vtune, f):
    """One-sided noise voltage (V^2/Hz) at vtune of the lf block alone, the pump's output an open
    current source (in held at vtune's DC through 1 Tohm), at frequencies f: the resistors' noise
    as the kit's rppd model gives it at the corner's temperature."""
    conn = {"in": "in", "fast": "0", "vtune": "vt", "vdd": "vdd", "vss": "0"}
    lines = [c.vsrc(), f"Vb nb 0 dc {vtune} ac 0", "Rdc in nb 1e12", c.inst("Xlf", "lf", conn), ".options sparse",
             ".control", f"noise v(vt) Vb dec 5 {min(f):.4e} {max(f):.4e}",
             "wrdata lfnoise.txt noise1.onoise_spectrum", ".endc"]
    _, work = c.run(f"lfnoise_v{vtune:.3f}", "\n".join(lines), "lf resistor noise at vtune")
    d = np.loadtxt(work / "lfnoise.txt")
    s = np.exp(np.interp(np.log(f), np.log(d[:, 0]), np.log(d[:, 1] ** 2)))
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError("lf .noise gave no finite noise")
    return s


# ---------------------------------------------------------------- PFD-referred sources from the pump

def mash_phase(n_int, frac, f_lo, cycles=2**16, settle=1024):
    """The divider edge's modulator phase in s, T_LO * sum(y - F/2^20) about its mean, per reference
    cycle, from the bit-exact twin (model/mash.py)."""
    import mash
    y, _, _ = mash.mash_sequence(n_int, frac, settle + cycles)
    e = np.cumsum(np.asarray(y[settle:], dtype=float) - frac / 2**20)
    return (e - e.mean()) / f_lo


def charge_error_noise(offsets, q, d0, icp, dt_mash, f):
    """Two-sided PFD-referred density S_en (1/Hz) of the pump's charge error: the measured charge
    curve q(offset) less its straight line through the lock point d0, sampled at d0 + the modulator's
    phase each cycle (the sign-dependent error folds the modulator's noise in-band, R-4), as a
    fraction e = charge / (Icp T) per cycle. Welch's two-sided estimate times nothing: it is already
    var(e) T per Hz. Also returns the rms of e."""
    from scipy import signal
    q_at = lambda x: np.interp(x, offsets, q)
    h = 20e-12
    slope = (q_at(d0 + h) - q_at(d0 - h)) / (2 * h)
    x = d0 + dt_mash
    if x.min() < offsets[0] or x.max() > offsets[-1]:
        raise MeasureError("the modulator's phase leaves the measured charge curve")
    err = (q_at(x) - q_at(d0) - slope * dt_mash) / (icp * T_REF)
    err = err - err.mean()
    fw, s = signal.welch(err, fs=1 / T_REF, window="hann", nperseg=4096, return_onesided=False)
    pos = fw > 0
    s_f = np.interp(f, fw[pos], s[pos])
    return s_f, float(np.std(err))
