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
from cocotb.triggers import RisingEdge, Timer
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
    """The analog model around tb/tb_logic.sv: sets the LO period of its fdiv source, drives win,
    vt_lo and vt_hi, starts and stops its reference."""

    CTL = ("en_rf", "sync", "force_vmid", "rst", "hold", "band")

    def __init__(self, dut, bands=None, v0=0.0):
        self.dut = dut
        self.bands = bands or Bands()
        self.v = v0                      # vtune
        self.t_v = 0.0                   # time of the last vtune update, ps
        self.s = 0.0                     # sum of (y - F/2^20) over the MASH's edges, LO cycles
        self.ys_prev = 0
        self.n_prev = 0
        self.y_mean = None               # its long-run mean from the twin (set_phase_mean)
        self.ema = None                  # else its running mean (the loop's own, ~4096 cycles)
        self.win_queue = deque()         # forced win values, one per reference cycle
        self.close_pattern = [0] * 100   # win after each close of the loop (acquisition)
        self.win_ns = WIN_NS
        self.offset_ns = 0.0
        self.win_log = []                # (win, time ps) while the loop is closed
        self.err_log = []
        self.tasks = []
        self.closed_prev = False
        self.vt = (None, None)
        self.ctl = {}

    # ---- start ----
    async def start(self):
        d = self.dut
        d.rst_n.value = 0
        d.ref_on.value = 0
        d.t_ref_ps.value = T_REF_PS
        await Timer(100, unit="ps")                # the asynchronous reset has settled
        self._read_ctl()
        self._update()
        for n in self.CTL:
            self.tasks.append(cocotb.start_soon(self._ctl_watch(getattr(d, n))))
        self.tasks.append(cocotb.start_soon(self._ctl_watch(d.dut.u_regs.nint_act)))
        self.tasks.append(cocotb.start_soon(self._ctl_watch(d.dut.u_regs.frac_act)))
        self.tasks.append(cocotb.start_soon(self._slow()))
        self.tasks.append(cocotb.start_soon(self._win_gen()))
        d.ref_on.value = 1
        await Timer(3 * T_REF_PS + 100, unit="ps")
        d.rst_n.value = 1
        await RisingEdge(d.ref_clk)
        await RisingEdge(d.ref_clk)

    def stop(self):
        for t in self.tasks:
            t.cancel()
        self.tasks = []

    def stop_ref(self):
        self.dut.ref_on.value = 0

    def start_ref(self):
        self.dut.ref_on.value = 1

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
    def _read_ctl(self):
        d = self.dut
        c = {n: int(getattr(d, n).value) for n in self.CTL}
        c["nint"] = int(d.dut.u_regs.nint_act.value)
        c["frac"] = int(d.dut.u_regs.frac_act.value)
        if self.ctl and (c["nint"], c["frac"]) != (self.ctl["nint"], self.ctl["frac"]):
            self.y_mean = None                 # a new channel: the loop finds the new mean
            self.ema = None
        self.ctl = c

    async def _ctl_watch(self, sig):
        """The controls change rarely: cache them, re-read and recompute on any change."""
        while True:
            await sig.value_change
            self._advance_v()                  # vtune up to now, in the mode before the change
            self._read_ctl()
            self._update()

    async def _slow(self):
        """vtune moves slowly (tau 35 us under force): recompute every microsecond."""
        while True:
            await Timer(1, unit="us")
            self._update()

    def closed(self):
        c = self.ctl
        return c["rst"] == 0 and c["hold"] == 0 and c["force_vmid"] == 0

    def f_target(self):
        return lo_of(self.ctl["nint"], self.ctl["frac"])

    def v_lock(self):
        return VMID + (2 * self.f_target() - self.bands.f[self.ctl["band"]]) / self.bands.k

    def _advance_v(self):
        t = now_ps()
        dt = (t - self.t_v) * 1e-12
        self.t_v = t
        c = self.ctl
        if c["en_rf"] == 0:
            return
        if c["force_vmid"]:
            self.v = VMID + (self.v - VMID) * math.exp(-dt / TAU_FORCE)
        elif self.closed():
            self.v = self.v_lock()

    def update_v(self):
        self._advance_v()
        return self.v

    def f_lo(self):
        if self.closed():
            return self.f_target()
        return self.bands.vco(self.ctl["band"], self.v) / 2

    def _update(self):
        """The LO period of tb_logic's fdiv source and the comparators, from the model now."""
        d = self.dut
        self._advance_v()
        d.t_lo_fs.value = int(round(1e15 / self.f_lo()))
        if self.ctl["hold"]:
            lo, hi = 1, 0                      # unbiased in hold (blocks/cp.sp)
        else:
            lo, hi = int(self.v < VT_LO_V), int(self.v > VT_HI_V)
        if (lo, hi) != self.vt:
            self.vt = (lo, hi)
            d.vt_lo.value, d.vt_hi.value = lo, hi

    def _phase_sum(self):
        """sum(y - F/2^20) over the MASH's edges so far, from tb_logic's counters."""
        d = self.dut
        ys, n = int(d.y_sum.value), int(d.n_mash.value)
        self.s += (ys - self.ys_prev) - (n - self.n_prev) * self.ctl["frac"] / 2**20
        self.ys_prev, self.n_prev = ys, n
        return self.s

    def set_phase_mean(self, nint, frac, n=2**15):
        """The twin's long-run mean of sum(y - F/2^20) from reset (DR-1)."""
        y, _, _ = mash.mash_sequence(nint, frac, n)
        s, tot = 0.0, 0.0
        for v in y:
            s += v - frac / 2**20
            tot += s
        self.y_mean = tot / n

    def phase_ns(self):
        s = self._phase_sum()
        if self.y_mean is not None:
            ref = self.y_mean
        else:
            self.ema = s if self.ema is None else self.ema + (s - self.ema) / 4096
            ref = self.ema
        return 1e9 / self.f_target() * (s - ref) + self.offset_ns

    async def _win_gen(self):
        """Per reference cycle while the loop is closed (win is sampled on ref's falling edge,
        so it is set at the rising edge)."""
        d = self.dut
        while True:
            if not self.closed() and not self.win_queue:
                self.closed_prev = False
                await d.rst.value_change
                await Timer(1, unit="ps")
                continue
            await RisingEdge(d.ref_clk)
            c = self.closed()
            if c and not self.closed_prev:
                self.win_queue.extend(self.close_pattern)
            self.closed_prev = c
            if self.win_queue:
                w = self.win_queue.popleft()
            elif not c:
                continue                       # PFD in reset: win keeps its last verdict
            else:
                err = self.phase_ns()
                w = int(abs(err) < self.win_ns)
                self.err_log.append(err)
            d.win.value = w
            self.win_log.append((w, now_ps()))


