"""MEELO block measurements at one corner, through the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Each measurement is a plain ngspice batch deck (the corner's header, the corner's cells, a few lines of
stimulus) run in its own subfolder of the run folder, one thread, and read back from what it prints
("name = number") or writes (wrdata). Nothing is read from a block's nominal values; nothing is cached
between benches. Inside one run a measurement asked for again with the same inputs (the same VCO point,
pump current, pump noise or pump-in-lock cycle) is read from its first run (Corner.memo), never from
another corner or bench. A simulation that fails, or a figure that is missing or not finite, raises
MeasureError: a check that cannot run fails.

    c = Corner.from_env()
    pump_current(c, code, fast=False, vout=0.575)  -> Icp in A: mean of up and dn at that trim code
    filter_values(c)                               -> r1, c1, c2, r3, c3 (ohm, F) fitted to the lf
                                                      block's simulated admittance at the corner
    kvco_local(c, band, vtune)                     -> local dF/dV of the VCO in Hz/V (at the VCO)
    lo_frequency(c, band, vtune)                   -> the LO (div2 I) in Hz, same deck
    trim_code(k_vco, icp_by_code, product)         -> the pump trim code for a measured local K
    effective_pump(offsets, q, dt_mash)            -> the loop's Icp under the MASH's dither (the mean
                                                      charge's slope at its zero) and that zero
    edge_jitter(c, f_lo, code, f)                  -> the fdiv and PFD edges' jitter (v_n / slew)
    div2_noise(c, band, vtune, f_lo, f)            -> div2's own phase noise at the LO (v_n / slew)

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


# Sparse 1.3 in every .noise deck: ngspice 45 refuses .noise under KLU ("Noise simulation is not (yet)
# supported with 'option KLU'"); it is also ngspice's default solver here, named so that no deck depends on that.
SPARSE = "* Sparse 1.3: ngspice 45 runs no .noise under KLU\n.options sparse"


class MeasureError(RuntimeError):
    """A measurement that could not run or gave no figure."""


def pdk_dir():
    """The kit's folder, $PDK_ROOT/ihp-sg13g2 ($PDK_ROOT must be set: the Makefile exports it)."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return f"{root}/ihp-sg13g2"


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
    runs: dict = field(default_factory=dict)      # subfolder -> CPU seconds of its ngspice run(s)
    memo: dict = field(default_factory=dict)      # (measurement, inputs) -> its result, this run only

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
        (work / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk_dir()))
        deck = work / "deck.sp"
        deck.write_text(f"MEELO {title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n")
        t0 = os.times()
        with open(work / "run.log", "w") as log:
            proc = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, timeout=1800)
        t1 = os.times()
        cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
        self.runs[sub] = self.runs.get(sub, 0.0) + cpu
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
    return pump_current_table(c, [(code, fast, vout)])[0]


def pump_current_table(c, cases, sub=None):
    """pump_currents for each (code, fast, vout) in cases, in one operating-point deck: each case is
    its own pair of pumps (up alone on, dn alone on), each pump with its own bias block and out held
    at the case's vout through a 0 V sense source. The pairs share only the ideal supplies and the
    trim levels, so each pair's operating point is the one its own deck would give; one ngspice start
    (~0.4 s of one core) and one op serve all of them. A case already measured in this run is read
    from Corner.memo. sub: the deck's folder (default: the single case's icp_c<code>_v<vout>)."""
    keys = [("icp", int(code), bool(fast), round(float(vout), 6)) for code, fast, vout in cases]
    exact = {}
    for k, (_, _, vout) in zip(keys, cases):
        exact.setdefault(k, vout)                   # the deck holds out at the value as given
    todo = list(dict.fromkeys(k for k in keys if k not in c.memo))
    if todo:
        trims = c.trim_ports()
        lines = [c.vsrc(), "Vhi hi 0 {vdd}".replace("{vdd}", str(c.vdd)),
                 "* KLU, and source stepping at once instead of gmin stepping: the same currents in less time",
                 "* (budget bench, commit 43cfa6e against e31699b: docs/cost.md)",
                 ".options klu gminsteps=0"]
        ctl = [".control", "op"]
        for j, k in enumerate(todo):
            code, fast, vout = k[1], k[2], exact[k]
            lv = bits(code, trims)
            lines.append(f"Vo{j} out{j} 0 {vout}")
            for side, (up, upb, dn, dnb) in (("u", ("hi", "0", "0", "hi")), ("d", ("0", "hi", "hi", "0"))):
                lines.append(bias_lines(c, f"b{side}{j}", ib_cp=f"ib{side}{j}", vmid=f"vm{side}{j}"))
                conn = {"up": up, "upb": upb, "dn": dn, "dnb": dnb, "ib": f"ib{side}{j}",
                        "fast": "hi" if fast else "0", "hold": "0", "force": "0", "vmid": f"vm{side}{j}",
                        "out": f"o{side}{j}", "vt_lo": f"l{side}{j}", "vt_hi": f"h{side}{j}", "vdd": "vdd", "vss": "0"}
                conn.update(lv)
                lines.append(c.inst(f"Xcp{side}{j}", "cp", conn))
                lines.append(f"Vs{side}{j} o{side}{j} out{j} 0")
            ctl += [f"let iu{j} = i(vsu{j})", f"let id{j} = -i(vsd{j})",
                    f"echo \"i_up_{j} = $&iu{j}\"", f"echo \"i_dn_{j} = $&id{j}\""]
        lines.append("\n".join(ctl + [".endc"]))
        if sub is None:
            k = todo[0]
            sub = f"icp_c{k[1]}{'_fast' if k[2] else ''}_v{exact[k]:.3f}" if len(todo) == 1 else f"icp_{len(todo)}"
        what = ", ".join(f"code {k[1]}{' fast' if k[2] else ''} out {k[3]:.3f} V" for k in todo)
        figs, _ = c.run(sub, "\n".join(lines), f"pump current: {what}")
        for j, k in enumerate(todo):
            iu, idn = need(figs, [f"i_up_{j}", f"i_dn_{j}"], sub)
            if iu <= 0 or idn <= 0:
                raise MeasureError(f"{sub}: pump current not flowing at code {k[1]}, out {k[3]:.3f} V "
                                   f"(up {iu:.3g} A, dn {idn:.3g} A)")
            icp = 0.5 * (iu + idn)
            c.memo[k] = {"up": iu, "dn": idn, "icp": icp, "mismatch": (iu - idn) / icp}
    return [dict(c.memo[k]) for k in keys]


# Icp x K_VCO (A.Hz/V, K at the VCO) that blocks/lf.sp is computed for: the trim keeps the loop's
# gain at it (DR-4), e.g. 26.25 uA x 80 MHz/V.
ICP_K_DESIGN = 2100.0
# The pump's Icp by trim code at tt, out at 0.575 V (pump_current on blocks/cp.sp of commit 27fd50d,
# the budget bench's tt run), from which the logic's register table is made: the table is fixed
# in silicon, so at every corner a measured K picks the same code, whatever that code's Icp is there.
TRIM_ICP_TT = {code: i * 1e-6 for code, i in enumerate(
    [10.83, 12.80, 14.73, 16.70, 18.51, 20.48, 22.41, 24.38, 26.25, 28.21, 30.13, 32.09, 33.90, 35.85, 37.76, 39.71])}


def trim_code(k_vco, icp_by_code, product):
    """The trim code whose Icp x K_VCO comes nearest to product (A.Hz/V at the VCO): the table the
    logic's registers hold (DR-4). icp_by_code: {code: Icp in A} as measured at the corner."""
    return min(icp_by_code, key=lambda code: abs(math.log(icp_by_code[code] * k_vco / product)))


def table_code(k_vco):
    """The register table's trim code for a measured local K at the VCO (Hz/V): trim_code on the tt
    Icp of each code (TRIM_ICP_TT) and ICP_K_DESIGN."""
    return trim_code(k_vco, TRIM_ICP_TT, ICP_K_DESIGN)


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

VCO_SAVE = ("v(tp)", "v(tn)", "v(ip)", "v(in)")


def vco_deck(c, band, vtunes, t_stop, step=None, extra="", save=VCO_SAVE):
    """VCO + coil + div2 + bias on transistors at the corner (div2 loaded as in the tuning bench), one
    transient per vtune in vtunes (alterparam, reset), each writing the tank and div2 I to wrdata files.
    save: the vectors kept (those the wrdata lines write)."""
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
             "* KLU: the same time points, iterations and figures as Sparse 1.3 at less CPU (budget bench,",
             "* commit 43cfa6e against e31699b: docs/cost.md)",
             ".options klu",
             "* only what the wrdata lines write is kept, not all ~650 vectors: the same solution",
             ".save " + " ".join(save),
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
    body = vco_deck(c, band, vtunes, KV_T1 + 0.1e-9)
    _, work = c.run(tag, body, f"VCO + div2, band {band}, vtune " + " ".join(f"{v:.4f}" for v in vtunes))
    return [read_vco(work, i, KV_T0, KV_T1) for i in range(len(vtunes))]


