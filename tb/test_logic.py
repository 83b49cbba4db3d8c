"""cocotb cases of MEELO's logic (rtl/meelo_logic.sv) against the analog model of tb/pll_model.py.

Run by tb/run_logic.py (the `logic` command bench), which counts the cases and the failures.
Each case starts from reset. Times are counted in reference cycles (T_REF_PS) of the bench.
"""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))

import settle_figures  # noqa: E402
import trim_table  # noqa: E402
from model import mash  # noqa: E402
from pll_model import (T_REF_PS, VMID, Bands, Pll, channel, lo_of)  # noqa: E402

# sequencer states (rtl/sequencer.sv)
S_OFF, S_UP, S_SEARCH, S_CLOSE, S_ACQ, S_LOCKED, S_LOST, S_STEP, S_GATE, S_SLEEP, S_REFLOST = \
    range(11)

F_LO_A = 1.9009e9            # a channel with a busy fraction
WATCH = ["en_bias", "en_rf", "park", "hold", "sync", "rst", "fast", "fast_r", "force_vmid", "lo_en",
         "locked", "band", "trim"]


def param(dut, path, name):
    obj = dut
    for part in path:
        obj = getattr(obj, part)
    return int(getattr(obj, name).value)


class Recorder:
    """Logs every change of the watched outputs: (time ps, value, ref level at that time)."""

    def __init__(self, dut, names=WATCH):
        self.dut = dut
        self.log = {n: [] for n in names}
        self.log["state"] = []
        self.log["gate"] = []
        for n in names:
            cocotb.start_soon(self._watch(n, getattr(dut, n)))
        cocotb.start_soon(self._watch("state", dut.dut.u_seq.state_o))
        cocotb.start_soon(self._watch("gate", dut.dut.u_bs.gate))

    async def _watch(self, name, sig):
        while True:
            await sig.value_change
            await Timer(1, unit="ps")
            self.log[name].append((get_sim_time("ps"), int(sig.value),
                                   int(self.dut.ref_clk.value)))

    def times(self, name, value):
        return [t for t, v, _ in self.log[name] if v == value]

    def first(self, name, value, after=0):
        ts = [t for t in self.times(name, value) if t >= after]
        return ts[0] if ts else None

    def last(self, name, value, before=float("inf")):
        ts = [t for t in self.times(name, value) if t <= before]
        return ts[-1] if ts else None

    def entry(self, name, value, after=0):
        for e in self.log[name]:
            if e[1] == value and e[0] >= after:
                return e
        return None


def cycles(dt_ps):
    return dt_ps / T_REF_PS


class Checks:
    """Collects a case's checks; the case fails at the end if any failed, naming them all."""

    def __init__(self, dut):
        self.dut = dut
        self.bad = []

    def __call__(self, ok, what):
        self.dut._log.info(("ok    " if ok else "FAIL  ") + what)
        if not ok:
            self.bad.append(what)

    def done(self):
        assert not self.bad, "; ".join(self.bad)


async def wait_state(dut, state, timeout_us):
    async def _w():
        while int(dut.dut.u_seq.state_o.value) != state:
            await RisingEdge(dut.ref_clk)
    await with_timeout(_w(), timeout_us, "us")


async def cold_start(dut, f_lo=F_LO_A, bands=None, v0=0.0, override=None, pattern=None,
                     record=True):
    """Reset, channel, pll_en; returns (pll, recorder) once lo_en is high."""
    pll = Pll(dut, bands=bands, v0=v0)
    if pattern is not None:
        pll.close_pattern = pattern
    rec = Recorder(dut) if record else None
    await pll.start()
    nint, frac = channel(f_lo)
    await pll.set_channel(nint, frac)
    pll.set_phase_mean(nint, frac)
    if override is not None:
        await pll.write(0x0, 0x3 | (override << 4))
    else:
        await pll.write(0x0, 0x1)
    await with_timeout(RisingEdge(dut.lo_en), 1500, "us")
    await Timer(10, unit="ps")                             # the recorder has logged it
    return pll, rec


def release_checks(ck, rec, after, what):
    """Wake or close order after `after`: hold low, then sync low on a rising edge of ref, then
    rst low on the falling edge that follows, >= 0.3 us after hold (R-5, case 3)."""
    t_hold = rec.first("hold", 0, after)
    e_rst = rec.entry("rst", 0, after)
    e_sync = rec.entry("sync", 0, after)
    ck(t_hold is not None and e_rst is not None and e_sync is not None,
       f"{what}: hold, sync and rst are released")
    if None in (t_hold, e_rst, e_sync):
        return None
    lead_us = (e_rst[0] - t_hold) * 1e-6
    ck(lead_us >= 0.3, f"{what}: hold released {lead_us:.3f} us before the PFD's rst (>= 0.3)")
    ck(e_rst[2] == 0, f"{what}: rst released while ref is low (on its falling edge)")
    half = cycles(e_rst[0] - e_sync[0])
    ck(0.4 <= half <= 0.6, f"{what}: rst released {half:.2f} cycles after the MMD's sync, "
       "between the release edge and the next rising edge (the first fdiv edge)")
    return e_rst[0]


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def cold_start_order(dut):
    """Cold start: bias -> VCO -> band search (force) -> close -> lock -> lo_en."""
    ck = Checks(dut)
    bands = Bands()
    pll, rec = await cold_start(dut, bands=bands, v0=0.0)
    t_bias = rec.first("en_bias", 1)
    t_rf = rec.first("en_rf", 1)
    t_force = rec.first("force_vmid", 1)
    t_gate = rec.first("gate", 1)
    t_lock = rec.first("locked", 1)
    t_lo = rec.first("lo_en", 1)
    ck(None not in (t_bias, t_rf, t_force, t_gate, t_lock, t_lo), "every step happened")
    ck(t_bias < t_rf < t_force < t_gate, "bias, then VCO, then force, then the first count")
    ck(cycles(t_rf - t_bias) >= 18.5, f"VCO {cycles(t_rf - t_bias):.1f} cycles after bias")
    t_close = release_checks(ck, rec, t_gate, "close")
    t_force_off = rec.first("force_vmid", 0, t_force)
    ck(t_force_off is not None and t_close is not None and t_force_off < t_close,
       "force released before the PFD's rst")
    ck(t_close < t_lock <= t_lo, "lock after the close, lo_en with or after lock")
    ck(len(rec.times("lo_en", 1)) == 1, "lo_en rose once, only at the end")
    b = int(dut.band.value)
    want = bands.nearest(F_LO_A)
    ck(b == want, f"band {b}, nearest {want}")
    ck(int(dut.hold.value) == 0 and int(dut.rst.value) == 0 and int(dut.fast.value) == 0,
       "loop closed, no gear shift on a cold start")
    ck(int(dut.en_bias.value) == 1 and int(dut.en_rf.value) == 1 and int(dut.park.value) == 0,
       "blocks on, VCO not parked")
    dut._log.info(f"cold start to lo_en: {(t_lo - t_bias) * 1e-6:.1f} us")
    ck.done()


