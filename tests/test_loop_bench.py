"""The loop bench's own arithmetic (model/loop.py) on waveforms made here with known answers:
channel words, zero crossings, the LO frequency fit, the filter's preset nodes, the modulator's
moduli and offset, and the lock verdict (DR-1, DR-2, DR-6)."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import mash  # noqa: E402


class FakeBench:
    """What judge() and the twin helpers read of a bench."""
    vdd = 1.2
    n_int, frac = loop.channel(loop.LO_CHANNEL)
    n_mean = n_int + frac / 2**20
    f_target = n_mean * loop.F_REF


def test_channel_word():
    n_int, frac = loop.channel(1897.344e6)
    assert (n_int, frac) == (25, 312392)
    assert abs((n_int + frac / 2**20) * loop.F_REF - 1897.344e6) < loop.F_REF / 2**21


def test_crossings_and_frequency_fit():
    f = 3.795e9
    t = np.arange(0, 20e-9, 2.4e-12)
    x = np.sin(2 * np.pi * f * t + 0.3)
    tc = loop.crossings(t, x)
    exact = (np.arange(len(tc)) + 1 - 0.3 / (2 * np.pi)) / f
    assert np.max(np.abs(tc - exact)) < 0.01e-12
    assert abs(loop.lo_frequency(t, x, 2e-9, 18e-9) / (f / 2) - 1) < 1e-7


def test_filter_preset_nodes():
    nodes = loop.inner_nodes((ROOT / "blocks" / "lf.sp").read_text(), "lf")
    assert nodes, "the filter has inner nodes to preset"
    assert not {"in", "vtune", "fast", "vdd", "vss"} & set(nodes)


def test_twin_moduli_follow_p():
    b = FakeBench()
    _, ps, _ = mash.mash_sequence(b.n_int, b.frac, 30)
    n = loop.twin_moduli(b, 1, 20)
    assert list(n) == [16 + p for p in ps[:20]]     # the P loaded on edge m sets the cycle it starts


def synthetic_run(ppm=-10.0, drop_edge=None, extra_ps=0.0):
    """A loop run whose VCO holds a fixed frequency (ppm off N f_ref) and whose divider counts the
    twin's moduli: the phase error less the modulator's phase starts at the step and drifts."""
    b = FakeBench()
    f_lo = b.f_target * (1 + ppm * 1e-6)
    m0 = 12
    n = loop.twin_moduli(b, m0, loop.CYCLES + 2)
    lo_index = np.concatenate([[0], np.cumsum(n)])
    t0 = 20e-9
    fd = t0 + lo_index / f_lo
    offset = loop.static_offset(b, m0)
    t_first = fd[0] + offset + loop.STEP + extra_ps * 1e-12
    t = np.arange(0, t_first + loop.CYCLES * loop.T_REF, 5e-12)
    lo = np.sin(2 * np.pi * f_lo * (t - t0) - 0.5)
    edges = np.delete(fd, drop_edge) if drop_edge is not None else fd
    last = np.searchsorted(edges, t, side="right") - 1
    since = t - edges[np.clip(last, 0, None)]
    nxt = edges[np.clip(last + 1, 0, len(edges) - 1)]
    rise_next = np.clip((t - nxt) / 30e-12 + 0.5, 0, 1)      # 30 ps rising edges centred on the edges
    rise_last = np.clip(since / 30e-12 + 0.5, 0, 1)
    fdiv = b.vdd * np.maximum(rise_next, np.where((last >= 0) & (since < 5e-9), rise_last, 0.0))
    # the P loaded on edge j (n[j] - 16) leaves 185 ps after it and holds to 185 ps after edge j+1
    loaded = np.searchsorted(edges + 0.185e-9, t, side="right") - 1
    p_value = np.where(loaded >= 0, n[np.clip(loaded, 0, len(n) - 1)] - 16, n[0] - 16)
    raw = {"time": t, "v(fdiv)": fdiv, "v(xpll.ip)": lo, "v(xpll.in)": -lo,
           "v(vtune)": np.full_like(t, 0.5), "i(vdd)": np.full_like(t, -1e-3)}
    for i in range(4):
        raw[f"v(p{i})"] = ((p_value.astype(int) >> i) & 1) * b.vdd
    return b, dict(raw=raw, t_first=t_first, m0=m0)


def test_verdict_locked_on_a_clean_run():
    b, run = synthetic_run()
    r = loop.judge(b, run)
    assert r["p_timing_ok"] and r["twin_ok"] and not r["slip"]
    assert abs(r["corrected"][0] - loop.STEP) < 1e-12
    assert r["locked"] == 1
    assert r["power_mw"] == pytest.approx(1.2, rel=1e-6)


def test_verdict_catches_a_slip():
    b, run = synthetic_run(drop_edge=20)
    assert loop.judge(b, run)["locked"] == 0


def test_verdict_catches_a_step_that_grew():
    b, run = synthetic_run(ppm=+10.0)           # the error grows past the step: not pulled in
    assert loop.judge(b, run)["locked"] == 0


def made_bands(top_ppm_per_v=2500.0):
    """A made tuning plan for the preset search: 16 bands 6600 ppm apart, each band's LO (ppm from the
    channel) rising 31600 ppm/V at the window's bottom and flattening to top_ppm_per_v at its top, as
    the MOS varactor does at ss. Returns ppm(band, vtune)."""
    lo, hi = loop.WINDOW
    a = (31600.0 - top_ppm_per_v) / (hi - lo)

    def ppm(band, v, offset):
        x = min(v, hi + 0.2) - lo
        return offset + (8 - band) * 6600.0 + 31600.0 * x - a * x**2 / 2
    return ppm


def search(ppm, offset, first_band=loop.BAND_TT):
    """The preset search's steps (loop.next_trial) on a made tuning plan: readings, in order."""
    band, v, k = first_band, sum(loop.WINDOW) / 2, loop.K_GUESS_PPM_PER_V
    readings = []
    while len(readings) < loop.MAX_TRIALS:
        p = ppm(band, v, offset)
        readings.append((band, v, 0.0, p))
        if abs(p) <= loop.PPM_TOL / 2:
            break
        band, v, _, k = loop.next_trial(readings, k)
    return readings


