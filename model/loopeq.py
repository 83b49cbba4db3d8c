"""MEELO loop equations (architecture section 5): A(f), G(f), the noise transfers, bandwidth and margin.

Perrott, "Noise in Integer-N and Fractional-N Frequency Synthesizers" (MIT 6.776, lecture 22):
slides 25-27 (A, G, the parameterized noise model), 59-61 (the fractional-N model and the spectral
density cases) and 67 (the modulator's quantization noise through the loop).

Everything is LO-referred: the divider counts LO cycles, so N = f_LO / f_ref and the VCO's gain at
the LO is K_V,LO = K_VCO / 2 (Hz/V); the VCO's phase noise at the LO is S_vco / 4 (-6 dB).
Spectral densities here are two-sided, as in the lecture, so that L(f) = S_phi(f) in dBc/Hz;
a one-sided density from ngspice's .noise is halved before it enters (one_to_two_sided).

    Z_LF(s) = transimpedance from the pump's output current to vtune:
              [s C2 + s C1/(1 + s R1 C1) + s C3/(1 + s R3 C3)]^-1 . 1/(1 + s R3 C3)
    A(s)    = (alpha Icp / 2 pi) . Z_LF(s) . (2 pi K_V,LO / s) / N                 (slide 25)
    G(s)    = A / (1 + A)                                                          (slide 25)
    S_out   = (2 pi N / alpha)^2 S_en |G|^2                  PFD-referred           (slide 27)
            + S_vco,LO |1 - G|^2                             VCO-referred           (slide 27)
            + |G|^2 |2 pi z^-1 / (1 - z^-1)|^2 S_q T         modulator, z = e^{j 2 pi f T}  (slides 61 c, 67)
            + S_vt,lf (K_V,LO / f)^2 |1 - G|^2               the filter's resistor noise at vtune
            + S_div2,LO |1 - G|^2                            div2's own noise, added at the LO
    S_q     = |1 - z^-1|^6 / 12                              MASH 1-1-1 NTF on a uniform error (slide 56)
"""
import math

import control
import numpy as np

ALPHA = 1.0              # tristate PFD (slide 59)
K_BOLTZMANN = 1.380649e-23


# ---------------------------------------------------------------- filter and loop

def z_lf(r1, c1, c2, r3, c3):
    """Z_LF(s) as a python-control transfer function (ohm): pump current in, vtune out."""
    s = control.tf("s")
    y_in = s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return control.minreal((1 / y_in) * (1 / (1 + s * r3 * c3)), verbose=False)