# ---------------------------------------------------------------------------------------------
async def retarget(dut, pll, f_lo, timeout_us=1200):
    nint, frac = channel(f_lo)
    await pll.set_channel(nint, frac)
    await wait_state(dut, S_SEARCH, 5)
    await wait_state(dut, S_CLOSE, timeout_us)


@cocotb.test()
async def band_search_nearest_at_edges(dut):
    """Nearest band at band edges, within 1/8 step (DR-3): targets at the midpoint between two
    bands +- 1/8 of that step must give the nearer band."""
    ck = Checks(dut)
    bands = Bands()
    pll, rec = await cold_start(dut, bands=bands, v0=VMID)
    await edge_targets(dut, ck, pll, bands, (3, 7, 11))
    # the narrowest step at any corner: ~9.5 MHz at the LO (19 MHz at the VCO), K 50 MHz/V
    pll.stop()
    narrow = Bands(f_top=3.99e9, step=19e6, kvco=50e6, seed=2)
    pll, rec = await cold_start(dut, f_lo=narrow.f[8] / 2, bands=narrow, v0=VMID)
    await edge_targets(dut, ck, pll, narrow, (7,))
    ck.done()


async def edge_targets(dut, ck, pll, bands, pairs):
    """Targets at the midpoint of bands b, b + 1 +- 1/8 of their step: the nearer band."""
    for b in pairs:
        mid = (bands.f[b] + bands.f[b + 1]) / 4          # LO midpoint
        step_lo = bands.step(b) / 2
        for sign, want in ((+1, b), (-1, b + 1)):
            f = mid + sign * step_lo / 8
            await retarget(dut, pll, f)
            got = int(dut.band.value)
            err = abs(bands.f[got] / 2 - lo_of(*channel(f)))
            best = min(abs(bands.f[k] / 2 - lo_of(*channel(f))) for k in range(16))
            ck(got == want, f"target midpoint({b},{b + 1}) {'+' if sign > 0 else '-'} step/8: "
               f"band {got}, nearest {want} (error {err / 1e6:.2f} MHz, best "
               f"{best / 1e6:.2f} MHz, step/8 {step_lo / 8e6:.2f} MHz)")


@cocotb.test()
async def band_search_limits(dut):
    """No step below code 0 or above 15 (second review case 6): targets beyond band 0's and band
    15's reach stop the search at the code, flagged; vt_hi at code 0 does not step past it."""
    ck = Checks(dut)
    bands = Bands()
    pll, rec = await cold_start(dut, bands=bands, v0=VMID)
    for f, want in ((bands.f[0] / 2 + 30e6, 0), (bands.f[15] / 2 - 30e6, 15)):
        await retarget(dut, pll, f, timeout_us=2000)
        got = int(dut.band.value)
        st = await pll.read(0x8)
        ck(got == want, f"target {f / 1e9:.4f} GHz beyond the range: band {got} (want {want})")
        ck((st >> 2) & 1 == 1, "the search reports it stopped at the edge (STATUS[2])")
    steps = [v for _, v, _ in rec.log["band"]]
    jumps = [abs(a - b) for a, b in zip([8] + steps, steps)]
    ck(all(j <= 1 for j in jumps), f"the band moved one code at a time (largest jump "
       f"{max(jumps) if jumps else 0}), never wrapping 0 <-> 15")
    # relock at code 0 with the channel above its reach: vt_hi comes, no step below 0
    await retarget(dut, pll, bands.f[0] / 2 + 30e6, timeout_us=2000)
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    for _ in range(300):
        await RisingEdge(dut.ref_clk)
    ck(int(dut.vt_hi.value) == 1, "vt_hi is high at code 0 (vtune above 0.80 V)")
    ck(int(dut.band.value) == 0 and int(dut.lo_en.value) == 1,
       "no step below code 0, the LO stays on")
    ck.done()