def kvco_local(c, band, vtune):
    """Local dF/dV at the VCO (Hz/V) at vtune in a band: one transient stepped from vtune - 15 mV to
    vtune + 15 mV (VCO + coil + div2 + bias on transistors, trap, the shared TMAX), the tank's frequency
    from fits to its zero crossings over ~30 periods on each side of the step (vco_step)."""
    return kvco_and_lo(c, band, vtune)[0]


def kvco_and_lo(c, band, vtune):
    """(K at the VCO in Hz/V, f_LO at vtune in Hz) from one transient stepped from vtune - 15 mV to
    vtune + 15 mV (vco_step)."""
    r = vco_step(c, band, vtune)
    return r["k_vco"], r["f_lo"]


def vco_step(c, band, vtune):
    """VCO + coil + div2 + bias at the corner, two transients from the same start: vtune - KV_DV and
    vtune + KV_DV, the tank's frequency in each over 3-11 ns (~30 periods, zero-crossing fit). Both
    runs start alike, so the tank's slow settling (~160 ppm over the first 15 ns at tt) drops out of
    the difference, which gives the local K at the VCO. The first run then steps vtune to vtune + KV_DV
    (11-11.2 ns) and goes on to 14 ns: the charge that the vtune source delivers across the step,
    averaged over whole periods, gives the VCO's mean capacitance at vtune (the varactor's share of C3).
    Returns k_vco (Hz/V), f_lo (Hz, the mean of the two), c_vt (F), v_cm (V: the tank's common mode in
    oscillation, (v(tp) + v(tn)) / 2 averaged over the whole periods of the last ns before the step in
    both runs; it settles within ~5 ns of the kick, where the frequency does not: the loop deck starts
    its tank there, model/loop.py). Cost: 25 ns of VCO + div2 at the
    shared TMAX, ~2300 steps a run at ~3 Newton iterations a step, ~15-25 s of one core; a point asked
    for again in the same run (a window end that is also a lock point) is read from Corner.memo."""
    key = ("vco_step", int(band), round(float(vtune), 6))
    if key not in c.memo:
        c.memo[key] = _vco_step(c, band, vtune)
    return dict(c.memo[key])


def _vco_step(c, band, vtune):
    lo, hi = vtune - KV_DV, vtune + KV_DV
    t_step, t_end = KV_T1, KV_T1 + 3e-9
    extra = (".param dstep = 0\n"
             f"Vt2 vtune vt0 PWL(0 0 {t_step:.4e} 0 {t_step + 0.2e-9:.4e} {{dstep}})")
    body = vco_deck(c, band, [lo], t_end, extra=extra, save=VCO_SAVE[:2] + ("i(vt2)",) + VCO_SAVE[2:])
    body = body.replace("Vt vtune 0 {vt}", "Vt vt0 0 {vt}")
    body = body.replace("wrdata vco_0.txt vd vi v(tp) v(tn)", "wrdata vco_0.txt vd vi i(Vt2) v(tn)")
    body = body.replace(f"alterparam vt = {lo:.6f}", f"alterparam vt = {lo:.6f}\nalterparam dstep = {hi - lo:.6f}")
    second = [f"alterparam vt = {hi:.6f}", "alterparam dstep = 0", "reset",
              f"tran 2p {t_step + 0.1e-9:.4e} 0 {tmax():.4g}", "let vd = v(tp) - v(tn)", "let vi = v(ip) - v(in)",
              "wrdata vco_1.txt vd vi i(Vt2) v(tn)", "destroy all"]
    body = body.replace("\n.endc", "\n" + "\n".join(second) + "\n.endc")
    _, work = c.run(f"kvco_b{band}_v{vtune:.4f}", body, f"VCO + div2, band {band}, vtune {lo:.4f} / {hi:.4f}")
    (fv1, fl1), (fv2, fl2) = read_vco(work, 0, KV_T0, t_step), read_vco(work, 1, KV_T0, t_step)
    d = np.loadtxt(work / "vco_0.txt")
    t, i = d[:, 0], d[:, 5]
    q = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    period = 1 / fv1

    def mean_q(t1):
        k = (t >= t1 - 2 * period) & (t <= t1)
        return np.trapezoid(q[k], t[k]) / (t[k][-1] - t[k][0])

    c_vt = -(mean_q(t_end) - mean_q(t_step)) / (hi - lo)     # i(Vt2) flows out of vtune through the source
    if not 0 < c_vt < 10e-12:
        raise MeasureError(f"{work.name}: VCO capacitance at vtune {c_vt:.3g} F is not plausible")
    v_cm = 0.5 * (tank_common_mode(work, 0, t_step - 1e-9, t_step) + tank_common_mode(work, 1, t_step - 1e-9, t_step))
    return {"k_vco": (fv2 - fv1) / (hi - lo), "f_lo": 0.5 * (fl1 + fl2), "c_vt": c_vt, "v_cm": v_cm}


def tank_common_mode(work, i, t0, t1):
    """The tank's mean common mode (V) over the whole VCO periods inside [t0, t1] of one wrdata file of
    vco_step (columns: vd = v(tp) - v(tn), ..., v(tn)); whole periods, since the common mode carries
    the tank's second harmonic."""
    d = np.loadtxt(work / f"vco_{i}.txt")
    t, vd, tn = d[:, 0], d[:, 1], d[:, 7]
    tc = zero_crossings(t, vd)
    tc = tc[(tc >= t0) & (tc <= t1)]
    if len(tc) < 2:
        raise MeasureError(f"{work.name}: no whole tank period in {t0:.3g}-{t1:.3g} s")
    k = (t >= tc[0]) & (t <= tc[-1])
    cm = tn[k] + vd[k] / 2
    return float(np.trapezoid(cm, t[k]) / (t[k][-1] - t[k][0]))


def vco_orbit(c, band, vtune, v_cm, nodes, t_run):
    """The VCO's settled orbit at the corner: VCO + coil + div2 + bias (vco_deck) at band and vtune for
    t_run, the tank started at its common mode in oscillation v_cm (vco_step's v_cm) with the deck's
    kicks; the nodes' voltages at the last zero of the coil's inductor voltage in the run (its current
    at a peak), so that a deck that takes them as its .ic starts on the orbit: its operating point under
    .ic, with tp - tn = R_coil i_L, gives the coil that current (as benches/tuning.sp's warm starts). The
    slow nodes that a start from the operating point leaves moving for ~100 ns (the bank's off switch
    nodes, div2's gate bias after its gates' rectification, tau ~20-25 ns) cost ~6 x less a ns here
    than in the loop deck. nodes: the deck's node names (tp, tn, xl.m, ip, ..., xvco.*, xdiv2.*).
    Returns dict state {node: V}, f_lo (Hz, over the run's last 8 ns), t_snap (s)."""
    want = ["tp", "tn", "xl.m"] + [n for n in nodes if n not in ("tp", "tn", "xl.m")]
    body = vco_deck(c, band, [vtune], t_run, extra=f".ic v(tp)={v_cm:.6f} v(tn)={v_cm:.6f}",
                    save=tuple(dict.fromkeys(VCO_SAVE + tuple(f"v({n})" for n in want))))
    t_keep = t_run - 8.5e-9
    body = body.replace(f"tran 2p {t_run:.4g} 0 ", f"tran 2p {t_run:.4g} {t_keep:.4g} ")
    body = body.replace("wrdata vco_0.txt vd vi v(tp) v(tn)",
                        "wrdata vco_0.txt vd vi v(tp) v(tn)\nwrdata orbit.txt " + " ".join(f"v({n})" for n in want))
    _, work = c.run(f"orbit_b{band}_v{vtune:.4f}", body, f"VCO + div2 orbit, band {band}, vtune {vtune:.4f}")
    _, f_lo = read_vco(work, 0, t_run - 8e-9, t_run)
    d = np.loadtxt(work / "orbit.txt")
    t = d[:, 0]
    cols = {n: d[:, 2 * i + 1] for i, n in enumerate(want)}
    vl = cols["tp"] - cols["xl.m"]
    idx = np.nonzero(np.sign(vl[:-1]) * np.sign(vl[1:]) < 0)[0]
    if not len(idx):
        raise MeasureError(f"{work.name}: the coil's voltage does not cross zero")
    i = idx[-1]
    frac = vl[i] / (vl[i] - vl[i + 1])
    state = {n: float(x[i] + frac * (x[i + 1] - x[i])) for n, x in cols.items()}
    return {"state": state, "f_lo": f_lo, "t_snap": float(t[i] + frac * (t[i + 1] - t[i]))}


def lo_frequency(c, band, vtune):
    """f_LO (Hz) at div2 I for one band and vtune: one 11.1 ns run at the shared TMAX (the fit over
    KV_T0-KV_T1, as vco_step's), ~7-10 s of one core."""
    return vco_frequencies(c, band, [vtune], f"lo_b{band}_v{vtune:.4f}")[0][1]


