#!/usr/bin/env python3
"""MEELO loop bench: the whole synthesizer on transistors, with the MASH RTL in ngspice's d_cosim.

Architecture section 6, design review DR-1, DR-2, DR-8 and R-3, R-5, R-7. One transient of the loop deck
(benches/loop.sp around blocks/pll.sp) at the corner, with the one TMAX of benches/tmax.inc, from the
operating point with every loop-filter node held at the trial vtune, the divider's latches given a side,
and the tank, the coil and every net of vco and div2 on their settled orbit (tank_start: a VCO + coil +
div2 + bias deck run ORBIT_RUN at the first guess's band and vtune; with a behavioural VCO or div2, a
100 mV kick across the tank about its common mode in oscillation, measured by the first guess). The
pump's hold is low from the operating point on, so its bias runs through the whole pre-roll (R-5); the
PFD is in reset and the filter forced until the release.

  1. Pre-roll and preset, open loop: vtune forced through 1 kohm (which keeps the varactor's ripple on C3,
     as in the loop), the pump's output and the filter's inner nodes through 1 ohm, from one bench source.
     After the start-up (START, 10 ns) the LO is measured from the tank's zero crossings over 8 ns, the source
     moves (secant, then inverse quadratic steps; the band steps if the channel lies outside the window:
     next_trial), and so on in the same transient until the LO is within 10 ppm of N f_ref and agrees
     within DRIFT_PPM with a reading at the same vtune just before it (settled). The band,
     vtune and slope to start from are measured first on VCO + coil + div2 + bias (first_guess), so the
     deck starts in its band and the search spends its readings on vtune alone.
  2. Trim, pump curve and local slope: the pump's trim code is the one the logic sets for the first
     guess's band (trim = table[band], rtl/regs.sv via model/trimtable.py, as the budget takes it), set
     from the operating point, so the pump's bias runs unchanged through the pre-roll. At that code
     and the first guess's vtune the PFD + pump's net charge a cycle is measured against the offset
     (7 offsets over +-1.2 ns, pump_curve): the model takes it, and the pump's static offset under
     the modulator's dither (pump_offset) is where the locked loop sits. K at the preset, for the model, from VCO + coil +
     div2 + bias at the corner, vtune +-15 mV about it (model/measure.py; the search's own secant is
     printed beside it); Icp at that code and the preset's vtune, measured at the corner.
  3. The step: the transient stops, the bench reads the fdiv edges so far, predicts the next ones from the
     twin's moduli, and places the first reference edge at one of them + the static offset (the
     pump's and the modulator's) + 200 ps. Only
     the PFD's reset and the forcing are released, half a reference period before it; then 40 cycles.

Judged (DR-1, R-3): no cycle slip, every raw phase error inside +-2 ns, and the pull-in follows the
model: the phase error less the modulator's T_LO * sum(y - F/2^20) (taken about the twin's long-run
mean) and less the drift of the measured pre-roll frequency falls from the step as the sampled loop of
model/trajectory.py does (same MASH sequence, same start edge, the measured Icp and pump curve, filter and
local K, the same pre-roll frequency), within the trajectory row's 20 %. vtune_error_pct compares vtune, sampled just
before each reference edge, with the model's (architecture section 5).

Run by signoff as a command bench (reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST, works in $SIGNOFF_DIR),
or by hand: model/loop.py --header H --netlist N --dir D [--behavioural vco,div2,...].
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mash  # noqa: E402  bit-exact twin of rtl/mash111.sv
import loopeq  # noqa: E402  the loop's equations (bandwidth, margin)
import measure  # noqa: E402  block measurements at the corner
import trajectory  # noqa: E402  the sampled loop
import trimtable  # noqa: E402  the logic's trim table
from ngshared import Session, SimulationError, run_in_process  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

F_REF = 75e6
T_REF = 1.0 / F_REF
LO_CHANNEL = 1897.344e6          # DECT carrier 0 (EU), middle of the 1.87-1.94 GHz range
STEP = 200e-12                   # the specification's phase step
PUMP_CURVE_OFFSETS = [x * 1e-9 for x in (-1.2, -0.6, -0.2, 0.0, 0.2, 0.6, 1.2)]
                                 # the PFD + pump's charge curve: the raw errors' span (+-1 ns of modulator
                                 # phase with the step), closer near zero where the reset overlap bends it
CYCLES = 40                      # reference cycles judged
PPM_TOL = 20.0                   # preset accuracy (DR-2); the search aims at half of it
WINDOW = (0.35, 0.80)            # vt_lo / vt_hi: the window the band logic keeps vtune in
RAW_WINDOW = 2e-9                # raw phase-error window (DR-1)
TRAJECTORY_TOL_PCT = 20.0        # the trajectory row's tolerance (vtune_follows_model)
LONG_RUN = 1 << 14               # twin cycles over which the modulator's mean phase is taken
START = 10e-9                    # the first reading: the deck starts on the tank's settled orbit
                                 # (tank_start), so only its fast nodes (the varactors' inner nodes, ~4
                                 # ns) and the move from the orbit's vtune to the start's remain; the
                                 # settling check (DRIFT_PPM) ends the search on a settled reading
                                 # (held open loop 60 ns after it, the LO within 1 ppm of the last
                                 # reading at tt / ss / ff: a scratch driver on commit c068ba1)
ORBIT_RUN = 100e-9               # the VCO + div2 deck's run before its state is taken: >= 4 tau of its
                                 # slowest nodes (the off bank bits' switch nodes ~20 ns, div2's gate
                                 # bias ~25 ns); at 100 ns they sit within 1-4 mV of the loop deck's
                                 # settled values (tt: a3/b3 1.120/1.127 V against ~1.125, vb 0.8134
                                 # against 0.8133; scratch runs recorded with commit 79d98d3)
DRIFT_PPM = 2.0                  # the search ends on a reading within this of the one before it at the
                                 # same vtune (a reading's own scatter ~0.5 ppm)
MEASURE = 8e-9                   # one frequency reading: zero crossings over 8 ns (~30 VCO periods)
R_FORCE_VTUNE = 1e3              # vtune's forcing resistor: >> C3's 15 ohm at f_VCO, tau with C3 ~3 ns
MOVE = 12e-9                     # most settling after vtune moves (3.7 tau of 1 kohm // 53 kohm with C3)
BAND_MOVE = 60e-9                # most settling after a band change (the bank's switch nodes), 20 ns at least
MOVE_MIN = 6e-9                  # least settling after a move; between, until vtune's mean over the last
SETTLE_CHUNK = 2e-9              # 2 ns is within a quarter of the preset tolerance of the source
                                 # (PPM_TOL / 4 at the slope in use)
MIN_SLOPE_DV = 0.003             # readings closer than this give no slope (~1 ppm a reading: < 2 %)
SLOPE_SPAN = 0.06                # readings this far from the preset serve its local slope
MAX_TRIALS = 16                  # preset readings, by count
KICK = 0.05                      # with a behavioural VCO or div2 (no orbit to start from): +-50 mV
                                 # across the tank about its common mode in oscillation
LATCH_SWING = 0.4                # latch presets: the load's side at vdd, the other this far below
MASH_RESET_END = 2.1e-9          # the MASH leaves reset at 2.05 ns; fdiv edges after it clock it
BAND_START = 8                   # the first probe of the band plan: the middle of the 16 codes
GUESS_BANDS = 4                  # bands the first guess may probe (VCO + div2 deck, ~6 s each)
BAND_ADDS_CAP = True             # a higher band code adds tank capacitance: lower frequency
K_GUESS_PPM_PER_V = 31600.0      # first slope guess: K_VCO ~120 MHz/V at the VCO
K_FLOOR_PPM_PER_V = 15800.0      # K_VCO's floor, 60 MHz/V at the VCO (DR-3): the search leaves a band
                                 # toward whose channel the measured slope falls below it
K_MIN_PPM_PER_V = 3000.0         # least slope the search uses (~11 MHz/V at the VCO): below it the
                                 # varactor is saturated and the channel is the next band's
BAND_STEP_PPM = 6600.0           # first guess of one band step at the LO, until the readings give it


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
        "i(vdd)", "v(up)", "v(dn)", "v(xpll.ip)", "v(xpll.in)", "v(win)", "v(cpout)", "v(xpll.ib_vco)",
        "v(xpll.ib_cp)", "i(v.xpll.vcps)"]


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


def subckt_body(text, name):
    """(ports, body lines with continuations joined) of a subcircuit, or None."""
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)\n(.*?)^\.ends", re.sub(r"\n\+", " ", text), re.I | re.M | re.S)
    if not m:
        return None
    return [t.lower() for t in m.group(1).split() if "=" not in t], m.group(2).splitlines()


def instance_of(text, parent, child):
    """(instance name, connections) of the first instance of child inside parent."""
    sub = subckt_body(text, parent)
    if sub:
        for line in sub[1]:
            words = [w.lower() for w in line.split() if "=" not in w]
            if words and words[0][0] == "x" and words[-1] == child.lower():
                return words[0], words[1:-1]
    raise RuntimeError(f"no {child} inside {parent}")


def loaded_pairs(text, name):
    """Differential pairs of a CML block's latch nets: nets with a load resistor to vdd, named X + 'p' and
    X + 'n' (a CMOS stage's PMOS-loaded nets are left to the operating point)."""
    ports, body = subckt_body(text, name)
    nets = set()
    for line in body:
        plain = [w.lower() for w in line.split() if "=" not in w]
        if not plain or plain[0][0] != "x":
            continue
        model, terms = plain[-1], plain[1:-1]
        if model in ("rppd", "rsil", "rhigh") and "vdd" in terms[:2]:
            nets.update(t for t in terms[:2] if t != "vdd")
    return ports, sorted((n, n[:-1] + "n") for n in nets if n.endswith("p") and n[:-1] + "n" in nets)


def node_path(text, chain, net):
    """The loop deck's name of a net of the last block in chain ([(parent, child), ...] from pll down):
    mapped up through each instance while it is a port."""
    insts = [instance_of(text, p, c) for p, c in chain]
    level, name = len(chain), net
    while level > 0:
        ports = subckt_body(text, chain[level - 1][1])[0]
        if name not in ports:
            break
        name = insts[level - 1][1][ports.index(name)]
        level -= 1
    return ".".join(["xpll"] + [insts[i][0] for i in range(level)] + [name])


def latch_presets(text, vdd):
    """A side for every CML latch of div2 and mmd_cml, read from the corner's netlist (DR-2): the p net at
    vdd and the n net LATCH_SWING below, as node names of the loop deck. A latch has no preferred state;
    the operating point only needs it off its metastable point."""
    out = {}
    for chain in ([("pll", "div2")], [("pll", "mmd"), ("mmd", "mmd_cml")]):
        for pos, neg in loaded_pairs(text, chain[-1][1])[1]:
            out[node_path(text, chain, pos)] = vdd
            out[node_path(text, chain, neg)] = vdd - LATCH_SWING
    return out


def cmos_cell_presets(text, vdd):
    """A state for every CMOS cell of the mmd (mmd_cmos), as node names of the loop deck: its divided
    clock out low and its mb node high (modout low, no swallow pending). Each cell's slaves are static
    latches, which have two DC states, so the preset names one of them for the operating point, as it
    did for the dynamic cells this one replaced, whose Newton start without it went to gmin stepping
    (~4000 iterations; commit 656b0fa: docs/cost.md). The divider starts from this state as from any
    other (the pre-roll runs it for ~100 ns before the step)."""
    mmd, _ = instance_of(text, "pll", "mmd")
    ports, cell = subckt_body(text, "mmd_cmos")
    if "out" not in ports or not any("mb" in line.lower().split() for line in cell):
        raise RuntimeError("mmd_cmos has no out port or no mb node to preset")
    out = {}
    for line in subckt_body(text, "mmd")[1]:
        words = [w.lower() for w in line.split() if "=" not in w]
        if words and words[0][0] == "x" and words[-1] == "mmd_cmos":
            out[node_path(text, [("pll", "mmd")], words[1:-1][ports.index("out")])] = 0.0
            out[f"xpll.{mmd}.{words[0]}.mb"] = vdd
    if not out:
        raise RuntimeError("no mmd_cmos cell inside mmd")
    return out


def internal_nets(text, name):
    """The nets of a subcircuit's devices that are not its ports (nor ground)."""
    ports, body = subckt_body(text, name)
    nets = set()
    for line in body:
        words = [w.lower() for w in line.split() if "=" not in w]
        if not words or words[0][0] in "*.+":
            continue
        kind = words[0][0]
        if kind == "x":
            nets.update(words[1:-1])
        elif kind in "rcl":
            nets.update(words[1:3])
        elif kind == "m":
            nets.update(words[1:5])
    return sorted(nets - set(ports) - {"0"})


def orbit_nodes(text):
    """The nodes of the VCO + coil + div2 deck (model/measure.py's vco_deck: instances Xvco, Xl, Xdiv2, the
    tank tp/tn, div2's outputs ip/in/qp/qn) that the loop deck starts from, each with its loop deck name:
    the tank, the coil's inner node, div2's outputs and every inner net of vco and div2."""
    out = {}
    for port, deck_net in (("outp", "tp"), ("outn", "tn")):
        out[deck_net] = node_path(text, [("pll", "vco")], port)
    for port in ("ip", "in", "qp", "qn"):
        out[port] = node_path(text, [("pll", "div2")], port)
    coil, _ = instance_of(text, "pll", "coil")
    for net in internal_nets(text, "coil"):
        out[f"xl.{net}"] = f"xpll.{coil}.{net}"
    for block, deck_inst in (("vco", "xvco"), ("div2", "xdiv2")):
        inst, _ = instance_of(text, "pll", block)
        for net in internal_nets(text, block):
            out[f"{deck_inst}.{net}"] = f"xpll.{inst}.{net}"
    return out


class Bench:
    """The loop deck at one corner, in one run folder."""

    def __init__(self, header, netlist, workdir, behavioural=(), vdd=1.2, temp=27.0, corner="tt"):
        self.header = Path(header).resolve()
        self.workdir = Path(workdir).resolve()
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.behavioural = list(behavioural)
        (self.workdir / ".spiceinit").write_text(measure.SPICEINIT.format(pdk=measure.pdk_dir()))
        self.n_int, self.frac = channel(LO_CHANNEL)
        self.n_mean = self.n_int + self.frac / 2**20
        self.f_target = self.n_mean * F_REF
        self.corner = measure.Corner(name=corner, header=self.header, netlist=Path(netlist).resolve(),
                                     dir=self.workdir / "measure", vdd=vdd, temp=temp)
        cells = assemble(Path(netlist).read_text(), self.behavioural, self.n_int, self.frac)
        (self.workdir / "loop_cells.spice").write_text(cells)
        self.lf_nodes = [f"xpll.xlf.{n}" for n in inner_nodes(cells, "lf")]
        self.orbit_map = {} if {"vco", "div2"} & set(self.behavioural) else orbit_nodes(cells)
        self.latch_ic = ({} if {"div2", "mmd"} & set(self.behavioural)
                         else {**latch_presets(cells, vdd), **cmos_cell_presets(cells, vdd)})
        if "mmd" in self.behavioural:
            # the behavioural divider carries the MASH (one Icarus d_cosim a simulation)
            subprocess.run(["iverilog", "-g2012", "-s", "mmd_mash_beh", "-o", str(self.workdir / "mmd_mash_beh.vvp"),
                            str(ROOT / "rtl" / "mash111.sv"), str(ROOT / "benches" / "behavioural" / "mmd_mash_beh.sv")],
                           check=True)
            (self.workdir / "mash_cosim.inc").write_text("* the MASH runs inside the behavioural mmd\n")
        else:
            subprocess.run(["sh", str(ROOT / "tb" / "build_mash_cosim.sh"), str(self.workdir)], check=True)
            (self.workdir / "mash_cosim.inc").write_text(MASH_DECK.format(n_int=self.n_int, frac=self.frac))

    def deck(self, name, band, trim, v, tstop, start):
        """The run deck: header, cells, TMAX, parameters, the loop body, the bench's forcing, the start and
        the transient. vtune is forced through 1 kohm from vpreset until trel, the pump's output and the
        filter's inner nodes through 1 ohm: the source holds the filter's DC while the tank starts and
        while the search moves it, but vtune keeps the ripple that the varactor's current makes on C3
        (15 ohm at 3.8 GHz), so the tank runs at the frequency it will have once released. start: the .ic
        of the tank, the coil and every net of vco and div2 (tank_start), over the latch presets."""
        p = {f"b{i}": (band >> i) & 1 for i in range(4)}
        p.update({f"t{i}": (trim >> i) & 1 for i in range(4)})
        p.update(vpre=v, tref0=1.0, trel=1.0)            # no reference edge, reset throughout
        ic = {n: v for n in ["vtune", "cpout"] + self.lf_nodes}
        ic.update(self.latch_ic)
        ic.update(start)
        force = ["* bench: vtune, the pump's output and the filter's inner nodes forced from vpreset until trel",
                 f"Vpreset vpreset 0 {v:.9g}",
                 "Vpctl pctl 0 PWL(0 1 {trel} 1 {trel+20p} 0)",
                 "Sforce0 vtune vpr0 pctl 0 swpreset",
                 f"Rforce0 vpr0 vpreset {R_FORCE_VTUNE:g}",
                 "Sforce1 cpout vpreset pctl 0 swpreset"]
        force += [f"Sforce{i + 2} {n} vpreset pctl 0 swpreset" for i, n in enumerate(self.lf_nodes)]
        lines = [f"* MEELO loop bench, {name}",
                 f".include {self.header}",
                 f".include {self.workdir / 'loop_cells.spice'}",
                 f".include {ROOT / 'benches' / 'tmax.inc'}",
                 ".param " + " ".join(f"{k}={val:.12g}" for k, val in p.items()),
                 f".include {ROOT / 'benches' / 'loop.sp'}",
                 *force,
                 ".model swpreset sw vt=0.5 vh=0.05 ron=1 roff=1e13",
                 "* KLU: the same time points and iterations as Sparse 1.3 in less time (commit 90aa97a: docs/cost.md)",
                 ".options klu",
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


def modulator_phase(bench, moduli):
    """sum_{j<k} (N_j - N) in LO cycles, k = 0 .. len(moduli): the modulator's phase at each edge."""
    return np.concatenate([[0.0], np.cumsum(np.asarray(moduli) - bench.n_mean)])


def long_run_mean(bench, m0):
    """The modulator's mean phase about its phase at edge m0, over LONG_RUN cycles of the twin (LO
    cycles): the phase the locked loop holds, since a 150 kHz loop averages over hundreds of cycles."""
    return float(np.mean(modulator_phase(bench, twin_moduli(bench, m0, LONG_RUN))[:LONG_RUN]))


def static_offset(bench, m0):
    """The reference-to-fdiv offset that the locked loop holds at the first judged edge: the pump's own
    offset (bench.cp_offset, from its charge curve: pump_offset) plus the modulator's long-run mean phase
    about its phase at that edge (in lock the pump's mean charge is zero)."""
    return bench.cp_offset + T_REF / bench.n_mean * long_run_mean(bench, m0)


def pump_curve(bench, code, vout):
    """The PFD + pump's net charge a reference cycle against d = t_fdiv - t_ref (fb late: up longer), on
    transistors at the corner with the bias block, ref and fb through kit gates (as model/measure.py's
    pump_cycles builds them), at the trim code and vtune: (offsets s, charges C). Icp d leaves out the reset
    overlap's net charge (up and dn both on, their mismatch, the switches' injection) and the gain's
    bend near zero offset (docs/failures.md); the model takes the curve.
    One transient: a cycle at the first offset, then one cycle at each offset in turn, each read over the
    reference period centred on its ref edge (R-7: about half the CPU of a transient of two cycles an
    offset). Each cycle follows the previous offset's where a transient of its own repeats its own: the
    charges differ by 0 to 18 aC (tt, code 7, commit 656b0fa: docs/cost.md), and in the loop the offset
    changes every cycle."""
    c, vdd, offsets = bench.corner, bench.vdd, PUMP_CURVE_OFFSETS
    t0 = 2e-9                                        # fb may lead ref by up to 1.2 ns
    t_edge = t0 + measure.T_REF * np.arange(len(offsets) + 1)
    fb = ["0 0"]
    for te in t_edge + np.array([offsets[0], *offsets]):
        fb += [f"{te:.6e} 0", f"{te + 50e-12:.6e} {vdd}", f"{te + measure.T_REF / 2:.6e} {vdd}",
               f"{te + measure.T_REF / 2 + 50e-12:.6e} 0"]
    conn = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "ib": "ibp", "fast": "0", "hold": "0",
            "force": "0", "vmid": "vmidb", "out": "o", "vt_lo": "vlo", "vt_hi": "vhi", "vdd": "vdd", "vss": "0"}
    conn.update(measure.bits(code, c.trim_ports()))
    t_stop = t_edge[-1] + measure.T_REF / 2
    lines = [measure.kit_cells(c, "sg13g2_and2_1"), c.vsrc(), f"Vhi hi 0 {vdd}", f"Vo o 0 {vout}",
             measure.bias_lines(c, "b", ib_cp="ibp", vmid="vmidb"),
             c.inst("Xpfd", "pfd", {"ref": "ref", "fb": "fb", "rst": "0", "locked": "vdd", "up": "up", "upb": "upb", "dn": "dn",
                                    "dnb": "dnb", "win": "win", "vdd": "vdd", "vss": "0"}),
             c.inst("Xcp", "cp", conn),
             "Cwin win 0 5f",
             f"Vref refi 0 PULSE(0 {vdd} {t0:.6e} 50p 50p {measure.T_REF / 2 - 50e-12:.6e} {measure.T_REF:.6e})",
             "Vfb fbi 0 PWL(" + " ".join(fb) + ")",
             "* ref and fb through kit gates, as the reference buffer and the divider's retiming cell drive the PFD",
             "Xgr ref refi hi vdd 0 sg13g2_and2_1", "Xgf fb fbi hi vdd 0 sg13g2_and2_1",
             ".control", f"tran 1p {t_stop:.6e} 0 {measure.PUMP_TMAX:.3g}", "wrdata cycles.txt i(Vo)", ".endc"]
    sub = f"pumpseq_c{code}_v{vout:.3f}_{len(offsets)}"
    _, work = c.run(sub, "\n".join(lines), f"pfd + cp, code {code}, out {vout} V, one cycle at each offset")
    d = np.loadtxt(work / "cycles.txt")
    t, i_out = d[:, 0], d[:, 1]                      # current from the pump into out (through Vo)
    q = []
    for te in t_edge[1:]:
        keep = (t >= te - measure.T_REF / 2) & (t <= te + measure.T_REF / 2)
        q.append(np.trapezoid(i_out[keep], t[keep]))
    return np.array(offsets), np.array(q)


def pump_offset(bench, curve):
    """The pump's static offset d0 (s, fb late positive): where its charge, averaged over the modulator's
    phase (T_LO sum(y - F/2^20) about its long-run mean, LONG_RUN cycles of the twin), is zero; the
    locked loop holds fdiv that late on average: measure.effective_pump's zero, as the budget takes it."""
    phase = modulator_phase(bench, twin_moduli(bench, 1, LONG_RUN))[:LONG_RUN]
    dt = (phase - phase.mean()) * T_REF / bench.n_mean
    return measure.effective_pump(curve[0], curve[1], dt)[1]


# ---------------------------------------------------------------- the preset search

def inverse_quadratic(points):
    """vtune at which the quadratic through three (vtune, ppm) readings, taken as vtune(ppm), gives
    0 ppm; None if two readings share a ppm."""
    (v0, p0), (v1, p1), (v2, p2) = points
    if p0 == p1 or p1 == p2 or p0 == p2:
        return None
    return (v0 * p1 * p2 / ((p0 - p1) * (p0 - p2)) + v1 * p0 * p2 / ((p1 - p0) * (p1 - p2))
            + v2 * p0 * p1 / ((p2 - p0) * (p2 - p1)))


def next_trial(readings, k_ppm, band_step_ppm=BAND_STEP_PPM, slope_at=None):
    """The preset search's next trial from its readings (band, vtune, LO, ppm), the last one being
    the current: returns (band, vtune, settle, slope in ppm/V).

    In a band: a secant step on the last two readings of the band (the first on the slope guess);
    from the third reading on, inverse quadratic interpolation through the last three, which follows
    the varactor's C-V as it flattens near the window's top (at ss the secant crept up on it). When
    the channel lies outside the band's window, or further on where the measured slope has fallen
    below K_VCO's floor (the MOS varactor's top, where the loop's gain would be a fraction of its
    design value), the band steps toward it, by as many steps as the
    offset holds, and the search restarts at the vtune that the band step (band_step_ppm: measured once
    the search has changed band, BAND_STEP_PPM before) and
    the slope predict, kept 50 mV inside the window, on the slope guess again; a band change waits
    up to BAND_MOVE. A band is entered at most twice (so two bands can't take turns until the
    trial count runs out; beyond that the band's window edge is taken), and a band entered the second
    time keeps its flat part: the search came back because the next band could not reach the
    channel inside its window. slope_at(band, vtune), if given, measures the slope (ppm/V) on the VCO
    deck; a secant under the floor or of the wrong sign is checked with it before the band is left or
    the step is taken, since the loop deck's secant reads up to ~30 % low while its tank still settles
    after the start (docs/failures.md); two readings closer than MIN_SLOPE_DV give no secant (the
    search steps on the slope in use)."""
    band, v, _, p = readings[-1]
    visited = [rb for rb, _, _, _ in readings]
    entries = {b: sum(1 for i, x in enumerate(visited) if x == b and (i == 0 or visited[i - 1] != b))
               for b in set(visited)}
    same = [(rv, rp) for rb, rv, _, rp in readings if rb == band]
    flat = False
    if len(same) > 1 and abs(v - same[-2][0]) >= MIN_SLOPE_DV and same[-2][1] != p:
        k_ppm = (p - same[-2][1]) / (v - same[-2][0])
        flat = abs(k_ppm) < K_FLOOR_PPM_PER_V and entries[band] == 1
        reversed_ = k_ppm * K_GUESS_PPM_PER_V < 0
        if (flat or reversed_) and slope_at is not None:
            k_ppm = slope_at(band, v)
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
    steps = max(1, int(round(abs(v_next - v) * abs(k_ppm) / band_step_ppm)))
    higher_f = (v_next > v) == (k_ppm > 0)
    new = band + ((-steps if higher_f else steps) if BAND_ADDS_CAP else (steps if higher_f else -steps))
    if entries.get(new, 0) > 1:
        # that band has been entered twice already: stay, and take this band's window edge
        return band, min(max(v_next, WINDOW[0]), WINDOW[1]), MOVE, k_ppm
    if not 0 <= new <= 15:
        raise SimulationError("no band holds the channel within the tuning window")
    p_new = p + steps * band_step_ppm * (1 if higher_f else -1)
    v_new = min(max(v - p_new / k_ppm, WINDOW[0] + 0.05), WINDOW[1] - 0.05)
    return new, v_new, BAND_MOVE, K_GUESS_PPM_PER_V


def first_guess(bench):
    """Band, vtune and slope to start the search from, measured at the corner on VCO + coil + div2 + bias
    (model/measure.py, vtune +-15 mV about each point): the middle band at the window's middle, then the
    band that the measured offset and band step point to, until the channel lies inside the window (at
    most GUESS_BANDS bands). Starting the loop deck in its band spares it band changes, after which the
    bank's switched-off nodes drift for hundreds of ns (docs/failures.md). Returns (band, vtune, slope in
    ppm/V at the LO, band step in ppm, the tank's common mode in oscillation in that band (V), readings)."""
    c, vmid = bench.corner, sum(WINDOW) / 2
    band, step, seen = BAND_START, BAND_STEP_PPM, []
    for _ in range(GUESS_BANDS):
        r = measure.vco_step(c, band, vmid)
        k_vco, f_lo, cm = r["k_vco"], r["f_lo"], r["v_cm"]
        p = (f_lo / bench.f_target - 1) * 1e6
        k_ppm = k_vco / 2 / bench.f_target * 1e6
        seen.append((band, p, k_ppm))
        print(f"# first guess: band {band} at {vmid} V: {p:+.0f} ppm, K_VCO {k_vco/1e6:.1f} MHz/V", flush=True)
        if len(seen) > 1 and seen[-1][0] != seen[-2][0]:
            step = abs(seen[-1][1] - seen[-2][1]) / abs(seen[-1][0] - seen[-2][0])
        v = vmid - p / max(k_ppm, K_MIN_PPM_PER_V)
        if WINDOW[0] + 0.05 <= v <= WINDOW[1] - 0.05 or len(seen) == GUESS_BANDS:
            break
        # toward the channel: a higher code adds capacitance (lower frequency)
        shift = max(1, int(round(abs(v - vmid) * k_ppm / step)))
        higher_f = p < 0
        new = band + ((-shift if higher_f else shift) if BAND_ADDS_CAP else (shift if higher_f else -shift))
        new = min(max(new, 0), 15)
        if new == band or new in [b for b, _, _ in seen]:
            break
        band = new
    v = min(max(v, WINDOW[0] + 0.05), WINDOW[1] - 0.05)
    print(f"# first guess: tank common mode in band {band}: {cm:.4f} V", flush=True)
    return band, v, k_ppm, step, cm, seen


def tank_start(bench, band, v, k_ppm, cm):
    """The .ic that the loop deck starts its tank from: the settled orbit of VCO + coil + div2 + bias at the
    corner, band and the first guess's vtune (measure.vco_orbit, ORBIT_RUN from the tank's common mode in
    oscillation), mapped to the loop deck's nodes, and the vtune to start from: the first guess's moved by
    the orbit's settled LO at the first guess's slope (the first guess reads 3-11 ns after its kick,
    where the tank is still settling). With a behavioural VCO or div2, the common mode KICK either
    side and the first guess's vtune. Returns (ic, vtune)."""
    if not bench.orbit_map:
        return {"xpll.tp": cm + KICK, "xpll.tn": cm - KICK}, v
    o = measure.vco_orbit(bench.corner, band, v, cm, list(bench.orbit_map), ORBIT_RUN)
    p = (o["f_lo"] / bench.f_target - 1) * 1e6
    v_start = min(max(v - p / max(k_ppm, K_MIN_PPM_PER_V), WINDOW[0] + 0.05), WINDOW[1] - 0.05)
    print(f"# tank start: orbit of band {band} at {v:.5f} V after {o['t_snap']*1e9:.1f} ns, LO {p:+.1f} ppm; "
          f"vtune from {v_start:.5f} V", flush=True)
    return {bench.orbit_map[n]: x for n, x in o["state"].items()}, v_start


def local_slope(readings, band, v):
    """The LO's slope in ppm/V at vtune v in band, from the search's readings there (the latest at each
    vtune): the secant from the reading at v to the nearest one at least MIN_SLOPE_DV and at most
    SLOPE_SPAN away; None if there is none. A reading taken 20 ns after a move of dv lags it by ~2.5 %
    of dv (3.7 time constants), so the secant reads up to ~2.5 % low."""
    latest = {}
    for rb, rv, _, rp in readings:
        if rb == band:
            latest[round(rv, 6)] = rp
    here = latest.get(round(v, 6))
    others = sorted((x for x in latest if MIN_SLOPE_DV <= abs(x - v) <= SLOPE_SPAN), key=lambda x: abs(x - v))
    if here is None or not others:
        return None
    return float((latest[others[0]] - here) / (others[0] - v))


def settled(readings):
    """Whether the last reading agrees with the one just before it, at the same band and vtune (read in
    the window before it, no move between), within DRIFT_PPM: the LO has stopped moving."""
    if len(readings) < 2:
        return False
    (b0, v0, _, p0), (b1, v1, _, p1) = readings[-2:]
    return b0 == b1 and v0 == v1 and abs(p1 - p0) <= DRIFT_PPM


def latest_readings(readings):
    """The readings with a run of readings at the same band and vtune (the settling check's) taken as its
    latest one, so that the search's secant and interpolation see one reading a vtune."""
    return [r for i, r in enumerate(readings)
            if i + 1 == len(readings) or readings[i + 1][:2] != r[:2]]


def choose_trim(band):
    """The trim code the logic sets for the band: trim = table[band], rtl/regs.sv's reset table
    (model/trimtable.py), as the budget takes it; the corner's own Icp at that code then sets the
    loop's gain."""
    return trimtable.logic_trim(band)


def read_lo(s, bench, t0, t1):
    f = lo_frequency(s.vec("time"), s.vec("v(xpll.tp)") - s.vec("v(xpll.tn)"), t0, t1)
    return f, (f / bench.f_target - 1) * 1e6


def tran_counts(s):
    """(accepted time points, Newton iterations) of the session's transient so far (ngspice's rusage,
    which counts on through every resume)."""
    start = len(s.lines)
    s.command("rusage tranpoints traniter")
    text = "\n".join(s.lines[start:])
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", text)
    iters = re.search(r"Transient iterations\s*=\s*(\d+)", text)
    if not (points and iters):
        raise SimulationError("ngspice's rusage gave no transient counts")
    return int(points.group(1)), int(iters.group(1))


def own_cpu_s():
    """CPU seconds of this process alone (the loop session's libngspice transient and its Icarus)."""
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


def loop_session(bench, guess, after_search=None):
    """The one transient: pre-roll with the preset search at the given trim, the step and the 40 cycles.
    after_search(session, bench, state), if given, takes the transient on from the search's end instead
    of the step (model/wake.py: the wake from the preset); state holds the search's figures and t_end."""
    band, v, k_guess, band_step, start, trim = guess
    t_max = START + MEASURE + (MAX_TRIALS + 2) * (BAND_MOVE + MEASURE) + (CYCLES + 3) * T_REF
    s = Session(bench.workdir, "loop.log")
    # ngspice cuts trtol from its default 7 to 1 in a circuit with XSPICE 'A' devices (the MASH's
    # d_cosim and bridges): a step control 7 x tighter than that of the tuning, VCO and pump decks, so
    # that the tank's trap bias (DR-8) differed between the first guess and this deck (~170 ppm at tt)
    # and every step cost more (commit 05f81f6: docs/cost.md). xtrtol keeps the default: the same
    # step control as the other decks, TMAX still 50 steps a cycle of the top band (benches/tmax.inc).
    s.command("set xtrtol=7")
    s.load(bench.deck("loop", band, trim, v, t_max, start))
    readings = []
    t_end = START + MEASURE
    s.run_to(t_end)
    k_ppm = k_guess

    def reading(v):
        f, p = read_lo(s, bench, t_end - MEASURE, t_end)
        readings.append((band, v, f, p))
        print(f"# preset reading: band {band}, vtune {v:.5f} V, LO {f/1e9:.6f} GHz, {p:+.1f} ppm", flush=True)
        return p

    def move(v_new, band_new, settle, k):
        """Band and source to their next trial; then run until vtune has settled (by its mean over the
        last SETTLE_CHUNK against the source, at the slope k in use), MOVE_MIN at least and settle at
        most; then one reading's time."""
        nonlocal t_end, band
        least = MOVE_MIN if band_new == band else BAND_MOVE / 3
        if band_new != band:
            band = band_new
            for i in range(4):
                s.command(f"alter vb{i} dc = {bench.vdd * ((band >> i) & 1):.6g}")
        s.command(f"alter vpreset dc = {v_new:.9g}")
        t0 = t_end
        t_end += least
        s.run_to(t_end, resume=True)
        tol = PPM_TOL / 4 / max(abs(k), K_MIN_PPM_PER_V)
        while t_end < t0 + settle:
            t = s.vec("time")
            last = s.vec("v(vtune)")[t > t_end - SETTLE_CHUNK]
            if abs(float(np.mean(last)) - v_new) < tol:
                break
            t_end += SETTLE_CHUNK
            s.run_to(t_end, resume=True)
        t_end += MEASURE
        s.run_to(t_end, resume=True)

    def slope_at(b, vt):
        """The LO's slope (ppm/V) on VCO + coil + div2 + bias at the corner, vtune +-15 mV."""
        k = measure.kvco_local(bench.corner, b, vt) / 2 / bench.f_target * 1e6
        print(f"# slope check on the VCO deck: band {b}, vtune {vt:.5f} V, {k:.0f} ppm/V", flush=True)
        return k

    while True:
        p = reading(v)
        if len(readings) > 1 and readings[-2][0] != band:        # the band step, as measured
            b0, v0, _, p0 = readings[-2]
            step = abs(p - (p0 + k_old * (v - v0))) / abs(band - b0)
            band_step = step if step > 0.2 * BAND_STEP_PPM else band_step
        if len(readings) >= MAX_TRIALS and not (abs(p) <= PPM_TOL / 2 and settled(readings)):
            raise SimulationError(f"preset search did not reach {PPM_TOL/2} ppm, settled, in {MAX_TRIALS} readings")
        if abs(p) <= PPM_TOL / 2:
            if settled(readings):
                break
            # the LO is read again at the same vtune, in the next window: the search ends on a reading
            # that agrees with the one before it (the tank has settled, not just passed the channel)
            t_end += MEASURE
            s.run_to(t_end, resume=True)
            continue
        k_old = local_slope(readings, band, v) or k_ppm
        band_next, v, settle, k_ppm = next_trial(latest_readings(readings), k_ppm, band_step, slope_at)
        move(v, band_next, settle, k_ppm)
    k_search = local_slope(readings, band, v)
    t_search = t_end
    counts_search, cpu_search = tran_counts(s), own_cpu_s()
    # the local slope at the preset for the model: VCO + coil + div2 + bias at the corner, vtune +-15 mV
    # about the preset (model/measure.py), the search's secant printed beside it. The trim stays the
    # first guess's code, so the pump's bias has run unchanged through the whole pre-roll.
    k_vco = measure.kvco_local(bench.corner, band, v)
    k_ppm = k_vco / 2 / bench.f_target * 1e6
    # the step: fdiv edges so far, the next ones predicted from the twin's moduli at the last reading's LO
    t = s.vec("time")
    edges = crossings(t, s.vec("v(fdiv)"), bench.vdd / 2)
    edges = edges[edges > MASH_RESET_END]
    common = dict(band=band, vpre=v, trim=trim, k_ppm=k_ppm, k_search=k_search, readings=readings, t_search=t_search,
                  counts_search=counts_search, cpu_search=cpu_search, decks=dict(bench.corner.runs),
                  edges=len(edges), band_step=band_step)
    if after_search is not None:
        return after_search(s, bench, dict(common, t_end=t_end, t_max=t_max))
    if not len(edges):
        s.close()          # the divider is stalled: the loop can't close, and the verdict says so
        return dict(common, stalled=True)
    f_lo = readings[-1][2]
    m_last = len(edges)
    t_pred = edges[-1] + np.concatenate([[0.0], np.cumsum(twin_moduli(bench, m_last, 8))]) / f_lo
    for i0 in range(1, len(t_pred)):
        m0 = m_last + i0                                 # the MASH edge that starts the judged cycles
        offset = static_offset(bench, m0)
        t_first = t_pred[i0] + offset + STEP
        t_rel = t_first - T_REF / 2
        if t_rel > t_end + 1e-9:
            break
    else:
        raise SimulationError("no fdiv edge to place the step on")
    vdd = bench.vdd
    s.command(f"alter @vref[pulse] = [ 0 {vdd} {t_first - 10e-12:.12g} 20p 20p {T_REF/2 - 20e-12:.12g} {T_REF:.12g} ]")
    s.command(f"alter @vrst[pwl] = [ 0 {vdd} {t_rel:.12g} {vdd} {t_rel + 20e-12:.12g} 0 ]")
    s.command(f"alter @vpctl[pwl] = [ 0 1 {t_rel:.12g} 1 {t_rel + 20e-12:.12g} 0 ]")
    tstop = t_first + (CYCLES - 1) * T_REF + RAW_WINDOW + 0.5e-9     # the last edge pair, inside +-2 ns
    s.run_to(tstop, resume=True)
    counts, cpu = tran_counts(s), own_cpu_s()
    raw = {name: s.vec(name) for name in ["time"] + SAVE}
    s.close()
    # the pre-roll's LO: from the last reading's start to the release, vtune still forced
    f_pre = lo_frequency(raw["time"], raw["v(xpll.tp)"] - raw["v(xpll.tn)"], t_search - MEASURE, t_rel)
    np.savez_compressed(bench.workdir / "loop_vectors.npz", **{k.replace("/", "_"): x for k, x in raw.items()})
    return dict(common, stalled=False, raw=raw, t_first=t_first, t_rel=t_rel, m0=m0, offset=offset, counts=counts,
                cpu=cpu, tstop=tstop,
                f_pre=f_pre, t_pred=t_pred[i0])


# ---------------------------------------------------------------- the verdict

def p_stream(raw, vdd, edges):
    """P from the d_cosim stream, read 1 ns after each given fdiv edge: the P loaded on that edge
    (it leaves 185 ps after the edge and holds to 185 ps after the next)."""
    t = raw["time"]
    bits = [np.interp(edges + 1e-9, t, raw[f"v(p{i})"]) > vdd / 2 for i in range(4)]
    return sum(b.astype(int) << i for i, b in enumerate(bits))


def sample_vtune(t, vtune, t_ref, f_lo):
    """vtune just before each reference edge: its time average (the simulator's steps are uneven) over
    the SAMPLE_VCO_PERIODS VCO periods that end SAMPLE_GAP before the edge, so that its ripple from the
    varactor (~4 mV peak-to-peak at f_VCO) averages out; a plain mean of the samples read 0.33 mV low."""
    win = trajectory.SAMPLE_VCO_PERIODS * 0.5 / f_lo
    return np.array([window_mean(t, vtune, tr - trajectory.SAMPLE_GAP - win, tr - trajectory.SAMPLE_GAP)
                     for tr in t_ref])


def cycle_windows(t_ref):
    """Each judged reference cycle's window: one reference period centred on its ref edge (the pump's
    pulses lie within +-2 ns of it)."""
    return [(tr - T_REF / 2, tr + T_REF / 2) for tr in t_ref]


def window_mean(t, x, a, b):
    """Time average of x over [a, b] (the simulator's steps are uneven)."""
    inner = (t > a) & (t < b)
    tt = np.concatenate([[a], t[inner], [b]])
    xx = np.concatenate([[np.interp(a, t, x)], x[inner], [np.interp(b, t, x)]])
    return np.trapezoid(xx, tt) / (b - a)


def ls_slope(x, y):
    """Least-squares slope of y against x, with an intercept."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    return float(np.polyfit(x, y, 1)[0])


def loop_gain_check(raw, vdd, t_ref, errors, curve, k_lo):
    """The loop's gain measured in its own transient (R-8), cycle by cycle over the judged cycles.
    Pump: the charge each cycle, the current of the 0 V source at the pump's output (blocks/pll.sp,
    Vcps) integrated over the cycle's window, against that cycle's PFD offset (up's rise less dn's, the
    deck's own edges at mid-rail), beside the model's charge at the same offset: the pump curve that the
    trajectory reads, q(d) at d = t_fdiv - t_ref = -(up - dn). pump_gain_ratio is the least-squares slope
    of the measured against the model's charge. The curve's d is the offset at the PFD's inputs, and the
    model reads it there (d = -errors, the cycle's ref and fdiv edges): the mean of the measured charge less
    the model's at that offset is what the model misses each cycle (lock_charge, C), and over the model's
    Icp it is the shift of the lock point that the model leaves out. VCO: the LO (half the tank's frequency, from its rising
    zero crossings) and vtune, each averaged over the same windows; kvco_ratio is the least-squares slope
    of the LO against vtune over the local K that the model uses (k_lo, Hz/V at the LO)."""
    t = raw["time"]
    i_cp = raw["i(v.xpll.vcps)"]
    up = crossings(t, raw["v(up)"], vdd / 2)
    dn = crossings(t, raw["v(dn)"], vdd / 2)
    tank = crossings(t, raw["v(xpll.tp)"] - raw["v(xpll.tn)"])
    x, q = curve
    rows = []
    for (a, b), err in zip(cycle_windows(t_ref), errors):
        ua, da = up[(up > a) & (up < b)], dn[(dn > a) & (dn < b)]
        charge = float(window_mean(t, i_cp, a, b) * (b - a))
        tc = tank[(tank > a) & (tank < b)]
        f_lo = 0.5 / np.polyfit(np.arange(len(tc)), tc, 1)[0] if len(tc) > 2 else math.nan
        v = window_mean(t, raw["v(vtune)"], a, b)
        if len(ua) == 1 and len(da) == 1:
            off = float(ua[0] - da[0])
            rows.append((off, charge, float(np.interp(-off, x, q)), f_lo, v, float(np.interp(-err, x, q))))
        else:                                    # a cycle without one rise of each: no offset to read
            rows.append((math.nan, charge, math.nan, f_lo, v, float(np.interp(-err, x, q))))
    rows = np.array(rows)
    ok = np.isfinite(rows[:, 0])
    pump_ratio = ls_slope(rows[ok, 2], rows[ok, 1]) if np.count_nonzero(ok) >= CYCLES // 2 else math.nan
    fin = np.isfinite(rows[:, 3])
    kvco_ratio = ls_slope(rows[fin, 4], rows[fin, 3]) / k_lo if np.count_nonzero(fin) >= CYCLES // 2 else math.nan
    lock_charge = float(np.mean(rows[:, 1] - rows[:, 5]))
    return dict(rows=rows, pump_gain_ratio=pump_ratio, kvco_ratio=kvco_ratio, lock_charge=lock_charge)


def pull_in(corrected, drift):
    """The loop's pull-in: the corrected error at the first edge less its mean over the last 4, each
    less the pre-roll frequency's drift."""
    return corrected[0] - float(np.mean(corrected[-4:] - drift[-4:]))


def judge(bench, run, params, curve=None):
    """Phase errors, the modulator's correction, the model's trajectory, the verdict and the diagnostics."""
    raw, vdd, t = run["raw"], bench.vdd, run["raw"]["time"]
    t_lo = T_REF / bench.n_mean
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
    moduli = twin_moduli(bench, run["m0"], CYCLES + 1)
    twin_ok = bool(np.array_equal(16 + p_loaded, moduli[:len(p_loaded)]))
    # the modulator's phase T_LO * sum_{j<k} (y_j - F/2^20), about the twin's long-run mean
    s_bar = long_run_mean(bench, run["m0"])
    s = np.concatenate([[0.0], np.cumsum(y - bench.frac / 2**20)])[:CYCLES]
    s = np.pad(s, (0, CYCLES - len(s)), mode="edge")
    corrected = errors + t_lo * (s - s_bar)
    # the drift of the pre-roll frequency: the error grows T_REF * (f_pre / f_target - 1) a cycle
    drift = T_REF * (run["f_pre"] / bench.f_target - 1) * np.arange(CYCLES)
    # the model from the same start edge (edge m0 as simulated), the same release and reference edges
    t_fd0 = fd[int(np.argmin(np.abs(fd - run["t_pred"])))]
    model = trajectory.simulate(params, moduli, run["t_first"], t_fd0, run["t_rel"], CYCLES, t_ref=t_ref,
                                curve=curve)
    s_model = modulator_phase(bench, moduli)[:CYCLES]
    corrected_model = model["errors"] + t_lo * (s_model - s_bar)
    pullin, pullin_model = pull_in(corrected, drift), pull_in(corrected_model, drift)
    pullin_error = 100 * abs(pullin - pullin_model) / pullin_model if pullin_model > 0 else math.inf
    vtune = sample_vtune(t, raw["v(vtune)"], t_ref, run["f_pre"])
    v_model = model["vtune"]
    swing = float(np.max(np.abs(v_model - v_model[0])))
    vtune_error = 100 * float(np.max(np.abs(vtune - v_model))) / swing if swing > 0 else math.inf
    locked = ((not slip) and bool(np.all(np.abs(errors) <= RAW_WINDOW))
              and pullin_error <= TRAJECTORY_TOL_PCT)
    sel = (t >= t_ref[0]) & (t <= t_ref[-1])
    power = -np.trapezoid(raw["i(vdd)"][sel], t[sel]) / (t[sel][-1] - t[sel][0]) * vdd
    return dict(t_ref=t_ref, locked=int(locked), errors=errors, corrected=corrected, corrected_model=corrected_model,
                vtune=vtune, vtune_model=v_model, vtune_error_pct=vtune_error, pullin=pullin,
                pullin_model=pullin_model, pullin_error_pct=pullin_error, drift=drift, power_mw=power * 1e3,
                p_timing_ok=p_timing_ok, twin_ok=twin_ok, y=y, slip=slip, fdiv=fd, t_fd0=t_fd0)


def cpu_minutes():
    """CPU time of this bench: its own process and every child it waited for (the simulation processes,
    the measurement decks, the RTL's compile)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime) / 60


def bench_parser(doc):
    """The arguments of a bench on the loop deck (this one, model/wake.py): signoff's environment as
    defaults, or the same by hand."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    ap.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    ap.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", "27")))
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--behavioural", default="", help="blocks replaced by benches/behavioural stand-ins")
    return ap