@cocotb.test()
async def band_search_settle_wait(dut):
    """The forced filter settles over ~tau = 60 kohm x 0.59 nF before the first count: from a
    filter at 0 V the first window opens after SETTLE cycles, with vtune within 6 mV of vmid;
    counted at once, the same search would pick another band (the case that must fail)."""
    ck = Checks(dut)
    bands = Bands()
    settle = param(dut, ["dut", "u_bs"], "SETTLE")
    f = (bands.f[6] + bands.f[7]) / 4 + bands.step(6) / 2 / 8     # nearest: band 6
    pll = Pll(dut, bands=bands, v0=0.0)
    rec = Recorder(dut)
    await pll.start()
    nint, frac = channel(f)
    await pll.set_channel(nint, frac)
    await pll.write(0x0, 1)
    await with_timeout(RisingEdge(dut.dut.u_bs.gate), 1000, "us")
    v_gate = pll.update_v()
    t_force = rec.first("force_vmid", 1)
    wait = cycles(get_sim_time("ps") - t_force)
    ck(wait >= settle - 0.5, f"first count {wait:.1f} cycles after force (SETTLE {settle})")
    ck(abs(v_gate - VMID) < 6e-3, f"vtune {v_gate * 1e3:.1f} mV at the first count "
       f"(vmid {VMID * 1e3:.0f} mV, within 6 mV)")
    await wait_state(dut, S_CLOSE, 1000)
    ck(int(dut.band.value) == 6, f"band {int(dut.band.value)}, nearest 6")
    # what an immediate count would have seen: vtune 0 V, the band's frequency 57.5 MHz low
    f_lo = lo_of(nint, frac)
    early = min(range(16), key=lambda b: abs(bands.vco(b, 0.0) / 2 - f_lo))
    ck(early != 6, f"counted at once (vtune 0 V) the search would pick band {early}: the wait "
       "is what makes it right")
    ck.done()


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def lock_after_settling_cold(dut):
    """Lock only after win has held for the cold count, the model's worst settling to 2 ppm
    (case 4): broken runs of win restart the count."""
    ck = Checks(dut)
    n_cold = param(dut, ["dut", "u_ld"], "LOCK_COLD")
    pattern = [0] * 50 + [1] * 300 + [0] * 2 + [1] * 2000 + [0]
    pll, rec = await cold_start(dut, v0=VMID, override=8, pattern=pattern)
    # the last miss of the pattern, as the logic sampled it
    t_close = rec.first("rst", 0, rec.first("force_vmid", 1))
    t_lock = rec.first("locked", 1)
    t_miss = [t for w, t in pll.win_log if w == 0 and t < t_lock][-1]
    c_lock = round(cycles(t_lock - t_close))
    held = cycles(t_lock - t_miss)
    ck(n_cold <= held <= n_cold + 4, f"locked {held:.1f} cycles after the last miss was driven "
       f"(count {n_cold}, + 2 cycles of synchroniser)")
    est = settle_figures.COLD_SETTLE_US
    ck(held * T_REF_PS * 1e-6 >= est, f"win held {held * T_REF_PS * 1e-6:.1f} us before lock, "
       f">= the model's worst settling to 2 ppm, {est:.1f} us (tb/settle_from_model.py)")
    ck(n_cold >= settle_figures.COLD_CYCLES, f"cold count {n_cold} >= the model's "
       f"{settle_figures.COLD_CYCLES} cycles ({settle_figures.COLD_WORST})")
    ck(n_cold > 32, "not the 32 cycles first planned")
    ck(len(rec.times("locked", 1)) == 1, "no early lock on the broken runs")
    dut._log.info(f"lock {c_lock} cycles after the close")
    ck.done()


@cocotb.test()
async def lock_after_settling_wake(dut):
    """After standby the loop relocks with the wake count, apart from the cold one."""
    ck = Checks(dut)
    n_cold = param(dut, ["dut", "u_ld"], "LOCK_COLD")
    n_wake = param(dut, ["dut", "u_ld"], "LOCK_WAKE")
    pll, rec = await cold_start(dut, v0=VMID, override=8, pattern=[0] * 20)
    dut.sby.value = 1
    await Timer(10, unit="us")
    pll.close_pattern = [0] * 7
    t0 = get_sim_time("ps")
    dut.sby.value = 0
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    t_rst = rec.first("rst", 0, t0)
    t_lock = rec.first("locked", 1, t0)
    n = cycles(t_lock - t_rst)
    ck(n_wake + 7 <= n <= n_wake + 7 + 4, f"wake: locked {n:.1f} cycles after rst's release "
       f"(7 cycles of acquisition + count {n_wake})")
    est = settle_figures.WAKE_SETTLE_US
    ck((n - 7) * T_REF_PS * 1e-6 >= est, f"win held {(n - 7) * T_REF_PS * 1e-6:.1f} us before "
       f"the wake's lock, >= the model's worst settling to 2 ppm, {est:.1f} us")
    ck(n_wake >= settle_figures.WAKE_CYCLES, f"wake count {n_wake} >= the model's "
       f"{settle_figures.WAKE_CYCLES} cycles ({settle_figures.WAKE_WORST})")
    ck(n_wake < n_cold, f"wake ({n_wake}) and cold ({n_cold}) counted apart")
    ck.done()


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def no_false_loss_mash(dut):
    """No false loss over 1e4 MASH-dithered cycles in lock (DR-1): win from the twin's phase
    T_LO * sum(y - F/2^20) about its long-run mean against +-2 ns. The same stream against a
    +-0.5 ns window must lose lock (the case that must fail)."""
    ck = Checks(dut)
    bands = Bands()
    # a busy fraction, a fraction near 1/2, and one a few LSB above an integer channel
    f_half = lo_of(25, 2**19 + 1)
    f_small = lo_of(25, 37)
    for f in (f_small, f_half, F_LO_A):
        pll, rec = await cold_start(dut, f_lo=f, bands=bands, v0=VMID,
                                    override=bands.nearest(f))
        nint, frac = channel(f)
        t0 = get_sim_time("ps")
        n0 = len(pll.err_log)
        for _ in range(10000):
            await RisingEdge(dut.ref_clk)
        errs = pll.err_log[n0:]
        worst = max(abs(e) for e in errs)
        sd = math.sqrt(sum(e * e for e in errs) / len(errs))
        ck(len(errs) >= 10000, f"F = {frac}: {len(errs)} cycles judged")
        ck(rec.first("lo_en", 0, t0) is None and rec.first("locked", 0, t0) is None,
           f"F = {frac}: no loss over 1e4 cycles: phase within +-{worst:.3f} ns about the "
           f"twin's mean, sigma {sd:.3f} ns")
        ck(worst < 1.3, f"F = {frac}: the modulator's phase within DR-1's +-2 T_LO (1.07 ns) "
           "and its mean's offset")
        if f != F_LO_A:
            pll.stop()
    ck(0.2 < sd < 0.6, "sigma as DR-1 says (~0.37 ns) on the busy fraction")
    pll.win_ns = 0.5
    t1 = get_sim_time("ps")
    for _ in range(10000):
        await RisingEdge(dut.ref_clk)
        if int(dut.locked.value) == 0:
            break
    ck(rec.first("locked", 0, t1) is not None, "with a +-0.5 ns window the same stream loses "
       "lock (the detector does see misses)")
    ck.done()