# ---------------------------------------------------------------- the lock point of a channel

WINDOW = (0.35, 0.80)          # vt_lo / vt_hi: where the band logic keeps vtune
BAND_GUESS = 8


def lock_point(c, f_lo, probe=None):
    """The band and vtune at which the VCO gives f_lo (Hz, at the LO) at the corner, as the band logic
    leaves it (nearest band: the one whose vmid frequency is nearest the channel, then vtune solved
    by Newton steps on the measured local slope to within 100 ppm), with the local K there. probe
    caches this call chain's own vmid readings {band: f_LO}. Returns dict band, vtune, k_vco (Hz/V at
    the VCO), c_vt (F, the VCO's capacitance at vtune), f_lo_meas, err_ppm. The frequency is the
    TMAX-step simulation's (DR-8: ~-1000 ppm against a fine step, common to the loop deck's preset).
    The Newton steps start at vmid when the band's vmid reading is within the 100 ppm already, else
    where the tuning curve through the vmid reading and the window's ends (vco_step at WINDOW: their
    LO and local slope, the budget's window points, so measured once for both) meets the channel:
    on the 9 channels of tt, ss and ff (commit ed59a81's runs) that start lands within 30 ppm, so one
    vco_step at it ends the search where starting at vmid took two or three."""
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
    v = VMID if abs(f_mid(b) / f_lo - 1) < 100e-6 else tuning_guess(c, b, f_mid(b), f_lo)
    for _ in range(4):                               # Newton on the local slope
        r = vco_step(c, b, v)
        k, f = r["k_vco"], r["f_lo"]
        dv = (f_lo - f) / (0.5 * k)
        if abs(f / f_lo - 1) < 100e-6:
            break
        v = v + dv
        if not WINDOW[0] - 0.05 <= v <= WINDOW[1] + 0.05:
            raise MeasureError(f"channel {f_lo / 1e9:.4f} GHz: vtune {v:.3f} V leaves the window in band {b}")
    if abs(f / f_lo - 1) > 300e-6:
        raise MeasureError(f"channel {f_lo / 1e9:.4f} GHz: no vtune within 300 ppm in band {b}")
    return {"band": b, "vtune": v, "k_vco": k, "c_vt": r["c_vt"], "f_lo_meas": f, "err_ppm": (f / f_lo - 1) * 1e6}


def tuning_guess(c, band, f_vmid, f_lo):
    """The vtune where the band's tuning curve meets f_lo (Hz, at the LO), from the quartic through the
    vmid reading and the window's ends (vco_step there: LO and slope dF_LO/dV = K/2); vmid when the
    curve does not meet f_lo inside the window +- 50 mV."""
    rows, rhs = [[0, 0, 0, 0, 1]], [f_vmid]
    for v in WINDOW:
        r = vco_step(c, band, v)
        x = v - VMID
        rows += [[x ** 4, x ** 3, x ** 2, x, 1], [4 * x ** 3, 3 * x ** 2, 2 * x, 1, 0]]
        rhs += [r["f_lo"], 0.5 * r["k_vco"]]
    p = np.linalg.solve(np.array(rows, dtype=float), np.array(rhs, dtype=float))
    p[-1] -= f_lo
    roots = [z.real + VMID for z in np.roots(p)
             if abs(z.imag) < 1e-9 and WINDOW[0] - 0.05 <= z.real + VMID <= WINDOW[1] + 0.05]
    return min(roots, key=lambda v: abs(v - VMID)) if roots else VMID


# ---------------------------------------------------------------- VCO phase noise: ISF and .noise

ISF_KICKS = 20            # charge kicks in the one transient (20-50; 24 x 12 cycles gave the same L within 0.1 dB, tt)
ISF_SPACING = 8           # VCO cycles from kick to kick: 4 to settle, 3-4 crossings fitted (8 against 10 moved L
                          # by <= 0.06 dB, 7 by 0.3 dB: commit eeff281, docs/cost.md)
ISF_SETTLE = 4            # cycles after a kick before its crossings are fitted (amplitude recovered)
ISF_Q = 4e-15             # C, differential: ~1 % of the tank's charge swing, a phase step <~ 0.4 ps
ISF_PULSE = 2e-12         # s, the kick's width (<1 % of a cycle)
ISF_START = 4e-9          # s, tank settled from its start kick
BIAS_POINTS = 16          # points of the cycle at which .noise runs


def vco_isf(c, band, vtune, f_vco_guess):
    """Impulse sensitivity of the VCO's phase to a differential charge: ISF_KICKS kicks of ISF_Q (into
    tp, out of tn) at phases stepping through the cycle, in one transient at 200 steps a cycle (the
    architecture's step for ISF runs: the step binds). Returns (phase in rad from the rising zero
    crossing of v(tp)-v(tn), h in rad/C, f_VCO, the cycle's waveform as (phase, v(tp), v(tn)) arrays).
    Cost: ISF_START + (ISF_KICKS + 1) x ISF_SPACING cycles, ~48 ns at 3.8 GHz, ~37000 steps of VCO + coil
    + div2 + bias, ~2 min of one core: the budget's largest deck, one per channel point."""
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
    body = vco_deck(c, band, [vtune], t_stop, step=step, extra=kick)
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
        if len(idx) < 3:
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
                 SPARSE]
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
PUMP_TMAX = 10e-12        # s: ~35 points over the ~0.35 ns reset overlap; it binds (a cycle's charge moved by
                          # ~90 aC, ~3.4 ps of offset, at 25 ps: tt, code 6, commit eeff281)


def pump_cycles(c, code, vout, offsets, fast=False, cycles=2):
    """The PFD and pump (with its transistor bias block) at each phase offset of fb against ref
    (s, positive: fb late, up longer), out held at vout: for each offset the last cycle's net
    charge into out (C), the fundamental of the out current at f_ref (complex amplitude, A) and the
    up and dn pulse widths (s). ref and fb: 75 MHz, 50 ps edges through kit AND gates (as the
    reference buffer and the divider's retiming cell drive the PFD; benches/cp_linearity.sp does the
    same). The window is one reference period centred on the last ref edge."""
    trims = c.trim_ports()
    lv = bits(code, trims)
    t_edge = [2e-9 + k * T_REF for k in range(cycles)]      # fb may lead ref by up to 1.2 ns
    conn = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ib": "ibp", "fast": "hi" if fast else "0",
            "hold": "0", "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi",
            "vdd": "vdd", "vss": "0"}
    conn.update(lv)
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", ".param dly = 0", f"Vo o 0 {vout}",
             bias_lines(c, "b", ib_cp="ibp", vmid="vmidb"),
             c.inst("Xpfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "0", "locked": "vdd", "up": "up", "upb": "upb", "dn": "dn",
                                    "dnb": "dnb", "win": "win", "vdd": "vdd", "vss": "0"}),
             c.inst("Xcp", "cp", conn),
             "Cwin win 0 5f",
             f"Vref refi 0 PULSE(0 {c.vdd} {t_edge[0]:.6e} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
             f"Vfb fbi 0 PULSE(0 {c.vdd} {{{t_edge[0]:.6e} + dly}} 50p 50p {T_REF / 2 - 50e-12:.6e} {T_REF:.6e})",
             "* ref and fb through kit gates, as the reference buffer and the divider's retiming cell drive the PFD",
             "Xgr ref refi hi vdd 0 sg13g2_and2_1", "Xgf fb fbi hi vdd 0 sg13g2_and2_1",
             "* Sparse 1.3: on this small matrix KLU factored slower (commit 43cfa6e: docs/cost.md)",
             ".options sparse",
             "* only what the wrdata lines write is kept: the same solution",
             ".save i(vo) v(up) v(dn)",
             ".control"]
    lines.insert(0, kit_cells(c, "sg13g2_and2_1"))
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


LOCK_OFFSETS = (-20e-12, 20e-12)      # s: the straight line through these gives the lock offset


def pump_in_lock(c, code, vout, fast=False):
    """The offset at which the pump's net charge per cycle is zero (the loop's static offset), found
    from the straight line through runs at +-20 ps (LOCK_OFFSETS), and the pump's cycle there, run
    at that offset: its f_ref current component (A, amplitude) and pulse widths. Mismatch, leakage,
    charge sharing and the reset overlap are all in it. Cost: three pump_cycles transients of 22 ns
    at PUMP_TMAX (the 10 ps step binds: the pulse widths are read on it), ~10-15 s of one core each.
    The line's slope is that of the least-squares line through -20, 0 and +20 ps that was run before;
    its zero moves by the curve's bend over +-20 ps, (q(-20) + q(20) - 2 q(0)) / 6 / slope: -0.19 to
    +0.02 ps on the 9 channel points of commit ed59a81's tt, ss and ff runs, against ~250 ps pulses
    and a spur ~120 dB inside its limit."""
    key = ("pump_in_lock", int(code), round(float(vout), 6), bool(fast))
    if key not in c.memo:
        r = pump_cycles(c, code, vout, list(LOCK_OFFSETS), fast)
        x = np.array([p["offset"] for p in r])
        q = np.array([p["q"] for p in r])
        slope = (q[1] - q[0]) / (x[1] - x[0])
        if slope <= 0:
            raise MeasureError(f"pump code {code}: net charge does not rise with the offset")
        d0 = x[0] - q[0] / slope
        lock = pump_cycles(c, code, vout, [d0], fast)[0]
        lock.update(slope=slope, offset=d0)
        c.memo[key] = lock
    return dict(c.memo[key])