def bench_args(ap):
    """bench_parser's arguments, parsed; an error without a header, a netlist and a run folder."""
    a = ap.parse_args()
    if not (a.header and a.netlist and a.dir):
        ap.error("needs $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR (or --header, --netlist, --dir)")
    return a


def main():
    a = bench_args(bench_parser(__doc__))
    wall = time.time()
    bench = Bench(a.header, a.netlist, a.dir, [b for b in a.behavioural.split(",") if b], a.vdd, a.temp, a.corner)
    c = bench.corner
    # the filter, measured at the corner (model/measure.py)
    filt = {k: float(x) for k, x in measure.filter_values(c).items() if k != "fit_rms"}
    print("# filter at the corner: " + ", ".join(f"{k} {x:.4g}" for k, x in filt.items()))

    band0, v0, k0, step0, cm0, _ = first_guess(bench)
    start, v_start = tank_start(bench, band0, v0, k0, cm0)
    # the trim: the logic's code for the first guess's band (the search keeps that band); the pump's charge
    # curve at that code and the first guess's vtune (the preset lands within ~20 mV of it), and from it
    # the static offset that the step is placed from (the locked loop's phase)
    trim = choose_trim(band0)
    curve = pump_curve(bench, trim, v0)
    bench.cp_offset = -pump_offset(bench, curve)
    run = run_in_process(loop_session, bench, (band0, v_start, k0, step0, start, trim))
    k_lo = run["k_ppm"] * 1e-6 * bench.f_target                       # Hz/V at the LO
    print(f"band = {run['band']}")
    print(f"vpreset_v = {run['vpre']:.5f}")
    print(f"preset_search_ppm = {run['readings'][-1][3]:.2f}")
    print(f"preset_readings = {len(run['readings'])}")
    print(f"band_step_ppm = {run['band_step']:.0f}")
    print(f"kvco_local_mhz_per_v = {2 * k_lo / 1e6:.2f}")
    if run["k_search"] is not None:
        print(f"kvco_search_mhz_per_v = {2 * run['k_search'] * 1e-6 * bench.f_target / 1e6:.2f}")
    print(f"trim = {run['trim']}")
    print(f"fdiv_edges_preroll = {run['edges']}")
    if run["stalled"]:
        print("# the divider gave no fdiv edge in the pre-roll: no step is placed, the loop can't close")
        locked = 0
    else:
        icp = measure.pump_current(c, run["trim"], vout=run["vpre"])
        params = trajectory.LoopParams(icp=icp, k_lo=k_lo, f0=run["f_pre"], v0=run["vpre"], **filt)
        r = judge(bench, run, params, curve)
        r["gain"] = loop_gain_check(run["raw"], bench.vdd, r["t_ref"], r["errors"], curve, k_lo)
        fd = r["fdiv"]
        pred_err = r["t_fd0"] - run["t_pred"]
        with (Path(a.dir) / "lock_trace.csv").open("w") as out:
            out.write("cycle,raw_ps,corrected_ps,model_corrected_ps,drift_ps,vtune_v,model_vtune_v,y,"
                      "pfd_up_minus_dn_ps,charge_fc,model_charge_fc,lo_cycle_hz,vtune_cycle_v,model_charge_in_fc\n")
            g = r["gain"]["rows"]
            for k in range(CYCLES):
                yk = r["y"][k] if k < len(r["y"]) else ""
                out.write(f"{k},{r['errors'][k]*1e12:.3f},{r['corrected'][k]*1e12:.3f},"
                          f"{r['corrected_model'][k]*1e12:.3f},{r['drift'][k]*1e12:.3f},"
                          f"{r['vtune'][k]:.6f},{r['vtune_model'][k]:.6f},{yk},"
                          f"{g[k, 0]*1e12:.3f},{g[k, 1]*1e15:.4f},{g[k, 2]*1e15:.4f},{g[k, 3]:.1f},{g[k, 4]:.6f},"
                          f"{g[k, 5]*1e15:.4f}\n")
        print(f"icp_ua = {icp*1e6:.3f}")
        x, q = curve
        print("# pump charge curve (d = t_fdiv - t_ref, ps: fC): "
              + ", ".join(f"{a*1e12:.0f}: {b*1e15:.3f}" for a, b in zip(x, q)))
        print(f"pump_q0_fc = {float(np.interp(0.0, x, q))*1e15:.3f}")
        print(f"pump_gain_ua = {(q[-1] - q[0]) / (x[-1] - x[0])*1e6:.3f}")
        print(f"pump_offset_ps = {-bench.cp_offset*1e12:.2f}")
        fig = loopeq.loop_figures(icp, k_lo, bench.n_mean, filt)
        print(f"bw_model_khz = {fig['bw']/1e3:.1f}")
        print(f"pm_model_deg = {fig['pm']:.1f}")
        print(f"preset_ppm = {(run['f_pre'] / bench.f_target - 1) * 1e6:.2f}")
        print(f"step_ps = {(r['corrected'][0] - bench.cp_offset)*1e12:.2f}")    # from the locked loop's phase
        print(f"step_raw_ps = {r['errors'][0]*1e12:.2f}")
        print(f"static_offset_ps = {run['offset']*1e12:.2f}")
        print(f"edge_prediction_ps = {pred_err*1e12:.2f}")
        print(f"raw_max_ps = {np.max(np.abs(r['errors']))*1e12:.2f}")
        print(f"corrected_last_ps = {r['corrected'][-1]*1e12:.2f}")
        print(f"drift_last_ps = {r['drift'][-1]*1e12:.2f}")
        print(f"pullin_ps = {r['pullin']*1e12:.2f}")
        print(f"pullin_model_ps = {r['pullin_model']*1e12:.2f}")
        print(f"pullin_error_pct = {r['pullin_error_pct']:.1f}")
        print(f"vtune_swing_model_mv = {1e3*np.max(np.abs(r['vtune_model'] - r['vtune_model'][0])):.3f}")
        print(f"vtune_error_pct = {r['vtune_error_pct']:.1f}")
        print(f"p_timing_ok = {int(r['p_timing_ok'])}")
        print(f"mash_twin_ok = {int(r['twin_ok'])}")
        print(f"power_mw = {r['power_mw']:.3f}")
        # the loop's gain in its own transient: per-cycle figures in lock_trace.csv
        g = r["gain"]
        for k, (off, qm, qmod, flo, vc, qin) in enumerate(g["rows"]):
            print(f"# cycle {k}: pfd up - dn {off*1e12:.2f} ps, charge {qm*1e15:.3f} fC, model {qmod*1e15:.3f} fC "
                  f"(at the inputs' offset {qin*1e15:.3f}), LO {flo/1e9:.7f} GHz, vtune {vc:.6f} V")
        for name in ("pump_gain_ratio", "kvco_ratio"):
            if math.isfinite(g[name]):
                print(f"{name} = {g[name]:.4f}")
            else:
                print(f"# {name}: fewer than {CYCLES // 2} cycles gave a reading; not printed")
        print(f"pump_lock_charge_fc = {g['lock_charge']*1e15:.3f}")
        print(f"lock_point_error_ps = {g['lock_charge'] / icp * 1e12:.2f}")
        locked = r["locked"]
    print(f"tmax_ps = {tmax_seconds()*1e12:.3f}")
    print(f"search_ns = {run['t_search']*1e9:.0f}")
    # the cost: the loop transient's accepted time points and Newton iterations (ngspice's rusage) and
    # the pre-roll's share of them, the session's own CPU (pre-roll and cycles, without its measurement
    # decks) and its share to the search's end, and each measurement deck's CPU
    decks = dict(c.runs, **run["decks"])
    print("# measurement decks, CPU s: " + ", ".join(f"{k} {v:.1f}" for k, v in decks.items()))
    print(f"decks_cpu_min = {sum(decks.values()) / 60:.2f}")
    print(f"preroll_points = {run['counts_search'][0]}")
    print(f"preroll_iters = {run['counts_search'][1]}")
    print(f"preroll_cpu_min = {run['cpu_search'] / 60:.2f}")
    if not run["stalled"]:
        print(f"loop_ns = {run['tstop']*1e9:.1f}")
        print(f"tran_points = {run['counts'][0]}")
        print(f"newton_iters = {run['counts'][1]}")
        print(f"session_cpu_min = {run['cpu'] / 60:.2f}")
    print(f"wall_s = {time.time()-wall:.0f}")
    print(f"cpu_min = {cpu_minutes():.1f}")
    print(f"locked = {locked}")
    return 0


def tmax_seconds():
    m = re.search(r"tmax\s*=\s*([0-9.eE+-]+)", (ROOT / "benches" / "tmax.inc").read_text())
    return float(m.group(1))


if __name__ == "__main__":
    sys.exit(main())