@cocotb.test()
async def loss_of_lock(dut):
    """Loss on 4 misses in 8 cycles, not on 3; LO gated at once; relock; a lasting loss reruns
    the band search."""
    ck = Checks(dut)
    pll, rec = await cold_start(dut, v0=VMID, override=8)
    pll.win_queue.extend([0, 1, 1, 0, 1, 1, 0, 1] + [1] * 20)     # 3 misses in 8
    for _ in range(40):
        await RisingEdge(dut.ref_clk)
    ck(int(dut.locked.value) == 1 and int(dut.lo_en.value) == 1, "3 misses in 8: still locked")
    t0 = get_sim_time("ps")
    pll.win_queue.extend([0, 1, 0, 1, 0, 1, 0] + [1] * 5000)      # 4 misses in 7
    for _ in range(20):
        await RisingEdge(dut.ref_clk)
    t_lo = rec.first("lo_en", 0, t0)
    ck(t_lo is not None, "4 misses in 8: lock lost, lo_en low")
    if t_lo is not None:
        n = cycles(t_lo - t0)
        ck(n <= 7 + 4, f"lo_en low {n:.1f} cycles after the first miss was driven")
    ck(int(dut.hold.value) == 0 and int(dut.rst.value) == 0, "the loop stays closed to relock")
    await with_timeout(RisingEdge(dut.lo_en), 100, "us")
    ck(True, "relocked")
    # lasting loss: win never comes back
    t1 = get_sim_time("ps")
    pll.win_queue.clear()
    pll.win_queue.extend([0] * 12000)
    await with_timeout(RisingEdge(dut.force_vmid), 200, "us")
    n = cycles(get_sim_time("ps") - t1)
    lasting = param(dut, ["dut", "u_seq"], "LOSS_LASTING")
    ck(lasting <= n <= lasting + 12, f"lasting loss: band search rerun {n:.0f} cycles after "
       f"(LOSS_LASTING {lasting})")
    ck(int(dut.lo_en.value) == 0, "LO gated during the rerun")
    ck.done()


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def lost_reference(dut):
    """No reference edge for 4 fdiv cycles: lo_en low, CP hold, PFD reset, codes frozen; on
    return the wake order (hold >= 0.3 us before rst, rst on ref's falling edge), lock with the
    wake count, then lo_en."""
    ck = Checks(dut)
    n_wake = param(dut, ["dut", "u_ld"], "LOCK_WAKE")
    pll, rec = await cold_start(dut, v0=VMID, override=8)
    band0, trim0 = int(dut.band.value), int(dut.trim.value)
    await RisingEdge(dut.ref_clk)
    t_last = get_sim_time("ps")
    pll.stop_ref()
    edges0 = int(dut.n_fdiv.value)
    await Timer(2, unit="us")
    t_lo = rec.first("lo_en", 0, t_last)
    ck(t_lo is not None, "lo_en low without the reference")
    if t_lo is not None:
        ns = (t_lo - t_last) / 1000
        ck(ns < 9 * 13.34, f"gated {ns:.1f} ns after the last reference edge (<= 2 reference "
           "periods + 4 fdiv cycles + synchroniser)")
    ck(int(dut.hold.value) == 1 and int(dut.rst.value) == 1, "CP held, PFD in reset")
    ck(int(dut.band.value) == band0 and int(dut.trim.value) == trim0, "band and trim frozen")
    ck(not [t for t, _, _ in rec.log["band"] if t >= t_last], "no band change while lost")
    ck(int(dut.n_fdiv.value) > edges0 + 100, "fdiv runs on (free-running VCO)")
    pll.close_pattern = [0] * 5
    t_back = get_sim_time("ps")
    pll.start_ref()
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    t_rst = release_checks(ck, rec, t_back, "return")
    t_lock = rec.first("locked", 1, t_back)
    if t_rst is not None:
        n = cycles(t_lock - t_rst)
        ck(n_wake + 5 <= n <= n_wake + 5 + 4, f"relocked {n:.1f} cycles after rst (wake count)")
        t_fast = rec.first("fast", 1, t_back)
        ck(t_fast is not None, "gear shift on the return")
    st = await pll.read(0x8)
    ck((st >> 3) & 1 == 1, "STATUS records the lost reference")
    ck(int(dut.band.value) == band0, "same band after the return")
    ck.done()