def pump_noise(c, code, vout, f):
    """One-sided noise current (A^2/Hz) of the pump into out held at vout, in the on state (up and dn
    both on, as through the PFD's reset overlap), at frequencies f; the pump biased by its transistor
    bias block, whose noise is in it. The switch gates sit at the rails, as the PFD's outputs hold them.
    The deck's spectrum (5 points a decade over [min f, max f]) is kept for this run (Corner.memo): a
    later call at the same code and vout whose band lies inside is read from it, on the same points."""
    key = ("pump_noise", int(code), round(float(vout), 6))
    held = c.memo.get(key)
    if held is not None and held[0] <= min(f) and max(f) <= held[1]:
        d = held[2]
        return _pump_noise_at(d, f, f"cpnoise_c{code}_v{vout:.3f}")
    lv = bits(code, c.trim_ports())
    conn = {"up": "hi", "upb": "0", "dn": "hi", "dnb": "0", "ib": "ibp", "fast": "0", "hold": "0",
            "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi", "vdd": "vdd", "vss": "0"}
    conn.update(lv)
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", f"Vo o 0 dc {vout} ac 0", "* the noise current into Vo as a noiseless voltage",
             "Hi ni 0 Vo 1", bias_lines(c, "b", ib_cp="ibp", vmid="vmidb"), c.inst("Xcp", "cp", conn),
             SPARSE, ".control",
             f"noise v(ni) Vo dec 5 {min(f):.4e} {max(f):.4e}", "wrdata cpnoise.txt noise1.onoise_spectrum", ".endc"]
    sub = f"cpnoise_c{code}_v{vout:.3f}"
    _, work = c.run(sub, "\n".join(lines), f"pump noise in the on state, code {code}, out {vout} V")
    d = np.loadtxt(work / "cpnoise.txt")
    c.memo[key] = (min(f), max(f), d)
    return _pump_noise_at(d, f, sub)


def _pump_noise_at(d, f, sub):
    s = np.exp(np.interp(np.log(f), np.log(d[:, 0]), np.log(d[:, 1] ** 2)))
    if not np.all(np.isfinite(s)) or np.any(s <= 0):
        raise MeasureError(f"{sub}: no finite noise current")
    return s


