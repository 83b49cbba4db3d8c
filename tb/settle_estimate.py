"""Linear settling estimates behind lock_detect's counts (rtl/lock_detect.sv).

The first-cut loop of architecture.md §2 (R1 14 kohm, C1 560 pF, C2 28 pF, R3 53 kohm, C3 2.8 pF;
Icp 21 uA, K_VCO 100 MHz/V at the VCO, so 50 MHz/V at the LO; N = 25; f_ref 75 MHz; 145 kHz,
60.6 deg), integrated in time as a continuous loop (the tristate PFD averaged, alpha = 1), with the
gear shift (Icp x4, R1/2) for its first t_fast. An estimate: no cycle slip, no quantization, no
modulator noise. Each case starts at a frequency error (ppm at the LO) and a phase error (ns at the
PFD) and gives the last time the LO's frequency error is above 2 ppm.

    python3 tb/settle_estimate.py      prints the cases and the counts at 75 MHz
"""

import math

R1, C1, C2, R3, C3 = 14e3, 560e-12, 28e-12, 53e3, 2.8e-12
ICP, K_LO, N, F_REF = 21e-6, 50e6, 25, 75e6


def settle_us(df_ppm, phase_ns, t_fast_us=0.0, t_end_us=80.0, dt=2e-9, tol_ppm=2.0):
    """Last time (us) at which |frequency error| > tol_ppm, Euler steps of dt."""
    v_c1 = v_p = v_t = 0.0
    e = phase_ns * 1e-9 * 2 * math.pi * F_REF * N          # phase error at the LO, rad
    df = df_ppm * 1e-6 * N * F_REF                          # free-running offset, Hz at the LO
    last = 0.0
    for k in range(int(t_end_us * 1e-6 / dt)):
        t = k * dt
        fast = t < t_fast_us * 1e-6
        icp = 4 * ICP if fast else ICP
        r1 = R1 / 2 if fast else R1
        i = -icp * (e / N) / (2 * math.pi)                  # pump current from the PFD's phase
        i1 = (v_p - v_c1) / r1
        i3 = (v_p - v_t) / R3
        v_c1 += i1 / C1 * dt
        v_p += (i - i1 - i3) / C2 * dt
        v_t += i3 / C3 * dt
        f = df + K_LO * v_t                                 # LO frequency error, Hz
        e += 2 * math.pi * f * dt
        if abs(f) / (N * F_REF) * 1e6 > tol_ppm:
            last = t
    return last * 1e6


# (name, ppm, ns, gear shift us): the worst of each family
COLD_CASES = [("band step 11000 ppm, -2 ns", 11000, -2.0, 0.0),
              ("band step 11000 ppm, +2 ns", 11000, 2.0, 0.0),
              ("search residual 5000 ppm, -2 ns", 5000, -2.0, 0.0)]
WAKE_CASES = [("droop 18 ppm, -T_LO/2", 18, -0.27, 3.0),
              ("droop 18 ppm, +T_LO/2", 18, 0.27, 3.0),
              ("droop -18 ppm, +T_LO/2", -18, 0.27, 3.0),
              ("droop 18 ppm, 0", 18, 0.0, 3.0)]


def worst(cases):
    return max(settle_us(ppm, ns, tf) for _, ppm, ns, tf in cases)


if __name__ == "__main__":
    for title, cases in (("cold", COLD_CASES), ("wake", WAKE_CASES)):
        for name, ppm, ns, tf in cases:
            print(f"# {title}: {name}, gear shift {tf} us: {settle_us(ppm, ns, tf):.1f} us")
        w = worst(cases)
        print(f"{title}_settle_us = {w:.1f}")
        print(f"{title}_cycles_min = {math.ceil(w * 1e-6 * F_REF)}")