@cocotb.test()
async def lost_reference_every_phase(dut):
    """Two hundred losses of the reference in a row, stop and return stepped against fdiv (whose
    period the MASH moves by up to 4 LO cycles): on each return the gating hands the loop back to
    the sequencer with no glitch (hold released >= 0.3 us before the PFD's rst), hold is never high
    with rst low, and after the last the loop relocks once, with lo_en after lock."""
    ck = Checks(dut)
    mon = HoldRstMonitor(dut)
    pll, rec = await cold_start(dut, v0=VMID, override=8, pattern=[0] * 3)
    n_events, bad_lead = 200, []
    t0 = get_sim_time("ps")
    for k in range(n_events):
        await RisingEdge(dut.ref_clk)
        await Timer(1 + (731 * k) % T_REF_PS, unit="ps")
        pll.stop_ref()
        await Timer(1500 * 1000 + 377 * k, unit="ps")
        t_back = get_sim_time("ps")
        pll.start_ref()
        await Timer(1200, unit="ns")                            # past the release of rst (0.33 us)
        t_h, t_r = rec.first("hold", 0, t_back), rec.first("rst", 0, t_back)
        lead = (t_r - t_h) * 1e-6 if None not in (t_h, t_r) else float("nan")
        if not lead >= 0.3:
            bad_lead.append((k, round(lead, 4)))
    pll.close_pattern = [0] * 3
    await with_timeout(RisingEdge(dut.lo_en), 100, "us")
    await Timer(10, unit="ps")
    ck(not bad_lead, f"hold released >= 0.3 us before rst on each return: {len(bad_lead)} of "
       f"{n_events} not (event, us): {bad_lead[:6]}")
    rises = [t for t in rec.times("lo_en", 1) if t > t0]
    t_lock = rec.first("locked", 1, t0)
    ck(len(rises) == 1 and t_lock is not None and rises[0] >= t_lock,
       f"lo_en rose {len(rises)} time(s) over the {n_events} losses, once, with the relock")
    ck(not mon.bad, f"hold high with rst low at {len(mon.bad)} of {mon.changes} changes")
    ck.done()


@cocotb.test()
async def lost_reference_in_search(dut):
    """A reference lost during the band search: the search is dropped (its count is void), and
    on return it reruns from the start before the loop closes."""
    ck = Checks(dut)
    bands = Bands()
    pll = Pll(dut, bands=bands, v0=VMID)
    rec = Recorder(dut)
    await pll.start()
    await pll.set_channel(*channel(F_LO_A))
    await pll.write(0x0, 1)
    await with_timeout(RisingEdge(dut.dut.u_bs.gate), 400, "us")
    for _ in range(1000):
        await RisingEdge(dut.ref_clk)
    pll.stop_ref()
    await Timer(1, unit="us")
    ck(int(dut.hold.value) == 1 and int(dut.rst.value) == 1 and int(dut.lo_en.value) == 0,
       "held, in reset, LO off")
    t_back = get_sim_time("ps")
    pll.start_ref()
    await with_timeout(RisingEdge(dut.lo_en), 1000, "us")
    await Timer(10, unit="ps")
    states = [v for t, v, _ in rec.log["state"] if t >= t_back]
    ck(states[:2] == [S_REFLOST, S_SEARCH], f"states after the return {states[:6]}: REFLOST, then "
       "SEARCH")
    t_settle = rec.first("gate", 1, t_back)
    ck(t_settle is not None and cycles(t_settle - t_back) >= param(dut, ["dut", "u_bs"], "SETTLE"),
       "the rerun waits the whole settle again before counting")
    ck(int(dut.band.value) == bands.nearest(F_LO_A), f"band {int(dut.band.value)}, nearest "
       f"{bands.nearest(F_LO_A)}")
    ck(rec.first("rst", 0) is not None and rec.first("rst", 0) > t_back,
       "the loop closed only after the rerun")
    ck.done()


class HoldRstMonitor:
    """The pump's hold turns its sources off but opens no steering switch (blocks/cp.sp): the PFD
    must be in reset whenever hold is high. Checks hold -> rst at the end of every time step in
    which either changes, from the start of the case."""

    def __init__(self, dut):
        self.dut = dut
        self.bad = []                # times (ps) at which hold = 1 and rst = 0
        self.changes = 0
        self.hold_rises = 0
        for sig in (dut.hold, dut.rst):
            cocotb.start_soon(self._watch(sig))

    async def _watch(self, sig):
        while True:
            await sig.value_change
            await ReadOnly()
            self.changes += 1
            hold, rst = int(self.dut.hold.value), int(self.dut.rst.value)
            if sig is self.dut.hold and hold == 1:
                self.hold_rises += 1
            if hold == 1 and rst == 0:
                self.bad.append(get_sim_time("ps"))