def lf_noise(c, vtune, f):
    """One-sided noise voltage (V^2/Hz) at vtune of the lf block alone, the pump's output an open
    current source (in held at vtune's DC through 1 Tohm), at frequencies f: the resistors' noise
    as the kit's rppd model gives it at the corner's temperature."""
    conn = {"in": "in", "fast": "0", "vtune": "vt", "vdd": "vdd", "vss": "0"}
    lines = [c.vsrc(), f"Vb nb 0 dc {vtune} ac 0", "Rdc in nb 1e12", c.inst("Xlf", "lf", conn), SPARSE,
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


def charge_error_noise(offsets, q, d0, icp, dt_mash, f, slope=None):
    """Two-sided PFD-referred density S_en (1/Hz) of the pump's charge error: the measured charge
    curve q(offset) less its straight line through the lock point d0 (None: the curve's zero), sampled at d0 + the modulator's
    phase each cycle (the sign-dependent error folds the modulator's noise in-band, R-4), as a
    fraction e = charge / (Icp T) per cycle. slope: the straight line's slope (A; the loop's
    effective gain from effective_pump, with d0 its x0); None: the curve's own slope at d0. Welch's
    two-sided estimate times nothing: it is already var(e) T per Hz. Also returns the rms of e."""
    from scipy import signal
    q_at = lambda x: np.interp(x, offsets, q)
    if d0 is None:                                   # the curve's own zero: where the loop holds it
        i = int(np.nonzero(np.diff(np.sign(q)) > 0)[0][0])
        d0 = offsets[i] - q[i] * (offsets[i + 1] - offsets[i]) / (q[i + 1] - q[i])
    h = 20e-12
    if slope is None:                                # the curve's own slope at d0; else the loop's gain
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



# ---------------------------------------------------------------- the pump's linearity deck

CP_LINEARITY = ROOT / "benches" / "cp_linearity.sp"
LIN_SETS = ("c0", "c15")          # the deck's pairs whose curves the budget reads (codes 0 and 15)
LIN_V = "v0575"                    # out at 0.575 V, the middle of the window


def kit_cells(c, text):
    """Subcircuits of the kit's standard cells that text instantiates and the corner's netlist lacks
    (signoff adds them to a deck, not to a command bench), from $PDK_ROOT's sg13g2_stdcell.spice."""
    have = {p.lower() for p in re.findall(r"^\.subckt\s+(\S+)", c.netlist.read_text(), re.I | re.M)}
    want = {w.lower() for w in re.findall(r"\b(sg13g2_[a-z0-9_]+)\b", text, re.I)} - have
    if not want:
        return ""
    lib = Path(pdk_dir()) / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    out = []
    for name in sorted(want):
        m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", lib.read_text(), re.I | re.M | re.S)
        if not m:
            raise MeasureError(f"kit cell {name} not in {lib.name}")
        out.append(m.group(0))
    return "".join(out)


def cp_linearity(c):
    """The pump's benches/cp_linearity.sp (PFD + pump pairs on transistors, ref and fb through
    kit gates, the bias block at the corner) run through the corner's header and netlist with only the
    pairs LIN_SETS at LIN_V kept, and its printed points read back: {set: (offsets s, q C, Icp A)}.
    Cost: the deck's 407 ns (25 swept cycles and the held pulses, its own step control), ~3 min of one
    core, the budget's second-largest deck after the ISF runs; run as that bench runs it."""
    text = CP_LINEARITY.read_text()
    title, body = text.split("\n", 1)
    drop = [f"_{s}_{v}" for s in ("c0", "c15", "f15") for v in ("v035", "v0575", "v080")
            if not (s in LIN_SETS and v == LIN_V)]
    lines = [ln for ln in body.splitlines() if not any(d in ln.split()[0] if ln.split() else False for d in drop)]
    body = "\n".join(lines)
    body, n1 = re.subn(r"^foreach s c0 c15 f15$", "foreach s " + " ".join(LIN_SETS), body, flags=re.M)
    body, n2 = re.subn(r"^  foreach v v035 v0575 v080$", f"  foreach v {LIN_V}", body, flags=re.M)
    keep = ("* Sparse 1.3 (the bench's own): KLU saved <1 % here (commit 43cfa6e: docs/cost.md)"
            "\n.options sparse\n"
            "* only the held outputs' currents, which the measures read, are kept: the same solution\n"
            ".save " + " ".join(f"i(vo_{s}_{LIN_V})" for s in LIN_SETS) + "\n.control")
    body, n3 = re.subn(r"^\.control$", lambda m: keep, body, count=1, flags=re.M)
    if n1 != 1 or n2 != 1 or n3 != 1:
        raise MeasureError("benches/cp_linearity.sp: its loops over the pairs or its .control are not as this "
                           "reader expects")
    body = body.replace(".end\n", "").rstrip()
    if body.endswith(".end"):
        body = body[:-4]
    body = f"* {title.strip()} (pairs {', '.join(LIN_SETS)} at {LIN_V})\n{kit_cells(c, body)}\n{body}"
    figs, _ = c.run("cp_linearity", body, "pump linearity (benches/cp_linearity.sp, two pairs)")
    out = {}
    for s in LIN_SETS:
        pts = []
        for name, val in figs.items():
            m = re.fullmatch(rf"q_{s}_{LIN_V}_(m|p)?(\d+)", name)
            if m:
                x = int(m.group(2)) * 1e-12 * (-1 if m.group(1) == "m" else 1)
                pts.append((x, val * 1e-15))
        if len(pts) != 25:
            raise MeasureError(f"cp_linearity: {len(pts)} charge points for {s}, not 25")
        pts.sort()
        up, dn = need(figs, [f"icp_up_{s}_{LIN_V}_ua", f"icp_dn_{s}_{LIN_V}_ua"], "cp_linearity")
        out[s] = (np.array([p[0] for p in pts]), np.array([p[1] for p in pts]), 0.5 * (up + dn) * 1e-6)
    return out


def charge_curve_for(lin, icp):
    """The charge curve at a pump current icp, between the deck's code-0 and code-15 curves: each taken
    per unit of its own Icp (a time), mixed by where icp lies between their currents, times icp."""
    x0, q0, i0 = lin["c0"]
    x1, q1, i1 = lin["c15"]
    if not np.allclose(x0, x1):
        raise MeasureError("cp_linearity: the two curves are not on the same offsets")
    w = min(1.0, max(0.0, (icp - i0) / (i1 - i0)))
    return x0, icp * ((1 - w) * q0 / i0 + w * q1 / i1)


# ---------------------------------------------------------------- the loop's gain under the modulator's dither

def effective_pump(offsets, q, dt_mash, h=20e-12):
    """The pump's gain as the loop sees it under the modulator's dither (R-4): the mean charge per
    cycle over the modulator's phase distribution, Q(x) = mean_k q(x + dt_k), its zero x0 (the loop's
    static offset: where the mean charge is zero) and its slope dQ/dx there (A: the effective Icp, since
    an ideal pump gives q = Icp x). offsets, q: a measured charge curve (s, C); dt_mash: the divider
    edge's modulator phase each cycle (s, mash_phase). Returns (icp_eff, x0)."""
    offsets, q, dt = np.asarray(offsets), np.asarray(q), np.asarray(dt_mash)
    lo, hi = offsets[0] - dt.min() + h, offsets[-1] - dt.max() - h
    if not lo < hi:
        raise MeasureError("the modulator's phase spans more than the measured charge curve")
    mean_q = lambda x: float(np.mean(np.interp(x + dt, offsets, q)))
    grid = np.linspace(lo, hi, 97)
    vals = np.array([mean_q(x) for x in grid])
    up = np.nonzero((vals[:-1] <= 0) & (vals[1:] > 0))[0]
    if len(up) == 0:
        raise MeasureError("the mean charge over the modulator's phase has no zero inside the curve")
    a, b = grid[up[0]], grid[up[0] + 1]
    for _ in range(60):
        m = 0.5 * (a + b)
        a, b = (m, b) if mean_q(m) <= 0 else (a, m)
    x0 = 0.5 * (a + b)
    slope = (mean_q(x0 + h) - mean_q(x0 - h)) / (2 * h)
    if slope <= 0:
        raise MeasureError("the mean charge does not rise with the offset")
    return slope, x0


# ---------------------------------------------------------------- edge jitter: v_n / slew at the switching bias

EDGE_NOISE_F = (1e3, 1e11)     # Hz: each stage's .noise band; the node's own pole closes it inside
EDGE_TRAN_STEP = 2e-12         # s: the slew deck's step (~25 points over a 50 ps edge; it binds: at 3 ps the
                               # slews moved by up to 4.6 %, commit eeff281)
EDGE_TRAN_STOP = 12.5e-9       # s: the fdiv rise after EDGE_T0 (modulus 16: 8.4 ns a cycle, ~11.3 ns at tt,
                               # ~10.4-11.0 at ff/ss), the dn edge it sets ~0.3 ns later and the up edge
                               # of the ref edge at ~6.1 ns (15 ns added only a second up edge: commit
                               # eeff281, docs/cost.md)
EDGE_T0 = 3e-9                 # s: div2 and the mmd running (div2 kicked at 0.2 ns)
KIT_LIB = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
FLOP = "sg13g2_dfrbp_1"
MODEL_TOKENS = re.compile(r"^(sg13_lv_nmos|sg13_lv_pmos|rppd|rsil|rhigh|cap_cmim)$", re.I)


def subckt_devices(text, cell):
    """{name: (nodes, model, params)} of the device lines of one subcircuit in a netlist text
    (continuation lines joined), names and nodes lower case."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, re.I | re.M | re.S)
    if not m:
        raise MeasureError(f"no subcircuit {cell}")
    out = {}
    for line in m.group(0).splitlines()[1:-1]:
        tok = line.split()
        if not tok or tok[0][0] in "*.$" or not tok[0].lower().startswith("x"):
            continue
        k = next((i for i, t in enumerate(tok) if MODEL_TOKENS.match(t)), None)
        if k is None:
            continue
        out[tok[0].lower()] = ([t.lower() for t in tok[1:k]], tok[k], " ".join(tok[k + 1:]))
    return out


def rail(node):
    """A device's rail node as the stage deck names it (vdd, or 0 for vss)."""
    return "vdd" if node in ("vdd",) else "0"


# Edge paths: each stage is a node of the path and the devices that drive it, held at its switching
# bias by a noiseless source on the stage's input (inp, relative to rel when given). fixed: other
# nodes held at a voltage (a number, "vdd", "0", a bias net of the deck, or ("cm", p, n): the mean of
# two of the stage's nodes, a noiseless B source). loads: (cell, node): the devices of that cell whose
# gate is on that node, hung on the stage's output as gate loads (drain and source at their bulk).
def _flop_stages(q_node, q_loads):
    """The kit flip-flop's CLK-to-output path for a rising output on a rising CLK: CLK -> clkneg ->
    clkpos (opens the slave's transmission gate) -> net5 -> net1 -> Q, or net5 -> Q_N."""
    inv = lambda d, out, inp, loads: {"cell": FLOP, "devices": d, "out": out, "inp": inp, "loads": loads,
                                      "fixed": {"reset_b": "vdd"}}
    st = [inv(["xn2", "xp2"], "clkneg", "clk", [(FLOP, "clkneg")]),
          inv(["xn3", "xp3"], "clkpos", "clkneg", [(FLOP, "clkpos")]),
          {"cell": FLOP, "devices": ["xn8", "xp8", "xn9", "xp9"], "out": "net5", "inp": "net6",
           "fixed": {"clkpos": "vdd", "clkneg": "0", "reset_b": "vdd"}, "loads": [(FLOP, "net5")]}]
    if q_node == "q_n":
        st.append(inv(["xn14", "xp14"], "q_n", "net5", q_loads))
    else:
        st += [inv(["xn15", "xp15"], "net1", "net5", [(FLOP, "net1")]),
               inv(["xn16", "xp16"], "q", "net1", q_loads)]
    return st


def flop_instances(text, cell):
    """{instance: {pin: net}} of the kit flip-flops (FLOP) in a subcircuit, pins as the kit names them."""
    pins = ["q", "q_n", "clk", "d", "reset_b", "vdd", "vss"]
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", re.sub(r"\n\+", " ", text), re.I | re.M | re.S)
    if not body:
        raise MeasureError(f"no subcircuit {cell}")
    out = {}
    for line in body.group(0).splitlines():
        tok = line.lower().split()
        if len(tok) == 9 and tok[0].startswith("x") and tok[-1] == FLOP:
            out[tok[0]] = dict(zip(pins, tok[1:8]))
    return out


def channel_stage(devs, out):
    """The devices channel-connected to node out (through drain and source, not past the rails) and
    the nets on their gates: the gate that drives out."""
    found, nodes, todo = set(), {out}, [out]
    while todo:
        n = todo.pop()
        for name, (nd, model, _) in devs.items():
            if name in found or "mos" not in model.lower() or n not in (nd[0], nd[2]):
                continue
            found.add(name)
            for m in (nd[0], nd[2]):
                if m not in nodes and m not in ("vdd", "vss"):
                    nodes.add(m)
                    todo.append(m)
    return sorted(found), sorted({devs[d][0][1] for d in found})


def pfd_path(c, port, clk_top):
    """The edge path from a PFD flop's clock to the pfd's output port (upb or dn, the nets on the
    pump's out-side switches), read from the pfd subcircuit: the flop's stages, and the gate between
    the flop and the port if there is one (its other inputs held at the level they have at the edge,
    ("tran", node): read from the slew deck). Returns (stages, slew-deck nodes)."""
    text = c.netlist.read_text()
    flops = flop_instances(text, "pfd")
    if len(flops) != 2:
        raise MeasureError(f"pfd: {len(flops)} {FLOP} instances, not 2")
    devs = subckt_devices(text, "pfd")
    direct = [(i, pin) for i, nets in flops.items() for pin in ("q", "q_n") if nets[pin] == port]
    if direct:
        (inst, pin), gate = direct[0], None
        flop_net = port
    else:
        names, gates = channel_stage(devs, port)
        drivers = [(i, pin, g) for g in gates for i, nets in flops.items() for pin in ("q", "q_n") if nets[pin] == g]
        if not names or len(drivers) != 1:
            raise MeasureError(f"pfd: {port} is neither a flop's output nor one gate from exactly one")
        inst, pin, flop_net = drivers[0]
        gate = {"cell": "pfd", "devices": names, "out": port, "inp": flop_net,
                "fixed": {g: ("tran", f"xpfd.{g}") for g in gates if g != flop_net},
                "loads": [("pfd", port), ("cp", port)]}
    clk = flops[inst]["clk"]
    if {"ref": "ref", "fb": "fdiv"}.get(clk) != clk_top:
        raise MeasureError(f"pfd: the flop driving {port} is clocked by {clk}, not by the expected input")
    stages = _flop_stages(pin, [("pfd", flop_net)] + ([] if gate else [("cp", port)]))
    nodes = [clk_top, f"xpfd.{inst}.clkneg", f"xpfd.{inst}.clkpos", f"xpfd.{inst}.net5"]
    nodes += [f"xpfd.{inst}.net1"] if pin == "q" else []
    if gate:
        stages.append(gate)
        nodes += [f"xpfd.{flop_net}", port]
    else:
        nodes.append(port)
    return stages, nodes


def edge_paths(c):
    """The three edge paths whose jitter enters S_en, with the transient node of each stage (for its
    slew) in the slew deck: the retimed fdiv (mmd_cml's CML-to-CMOS OTA and inverter, then the
    retiming flip-flop into the PFD's fb and the MASH's clock pins), and from each PFD flop's clock
    to the net on the pump's out-side switch (upb for up, dn for dn: pfd_path reads the pfd)."""
    ota = ["xnb", "xnen", "xlt", "xl1", "xl2", "xp1", "xp2", "xp3", "xp4", "xn1", "xn2", "xpu"]
    fdiv = [{"cell": "mmd_cml", "devices": ota, "out": "a", "inp": "yp", "rel": "yn",
             "fixed": {"yn": "ycm", "ib": "ibm", "en": "vdd"}, "loads": [("mmd_cml", "a")]},
            {"cell": "mmd_cml", "devices": ["xi1p", "xi1n"], "out": "outp", "inp": "a", "fixed": {},
             "loads": [("mmd_cml", "outp"), ("mmd_cmos", "ck"), (FLOP, "clk")]}]
    fdiv += _flop_stages("q", [(FLOP, "clk"), (FLOP, "clk")])
    # the path's nodes in the slew deck: the first stage's input, then each stage's output (the
    # transmission-gate stage is timed by clkpos, its input in this list)
    fdiv_nodes = ["ydiff", "xmmd.x0.a", "xmmd.o0", "xmmd.xrt.clkneg", "xmmd.xrt.clkpos", "xmmd.xrt.net5",
                  "xmmd.xrt.net1", "fdiv"]
    return {"fdiv": (fdiv, fdiv_nodes), "up": pfd_path(c, "upb", "ref"), "dn": pfd_path(c, "dn", "fdiv")}


def _cell_text(c, cell):
    if cell.lower().startswith("sg13g2_"):
        return (Path(pdk_dir()) / KIT_LIB).read_text()
    return c.netlist.read_text()


def stage_lines(c, k, st, vin):
    """Deck lines of one stage (prefix s<k>_), its input source at vin (V, relative to rel if given)."""
    devs = subckt_devices(_cell_text(c, st["cell"]), st["cell"])
    pre = f"s{k}_"
    fixed = {n.lower(): v for n, v in st["fixed"].items()}

    def node(n):
        if n in ("vdd",):
            return "vdd"
        if n in ("vss", "0", "gnd"):
            return "0"
        if n in fixed and isinstance(fixed[n], str) and not fixed[n].startswith("cm"):
            return {"vdd": "vdd", "0": "0"}.get(fixed[n], fixed[n])
        return pre + n
    lines = []
    for name in st["devices"]:
        if name not in devs:
            raise MeasureError(f"{st['cell']}: no device {name}")
        nodes, model, params = devs[name]
        lines.append(f"x{pre}{name} " + " ".join(node(n) for n in nodes) + f" {model} {params}")
    for n, v in fixed.items():
        if isinstance(v, tuple) and v[0] == "tran":
            raise MeasureError(f"{st['cell']}: the level of {n} at the edge was not read from the slew deck")
        if isinstance(v, tuple):
            lines.append(f"B{pre}{n} {pre}{n} 0 V=(v({pre}{v[1]})+v({pre}{v[2]}))/2")
        elif not isinstance(v, str):
            lines.append(f"V{pre}{n} {pre}{n} 0 {v:.6f}")
    outs = st["out"] if isinstance(st["out"], tuple) else (st["out"],)
    used = {n for name in st["devices"] for n in devs[name][0]}
    for n in [st["inp"], *outs]:
        if n not in used:
            raise MeasureError(f"{st['cell']}: node {n} of the stage reaches none of its devices")
    ref = node(st["rel"]) if st.get("rel") else "0"
    lines.append(f"V{pre}in {node(st['inp'])} {ref} dc {vin:.6f} ac 0")
    j = 0
    for cell, gate in st["loads"]:
        on = [gate.lower()] if gate.lower() in outs else outs      # a load named by an output goes there only
        for name, (nodes, model, params) in subckt_devices(_cell_text(c, cell), cell).items():
            if cell == st["cell"] and name in st["devices"]:
                continue
            if "mos" not in model.lower() or nodes[1] != gate.lower():
                continue
            r = rail(nodes[3])
            for o in on:
                j += 1
                lines.append(f"x{pre}ld{j} {r} {pre}{o} {r} {r} {model} {params}")
    for ln in st.get("extra", []):
        lines.append(ln.format(**{o: pre + o for o in outs}, pre=pre))
    return lines


def _out_expr(k, st):
    o = st["out"]
    return f"v(s{k}_{o[0]},s{k}_{o[1]})" if isinstance(o, tuple) else f"v(s{k}_{o})"


def stage_noise(c, tag, stages, nets, sweep):
    """Each stage held at its switching bias: its input swept (DC) to the value that puts its output at
    its crossing level (vdd/2; 0 for a differential output), then .noise there. nets: extra deck lines
    (bias, fixed nets). Returns per stage (f, S_out, S_in): the output's and the input-referred
    one-sided noise voltage (V^2/Hz) on a log grid over EDGE_NOISE_F; and the input values.
    The stages share only the deck's ideal sources and bias nets (on gates), so all of them are swept
    in one DC sweep: each stage's input is a noiseless source at lo + (hi - lo) x, x swept 0 to 1 in
    1200 steps, the grid each stage's own sweep had; one sweep of the deck instead of one a stage
    (the same switching biases at ~1/4 of the CPU, commit eeff281: docs/cost.md)."""
    lines = [c.vsrc(), nets, "Vswp swp 0 0"]
    for k, st in enumerate(stages):
        lo, hi = sweep(st)
        src = stage_lines(c, k, st, 0.5 * c.vdd)
        at = [i for i, ln in enumerate(src) if re.fullmatch(rf"Vs{k}_in \S+ \S+ dc \S+ ac 0", ln)]
        if len(at) != 1:
            raise MeasureError(f"{tag} stage {k}: no input source line to sweep")
        n_pos, n_neg = src[at[0]].split()[1:3]
        src[at[0]] = f"Bs{k}_in {n_pos} {n_neg} V={lo:.4f}+({hi:.4f}-{lo:.4f})*v(swp)"
        lines += src
    # Sparse 1.3, named: a trial with KLU was no faster on these sweeps (commit 43cfa6e: docs/cost.md)
    lines.append(".options sparse\n.control")
    # the bias nets the stages take (a bias block that is off leaves them near 0 V and the stage
    # starved: its noise would be read at the wrong bias): each must sit at a diode's voltage
    bias = sorted({v for st in stages for v in st["fixed"].values() if isinstance(v, str) and v.startswith("ib")})
    lines += ["op"] + [f"let b_{b} = v({b})\necho \"bias_{b} = $&b_{b}\"" for b in bias] + ["destroy all"]
    lines += ["dc Vswp 0 1 %.10g" % (1 / 1200), "wrdata dc.txt " + " ".join(_out_expr(k, st) for k, st in enumerate(stages)),
              "destroy all", ".endc"]
    figs, work = c.run(f"{tag}_dc", "\n".join(lines), f"edge stages ({tag}): DC sweeps")
    for b, v in zip(bias, need(figs, [f"bias_{b}" for b in bias], f"{tag}_dc")):
        if v < 0.2:
            raise MeasureError(f"{tag}: bias net {b} at {v:.3f} V: the bias block is not running")
    vin = []
    d = np.loadtxt(work / "dc.txt", ndmin=2)
    if d.shape[1] != 2 * len(stages) or d.shape[0] < 1000:
        raise MeasureError(f"{tag}_dc: the sweep wrote {d.shape[0]} rows of {d.shape[1]} columns")
    for k, st in enumerate(stages):
        lo, hi = (float(f"{v:.4f}") for v in sweep(st))
        x, y = lo + (hi - lo) * d[:, 2 * k], d[:, 2 * k + 1]
        level = 0.0 if isinstance(st["out"], tuple) else 0.5 * c.vdd
        sg = np.sign(y - level)
        i = np.nonzero(sg[:-1] != sg[1:])[0]
        if len(i) != 1:
            raise MeasureError(f"{tag} stage {k} ({st['out']}): output crosses {level:.2f} V {len(i)} times in the sweep")
        i = int(i[0])
        vin.append(float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])))
    lines = [c.vsrc(), nets]
    for k, st in enumerate(stages):
        lines += stage_lines(c, k, st, vin[k])
    lines.append(SPARSE + "\n.control")
    for k, st in enumerate(stages):
        lines += [f"noise {_out_expr(k, st)} Vs{k}_in dec 10 {EDGE_NOISE_F[0]:.3e} {EDGE_NOISE_F[1]:.3e}",
                  f"wrdata noise_{k}.txt noise1.onoise_spectrum noise1.inoise_spectrum", "destroy all"]
    lines.append(".endc")
    _, work = c.run(f"{tag}_noise", "\n".join(lines), f"edge stages ({tag}): .noise at the switching bias")
    out = []
    for k in range(len(stages)):
        d = np.loadtxt(work / f"noise_{k}.txt")
        so, si = d[:, 1] ** 2, d[:, 3] ** 2
        if not (np.all(np.isfinite(so)) and np.all(so > 0) and np.all(np.isfinite(si)) and np.all(si > 0)):
            raise MeasureError(f"{tag} stage {k}: no finite noise")
        out.append((d[:, 0], so, si))
    return out, vin


