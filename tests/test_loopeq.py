"""Tests of the loop equations (model/loopeq.py) and the filter fit (model/measure.py).

Independent checks: the MASH NTF against the specification's figures (magnitude 8 at 1/(2T), +60 dB
per decade) and against the bit-exact twin's own error spectrum at the inputs 0.1 and 0.1 + 1/1024;
the loop against a hand evaluation of the architecture's first cut (DR-4: crossover ~90 kHz, phase
margin ~60 deg, bandwidth ~145 kHz); the noise transfers at their limits; and cases that must fail
(half the loop gain leaves the 120-180 kHz band; a two-pole filter has no phase margin).
"""
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loopeq  # noqa: E402
import mash  # noqa: E402
import measure  # noqa: E402

T_REF = 1 / 75e6
FIRST_CUT = {"r1": 14.0e3, "c1": 560e-12, "c2": 28e-12, "r3": 53e3, "c3": 2.8e-12}   # architecture section 2
ICP, K_LO, N = 21e-6, 50e6, 25.3


def test_ntf_magnitude_8_at_half_the_sampling_rate():
    assert abs(loopeq.ntf_mash111(1 / (2 * T_REF), T_REF)) == pytest.approx(8.0, rel=1e-12)


def test_ntf_rises_60_db_per_decade():
    f1, f2 = 1e4, 1e5
    rise = 20 * math.log10(abs(loopeq.ntf_mash111(f2, T_REF)) / abs(loopeq.ntf_mash111(f1, T_REF)))
    assert rise == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("x", [0.1, 0.1 + 1 / 1024])
def test_s_q_matches_the_twins_error_spectrum(x):
    """S_q T (two-sided, per Hz) against Welch's estimate of y - x from the MASH twin, 300 kHz-3 MHz."""
    frac = round(x * 2**20)
    y, _, _ = mash.mash_sequence(25, frac, 1024 + 2**17)
    e = np.asarray(y[1024:], dtype=float) - frac / 2**20
    f, s1 = signal.welch(e, fs=1 / T_REF, window="hann", nperseg=2**13, noverlap=2**12, return_onesided=True)
    band = (f >= 3e5) & (f <= 3e6)
    model_two = loopeq.s_q(f[band], T_REF) * T_REF
    ratio_db = 10 * np.log10(np.mean(0.5 * s1[band] / model_two))
    assert abs(ratio_db) < 1.0


def test_first_cut_loop_figures():
    fig = loopeq.loop_figures(ICP, K_LO, N, FIRST_CUT)
    assert 80e3 < fig["fc"] < 95e3
    assert 57 < fig["pm"] < 63
    assert 135e3 < fig["bw"] < 155e3
    assert 0.5 < fig["peak_db"] < 2.5


def test_g_is_one_in_band_and_falls_outside():
    a = loopeq.open_loop(ICP, K_LO, N, FIRST_CUT)
    g = loopeq.closed_loop(loopeq.freq_resp(a, np.array([10.0, 1e3, 10e6])))
    assert abs(g[0]) == pytest.approx(1.0, abs=1e-6)
    assert abs(g[1]) == pytest.approx(1.0, abs=1e-3)
    assert abs(g[2]) < 1e-3


def test_half_gain_leaves_the_bandwidth_row():
    """A case that must fail: half the pump current puts the bandwidth under 120 kHz."""
    fig = loopeq.loop_figures(ICP / 2, K_LO, N, FIRST_CUT)
    assert fig["bw"] < 120e3


def test_no_zero_no_margin():
    """A case that must fail: R1 = 0 (no zero) leaves a double integrator with negative margin."""
    filt = dict(FIRST_CUT, r1=1e-3)
    pm, _ = loopeq.phase_margin(loopeq.open_loop(ICP, K_LO, N, filt))
    assert pm < 5


def test_noise_transfers_limits():
    a = loopeq.open_loop(ICP, K_LO, N, FIRST_CUT)
    f = np.array([100.0, 50e6])
    # PFD-referred: in band (2 pi N)^2 S_en, far out nothing
    s_pfd = loopeq.s_out_pfd(f, a, N, 1e-16)
    assert s_pfd[0] == pytest.approx((2 * math.pi * N) ** 2 * 1e-16, rel=1e-3)
    assert s_pfd[1] < 1e-6 * s_pfd[0]
    # VCO-referred: high-passed
    s_vco = loopeq.s_out_vco(f, a, 1e-12)
    assert s_vco[0] < 1e-6 * 1e-12 and s_vco[1] == pytest.approx(1e-12, rel=1e-3)


def test_resistor_noise_at_low_frequency_is_r1_plus_r3():
    """Far below the zero, the pump's output open, both resistors' noise reaches vtune whole."""
    s = loopeq.s_vt_resistors(np.array([1.0]), FIRST_CUT, 27.0)
    kt = loopeq.K_BOLTZMANN * 300.15
    assert s[0] == pytest.approx(2 * kt * (FIRST_CUT["r1"] + FIRST_CUT["r3"]), rel=1e-3)


def test_jitter_of_a_flat_density():
    f = np.logspace(4, 7, 3001)
    s = np.full_like(f, 1e-12)
    expect = math.sqrt(2 * 1e-12 * (1e7 - 1e4)) / (2 * math.pi * 1.9e9)
    assert loopeq.jitter_rms(f, s, 1.9e9) == pytest.approx(expect, rel=1e-3)


def test_filter_fit_recovers_elements():
    f = np.logspace(1, 9, 161)
    y = measure.lf_model_y([14e3, 560e-12, 28e-12, 53e3, 2.8e-12], f)
    e = measure.elements_from_admittance(f, y)
    assert e["fit_rms"] < 1e-6
    p = [e[k] for k in ("r1", "c1", "c2", "r3", "c3")]
    for got, want in zip(p, [14e3, 560e-12, 28e-12, 53e3, 2.8e-12]):
        assert got == pytest.approx(want, rel=1e-4)


def test_filter_fit_rejects_a_plain_rc():
    """A case that must fail: a leaky capacitor (R // C) is no third-order filter and does not fit."""
    f = np.logspace(1, 9, 161)
    s = 2j * np.pi * f
    y = s * 600e-12 + 1 / 1e6
    with pytest.raises(measure.MeasureError):
        measure.elements_from_admittance(f, y)


def test_trim_code_nearest_product():
    icp = {c: 10e-6 + 2e-6 * c for c in range(16)}
    product = 24e-6 * 100e6
    assert measure.trim_code(100e6, icp, product) == 7
    assert measure.trim_code(60e6, icp, product) == 15
    rows = measure.trim_table(icp, product)
    assert rows[0][0] == 40e6 and rows[-1][1] == 160e6
    for k_from, k_to, code in rows:
        k = math.sqrt(k_from * k_to)
        assert measure.trim_code(k, icp, product) == code