@cocotb.test()
async def pfd_reset_whenever_hold(dut):
    """hold high only with the PFD's rst high (pending cp-hold-switches), through every way into
    and out of hold: cold start and band search, standby and wake, a lost reference and its
    return, a channel change, pll_en low."""
    ck = Checks(dut)
    mon = HoldRstMonitor(dut)
    pll, rec = await cold_start(dut, v0=VMID, override=8, pattern=[0] * 5)
    dut.sby.value = 1
    await Timer(3, unit="us")
    dut.sby.value = 0
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    pll.stop_ref()
    await Timer(2, unit="us")
    pll.start_ref()
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    bands = pll.bands
    await pll.write(0x0, 0x1)                                  # band override off: a real search
    await pll.set_channel(*channel(bands.f[6] / 2))
    await with_timeout(RisingEdge(dut.lo_en), 1500, "us")
    await pll.write(0x0, 0x0)                                  # pll_en low: everything off
    await Timer(1, unit="us")
    await Timer(10, unit="ps")
    ck(int(dut.hold.value) == 1 and int(dut.rst.value) == 1, "off: held and in reset")
    ck(mon.hold_rises >= 4, f"hold rose {mon.hold_rises} times (standby, lost reference, "
       "channel change, off)")
    ck(rec.first("rst", 0) is not None, "the loop closed at least once")
    ck(not mon.bad, f"hold high with rst low at {len(mon.bad)} of {mon.changes} changes"
       + (f", first at {mon.bad[0] / 1e6:.4f} us" if mon.bad else ""))
    ck.done()


@cocotb.test()
async def standby_keeps_state_and_wakes_in_order(dut):
    """sby: lo_en low first, one reference cycle later hold, park, sync and blocks off; band, F
    and the MASH state kept; wake: bias and VCO, hold >= 0.3 us before rst, rst on ref's falling
    edge, the gear shift (the pump's fast for T_FAST cycles from the release, the filter's fast_r
    T_FAST_R cycles longer), lock, lo_en. With MEELO_WAKE_ORDER set (the relock bench), it writes
    the wake's times there (us from sby's fall), which the relock bench adds to the model's settling."""
    ck = Checks(dut)
    pll, rec = await cold_start(dut, f_lo=F_LO_A, v0=VMID, override=8)
    for _ in range(37):
        await RisingEdge(dut.ref_clk)
    band0 = int(dut.band.value)
    t0 = get_sim_time("ps")
    dut.sby.value = 1
    await Timer(2, unit="us")
    m = dut.dut.u_mash
    saved = mash.MashState(acc1=int(m.acc1.value), acc2=int(m.acc2.value),
                           acc3=int(m.acc3.value), c2_d1=int(m.c2_d1.value),
                           c3_d1=int(m.c3_d1.value), c3_d2=int(m.c3_d2.value),
                           lfsr=int(m.lfsr.value), y=m.y.value.to_signed(), p=int(m.p.value))
    edges_sleep = int(dut.n_fdiv.value)
    t_lo = rec.first("lo_en", 0, t0)
    for name, val in (("hold", 1), ("park", 1), ("sync", 1), ("en_rf", 0), ("en_bias", 0),
                      ("rst", 1)):
        t = rec.first(name, val, t0)
        n = cycles(t - t_lo) if None not in (t, t_lo) else float("nan")
        ck(0.9 <= n <= 1.1, f"{name} -> {val} {n:.2f} reference cycles after lo_en (1)")
    await Timer(8, unit="us")
    ck(int(dut.n_fdiv.value) == edges_sleep, "no fdiv edge in standby")
    ck(int(m.acc1.value) == saved.acc1 and int(m.lfsr.value) == saved.lfsr
       and int(m.acc3.value) == saved.acc3, "MASH state kept")
    ck(int(dut.band.value) == band0, "band kept")
    nint, frac = channel(F_LO_A)
    ck(int(dut.dut.u_regs.frac_act.value) == frac and int(dut.dut.u_regs.nint_act.value) == nint,
       "F and N_int kept")
    pll.close_pattern = [0] * 3
    t1 = get_sim_time("ps")
    dut.sby.value = 0
    await with_timeout(RisingEdge(dut.lo_en), 200, "us")
    await FallingEdge(dut.fdiv)
    t_b, t_r = rec.first("en_bias", 1, t1), rec.first("en_rf", 1, t1)
    t_h = rec.first("hold", 0, t1)
    ck(None not in (t_b, t_r, t_h) and t_b <= t_r < t_h, "bias and VCO up before hold's release")
    if None not in (t_b, t_h):
        ck(cycles(t_h - t_b) * T_REF_PS * 1e-6 >= 0.5, "bias and VCO given >= 0.5 us")
    t_rst = release_checks(ck, rec, t1, "wake")
    t_f1, t_f0 = rec.first("fast", 1, t1), rec.first("fast", 0, t1 + 1)
    t_r1 = rec.first("fast_r", 1, t1)
    t_r0 = rec.first("fast_r", 0, t_r1 + 1) if t_r1 is not None else None
    n_fast = param(dut, ["dut", "u_sby"], "T_FAST")
    n_fast_r = param(dut, ["dut", "u_sby"], "T_FAST_R")
    if None not in (t_f1, t_f0, t_r1, t_r0, t_rst):
        n1, n2 = cycles(t_f0 - t_f1), cycles(t_r0 - t_f0)
        ck(abs(n1 - n_fast) < 0.1, f"the pump's gear {n1:.2f} cycles (T_FAST {n_fast})")
        ck(abs(n2 - n_fast_r) < 0.1, f"the filter's gear ends {n2:.2f} cycles after the pump's "
           f"(T_FAST_R {n_fast_r})")
        ck(abs(t_r1 - t_f1) < 1, "both gears start together")
        ck(0 <= cycles(t_f1 - t_rst) <= 1, "gear shift from the release of rst")
        out = os.environ.get("MEELO_WAKE_ORDER")
        if out:
            Path(out).write_text(json.dumps({
                "sby_fall_to_rst_us": (t_rst - t1) * 1e-6,
                "rst_to_fast_us": (t_f1 - t_rst) * 1e-6,
                "fast_us": (t_f0 - t_f1) * 1e-6,
                "fast_r_us": (t_r0 - t_r1) * 1e-6,
                "sby_fall_to_hold_us": (rec.first("hold", 0, t1) - t1) * 1e-6}))
    else:
        ck(False, "gear shift seen")
    ck(int(dut.band.value) == band0, "same band after the wake, no search")
    ck(rec.first("force_vmid", 1, t1) is None, "no band search on the wake")
    # the MASH continued from its kept state
    n = int(dut.n_fdiv.value) - edges_sleep
    s = saved
    for _ in range(n):
        s = mash.step(s, nint, frac)
    ck(int(m.acc1.value) == s.acc1 and int(m.acc2.value) == s.acc2 and int(m.acc3.value) == s.acc3
       and int(m.lfsr.value) == s.lfsr and m.y.value.to_signed() == s.y,
       f"MASH after the wake equals the twin stepped {n} edges from the kept state")
    ck.done()


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def standby_repeated_no_false_ref_loss(dut):
    """Twenty standby periods of different lengths: each wake relocks without a false lost
    reference (the detector's fdiv side sees no edge in standby and must not wake on stale
    state), keeps the band, and never searches."""
    ck = Checks(dut)
    pll, rec = await cold_start(dut, v0=VMID, override=8)
    t0 = get_sim_time("ps")
    for k in range(20):
        dut.sby.value = 1
        await Timer(1000 + 373 * k + 17 * (k % 3), unit="ns")
        dut.sby.value = 0
        await with_timeout(RisingEdge(dut.lo_en), 100, "us")
        await Timer(3 * T_REF_PS + 17 * k, unit="ps")
    await Timer(10, unit="ps")
    states = {v for t, v, _ in rec.log["state"] if t >= t0}
    ck(S_REFLOST not in states, f"no lost reference over 20 wakes (states {sorted(states)})")
    ck(S_SEARCH not in states, "no band search on a wake")
    st = await pll.read(0x8)
    ck((st >> 3) & 1 == 0, "STATUS shows no lost reference")
    ck(len([t for t in rec.times("lo_en", 1) if t >= t0]) == 20, "twenty relocks")
    ck.done()


