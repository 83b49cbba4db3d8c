"""The analog side of MEELO, modelled simply for the logic's cocotb bench (tb/test_logic.py).

What the logic sees of the loop, and nothing more:
  - a VCO band table: f_VCO(band, vtune) = f_band[band] + K (vtune - vmid), higher code lower
    frequency (blocks/vco.sp); steps of ~36 MHz at the VCO with a seeded +-5 % spread;
  - vtune: forced to vmid through vmid's ~60 kohm into the filter's 0.59 nF (tau 35.4 us), held
    under hold or a PFD in reset, and at the lock point once the loop runs (the loop's own
    transient is not modelled: its acquisition is a pattern of win);
  - fdiv: the MMD counts 16 + P LO cycles, P read from the logic just after each rising edge
    (the transistor MMD reads it ~2.6 ns after the edge); held while sync is high or en_rf low;
  - win: per reference cycle, 1 when the PFD's phase error is inside +-2 ns. In lock the error is
    the modulator's T_LO * sum(y - F/2^20) (y read from the logic's MASH at each fdiv edge), about
    its mean, plus an optional static offset; acquisition and faults are given as patterns;
  - vt_lo / vt_hi: vtune against 0.35 / 0.80 V; in hold the comparators are unbiased: vt_lo reads
    1 and vt_hi 0 (blocks/cp.sp), which the logic must ignore.
Every random choice comes from a fixed seed.
"""

import math
import random
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Edge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

T_REF_PS = 13334                    # reference period in the bench (74.996 MHz)
F_REF = 1e12 / T_REF_PS
VMID, VT_LO_V, VT_HI_V = 0.575, 0.35, 0.80
TAU_FORCE = 60e3 * 0.59e-9          # vmid's source into the filter, 35.4 us
WIN_NS = 2.0                        # the PFD's window (DR-1)


class Bands:
    """VCO frequency at vmid for codes 0..15, and the slope K, both at the VCO."""

    def __init__(self, f_top=4.10e9, step=36e6, kvco=100e6, spread=0.05, seed=1):
        rnd = random.Random(seed)
        self.f = [f_top]
        for _ in range(15):
            self.f.append(self.f[-1] - step * (1 + rnd.uniform(-spread, spread)))
        self.k = kvco

    def vco(self, band, v):
        return self.f[band] + self.k * (v - VMID)

    def step(self, b):
        """Step between band b and b + 1 at the VCO."""
        return self.f[b] - self.f[b + 1]

    def nearest(self, f_lo):
        """The band whose LO at vmid is nearest f_lo."""
        return min(range(16), key=lambda b: abs(self.f[b] / 2 - f_lo))


def channel(f_lo):
    """N_int and F for an LO frequency (the reference of this bench)."""
    n = f_lo / F_REF
    nint = int(math.floor(n))
    frac = int(round((n - nint) * 2**20))
    if frac == 2**20:
        nint, frac = nint + 1, 0
    return nint, frac


def lo_of(nint, frac):
    return (nint + frac / 2**20) * F_REF


def now_ps():
    return get_sim_time("ps")


