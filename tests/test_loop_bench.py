"""The loop bench's own arithmetic (model/loop.py, model/trajectory.py) on waveforms made here with known
answers: channel words, zero crossings, the LO frequency fit, the filter's preset nodes, the latch presets,
the modulator's moduli and offset, the sampled loop, and the lock verdict (DR-1, DR-2, DR-6, R-3): a loop
that is its model locks; a dead loop and a half-gain loop do not."""
import dataclasses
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
    cp_offset = 0.0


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


FILTER = dict(r1=14.0e3, c1=560e-12, c2=28e-12, r3=53e3, c3=2.8e-12)   # the first cut (blocks/lf.sp)


def loop_params(icp=21.2e-6, ppm=0.0, k_vco=120e6):
    b = FakeBench()
    return loop.trajectory.LoopParams(icp=icp, k_lo=k_vco / 2, f0=b.f_target * (1 + ppm * 1e-6), v0=0.49,
                                      **FILTER)


def made_run(fd, moduli, m0, vt_times, vt_values, f_pre, t_first, t_rel):
    """Waveforms of a loop run with the given fdiv edges (edge m0 first), the moduli of the cycles they
    start, and vtune through the given points: the LO's rising edges spread evenly over each division
    cycle (so each cycle counts its modulus), the P loaded on edge j held from 185 ps after it to 185 ps
    after the next, 30 ps fdiv edges."""
    b = FakeBench()
    t = np.arange(t_rel - 2e-9, fd[-1] + 3e-9, 5e-12)
    lo_edges = np.concatenate([fd[j] + (np.arange(moduli[j]) + 0.5) * (fd[j + 1] - fd[j]) / moduli[j]
                               for j in range(len(fd) - 1)])
    phase = np.interp(t, lo_edges, np.arange(len(lo_edges)), left=-0.25, right=len(lo_edges) - 0.75)
    lo = np.sin(2 * np.pi * phase)
    fdiv = np.zeros_like(t)
    for e in fd:
        fdiv = np.maximum(fdiv, np.clip((t - e) / 30e-12 + 0.5, 0, 1) * (t < e + 5e-9))
    fdiv *= b.vdd
    loaded = np.searchsorted(fd + 0.185e-9, t, side="right") - 1
    p_value = np.asarray(moduli)[np.clip(loaded, 0, len(moduli) - 1)] - 16
    raw = {"time": t, "v(fdiv)": fdiv, "v(xpll.ip)": lo, "v(xpll.in)": -lo,
           "v(vtune)": np.interp(t, vt_times, vt_values), "i(vdd)": np.full_like(t, -1e-3)}
    for i in range(4):
        raw[f"v(p{i})"] = ((p_value.astype(int) >> i) & 1) * b.vdd
    return dict(raw=raw, t_first=t_first, t_rel=t_rel, m0=m0, f_pre=f_pre, t_pred=fd[0])


def run_of(kind, params, ppm=0.0, gain=1.0, drop_edge=None, curve=None, cp_offset=0.0):
    """A made run whose transistor loop is the model itself (kind 'model', Icp scaled by gain, its pump's
    charge curve given), or a dead loop: a VCO at a fixed frequency (ppm off N f_ref) and no pump
    ('dead'); the step placed from the static offset cp_offset."""
    b = FakeBench()
    b.cp_offset = cp_offset
    m0 = 12
    moduli = loop.twin_moduli(b, m0, loop.CYCLES + 4)
    fd0 = 200e-9
    t_first = fd0 + loop.static_offset(b, m0) + loop.STEP
    t_rel = t_first - loop.T_REF / 2
    t_ref = t_first + loop.T_REF * np.arange(loop.CYCLES)
    win = loop.trajectory.SAMPLE_VCO_PERIODS * 0.5 / b.f_target
    t_sample = t_ref - loop.trajectory.SAMPLE_GAP - win / 2
    if kind == "dead":
        f_lo = b.f_target * (1 + ppm * 1e-6)
        fd = fd0 + np.concatenate([[0.0], np.cumsum(moduli)]) / f_lo
        vt = np.full(loop.CYCLES, params.v0)
        f_pre = f_lo
    else:
        made = dataclasses.replace(params, icp=params.icp * gain,
                                   f0=b.f_target * (1 + ppm * 1e-6))
        m = loop.trajectory.simulate(made, moduli, t_first, fd0, t_rel, loop.CYCLES, t_ref=t_ref, curve=curve)
        fd = m["fdiv"]
        vt = m["vtune"]
        f_pre = made.f0
        extra = fd[-1] + np.cumsum(moduli[len(fd) - 1:len(fd) + 2]) / made.f0
        fd = np.concatenate([fd, extra])
    n_edges = len(fd)
    if drop_edge is not None:
        fd = np.delete(fd, drop_edge)
    run = made_run(fd, moduli[:n_edges], m0, t_sample, vt, f_pre, t_first, t_rel)
    return b, run