def edge_sequence_noise(f_st, s_out, s_in, sr_out, sr_in, f_sample, f):
    """One stage's share of an edge's timing noise, the edge sampled at f_sample (v_n / slew rule):
        S_t(f)  = (1/2) S_in(f) / SR_in^2  +  sigma_hf^2 / f_sample     two-sided s^2/Hz, |f| < f_sample/2
        sigma_hf^2 = integral from f_sample/2 up of S_out df / SR_out^2
    The noise inside the sampled edge's Nyquist band is read at the stage's input (a slow noise shifts
    the stage's threshold against its input's edge: input-referred over the input's slew); the noise
    above it is read at the output over the output's slew, and folds into the band as a white sequence
    (the lecture's ref/divider jitter example, slides 62-63: a white jitter sigma gives sigma^2 T).
    Returns (S_t at f, sigma_hf^2, the in-band variance from 10 kHz to f_sample/2)."""
    hi = f_st >= f_sample / 2
    var_hf = float(np.trapezoid(s_out[hi], f_st[hi])) / sr_out ** 2
    low = np.exp(np.interp(np.log(f), np.log(f_st), np.log(s_in))) / sr_in ** 2
    band = (f_st >= 1e4) & (f_st <= f_sample / 2)
    var_in = float(np.trapezoid(s_in[band], f_st[band])) / sr_in ** 2
    return 0.5 * low + var_hf / f_sample, var_hf, var_in


