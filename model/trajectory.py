"""MEELO trajectory: the sampled loop in the time domain, the model the transistor loop is judged against.

Architecture section 5 and design review R-3. The loop of the loop bench, edge by edge:

  reference edges  t_ref[k] = t_first + k T_ref                      (the bench's, k = 0 .. K-1)
  divider edges    the LO phase phi (in LO cycles) reaches sum_{j<=m} N[j]   (N[j] = 16 + P from the
                   MASH twin, model/mash.py, the P loaded on the edge that starts the cycle: the RTL's
                   latency), starting from the transistor loop's own fdiv edge m0 (the same start edge)
  tristate PFD     ref first: +Icp from t_ref until the fdiv edge; fdiv first: -Icp until t_ref;
                   with the pump's measured charge curve q(d) (net charge a cycle against the offset
                   d = t_fdiv - t_ref), the rest of it, q(d) - Icp d, at the later edge as a charge into C2
  filter           C2 dv2/dt = i - (v2 - v1)/R1 - (v2 - v3)/R3;  C1 dv1/dt = (v2 - v1)/R1;
                   C3 dv3/dt = (v2 - v3)/R3                              (v3 = vtune)
  VCO (LO-referred) dphi/dt = f0 + K_LO (v3 - v0)

f0 is the LO measured in the bench's pre-roll (so the model starts with the preset's error), v0 the
preset vtune at which every filter node starts (the bench forces them there until the release), K_LO the
local slope at the preset, Icp, R1, C1, C2, R3, C3 measured at the corner. Between edges the system is
linear with a constant input, so each interval is integrated exactly (the filter's eigenvectors); a divider edge
is the root of phi(t) = target inside its interval (phi rises monotonically).

The pump's charge curve holds what Icp d leaves out: the net charge of the reset overlap (up and dn
both on, with their mismatch and the switches' charge injection), which sets the loop's static offset,
and the gain's departure from the DC current near zero offset. Its rest is a pulse of < 0.3 ns at the
later edge; taken as an impulse into C2 against the filter's fastest time constant (R3 C3, ~0.14 us).

vtune is sampled as the bench samples it: its mean over the 4 VCO periods that end 0.1 ns before each
reference edge. The phase error is t_ref[k] - t_fdiv[m0 + k], as the bench takes it.
"""
import math
from dataclasses import dataclass

import numpy as np

SAMPLE_GAP = 0.1e-9          # vtune's window ends this long before the reference edge (model/loop.py)
SAMPLE_VCO_PERIODS = 4       # and spans this many VCO periods


@dataclass
class LoopParams:
    icp: float               # A, the pump's current (mean of up and dn) at the trim code and vtune
    k_lo: float              # Hz/V at the LO, the local slope at v0
    f0: float                # Hz, the LO at v0 as measured in the pre-roll
    v0: float                # V, the preset vtune: every filter node starts there
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float


def _matrix(p):
    """dz/dt = M(i) z for z = [v2, v1, v3, phi, 1]; returns (M0, b): M(i) = M0 + i * b (b in column 4)."""
    m = np.zeros((5, 5))
    g1, g3 = 1.0 / p.r1, 1.0 / p.r3
    m[0, 0], m[0, 1], m[0, 2] = -(g1 + g3) / p.c2, g1 / p.c2, g3 / p.c2
    m[1, 0], m[1, 1] = g1 / p.c1, -g1 / p.c1
    m[2, 0], m[2, 2] = g3 / p.c3, -g3 / p.c3
    m[3, 2], m[3, 4] = p.k_lo, p.f0 - p.k_lo * p.v0
    b = np.zeros((5, 5))
    b[0, 4] = 1.0 / p.c2
    return m, b