class Pll:
    """Drives ref, fdiv, win, vt_lo and vt_hi of meelo_logic from the model above."""

    def __init__(self, dut, bands=None, v0=0.0):
        self.dut = dut
        self.bands = bands or Bands()
        self.v = v0                      # vtune
        self.t_v = 0.0                   # time of the last vtune update, ps
        self.fdiv_edges = 0
        self.y_sum = 0.0                 # sum of (y - F/2^20) since reset, LO cycles
        self.y_mean = None               # its long-run mean (set by set_phase_mean)
        self.ema = None
        self.frac_seen = None
        self.win_queue = deque()         # forced win values, one per reference cycle
        self.close_pattern = [0] * 100   # win after each close of the loop (acquisition)
        self.mash_log = None             # (y, p) of the MASH after each fdiv edge, when a list
        self.win_ns = WIN_NS
        self.offset_ns = 0.0
        self.ramp_ns = 0.0               # extra phase added per reference cycle (a loss)
        self.extra_ns = 0.0
        self.ref_cycles = 0              # reference rising edges since start
        self.win_log = []                # (ref cycle, win) while the loop is closed
        self.err_log = []
        self.f_offset = 0.0              # LO frequency offset of the locked loop, Hz
        self.clock = None
        self.tasks = []
        self.closed_prev = False

    # ---- start ----
    async def start(self):
        d = self.dut
        for s in (d.win, d.vt_lo, d.vt_hi, d.sby, d.bus_we):
            s.value = 0
        d.bus_addr.value = 0
        d.bus_wdata.value = 0
        d.fdiv.value = 0
        d.rst_n.value = 0
        d.ref_clk.value = 0
        await Timer(100, unit="ps")                # the asynchronous reset has settled
        self.clock = Clock(d.ref_clk, T_REF_PS, unit="ps")
        self.clock.start(start_high=False)
        self.tasks.append(cocotb.start_soon(self._fdiv_gen()))
        self.tasks.append(cocotb.start_soon(self._win_gen()))
        await Timer(3 * T_REF_PS + 100, unit="ps")
        d.rst_n.value = 1
        await RisingEdge(d.ref_clk)
        await RisingEdge(d.ref_clk)

    def stop_ref(self):
        self.clock.stop()
        self.dut.ref_clk.value = 0

    def start_ref(self):
        self.clock = Clock(self.dut.ref_clk, T_REF_PS, unit="ps")
        self.clock.start(start_high=False)

    # ---- bus ----
    async def write(self, addr, data):
        d = self.dut
        await RisingEdge(d.ref_clk)
        await Timer(1000, unit="ps")
        d.bus_we.value = 1
        d.bus_addr.value = addr
        d.bus_wdata.value = data
        await RisingEdge(d.ref_clk)
        await Timer(1000, unit="ps")
        d.bus_we.value = 0

    async def read(self, addr):
        d = self.dut
        await RisingEdge(d.ref_clk)
        await Timer(1000, unit="ps")
        d.bus_addr.value = addr
        await Timer(1000, unit="ps")
        return int(d.bus_rdata.value)

    async def set_channel(self, nint, frac):
        await self.write(0x1, nint)
        await self.write(0x2, frac & 0xFFFF)
        await self.write(0x3, frac >> 16)

    # ---- the model ----
    def closed(self):
        d = self.dut
        return int(d.rst.value) == 0 and int(d.hold.value) == 0 and int(d.force_vmid.value) == 0

    def f_target(self):
        d = self.dut
        return lo_of(int(d.u_regs.nint_act.value), int(d.u_regs.frac_act.value))

    def v_lock(self):
        b = int(self.dut.band.value)
        return VMID + (2 * self.f_target() - self.bands.f[b]) / self.bands.k

    def update_v(self):
        """vtune at the present time from the present mode (updated at every fdiv edge)."""
        d = self.dut
        t = now_ps()
        dt = (t - self.t_v) * 1e-12
        self.t_v = t
        if int(d.en_rf.value) == 0:
            return self.v
        if int(d.force_vmid.value):
            self.v = VMID + (self.v - VMID) * math.exp(-dt / TAU_FORCE)
        elif self.closed():
            self.v = self.v_lock()
        return self.v

    def f_lo(self):
        v = self.update_v()
        if self.closed():
            return self.f_target() + self.f_offset
        return self.bands.vco(int(self.dut.band.value), v) / 2

    def running(self):
        d = self.dut
        return int(d.en_rf.value) == 1 and int(d.sync.value) == 0

    async def _fdiv_gen(self):
        d = self.dut
        while True:
            if not self.running():
                d.fdiv.value = 0
                await First2(d.sync, d.en_rf)
                continue
            # the MMD was released: the first edge after one whole count
            t = float(now_ps())
            m = 16 + int(d.p.value)
            t += m * 1e12 / self.f_lo()
            while True:
                wait = int(round(t)) - int(now_ps())
                await Timer(max(wait, 1), unit="ps")
                if not self.running():
                    break
                d.fdiv.value = 1
                await Timer(1, unit="ps")
                self.fdiv_edges += 1
                self._after_edge()
                period = (16 + int(d.p.value)) * 1e12 / self.f_lo()
                await Timer(int(period / 2), unit="ps")
                d.fdiv.value = 0
                t += period

    def _after_edge(self):
        d = self.dut
        frac = int(d.u_mash.frac.value)
        y = d.u_mash.y.value.to_signed()
        self.y_sum += y - frac / 2**20
        if self.ema is None:
            self.ema = self.y_mean if self.y_mean is not None else self.y_sum
        self.ema += (self.y_sum - self.ema) / 4096
        if self.mash_log is not None:
            self.mash_log.append((y, int(d.u_mash.p.value), int(d.p.value)))
        # comparators
        if int(d.hold.value):
            d.vt_lo.value, d.vt_hi.value = 1, 0
        else:
            d.vt_lo.value = int(self.v < VT_LO_V)
            d.vt_hi.value = int(self.v > VT_HI_V)

    def set_phase_mean(self, nint, frac, n=2**15):
        """The twin's long-run mean of sum(y - F/2^20) from reset (DR-1)."""
        y, _, _ = mash.mash_sequence(nint, frac, n)
        s, tot = 0.0, 0.0
        for v in y:
            s += v - frac / 2**20
            tot += s
        self.y_mean = tot / n
        self.ema = self.y_mean

    def phase_ns(self):
        t_lo = 1e9 / self.f_target()
        ref = self.y_mean if self.y_mean is not None else self.ema
        return t_lo * (self.y_sum - ref) + self.offset_ns + self.extra_ns

    async def _win_gen(self):
        d = self.dut
        while True:
            await RisingEdge(d.ref_clk)
            self.ref_cycles += 1
            c = self.closed()
            if c and not self.closed_prev:
                self.win_queue.extend(self.close_pattern)
            self.closed_prev = c
            if self.win_queue:
                w = self.win_queue.popleft()
            elif not c:
                continue                       # PFD in reset: win keeps its last verdict
            else:
                self.extra_ns += self.ramp_ns
                err = self.phase_ns()
                w = int(abs(err) < self.win_ns)
                self.err_log.append(err)
            await Timer(3000, unit="ps")       # the verdict is valid 2 ns after the pulse starts
            d.win.value = w
            self.win_log.append((self.ref_cycles, w, now_ps()))


async def First2(a, b):
    """Wait for a value change on either of two signals."""
    from cocotb.triggers import First
    await First(Edge(a), Edge(b))