@pytest.mark.parametrize("top", [2500.0, 8000.0, 15000.0])
def test_preset_search_converges_inside_the_window(top):
    """Across three bands' worth of channel positions, 37 ppm apart: within 10 ppm inside the
    window, in at most 8 readings, no band entered more than twice."""
    ppm = made_bands(top)
    for offset in np.arange(-30000.0, 30000.0, 37.0):
        readings = search(ppm, offset)
        band, v, _, p = readings[-1]
        assert abs(p) <= loop.PPM_TOL / 2 and loop.WINDOW[0] <= v <= loop.WINDOW[1], readings
        assert len(readings) <= 8, readings
        bands = [r[0] for r in readings]
        entries = [b for i, b in enumerate(bands) if i == 0 or bands[i - 1] != b]
        assert max(entries.count(b) for b in set(entries)) <= 2, readings


def test_preset_search_leaves_a_flat_band_top():
    """On the ss tuning bench's curves the channel sat near the top of band 5, where the MOS
    varactor's slope is a tenth of its value at the window's bottom, and inside band 4's window. The
    search ends on a slope under K_VCO's floor only where the next band can't reach the channel
    inside the window (5 mV from its edge: the secant may overshoot an edge by less)."""
    top = 2500.0
    ppm = made_bands(top)
    lo, hi = loop.WINDOW
    a = (31600.0 - top) / (hi - lo)
    for offset in np.arange(-30000.0, 30000.0, 37.0):
        band, v, _, p = search(ppm, offset)[-1]
        if 31600.0 - a * (v - lo) < loop.K_FLOOR_PPM_PER_V:
            # the next band up in frequency (one code lower) starts above the channel
            assert ppm(band - 1, lo + 0.005, offset) > 0, (offset, band, v)