class _Piece:
    """Exact propagation of z over a time with a constant pump current: the filter's three nodes through
    the eigenvectors of its (RC, real-eigenvalued) matrix, phi as the integral of vtune; the same as
    expm(M(i) dt) z (tests/test_loop_bench.py checks it against scipy's expm)."""

    def __init__(self, p):
        self.m0, self.b = _matrix(p)
        lam, vec = np.linalg.eig(self.m0[:3, :3])
        self.lam, self.vec = lam.real, vec.real
        self.inv = np.linalg.inv(self.vec)
        self.vb = self.inv @ self.b[:3, 4]
        self.k, self.c = p.k_lo, p.f0 - p.k_lo * p.v0
        # the same numbers as plain floats: three-element numpy products cost more in call overhead
        # than in arithmetic, and propagate runs a few times an edge
        self._lam = [float(x) for x in self.lam]
        self._vec = [[float(x) for x in row] for row in self.vec]
        self._inv = [[float(x) for x in row] for row in self.inv]
        self._vb = [float(x) for x in self.vb]

    def propagate(self, z, i, dt):
        if dt <= 0:
            return z.copy()
        z0, z1, z2 = float(z[0]), float(z[1]), float(z[2])
        inv, vec, vb = self._inv, self._vec, self._vb
        w0 = [r[0] * z0 + r[1] * z1 + r[2] * z2 for r in inv]
        w, g = [], []
        for j in range(3):
            x = self._lam[j] * dt
            em1 = math.expm1(x)
            p1 = (em1 / x if abs(x) >= 1e-8 else 1 + x / 2) * dt                       # (e^x - 1) / x
            p2 = ((em1 - x) / (x * x) if abs(x) >= 1e-4 else 0.5 + x / 6 + x * x / 24) * dt * dt
            w.append((em1 + 1) * w0[j] + p1 * vb[j] * i)
            g.append(p1 * w0[j] + p2 * vb[j] * i)
        out = z.copy()
        for r in range(3):
            out[r] = vec[r][0] * w[0] + vec[r][1] * w[1] + vec[r][2] * w[2]
        out[3] = float(z[3]) + self.c * dt + self.k * (vec[2][0] * g[0] + vec[2][1] * g[1] + vec[2][2] * g[2])
        return out

    def crossing(self, z, i, dt_max, target):
        """Time (<= dt_max) after which phi reaches target under current i, or None."""
        if self.propagate(z, i, dt_max)[3] < target:
            return None
        lo, hi = 0.0, dt_max
        # Newton on phi(t) - target from the linear estimate, bracketed by bisection
        zdot = (self.m0 + i * self.b) @ z
        t = min(max((target - z[3]) / zdot[3], 0.0), dt_max) if zdot[3] > 0 else 0.5 * dt_max
        for _ in range(60):
            zt = self.propagate(z, i, t)
            f = zt[3] - target
            if abs(f) < 1e-9:                # 1e-9 LO cycles: ~0.5 fs
                return t
            if f > 0:
                hi = t
            else:
                lo = t
            rate = ((self.m0 + i * self.b) @ zt)[3]
            t_new = t - f / rate if rate > 0 else 0.5 * (lo + hi)
            t = t_new if lo < t_new < hi else 0.5 * (lo + hi)
        return t


def _rest(curve, p):
    """A charge curve (offsets, charges) as (offsets, charges less p's Icp x offset), or None."""
    if curve is None:
        return None
    x = np.asarray(curve[0], dtype=float)
    return x, np.asarray(curve[1], dtype=float) - p.icp * x