def open_loop(icp, k_lo, n, filt, alpha=ALPHA):
    """A(s) (slide 25): alpha Icp / (2 pi) . Z_LF(s) . 2 pi K_V,LO / s / N; filt = dict r1 c1 c2 r3 c3."""
    s = control.tf("s")
    zf = z_lf(filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"])
    return control.minreal(alpha * icp / (2 * math.pi) * zf * (2 * math.pi * k_lo / s) / n, verbose=False)


def freq_resp(sys, f):
    """Complex response of a transfer function at frequencies f (Hz)."""
    return np.asarray(control.evalfr(sys, 2j * np.pi * np.asarray(f, dtype=float)) if np.ndim(f) == 0
                      else sys(2j * np.pi * np.asarray(f, dtype=float)))


def closed_loop(a):
    """G = A / (1 + A) (slide 25), for a response or a transfer function."""
    return a / (1 + a)


def crossover(a_sys, f_lo=1e2, f_hi=1e9):
    """f_c where |A(f_c)| = 1 (Hz): bisection in log f on the falling |A|."""
    lo, hi = math.log(f_lo), math.log(f_hi)
    mag = lambda lf: abs(freq_resp(a_sys, math.exp(lf))) - 1.0
    if mag(lo) <= 0 or mag(hi) >= 0:
        raise ValueError("|A| does not cross 1 between the search limits")
    for _ in range(200):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if mag(mid) > 0 else (lo, mid)
    return math.exp(0.5 * (lo + hi))


def phase_margin(a_sys):
    """180 deg + arg A(f_c) (deg)."""
    fc = crossover(a_sys)
    f = np.append(np.logspace(0, math.log10(fc), 400)[:-1], fc)      # unwrapped from 1 Hz up to f_c
    arg = np.unwrap(np.angle(freq_resp(a_sys, f)))
    arg = arg - 2 * math.pi * round(arg[0] / (2 * math.pi) + 0.5)     # A ~ 1/s^2 at 1 Hz: arg -180 deg
    return 180.0 + math.degrees(arg[-1]), fc


def bandwidth(a_sys):
    """The loop bandwidth: the -3 dB frequency of |G| (Hz), the highest f where |G| falls through
    1/sqrt 2 (architecture section 1: above any peaking)."""
    f = np.logspace(2, 9, 3501)
    g = np.abs(closed_loop(freq_resp(a_sys, f)))
    above = np.nonzero(g >= 1 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("|G| does not fall through -3 dB in the searched range")
    i = above[-1]
    # refine between f[i] and f[i+1]
    lo, hi = math.log(f[i]), math.log(f[i + 1])
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        gm = abs(closed_loop(freq_resp(a_sys, math.exp(mid))))
        lo, hi = (mid, hi) if gm >= 1 / math.sqrt(2) else (lo, mid)
    return math.exp(0.5 * (lo + hi))


def loop_figures(icp, k_lo, n, filt):
    """Bandwidth (Hz), phase margin (deg), crossover (Hz) and |G| peaking (dB) of one loop."""
    a = open_loop(icp, k_lo, n, filt)
    pm, fc = phase_margin(a)
    f = np.logspace(3, 8, 2001)
    peak = 20 * math.log10(np.max(np.abs(closed_loop(freq_resp(a, f)))))
    return {"bw": bandwidth(a), "pm": pm, "fc": fc, "peak_db": peak}


# ---------------------------------------------------------------- noise transfers

def z_inv(f, t_ref):
    return np.exp(-2j * np.pi * np.asarray(f) * t_ref)


def ntf_mash111(f, t_ref):
    """NTF of the MASH 1-1-1: (1 - z^-1)^3 (slide 56)."""
    return (1 - z_inv(f, t_ref)) ** 3


def s_q(f, t_ref):
    """S_q = |1 - z^-1|^6 / 12: the MASH's quantization noise, a uniform error of one step (slide 67)."""
    return np.abs(ntf_mash111(f, t_ref)) ** 2 / 12.0


def one_to_two_sided(s_one):
    """Two-sided density from a one-sided one (ngspice's .noise)."""
    return 0.5 * np.asarray(s_one)


def s_out_pfd(f, a_sys, n, s_en, alpha=ALPHA):
    """(2 pi N / alpha)^2 S_en |G|^2: PFD-referred noise at the LO (slide 27). S_en two-sided, 1/Hz."""
    g = closed_loop(freq_resp(a_sys, f))
    return (2 * np.pi * n / alpha) ** 2 * np.asarray(s_en) * np.abs(g) ** 2


def s_out_vco(f, a_sys, s_vco_lo):
    """S_vco,LO |1 - G|^2: VCO-referred noise at the LO (slide 27); S_vco,LO = S_vco / 4."""
    g = closed_loop(freq_resp(a_sys, f))
    return np.asarray(s_vco_lo) * np.abs(1 - g) ** 2


def s_out_sd(f, a_sys, t_ref):
    """|G|^2 |2 pi z^-1 / (1 - z^-1)|^2 S_q T: the modulator's noise at the LO (slides 61 case c, 67)."""
    g = closed_loop(freq_resp(a_sys, f))
    zi = z_inv(f, t_ref)
    return np.abs(g) ** 2 * np.abs(2 * np.pi * zi / (1 - zi)) ** 2 * s_q(f, t_ref) * t_ref


def s_out_lo(f, a_sys, s_lo):
    """S_LO |1 - G|^2: a phase noise added at the LO inside the loop (div2's own, after the VCO and
    before the divider that the loop reads): high-passed like the VCO's (slide 27)."""
    g = closed_loop(freq_resp(a_sys, f))
    return np.asarray(s_lo) * np.abs(1 - g) ** 2


def s_out_lf(f, a_sys, k_lo, s_vt):
    """S_vt (K_V,LO / f)^2 |1 - G|^2: a noise voltage at vtune (two-sided V^2/Hz, open loop, the pump's
    output an open current source) turned into LO phase by the VCO and high-passed by the loop."""
    g = closed_loop(freq_resp(a_sys, f))
    return np.asarray(s_vt) * (k_lo / np.asarray(f)) ** 2 * np.abs(1 - g) ** 2


def s_vt_resistors(f, filt, temp_c):
    """Two-sided noise voltage at vtune (V^2/Hz) from R1's and R3's thermal noise, the pump's output
    open: each resistor's 2kTR (two-sided) through its own transfer to vtune."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    s = 2j * np.pi * np.asarray(f)
    r1, c1, c2, r3, c3 = (filt[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    z1 = r1 + 1 / (s * c1)                # R1-C1 branch
    zc2 = 1 / (s * c2)
    zc3 = 1 / (s * c3)
    # R1's noise voltage in series in branch 1: at node in it appears divided by z1 against
    # zc2 // (r3 + zc3); then R3-C3 divides to vtune
    z_rest = 1 / (1 / zc2 + 1 / (r3 + zc3))
    v_in_1 = z_rest / (z1 + z_rest)
    h3 = zc3 / (r3 + zc3)
    # R3's noise voltage in series with R3: the source impedance at node in is z1 // zc2
    z_src = 1 / (1 / z1 + 1 / zc2)
    h_r3 = zc3 / (z_src + r3 + zc3)
    return 2 * kt * (r1 * np.abs(v_in_1 * h3) ** 2 + r3 * np.abs(h_r3) ** 2)


def dbc(s_two_sided):
    """L(f) in dBc/Hz from a two-sided phase density (rad^2/Hz)."""
    return 10 * np.log10(np.asarray(s_two_sided))


def jitter_rms(f, s_two_sided, f_lo, f1=1e4, f2=1e7):
    """RMS jitter (s) of the LO from its phase noise between f1 and f2: both sidebands, 2 x integral of
    the two-sided S_phi, over 2 pi f_LO. f must be ascending and cover [f1, f2]."""
    f = np.asarray(f)
    keep = (f >= f1) & (f <= f2)
    if f[keep][0] > f1 * 1.01 or f[keep][-1] < f2 * 0.99:
        raise ValueError("the phase-noise grid does not cover the jitter band")
    var = 2 * np.trapezoid(np.asarray(s_two_sided)[keep], f[keep])
    return math.sqrt(var) / (2 * math.pi * f_lo)


# ---------------------------------------------------------------- spur

def ref_spur_dbc(i_fund, z_vt_fref, k_lo, f_ref):
    """Reference spur (dBc) from a pump current's component at f_ref (amplitude i_fund, A) through
    the filter's transimpedance to vtune at f_ref (|Z|, ohm): narrow-band FM of index
    beta = K_V,LO |V_1| / f_ref, a sideband of beta / 2."""
    beta = k_lo * i_fund * z_vt_fref / f_ref
    return 20 * math.log10(beta / 2)