@cocotb.test()
async def channel_change_reruns_search(dut):
    """A commit of N_int/F gates the LO and reruns the band search before closing the loop
    (second review case 1)."""
    ck = Checks(dut)
    bands = Bands()
    f_a = bands.f[9] / 2
    f_b = bands.f[6] / 2 + 1.3e6
    pll, rec = await cold_start(dut, f_lo=f_a, bands=bands, v0=VMID)
    ck(int(dut.band.value) == 9, f"channel A on band {int(dut.band.value)} (9)")
    nint, frac = channel(f_b)
    t0 = get_sim_time("ps")
    await pll.set_channel(nint, frac)
    await with_timeout(RisingEdge(dut.lo_en), 1000, "us")
    t_lo = rec.first("lo_en", 0, t0)
    t_force = rec.first("force_vmid", 1, t0)
    t_close = rec.first("rst", 0, t0)
    ck(t_lo is not None and t_force is not None and t_lo < t_force,
       "lo_en low before the search forces the filter")
    if t_lo is not None:
        ck(cycles(t_lo - t0) <= 12, f"LO gated {cycles(t_lo - t0):.1f} cycles after the "
           "channel's three writes began (the commit is the third, cycles 5-6)")
    ck(t_close is not None and t_force < t_close, "search before the loop closes")
    ck(rec.first("gate", 1, t0) is not None, "the band search counted again")
    ck(int(dut.band.value) == 6, f"channel B on band {int(dut.band.value)} (6)")
    dut._log.info(f"channel change to lo_en: {(get_sim_time('ps') - t0) * 1e-6:.1f} us "
                  f"(band 9 -> 6: four counts after the settle)")
    ck(int(dut.dut.u_regs.frac_act.value) == frac and int(dut.dut.u_regs.nint_act.value) == nint,
       "the new channel is in use")
    ck.done()


@cocotb.test()
async def vt_flags_step_band_once(dut):
    """After lock, vt_hi steps the band one code down (more frequency) and vt_lo one code up,
    once per event, with the LO gated, then relock; flags in hold are ignored."""
    ck = Checks(dut)
    bands = Bands()
    f = bands.f[8] / 2 + 2e6                                # nearest 8, vtune 0.615 V there
    for start, direction in ((10, -1), (6, +1)):
        pll, rec = await cold_start(dut, f_lo=f, bands=bands, v0=VMID, override=start,
                                    pattern=[0] * 10)
        t0 = get_sim_time("ps")
        await pll.write(0x0, 0x1)                           # override off: steps from here
        ck(int(dut.band.value) == start, f"locked on code {start} (forced)")
        for _ in range(2):
            await with_timeout(RisingEdge(dut.lo_en), 300, "us")
        for _ in range(100):
            await RisingEdge(dut.ref_clk)
        vals = [v for t, v, _ in rec.log["band"] if t >= t0]
        ck(vals == [start + direction, start + 2 * direction],
           f"{'vt_hi' if direction < 0 else 'vt_lo'}: band steps one code at a time "
           f"{[start] + vals}, ending at 8")
        ck(int(dut.band.value) == 8 and int(dut.lo_en.value) == 1, "locked on code 8")
        falls = [t for t in rec.times("lo_en", 0) if t >= t0]
        steps = [t for t, _, _ in rec.log["band"] if t >= t0]
        ck(len(falls) == 2 and all(a <= b for a, b in zip(falls, steps)),
           "lo_en gated at each step")
        ck(rec.first("force_vmid", 1, t0) is None, "no band search: a step and a relock")
        before = [v for t, v, _ in rec.log["band"] if t < rec.first("rst", 0)]
        ck(set(before) <= {8, start}, f"no step while the pump was held (vt_lo reads 1 in "
           f"hold): band {before} from reset to the loop's close (8 at reset, {start} forced)")
        pll.stop()
        pll.stop_ref()
        await Timer(100, unit="ns")
    ck.done()