def simulate(p, moduli, t_first, t_fdiv0, t_start, cycles, t_ref=None, curve=None, gear=None, sample=True):
    """The sampled loop from t_start (the bench's release of the PFD and the forcing) to just before the
    last judged reference edge.

    moduli: N of the division cycles that start at the transistor loop's fdiv edges m0, m0+1, ...
    (at least cycles + 1 of them); t_fdiv0: the time of edge m0 in the transistor loop; t_first: the
    first judged reference edge. curve: (offsets, charges), the PFD + pump's net charge a cycle against
    d = t_fdiv - t_ref (s, C; model/loop.py measures it at the corner), or None for Icp d. Returns dict with the raw phase errors t_ref[k] - t_fdiv[k], the
    fdiv edges, vtune sampled before each reference edge, and the pump's charge per cycle.
    gear: None, or (p_fast, t_gear_end), or a list of such stages in time order: the wake's gear shift,
    the loop on each stage's parameters from the end of the stage before it (the first from t_start)
    until its end, then on p; the filter's nodes carry over. A stage (p_stage, t_end, curve_stage)
    brings the pump's own charge curve for that stage (R-22: the pump with fast high has its own
    mismatch and lock point), its rest taken against p_stage's Icp; a stage of two keeps p's curve.
    sample: False skips vtune's samples (the settling cases read only the divider edges)."""
    if t_ref is None:
        t_ref = t_first + (1.0 / 75e6) * np.arange(cycles)
    t_ref = np.asarray(t_ref, dtype=float)
    stages = [] if gear is None else ([gear] if isinstance(gear, tuple) else list(gear))
    stages = [(_Piece(st[0]), st[0], st[1], _rest(st[2], st[0]) if len(st) > 2 else _rest(curve, p))
              for st in stages] + [(_Piece(p), p, math.inf, _rest(curve, p))]
    piece, active, t_gear, rest = stages.pop(0)
    # the LO phase at t_start, counted so that edge m0 falls at t_fdiv0 (the filter is at v0 until then,
    # unless a reference edge comes first, which the event loop handles)
    z = np.array([p.v0, p.v0, p.v0, 0.0, 1.0])
    targets = np.cumsum(np.concatenate([[0.0], np.asarray(moduli, dtype=float)]))
    if not t_start < t_fdiv0:
        raise ValueError("the start edge m0 must come after the release")
    z[3] = -p.f0 * (t_fdiv0 - t_start)
    t_vco = 0.5 / p.f0
    win = SAMPLE_VCO_PERIODS * t_vco
    samples = []                              # (time, k) sample points: 5 across each vtune window
    for k, tr in enumerate(t_ref[:cycles] if sample else []):
        for x in np.linspace(0, 1, 5):
            samples.append((tr - SAMPLE_GAP - win + x * win, k))
    samples.sort()
    vt_acc = np.zeros(cycles)
    t = t_start
    fdiv = []
    next_ref, next_fd = 0, 0
    up = dn = False                            # the PFD's flops, both reset at the release
    t_set = None                               # the edge that set the flop that is on

    def rest_of_charge(d):
        """The measured charge for offset d less the Icp d delivered between the edges, as a step of v2
        (beyond the curve's ends the rest is held at its end value), on the active stage's curve."""
        if rest is None:
            return 0.0
        return float(np.interp(d, rest[0], rest[1])) / active.c2
    i_pump = 0.0
    si = 0
    t_end = t_ref[cycles - 1] + 0.5 / 75e6     # half a cycle past the last judged reference edge
    while True:
        t_r = t_ref[next_ref] if next_ref < len(t_ref) else math.inf
        stop = min(t_r, t_end, t_gear)
        horizon = stop - t
        dt_fd = None
        if horizon > 0 and next_fd < len(targets):
            dt_fd = piece.crossing(z, i_pump, horizon, targets[next_fd])
        dt = dt_fd if dt_fd is not None else max(horizon, 0.0)
        while si < len(samples) and samples[si][0] <= t + dt:     # vtune samples inside this interval
            ts, k = samples[si]
            vt_acc[k] += piece.propagate(z, i_pump, max(ts - t, 0.0))[2] / 5
            si += 1
        z = piece.propagate(z, i_pump, dt)
        t += dt
        if dt_fd is not None:                  # a divider edge: dn sets, or it resets up
            fdiv.append(t)
            z[3] -= targets[next_fd]           # phi counted from this edge (keeps its precision)
            targets = targets - targets[next_fd]
            next_fd += 1
            if up:                             # ref came first: d = t - t_set > 0
                z[0] += rest_of_charge(t - t_set)
            t_set = None if up else t
            up, dn = (False, False) if up else (False, True)
        elif stop == t_gear < min(t_r, t_end):  # a gear stage ends: the next stage, or p
            piece, active, t_gear, rest = stages.pop(0)
        elif t_r <= t_end:                     # a reference edge: up sets, or it resets dn
            next_ref += 1
            if dn:                             # fdiv came first: d = t_set - t < 0
                z[0] += rest_of_charge(t_set - t)
            t_set = None if dn else t
            up, dn = (False, False) if dn else (True, False)
        else:
            break
        i_pump = active.icp * (int(up) - int(dn))
    fdiv = np.array(fdiv)
    n = min(cycles, len(fdiv))
    errors = t_ref[:n] - fdiv[:n]
    return dict(errors=errors, fdiv=fdiv, vtune=vt_acc, t_ref=t_ref[:cycles])
