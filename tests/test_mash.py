"""Tests of the MASH 1-1-1: its NTF, its range and mean, and the twin against the RTL.

model/mash.py is the bit-exact twin of rtl/mash111.sv. The RTL cases compile the RTL with Icarus
(iverilog -g2012) and run it in vvp, and in ngspice's d_cosim; a missing tool fails the test.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mash  # noqa: E402

RTL = ROOT / "rtl" / "mash111.sv"
TB = ROOT / "tb" / "tb_mash111.sv"
COSIM_TOP = ROOT / "tb" / "mash_cosim.sv"
COSIM_DECK = ROOT / "benches" / "mash_cosim.sp"

F_01 = round(0.1 * 2**20)          # F/2^20 = 0.1 (104858)
F_01B = F_01 + 2**20 // 1024        # F/2^20 = 0.1 + 1/1024 (105882)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this test needs it and must not be skipped"
    return path


# --- (a) NTF ----------------------------------------------------------------------------------
#
# Method: run the twin from reset, drop the first 1024 cycles, and take the quantization error
# e[k] = y[k] - F/2^20 of 2^18 cycles. Welch's estimate (Hann window, 2^14-point segments,
# half overlap, 31 averages, fs = 1 per fdiv cycle, one-sided) gives S_e(f). The flat input is
# the last stage's error a3/2^20, uniform on [0, 1): one-sided density 2/12. So
#     S_e(f) = (2/12) |1 - e^{-j 2 pi f}|^6 = (2/12) (2 sin(pi f))^6,
# magnitude 8 at f = 1/2 (1/(2T)) and +60 dB per decade well below it.
# Checks and tolerances:
#   - magnitude at fs/2: sqrt(mean S_e over 0.49 <= f < 0.5 / (2/12)) against
#     sqrt(mean (2 sin pi f)^6 over the same bins) (7.996): within 0.5 dB;
#   - slope: least-squares line of 10 log10 S_e against log10 f over the decade
#     0.004 <= f <= 0.04 (300 kHz to 3 MHz at 75 MHz), where (2 sin pi f)^6 departs from
#     (2 pi f)^6 by under 0.1 dB: 60 +- 2 dB per decade;
#   - level over that decade: mean of S_e / ((2/12)(2 sin pi f)^6) within 1 dB of 1.

SETTLE = 1024
N_FFT_RUN = 2**18


def error_psd(frac, n_int=25):
    y, _, _ = mash.mash_sequence(n_int, frac, SETTLE + N_FFT_RUN)
    e = np.asarray(y[SETTLE:], dtype=float) - frac / 2**20
    f, s_e = signal.welch(e, fs=1.0, window="hann", nperseg=2**14, noverlap=2**13,
                          detrend=False, scaling="density", return_onesided=True)
    return f, s_e


@pytest.mark.parametrize("frac", [F_01, F_01B], ids=["F=0.1", "F=0.1+1/1024"])
def test_ntf_magnitude_8_at_half_fs(frac):
    f, s_e = error_psd(frac)
    band = (f >= 0.49) & (f < 0.5)
    measured = np.sqrt(np.mean(s_e[band]) / (2 / 12))
    expected = np.sqrt(np.mean((2 * np.sin(np.pi * f[band])) ** 6))
    err_db = 20 * np.log10(measured / expected)
    print(f"F = {frac}: |NTF| near fs/2 = {measured:.3f} (expected {expected:.3f}), "
          f"{err_db:+.2f} dB")
    assert abs(expected - 8) < 0.01
    assert abs(err_db) < 0.5


@pytest.mark.parametrize("frac", [F_01, F_01B], ids=["F=0.1", "F=0.1+1/1024"])
def test_ntf_rises_60_db_per_decade(frac):
    f, s_e = error_psd(frac)
    band = (f >= 0.004) & (f <= 0.04)
    slope, _ = np.polyfit(np.log10(f[band]), 10 * np.log10(s_e[band]), 1)
    ntf2 = (2 / 12) * (2 * np.sin(np.pi * f[band])) ** 6
    level_db = 10 * np.log10(np.mean(s_e[band] / ntf2))
    print(f"F = {frac}: slope {slope:.2f} dB/decade, level {level_db:+.2f} dB against "
          f"(2/12)|1 - z^-1|^6 over 0.004..0.04 fs")
    assert abs(slope - 60) < 2
    assert abs(level_db) < 1


# --- (b) range and mean -----------------------------------------------------------------------
#
# Over N cycles from reset the sums telescope (a1, c2, c3 and the dither all start at 0):
#     sum c1 = (N F + b[N] - b[0] - a1[N]) / 2^20,   sum (1 - z^-1) c2 = c2[N],
#     sum (1 - z^-1)^2 c3 = c3[N] - c3[N-1],
# so |sum y - N F / 2^20| < 2 + 2^-20 whatever N: the mean is F/2^20 with no offset.

N_LONG = 2**20


@pytest.mark.parametrize("n_int,frac", [(25, F_01), (25, 312391), (24, 975176), (25, 1),
                                         (25, 2**20 - 1), (24, 0)])
def test_range_and_mean(n_int, frac):
    n = N_LONG if frac in (F_01, 312391) else 2**17
    y, p, _ = mash.mash_sequence(n_int, frac, n)
    y = np.asarray(y)
    p = np.asarray(p)
    assert y.min() >= -3 and y.max() <= 4
    assert p[1:].min() >= n_int - 16 - 3 and p[1:].max() <= n_int - 16 + 4
    assert np.all(p[1:] == n_int - 16 + y[:-1])             # P follows y one cycle later
    residue = int(y.sum()) - n * frac / 2**20
    print(f"N_int {n_int}, F {frac}: y in {y.min()}..{y.max()}, mean {y.mean():.9f} against "
          f"F/2^20 = {frac / 2**20:.9f}, sum residue {residue:+.4f} over {n} cycles")
    assert abs(residue) < 2 + 2**-20
    assert abs(y.mean() - frac / 2**20) < 2.001 / n


def test_reset_state():
    s = mash.reset_state()
    assert (s.acc1, s.acc2, s.acc3, s.y, s.p, s.lfsr) == (0, 0, 0, 0, 9, mash.LFSR_SEED)
    y, p, _ = mash.mash_sequence(24, 312391, 2)
    assert p == [24 - 16, 24 - 16 + y[0]]


# --- (c) twin against RTL, cycle by cycle -----------------------------------------------------

RTL_CASES = [
    # n_int, F, F after the reload, reload after edge, cycles
    (25, 312391, F_01, 1500, 4000),
    (24, 975176, 5, 2000, 4000),
    (25, 0, 1, 700, 3000),
]


@pytest.fixture(scope="module")
def tb_vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("mash_rtl") / "tb_mash111.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", "tb_mash111", "-o", str(out),
                    str(RTL), str(TB)], check=True)
    return out


@pytest.mark.parametrize("n_int,frac,frac2,reload,ncyc", RTL_CASES)
def test_twin_equals_rtl(tb_vvp, n_int, frac, frac2, reload, ncyc):
    run = subprocess.run([tool("vvp"), "-n", str(tb_vvp), f"+nint={n_int}", f"+frac={frac}",
                          f"+frac2={frac2}", f"+reload={reload}", f"+ncyc={ncyc}"],
                         check=True, capture_output=True, text=True)
    reset = re.search(r"^reset p (\d+) y (-?\d+)$", run.stdout, re.M)
    rows = re.findall(r"^edge (\d+) p (\d+) y (-?\d+)$", run.stdout, re.M)
    assert reset and len(rows) == ncyc, run.stdout[-2000:]
    s0 = mash.reset_state()
    assert (int(reset[1]), int(reset[2])) == (s0.p, s0.y)

    # The bench changes F on the falling edge after edge `reload`: edge reload+1 takes frac2.
    fracs = [frac] * reload + [frac2] * (ncyc - reload)
    y_m, p_m, _ = mash.mash_sequence(n_int, fracs, ncyc)
    p_r = [int(r[1]) for r in rows]
    y_r = [int(r[2]) for r in rows]
    first = next((k for k in range(ncyc) if (p_r[k], y_r[k]) != (p_m[k], y_m[k])), None)
    assert first is None, (f"edge {first + 1}: RTL p {p_r[first]} y {y_r[first]}, "
                           f"twin p {p_m[first]} y {y_m[first]}")


# --- (d) RTL in ngspice's d_cosim: the demo deck ----------------------------------------------

def test_cosim_deck_matches_twin(tmp_path):
    vvp = tmp_path / "mash_cosim.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-s", "mash_cosim", "-o", str(vvp),
                    str(RTL), str(COSIM_TOP)], check=True)
    run = subprocess.run([tool("ngspice"), "-b", str(COSIM_DECK)], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert "mash_cosim: N_int = 25, F = 312391" in log, log[-3000:]
    rows = re.findall(r"^edge (\d+) p = (\d+) y = (-?\d+)$", log, re.M)
    assert len(rows) == 40, log[-3000:]
    y_m, p_m, _ = mash.mash_sequence(25, 312391, 40)
    assert [int(r[1]) for r in rows] == p_m
    assert [int(r[2]) for r in rows] == y_m
    p_mean = float(re.search(r"^p_mean = (\S+)$", log, re.M)[1])
    assert abs(p_mean - np.mean(p_m)) < 1e-9
    # P after the fdiv edge: adc_bridge 10 ps + d_cosim 150 ps + half the 50 ps dac ramp,
    # plus up to one 10 ps step of bridge jitter.
    tpd = float(re.search(r"^tpd_ps = (\S+)$", log, re.M)[1])
    assert 175 <= tpd <= 200, tpd