# ---------------------------------------------------------------------------------------------
@cocotb.test()
async def mash_against_twin(dut):
    """The MASH in the top equals model/mash.py from reset through a cold start: its registers
    after every edge it has stepped on so far (every fdiv edge from the one after the fdiv
    domain's copy of the channel) and the sum of y; the MMD gets N_int - 16 in the search and
    the MASH's P once the loop is closed."""
    ck = Checks(dut)
    nint, frac = channel(F_LO_A)
    seen = {"search": [], "lock": []}

    async def watch_p():
        while True:
            await RisingEdge(dut.fdiv)
            await Timer(2, unit="ps")
            key = "search" if int(dut.force_vmid.value) else "lock"
            if len(seen[key]) < 2000:
                seen[key].append((int(dut.p.value), int(dut.dut.u_mash.p.value)))

    pll = Pll(dut, v0=VMID)
    await pll.start()
    task = cocotb.start_soon(watch_p())
    await pll.set_channel(nint, frac)
    pll.set_phase_mean(nint, frac)
    await pll.write(0x0, 0x3 | (8 << 4))
    await with_timeout(RisingEdge(dut.lo_en), 1000, "us")
    for _ in range(3000):
        await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.fdiv)
    task.cancel()
    n = int(dut.n_mash.value)
    n_held = int(dut.n_fdiv.value) - n
    ck(n_held == 5, f"the MASH stepped from fdiv's sixth edge ({n_held} edges held: two of the "
       "fdiv reset's synchroniser, three of the channel's copy)")
    y_m, p_m, s = mash.mash_sequence(nint, frac, n)
    m = dut.dut.u_mash
    regs = (int(m.acc1.value), int(m.acc2.value), int(m.acc3.value), int(m.c2_d1.value),
            int(m.c3_d1.value), int(m.c3_d2.value), int(m.lfsr.value), m.y.value.to_signed(),
            int(m.p.value))
    twin = (s.acc1, s.acc2, s.acc3, s.c2_d1, s.c3_d1, s.c3_d2, s.lfsr, s.y, s.p)
    ck(regs == twin, f"after {n} fdiv edges the MASH's registers equal the twin's")
    ck(int(dut.y_sum.value) == sum(y_m), f"sum of y over the {n} edges equals the twin's "
       f"({int(dut.y_sum.value)}, {sum(y_m)})")
    ck(min(y_m) >= -3 and max(y_m) <= 4, "y in -3..+4")
    srch, lock = seen["search"], seen["lock"]
    ck(len(srch) > 100 and all(pp == nint - 16 for pp, _ in srch[3:]),
       f"fixed modulus N_int = {nint} in the search ({len(srch)} edges seen)")
    ck(len(lock) > 1000 and all(pp == mp for pp, mp in lock[3:]),
       f"the MMD gets the MASH's P in lock ({len(lock)} edges seen)")
    ck.done()


@cocotb.test()
async def registers(dut):
    """Reset values, write and read back, the commit of a channel, the trim table, STATUS."""
    ck = Checks(dut)
    pll = Pll(dut, v0=VMID)
    await pll.start()
    table = trim_table.words(trim_table.codes())           # the model's code by band (DR-4)
    reset = {0x0: 0, 0x1: 25, 0x2: 0, 0x3: 0, 0x4: table[0], 0x5: table[1], 0x6: table[2],
             0x7: table[3], 0x9: 25, 0xA: 0, 0xB: 0}
    for a, v in reset.items():
        got = await pll.read(a)
        ck(got == v, f"reset value of 0x{a:X}: 0x{got:04X} (0x{v:04X})")
    vals = {0x1: 24, 0x2: 0xBEEF, 0x3: 0x5, 0x4: 0x3210, 0x5: 0x7654, 0x6: 0xBA98, 0x7: 0xFEDC}
    for a, v in vals.items():
        await pll.write(a, v)
    for a, v in vals.items():
        got = await pll.read(a)
        ck(got == v, f"0x{a:X} reads back 0x{got:04X} (0x{v:04X})")
    ck(await pll.read(0x9) == 25, "the channel in use waits for the sequencer's load")
    ck(int(dut.dut.u_seq.chan_pend.value) == 1, "the FHI write committed the channel")
    await pll.write(0x0, 0x00F2)
    ck(await pll.read(0x0) == 0x00F2, "CTRL reads back")
    ck(int(dut.dut.u_seq.state_o.value) == S_OFF, "pll_en low: the sequencer stays off")
    # trim = table[band]: band 8 after reset -> word 0x6 nibble 0, as written above
    want = vals[0x6] & 0xF
    ck(int(dut.trim.value) == want, f"trim {int(dut.trim.value)} = table[8] = {want}")
    await pll.write(0x6, 0xBA9C)
    await RisingEdge(dut.ref_clk)
    ck(int(dut.trim.value) == 0xC, "trim follows the table entry of the present band")
    st = await pll.read(0x8)
    ck(st & 0xF == 0 and (st >> 4) & 0xF == 8, f"STATUS 0x{st:04X}: unlocked, band 8")
    await pll.write(0xC, 0xFFFF)
    ck(await pll.read(0xC) == 0, "an unused address reads 0")
    ck.done()