def test_verdict_locked_when_the_loop_follows_the_model():
    """A transistor loop that is the model (same Icp, K, filter, preset error) locks, and its vtune
    follows the model's to well inside the row's 20 %."""
    p = loop_params(ppm=-6.0)
    b, run = run_of("model", p, ppm=-6.0)
    r = loop.judge(b, run, p)
    assert r["p_timing_ok"] and r["twin_ok"] and not r["slip"]
    assert abs(r["corrected"][0] - loop.STEP) < 1e-12
    assert r["pullin_error_pct"] < 2 and r["vtune_error_pct"] < 2
    assert r["locked"] == 1
    assert r["power_mw"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("ppm", [-20.0, -10.0, 0.0, 10.0, 20.0])
def test_verdict_dead_loop_is_not_locked(ppm):
    """A fixed-frequency VCO with no pump, at any preset error the search leaves (R-3), gives locked = 0:
    less the measured pre-roll drift it does not pull in at all."""
    p = loop_params(ppm=ppm)
    b, run = run_of("dead", p, ppm=ppm)
    r = loop.judge(b, run, p)
    assert abs(r["pullin"]) < 0.5e-12
    assert r["locked"] == 0
    assert r["vtune_error_pct"] > 50


@pytest.mark.parametrize("ppm", [-10.0, 0.0, 10.0])
def test_verdict_half_gain_loop_is_not_locked(ppm):
    """A loop with half the pump current the model was given pulls in about half as far: locked = 0."""
    p = loop_params(ppm=ppm)
    b, run = run_of("model", p, ppm=ppm, gain=0.5)
    r = loop.judge(b, run, p)
    assert 35 < r["pullin_error_pct"] < 65
    assert r["locked"] == 0
    assert r["vtune_error_pct"] > 20


def test_verdict_catches_a_slip():
    p = loop_params()
    b, run = run_of("model", p, drop_edge=20)
    assert loop.judge(b, run, p)["locked"] == 0


def test_sampled_loop_settles_to_the_modulators_mean_phase():
    """Over 2000 cycles the sampled loop pulls the corrected error from the 200 ps step to within 2 ps
    of zero (the pump's offset is 0 in the model): its equations hold a locked loop where the bench
    places it."""
    b = FakeBench()
    p = loop_params()
    m0, n = 12, 2000
    moduli = loop.twin_moduli(b, m0, n + 2)
    fd0 = 100e-9
    t_first = fd0 + loop.static_offset(b, m0) + loop.STEP
    m = loop.trajectory.simulate(p, moduli, t_first, fd0, t_first - loop.T_REF / 2, n)
    s = loop.modulator_phase(b, moduli)[:n]
    corrected = m["errors"] + loop.T_REF / b.n_mean * (s - loop.long_run_mean(b, m0))
    assert abs(corrected[0] - loop.STEP) < 1e-15
    assert abs(np.mean(corrected[-200:])) < 2e-12


def offset_curve(icp, d0):
    """A made PFD + pump curve: Icp (d - d0) with a bend near zero, as the reset overlap gives."""
    x = np.array(loop.PUMP_CURVE_OFFSETS)
    return x, icp * (x - d0) + 0.1 * icp * 100e-12 * np.exp(-(x / 150e-12) ** 2)


def test_pump_offset_of_a_linear_curve():
    """A pump whose charge is G (d - d0) holds the loop d0 late on average, whatever the modulator's
    dither."""
    b = FakeBench()
    x = np.array(loop.PUMP_CURVE_OFFSETS)
    for d0 in (-40e-12, 0.0, 75e-12):
        assert loop.pump_offset(b, (x, 23e-6 * (x - d0))) == pytest.approx(d0, abs=0.05e-12)


def test_sampled_loop_with_a_pump_curve_settles_at_its_offset():
    """With the pump's offset curve the sampled loop starts the step from the offset that pump_offset
    gives and pulls the corrected error to it (to -d0, since e = t_ref - t_fdiv)."""
    b = FakeBench()
    p = loop_params()
    curve = offset_curve(p.icp, 60e-12)
    b.cp_offset = -loop.pump_offset(b, curve)
    m0, n = 12, 2000
    moduli = loop.twin_moduli(b, m0, n + 2)
    fd0 = 100e-9
    t_first = fd0 + loop.static_offset(b, m0) + loop.STEP
    m = loop.trajectory.simulate(p, moduli, t_first, fd0, t_first - loop.T_REF / 2, n, curve=curve)
    s = loop.modulator_phase(b, moduli)[:n]
    corrected = m["errors"] + loop.T_REF / b.n_mean * (s - loop.long_run_mean(b, m0))
    assert abs(corrected[0] - (loop.STEP + b.cp_offset)) < 1e-15
    assert abs(np.mean(corrected[-200:]) - b.cp_offset) < 2e-12


def test_a_linear_curve_is_icp_times_offset():
    """The curve Icp d adds nothing: the same trajectory as the model without a curve."""
    b = FakeBench()
    p = loop_params()
    x = np.array(loop.PUMP_CURVE_OFFSETS)
    moduli = loop.twin_moduli(b, 12, 60)
    t_first = 100e-9 + loop.static_offset(b, 12) + loop.STEP
    a = loop.trajectory.simulate(p, moduli, t_first, 100e-9, t_first - loop.T_REF / 2, 40)
    c = loop.trajectory.simulate(p, moduli, t_first, 100e-9, t_first - loop.T_REF / 2, 40, curve=(x, p.icp * x))
    assert np.allclose(a["errors"], c["errors"], atol=1e-16) and np.allclose(a["vtune"], c["vtune"], atol=1e-12)


def test_verdict_needs_the_pumps_curve():
    """A transistor loop whose pump holds a 60 ps offset locks against a model given its curve; against
    a model with Icp d alone (the first cut, docs/failures.md) the pull-in misses the 20 %: locked = 0."""
    p = loop_params()
    curve = offset_curve(p.icp, 60e-12)
    b0 = FakeBench()
    cp_offset = -loop.pump_offset(b0, curve)
    b, run = run_of("model", p, curve=curve, cp_offset=0.0)
    assert loop.judge(b, run, p, curve)["locked"] == 1
    assert loop.judge(b, run, p)["locked"] == 0
    b, run = run_of("model", p, curve=curve, cp_offset=cp_offset)
    r = loop.judge(b, run, p, curve)
    assert r["locked"] == 1 and r["pullin_error_pct"] < 2 and r["vtune_error_pct"] < 2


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


def search(ppm, offset, first_band=loop.BAND_START):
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


def test_sampled_loop_propagation_is_the_matrix_exponential():
    """The trajectory's closed-form step equals expm(M(i) dt) z of the filter and VCO equations."""
    from scipy.linalg import expm
    tr = loop.trajectory
    p = loop_params(ppm=-5.0)
    piece = tr._Piece(p)
    m0, b = tr._matrix(p)
    z = np.array([0.4921, 0.4897, 0.4903, 3.2, 1.0])
    for i, dt in ((0.0, 13.3e-9), (21.2e-6, 0.35e-9), (-21.2e-6, 1.1e-9), (21.2e-6, 2e-6)):
        exact = expm((m0 + i * b) * dt) @ z
        got = piece.propagate(z, i, dt)
        assert np.allclose(got[:3], exact[:3], rtol=0, atol=1e-12)
        assert abs(got[3] - exact[3]) < 1e-9


def test_latch_presets_name_the_cml_latches():
    """The divider's CML latches get a side from the netlist itself (resistor-loaded p/n pairs of div2
    and mmd_cml, mapped up to the loop deck's node names); CMOS nets are left to the operating point."""
    cells = "\n".join((ROOT / "blocks" / f"{b}.sp").read_text() for b in ("div2", "mmd_cml", "mmd", "pll"))
    ic = loop.latch_presets(cells, 1.2)
    assert ic["xpll.ip"] == 1.2 and ic["xpll.in"] == pytest.approx(0.8)
    assert ic["xpll.qp"] == 1.2 and ic["xpll.qn"] == pytest.approx(0.8)
    inner = [n for n in ic if n.startswith("xpll.xmmd.")]
    assert len(inner) >= 4 and len(inner) % 2 == 0
    _, body = loop.subckt_body(cells, "mmd_cml")
    nets = {w.lower() for line in body for w in line.split()}
    assert all(n.split(".")[-1] in nets for n in inner)


def test_a_low_secant_is_checked_before_the_band_is_left():
    """Two readings whose secant reads under K_VCO's floor (the loop deck's tank still settling) leave
    the band on the secant alone; with the VCO deck's slope at the reading (slope_at) above the floor
    the search stays and steps on that slope."""
    readings = [(8, 0.7132, 0.0, 310.5), (8, 0.69973, 0.0, 98.1)]
    band, _, _, _ = loop.next_trial(readings, loop.K_GUESS_PPM_PER_V)
    assert band != 8
    band, v, _, k = loop.next_trial(readings, loop.K_GUESS_PPM_PER_V, slope_at=lambda b, vt: 22300.0)
    assert band == 8 and k == 22300.0 and v == pytest.approx(0.69973 - 98.1 / 22300.0)


def test_cmos_cell_presets_give_each_mmd_cmos_cell_a_state():
    """Every mmd_cmos cell of the mmd gets its divided clock low and its mb node high, named as in the
    loop deck (a named start for the operating point)."""
    blocks = Path(__file__).resolve().parent.parent / "blocks"
    text = "\n".join((blocks / f"{b}.sp").read_text() for b in ("mmd_cml", "mmd_cmos", "mmd", "pll"))
    ic = loop.cmos_cell_presets(text, 1.2)
    assert ic == {"xpll.xmmd.o1": 0.0, "xpll.xmmd.o2": 0.0, "xpll.xmmd.o3": 0.0,
                  "xpll.xmmd.x1.mb": 1.2, "xpll.xmmd.x2.mb": 1.2, "xpll.xmmd.x3.mb": 1.2}


def synthetic_loop(gain, k_true, k_model):
    """40 cycles on a grid: up and dn pulses at each cycle's offset, the pump's current a pulse whose
    charge is gain x the model curve's at that offset, a tank whose LO follows vtune with slope k_true."""
    vdd, t_first = 1.2, 10e-9
    t_ref = t_first + loop.T_REF * np.arange(loop.CYCLES)
    t = np.arange(t_first - loop.T_REF, t_ref[-1] + loop.T_REF, 1e-12)
    curve = (np.array([-1.2e-9, 0.0, 1.2e-9]), np.array([-30e-15, 0.5e-15, 31e-15]))
    offsets = 400e-12 * np.cos(0.7 * np.arange(loop.CYCLES))          # d = t_fdiv - t_ref
    up = np.zeros_like(t)
    dn = np.zeros_like(t)
    i_cp = np.zeros_like(t)
    for tr, d in zip(t_ref, offsets):
        t_up, t_dn = tr, tr + d
        end = max(t_up, t_dn) + 150e-12                                 # the reset after the later edge
        up[(t >= t_up) & (t < end)] = vdd
        dn[(t >= t_dn) & (t < end)] = vdd
        q = gain * np.interp(d, *curve)
        i_cp[(t >= tr + 2e-9) & (t < tr + 2.5e-9)] = q / 0.5e-9
    vtune = 0.6 + 2e-3 * np.sin(2 * np.pi * (t - t_first) / (15 * loop.T_REF))
    f_lo = 1.897e9 + k_true * (vtune - 0.6)
    phase = 2 * np.pi * np.cumsum(2 * f_lo) * 1e-12
    tank = 0.4 * np.sin(phase)
    raw = {"time": t, "v(up)": up, "v(dn)": dn, "i(v.xpll.vcps)": i_cp, "v(xpll.tp)": tank / 2 + 0.6,
           "v(xpll.tn)": -tank / 2 + 0.6, "v(vtune)": vtune}
    return loop.loop_gain_check(raw, vdd, t_ref, -offsets, curve, k_model)


def test_loop_gain_check_reads_the_pump_and_vco_gain():
    """The per-cycle check (R-8) returns the pump's gain against the model's curve and the VCO's slope
    against the model's local K: 0.9 and 1.05 as made."""
    g = synthetic_loop(gain=0.9, k_true=42e6, k_model=40e6)
    assert g["pump_gain_ratio"] == pytest.approx(0.9, rel=2e-3)
    assert g["kvco_ratio"] == pytest.approx(1.05, rel=5e-3)
    assert np.all(np.isfinite(g["rows"][:, 0]))
    assert g["lock_charge"] == pytest.approx(-0.1 * np.mean(np.interp(400e-12 * np.cos(0.7 * np.arange(loop.CYCLES)),
                                                                      [-1.2e-9, 0.0, 1.2e-9], [-30e-15, 0.5e-15, 31e-15])),
                                             rel=2e-3)


def test_orbit_nodes_map_the_vco_deck_to_the_loop_deck():
    """The orbit's nodes (model/measure.py's vco_deck: tp, tn, Xl, Xvco, Xdiv2) map to the loop deck's
    names: the tank, the coil's inner node, div2's outputs and the inner nets of vco and div2, no port."""
    cells = "\n".join((ROOT / "blocks" / f"{b}.sp").read_text() for b in ("vco", "coil", "div2", "pll"))
    m = loop.orbit_nodes(cells)
    assert m["tp"] == "xpll.tp" and m["tn"] == "xpll.tn" and m["ip"] == "xpll.ip"
    assert m["xl.m"] == "xpll.xcoil.m"
    assert m["xvco.a3"] == "xpll.xvco.a3" and m["xdiv2.vb"] == "xpll.xdiv2.vb"
    for block in ("vco", "div2"):
        ports, _ = loop.subckt_body(cells, block)
        assert not any(n.split(".", 1)[1] in ports for n in m if n.startswith(f"x{block}."))


def test_the_search_ends_on_a_settled_reading():
    """A reading within DRIFT_PPM of the one before it at the same band and vtune is settled; a moved
    vtune or a larger change is not; the secant sees the latest reading of a run at one vtune."""
    r = [(7, 0.659, 0.0, 190.0), (7, 0.651, 0.0, 7.6)]
    assert not loop.settled(r)
    assert loop.settled(r + [(7, 0.651, 0.0, 7.6 - 0.9 * loop.DRIFT_PPM)])
    assert not loop.settled(r + [(7, 0.651, 0.0, 7.6 - 1.5 * loop.DRIFT_PPM)])
    r2 = r + [(7, 0.651, 0.0, 4.5), (7, 0.651, 0.0, 4.7)]
    assert loop.latest_readings(r2) == [r[0], r2[-1]]