def crossing_slew(t, v, level, t_before):
    """(time, |dv/dt|) of v's last crossing of level before t_before."""
    s = np.sign(v - level)
    i = np.nonzero((s[:-1] != s[1:]) & (t[1:] <= t_before))[0]
    if len(i) == 0:
        return None
    i = int(i[-1])
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    j = slice(max(i - 1, 0), i + 3)
    slew = abs(np.polyfit(t[j], v[j], 1)[0])
    return tc, slew


def edge_slews(c, f_lo, code):
    """The slew of each edge-path node at its crossing, from one transient: div2 driven at the
    contract's least tank swing (0.4 V peak a side, antiphase sines at 2 f_lo about 0.65 V: div2 is
    AC-coupled, so the common mode does not matter) into the mmd at modulus 16 (p = 0) and its loads as
    in the loop; fdiv into the PFD's fb and one more kit flip-flop clock pin (the MASH); ref at
    f_lo / 16 through a kit AND gate; the pump at the code, out held at vmid; everything biased by the
    transistor bias block. Returns {path: [(node, mean slew V/s)]}, the mean of Y's common mode in
    mmd_cml (V) over the run's second half, and {node: "vdd" or "0"}: the level of a gate's other
    inputs at the edge (edge_paths' ("tran", node) entries). Cost: 12.5 ns at EDGE_TRAN_STEP, ~6300
    steps of div2 + mmd + PFD + pump + bias, ~2 min of one core."""
    paths = edge_paths(c)
    t_ref = 16 / f_lo
    conn = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ib": "ibp", "fast": "0", "hold": "0",
            "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi", "vdd": "vdd", "vss": "0"}
    conn.update(bits(code, c.trim_ports()))
    lines = [c.vsrc(), f"Vhi hi 0 {c.vdd}", f".include {ROOT / 'blocks' / 'mmd.sp'}", f"Vo o 0 {VMID}",
             bias_lines(c, "b", ib_cml0="ibd", ib_cml1="ibm", ib_cp="ibp", vmid="vmidb"),
             f"Vinp inp 0 sin(0.65 0.4 {2 * f_lo:.6e} 0 0 0)", f"Vinn inn 0 sin(0.65 0.4 {2 * f_lo:.6e} 0 0 180)",
             c.inst("Xdiv2", "div2", {"inp": "inp", "inn": "inn", "ip": "ip", "in": "in", "qp": "qp", "qn": "qn",
                                      "ib": "ibd", "en": "hi", "vdd": "vdd", "vss": "0"}),
             "XLip 0 ip 0 0 sg13_lv_nmos w=12u l=0.13u ng=4", "XLin 0 in 0 0 sg13_lv_nmos w=12u l=0.13u ng=4",
             "XLqp 0 qp 0 0 sg13_lv_nmos w=12u l=0.13u ng=4", "XLqn 0 qn 0 0 sg13_lv_nmos w=12u l=0.13u ng=4",
             "Ikd ip 0 PULSE(0 200u 0.2n 10p 10p 300p)",
             "Xmmd ip in 0 0 0 0 0 fdiv ibm hi vdd 0 mmd",
             "* mmd_cml's latches given a side (its preset: Q = 1, M = 0): from a balanced operating point a",
             "* noiseless run can hold its divide-by-two in a small-swing mode at the clock's rate (ss, the",
             "* extracted div2: no fdiv edge in 15 ns; a 200 uA kick into Y at 4 ns ends it at once)",
             f".ic v(xmmd.x0.yp)={c.vdd} v(xmmd.x0.yn)={c.vdd - 0.5} v(xmmd.x0.xp)={c.vdd} v(xmmd.x0.xn)={c.vdd - 0.5}"
             f" v(xmmd.x0.zp)={c.vdd - 0.5} v(xmmd.x0.zn)={c.vdd} v(xmmd.x0.mp)={c.vdd - 0.5} v(xmmd.x0.mn)={c.vdd}",
             "Xmash fq fqb fdiv hi hi vdd 0 sg13g2_dfrbp_1",
             c.inst("Xpfd", "pfd", {"ref": "ref", "fb": "fdiv", "rst": "prst", "locked": "0", "up": "up", "upb": "upb", "dn": "dn",
                                    "dnb": "dnb", "win": "win", "vdd": "vdd", "vss": "0"}),
             "* the PFD held in rst until 3 ns, as the logic holds it before a release: both flops start reset, so",
             "* the first edges set them (from the operating point a flop may start set, and the reset it then",
             "* starts at the first ref edge, ~1.4 ns at ss, swallowed fdiv's first edge)",
             f"Vprst prst 0 PWL(0 {c.vdd} 3n {c.vdd} 3.02n 0)",   # the reset lifts ~1.3 ns later at ss
             c.inst("Xcp", "cp", conn), "Cwin win 0 5f",
             f"Vref refi 0 PULSE(0 {c.vdd} 6n 50p 50p {t_ref / 2 - 50e-12:.6e} {t_ref:.6e})",
             "Xgr ref refi hi vdd 0 sg13g2_and2_1"]
    tran = {v[1] for _, (sts, _) in paths.items() for st in sts for v in st["fixed"].values()
            if isinstance(v, tuple) and v[0] == "tran"}
    nodes = sorted({n for _, (_, ns) in paths.items() for n in ns if n != "ydiff"} | {"xmmd.x0.yp", "xmmd.x0.yn"} | tran)
    lines += ["* Sparse 1.3 and gmin stepping, as this deck was measured with: the operating point sets the CMOS",
              "* cells' and the retiming flop's start state (.ic presets only mmd_cml's latches), and so the fdiv",
              "* edge the slews are read on (source stepping moved the ff figures, commit 43cfa6e: docs/cost.md)",
              ".options sparse",
              "* only the nodes that wrdata writes are kept: the same solution",
              ".save " + " ".join(f"v({n})" for n in nodes),
              ".control", f"tran 1p {EDGE_TRAN_STOP:.4e} 0 {EDGE_TRAN_STEP:.3g}",
              "wrdata edges.txt " + " ".join(f"v({n})" for n in nodes), ".endc"]
    body = "\n".join(lines)
    body = kit_cells(c, body + " sg13g2_dfrbp_1") + body          # mmd.sp's retiming flop too
    _, work = c.run("edge_slews", body, "edge slews: div2 (least swing) -> mmd -> PFD + pump")
    d = np.loadtxt(work / "edges.txt")
    t = d[:, 0]
    v = {n: d[:, 2 * i + 1] for i, n in enumerate(nodes)}
    late = t > EDGE_TRAN_STOP / 2
    ycm = float(np.mean(0.5 * (v["xmmd.x0.yp"] + v["xmmd.x0.yn"])[late]))
    mid = 0.5 * c.vdd
    levels = {}
    v["ydiff"] = v["xmmd.x0.yp"] - v["xmmd.x0.yn"] + mid       # Y's differential output, crossing at mid
    out = {}
    for path, (_, ns) in paths.items():
        last = v[ns[-1]]
        rising = path != "up"                      # upb falls as the up switch closes
        s = np.sign(last - mid)
        edge = np.nonzero(((s[:-1] < s[1:]) if rising else (s[:-1] > s[1:])) & (t[1:] > EDGE_T0))[0]
        if len(edge) == 0:
            raise MeasureError(f"edge_slews: no {'rising' if rising else 'falling'} {ns[-1]} edge after {EDGE_T0 * 1e9:.0f} ns")
        per = []
        for i in edge:
            t_b, row = t[i + 1] + 1e-15, []
            for n in reversed(ns):
                cs = crossing_slew(t, v[n], mid, t_b)
                if cs is None or t_b - cs[0] > 1e-9:
                    raise MeasureError(f"edge_slews: {n} has no crossing within 1 ns before the next stage's")
                t_b = cs[0] + 1e-15
                row.append(cs[1])
            per.append(row[::-1])
        out[path] = list(zip(ns, np.mean(per, axis=0)))
        # a gate's other inputs: the rail they sit nearest at the path's edge (the first one)
        t_e = t[edge[0] + 1]
        for n in tran:
            levels[n] = "vdd" if float(np.interp(t_e, t, v[n])) > mid else "0"
    return out, ycm, levels


