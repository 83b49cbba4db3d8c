"""The wake bench's verdict (model/wake.py) on waveforms made here with known answers: a run that is its
model passes (slip 0, follows_model 1); a divider that slips a cycle gives slip 1; a vtune trajectory 30 %
off the model gives follows_model 0. Also the deck's wake controls on benches/loop.sp."""
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import wake  # noqa: E402

VDD = 1.2
N_INT, FRAC = loop.channel(loop.LO_CHANNEL)
N_MEAN = N_INT + FRAC / 2**20
F_TARGET = N_MEAN * loop.F_REF
# the ss filter of the settle model (tb/settle_from_model.py), R1 at fast about half
FILTER = dict(r1=16.03e3, c1=674e-12, c2=28.11e-12, r3=63.97e3, c3=2.743e-12)
CYCLES = wake.CYCLES


class FakeBench:
    n_int, frac, n_mean, f_target = N_INT, FRAC, N_MEAN, F_TARGET


def model_run(phase=0.262e-9, ppm=-18.0):
    """The sampled loop through a wake: -18 ppm of droop, the release phase given, the gear over the run."""
    p = loop.trajectory.LoopParams(icp=22e-6, k_lo=42e6, f0=F_TARGET * (1 + ppm * 1e-6), v0=0.55, **FILTER)
    p_fast = dataclasses.replace(p, icp=4 * p.icp, r1=0.55 * p.r1)
    moduli = loop.twin_moduli(FakeBench(), 1000, CYCLES + 4)
    t_first = 300e-9
    t_rel = t_first - loop.T_REF / 2 + wake.TCQ
    t_ref = t_first + loop.T_REF * np.arange(CYCLES)
    fd0 = t_first - phase
    m = loop.trajectory.simulate(p, moduli, t_first, fd0, t_rel, CYCLES, t_ref=t_ref,
                                 gear=(p_fast, t_rel + 225 * loop.T_REF))
    return m, t_ref, t_rel


def waveforms(fd, t_ref, v_samples, t_rel):
    """time, v(fdiv) with 30 ps edges at fd (high for 5 ns), v(vtune) through the samples at the centres of
    the bench's sampling windows."""
    win = loop.trajectory.SAMPLE_VCO_PERIODS * 0.5 / F_TARGET
    t_sample = t_ref - loop.trajectory.SAMPLE_GAP - win / 2
    t = np.arange(t_rel - 5e-9, max(fd[-1], t_ref[-1]) + 8e-9, 5e-12)
    fdiv = np.zeros_like(t)
    for e in fd:
        fdiv = np.maximum(fdiv, np.clip((t - e) / 30e-12 + 0.5, 0, 1) * (t < e + 5e-9))
    return {"time": t, "v(fdiv)": fdiv * VDD, "v(vtune)": np.interp(t, t_sample, v_samples)}


def test_a_run_that_is_its_model_passes():
    m, t_ref, t_rel = model_run()
    raw = waveforms(m["fdiv"], t_ref, m["vtune"], t_rel)
    r = wake.judge(raw, VDD, t_ref, t_rel, F_TARGET, m["vtune"])
    assert r["slip"] == 0
    assert r["follows_model"] == 1
    assert r["vtune_error_pct"] < 2.0
    assert abs(r["release_phase"] - m["errors"][0]) < 1e-12
    assert abs(r["largest"] - np.max(np.abs(m["errors"]))) < 1e-12


def test_a_divider_that_slips_gives_slip():
    """fdiv 5 % fast from the release: the phase error leaves +-T_ref/2 and the PFD slips a cycle."""
    m, t_ref, t_rel = model_run()
    fd = m["fdiv"][0] + np.arange(CYCLES + 3) * loop.T_REF / 1.05
    raw = waveforms(fd, t_ref, m["vtune"], t_rel)
    r = wake.judge(raw, VDD, t_ref, t_rel, F_TARGET, m["vtune"])
    assert r["slip"] == 1
    assert r["largest"] >= loop.T_REF / 2


def test_a_missing_edge_or_a_wrap_is_a_slip():
    e = np.full(CYCLES, 0.2e-9)
    assert wake.slipped(e, CYCLES) == 0
    assert wake.slipped(e[:-1], CYCLES) == 1
    w = e.copy()
    w[10:] = -0.4 * loop.T_REF
    w[9] = 0.4 * loop.T_REF
    assert wake.slipped(w, CYCLES) == 1


def test_vtune_30_pct_off_the_model_does_not_follow():
    m, t_ref, t_rel = model_run()
    v = m["vtune"]
    off = v[0] + 1.3 * (v - v[0])
    raw = waveforms(m["fdiv"], t_ref, off, t_rel)
    r = wake.judge(raw, VDD, t_ref, t_rel, F_TARGET, v)
    assert r["slip"] == 0
    assert 28.0 < r["vtune_error_pct"] < 32.0
    assert r["follows_model"] == 0


def test_gear_curve_gives_the_fast_pumps_rest():
    x = np.array(loop.PUMP_CURVE_OFFSETS)
    q_fast = 88e-6 * x + 3e-15
    xc, qc = wake.gear_curve((x, q_fast), 88e-6, 22e-6)
    assert np.allclose(qc - 22e-6 * xc, q_fast - 88e-6 * x, atol=1e-21)


def test_wake_controls_on_the_loop_body():
    body = (ROOT / "benches" / "loop.sp").read_text()
    cells = (ROOT / "blocks" / "pll.sp").read_text()
    out = wake.wake_body(body, cells)
    assert "Vfast fast 0 {vdd}" in out
    assert "Vfastr fast_r 0 {vdd}" in out
    assert "Vsync sync 0 PWL(0 {vdd} {trel} {vdd} {trel+20p} 0)" in out
    if "locked" in loop.subckt_body(cells, "pll")[0]:
        assert "Vlocked locked 0 0" in out


def test_release_times_follow_standby():
    t_pulse, t_edge, t_sync, t_rel, t_first = wake.wake_times(123.4e-9)
    assert t_pulse >= 123.4e-9 + wake.WAKE_MOVE
    assert abs(t_edge / loop.T_REF - round(t_edge / loop.T_REF)) < 1e-9
    assert abs(t_sync - t_edge - wake.TCQ) < 1e-15
    assert abs(t_rel - t_edge - loop.T_REF / 2 - wake.TCQ) < 1e-15
    assert abs(t_first - t_edge - loop.T_REF) < 1e-15