def edge_jitter(c, f_lo, code, f):
    """The retimed fdiv's and each PFD flop's edge jitter at the corner, by the v_n / slew rule: each
    stage of the edge's path (edge_paths) is held at its switching bias (its input at the DC value
    that puts its output at its crossing level, the stage loaded as in the block) and .noise gives its
    output's and its input-referred noise voltage; the slews of its input and output nodes at their
    crossings come from one transient (edge_slews); stages add in power (edge_sequence_noise: each edge
    is sampled once a reference period). At the DC switching bias a CMOS stage has its full
    small-signal gain, so the output-referred part counts gain x kT/C rather than the noise integrated
    over the edge's own transition time: an estimate on the high side.
    Returns {path: {"sigma": rms s (10 kHz up), "sigma_hf": s, "stages": [(node, sigma s)],
    "s_t": two-sided S_t (s^2/Hz) at f}}."""
    slews, ycm, levels = edge_slews(c, f_lo, code)
    nets = "\n".join([f"Vhi hi 0 {c.vdd}", bias_lines(c, "b", ib_cml1="ibm"), f"Vycm ycm 0 {ycm:.6f}"])
    res = {}
    for path, (stages, _) in edge_paths(c).items():
        for st in stages:
            st["fixed"] = {n: (levels[v[1]] if isinstance(v, tuple) and v[0] == "tran" else v)
                           for n, v in st["fixed"].items()}
        sweep = lambda st: (-0.15, 0.15) if st.get("rel") else (0.25 * c.vdd, 0.75 * c.vdd)
        sv, _ = stage_noise(c, f"edge_{path}", stages, nets, sweep)
        sr = [x[1] for x in slews[path]]
        s_t, var_hf, var_all, rows = np.zeros(len(f)), 0.0, 0.0, []
        for k, (fn, so, si) in enumerate(sv):
            st_k, hf, inb = edge_sequence_noise(fn, so, si, sr[k + 1], sr[k], 1 / T_REF, f)
            s_t += st_k
            var_hf += hf
            var_all += hf + inb
            rows.append((slews[path][k + 1][0], math.sqrt(hf + inb), sr[k + 1]))
        res[path] = {"sigma": math.sqrt(var_all), "sigma_hf": math.sqrt(var_hf), "stages": rows, "s_t": s_t}
    return res


# ---------------------------------------------------------------- div2's own noise at the LO

DIV2_COUPLING = 0.87      # share of the tank's swing that reaches div2's clock gates (blocks/div2.sp: 300 fF MIM
                          # against ~45 fF of gates)
DIV2_VB = 120 / 180       # div2's clock-gate bias vb as a share of vdd (its rppd ratio, blocks/div2.sp)


def div2_master(text):
    """The devices of div2's master latch (output I) and its bias, found by their nets, so that the
    schematic and the extracted netlist (other device names, stripes as m) give the same stage: the
    transistors with a channel end on the master's tail or inner nets (tm, mt, mh), the bias diode
    (drain and gate on ib), the enable switch (gate en) and the load resistors from vdd to ip and in."""
    out = []
    for name, (nodes, model, _) in subckt_devices(text, "div2").items():
        if "mos" in model.lower():
            d, g, s = nodes[:3]
            if {d, s} & {"tm", "mt", "mh"} or (d == g == "ib") or g == "en":
                out.append(name)
        elif model.lower() == "rppd" and set(nodes[:2]) in ({"vdd", "ip"}, {"vdd", "in"}):
            out.append(name)
    if len(out) != 11:
        raise MeasureError(f"div2: {len(out)} devices found for the master latch and its bias, not 11: {out}")
    return out


def div2_stage(tank_peak, vdd, devices):
    """div2's master latch (output I; devices from div2_master) held at its switching bias: tracking
    (the clock at the tank's peak through the coupling, gp = vb + a, gn = vb - a), its data pair (Q)
    swept until I's differential output crosses zero, Q's common mode equal to I's (a noiseless B
    source: the slave is the same latch). Loaded as in the loop: the slave's data gates, mmd_cml's clock
    pairs on each side (8 um) and 12 um of lv NMOS gate on each output (the LO buffer's input, as the
    tuning bench)."""
    a = DIV2_COUPLING * tank_peak
    vb = DIV2_VB * vdd
    return {"cell": "div2", "devices": devices,
            "out": ("ip", "in"), "inp": "qp", "rel": "qn",
            "fixed": {"qn": ("cm", "ip", "in"), "gp": vb + a, "gn": vb - a, "ib": "ibd", "en": "vdd"},
            "loads": [("div2", "ip"), ("div2", "in"), ("mmd_cml", "ckp")],
            "extra": ["x{pre}llp 0 {ip} 0 0 sg13_lv_nmos w=12u l=0.13u ng=4",
                      "x{pre}lln 0 {in} 0 0 sg13_lv_nmos w=12u l=0.13u ng=4"]}


def div2_noise(c, band, vtune, f_lo, f):
    """div2's own phase noise at the LO (two-sided rad^2/Hz at offsets f), which the VCO's noise deck
    leaves out: its master latch at its switching bias (div2_stage), .noise there, and the slew of I's
    differential output at its zero crossings in the VCO's ISF transient of the same point (VCO + coil
    + div2 + bias at 200 steps a cycle, vco_isf: run before this). Both of I's crossings carry the
    jitter, so the edge is sampled at 2 f_LO (edge_sequence_noise); at the LO
        S_phi,LO(f) = (2 pi f_LO)^2 S_t(f)
    Returns (S_phi,LO at f, info: sigma rms s, slew V/s, tank peak V)."""
    work = c.dir / f"isf_b{band}_v{vtune:.4f}"
    if not (work / "vco_0.txt").exists():
        raise MeasureError(f"div2_noise: no ISF transient in {work.name} (vco_isf runs first)")
    d = np.loadtxt(work / "vco_0.txt")
    t, vi, vp = d[:, 0], d[:, 3], d[:, 5]
    keep = (t > ISF_START) & (t < ISF_START + ISF_SPACING / (2 * f_lo))     # before the first kick
    tk, vk = t[keep], vi[keep]
    i = np.nonzero(np.sign(vk[:-1]) != np.sign(vk[1:]))[0]
    if len(i) < 4:
        raise MeasureError(f"div2_noise: I does not toggle in {work.name}")
    slew = float(np.median(np.abs((vk[i + 1] - vk[i]) / (tk[i + 1] - tk[i]))))
    tank_peak = 0.5 * float(np.max(vp[keep]) - np.min(vp[keep]))
    st = div2_stage(tank_peak, c.vdd, div2_master(c.netlist.read_text()))
    nets = "\n".join([f"Vhi hi 0 {c.vdd}", bias_lines(c, "b", ib_cml0="ibd")])
    (fn, so, si), = stage_noise(c, f"div2noise_b{band}_v{vtune:.4f}", [st], nets, lambda s: (-0.15, 0.15))[0]
    s_t, var_hf, var_in = edge_sequence_noise(fn, so, si, slew, slew, 2 * f_lo, f)
    return (2 * np.pi * f_lo) ** 2 * s_t, {"sigma": math.sqrt(var_hf + var_in), "slew": slew, "tank_peak": tank_peak}
