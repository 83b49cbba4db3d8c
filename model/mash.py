"""MASH 1-1-1 twin of rtl/mash111.sv, bit for bit and cycle for cycle (DR-6).

One call of `step` is one rising edge of fdiv. At edge k, with a_i the 20-bit accumulators:

    d[k]  = b[k] - b[k-1]                  first-order shaped LSB dither (0 while F = 0)
    s1    = a1 + F + d[k]                  c1 = s1 >> 20,  a1 <- s1 mod 2^20
    s2    = a2 + a1(new)                   c2 = s2 >> 20,  a2 <- s2 mod 2^20
    s3    = a3 + a2(new)                   c3 = s3 >> 20,  a3 <- s3 mod 2^20
    y[k]  = c1 + (c2 - c2[k-1]) + (c3 - 2 c3[k-1] + c3[k-2])             -3 .. +4
    P     <- N_int + y[k-1] - 16           P is loaded from the y register: one cycle later

so y[k] = (F + d[k]) / 2^20 - (1 - z^-1)^3 a3[k] / 2^20.

Dither: b[k] = s[21] and b[k-1] = s[22] of a 23-bit Fibonacci LFSR (x^23 + x^18 + 1, seed
LFSR_SEED) that shifts on every edge, s <- (s << 1 | s[22] ^ s[17]) mod 2^23.

Timing: the value of p after rising edge j is N_int + y[j-1] - 16 (y[0] is the reset 0), and it
holds until edge j+1. Reset: accumulators, carry delays and y at 0, LFSR at LFSR_SEED, p at
P_RESET (modulus 25) until the first edge.
"""

from dataclasses import dataclass, replace

ACC_BITS = 20
ACC_MOD = 1 << ACC_BITS
LFSR_BITS = 23
LFSR_SEED = 0x4D2C35
P_RESET = 9


@dataclass(frozen=True)
class MashState:
    """Register contents of mash111 between two fdiv edges."""

    acc1: int = 0
    acc2: int = 0
    acc3: int = 0
    c2_d1: int = 0   # c2[k-1]
    c3_d1: int = 0   # c3[k-1]
    c3_d2: int = 0   # c3[k-2]
    lfsr: int = LFSR_SEED
    y: int = 0       # signed, -3..+4
    p: int = P_RESET


def reset_state() -> MashState:
    """The state that rst_n low forces (and holds until the first rising edge)."""
    return MashState()


def dither(s: MashState, frac: int) -> int:
    """d[k] = b[k] - b[k-1] with b[k] = s[21], b[k-1] = s[22]; off while F = 0."""
    if frac == 0:
        return 0
    b_now = (s.lfsr >> 21) & 1
    b_prev = (s.lfsr >> 22) & 1
    return b_now - b_prev


def step(s: MashState, n_int: int, frac: int) -> MashState:
    """One rising edge of fdiv with inputs N_int and F present at that edge."""
    if not 16 <= n_int <= 31:
        raise ValueError("N_int must be 16..31")
    if not 0 <= frac < ACC_MOD:
        raise ValueError("F must be 0 .. 2^20 - 1")

    s1 = s.acc1 + frac + dither(s, frac)
    c1, a1 = s1 >> ACC_BITS, s1 % ACC_MOD
    s2 = s.acc2 + a1
    c2, a2 = s2 >> ACC_BITS, s2 % ACC_MOD
    s3 = s.acc3 + a2
    c3, a3 = s3 >> ACC_BITS, s3 % ACC_MOD

    y = c1 + (c2 - s.c2_d1) + (c3 - 2 * s.c3_d1 + s.c3_d2)

    feedback = ((s.lfsr >> 22) ^ (s.lfsr >> 17)) & 1
    lfsr = ((s.lfsr << 1) | feedback) % (1 << LFSR_BITS)

    p = (n_int + s.y - 16) % 16          # from the y register: one cycle of latency

    return replace(s, acc1=a1, acc2=a2, acc3=a3, c2_d1=c2, c3_d1=c3, c3_d2=s.c3_d1,
                   lfsr=lfsr, y=y, p=p)


def _per_cycle(value, n):
    if isinstance(value, int):
        return [value] * n
    seq = [int(v) for v in value]
    if len(seq) != n:
        raise ValueError("a per-cycle input needs n values")
    return seq


def mash_sequence(n_int, frac, n, state=None):
    """Run n rising edges of fdiv from `state` (default: reset).

    n_int, frac: an int, or a sequence of n values (the value present at each edge, e.g. to
    reload F mid-run). Returns (y, p, state): y[k] and p[k] are the register values after
    edge k+1 (k = 0 .. n-1), so p[k] = N_int + y[k-1] - 16, and the final state.
    """
    s = reset_state() if state is None else state
    n_ints = _per_cycle(n_int, n)
    fracs = _per_cycle(frac, n)
    ys, ps = [], []
    for k in range(n):
        s = step(s, n_ints[k], fracs[k])
        ys.append(s.y)
        ps.append(s.p)
    return ys, ps, s


def mean_ratio(n_int: int, frac: int) -> float:
    """N = N_int + F / 2^20, the mean divide ratio (LO = N * f_ref)."""
    return n_int + frac / ACC_MOD


if __name__ == "__main__":
    y, p, _ = mash_sequence(25, 312391, 40)
    print("y =", y)
    print("P =", p)
    print("N =", mean_ratio(25, 312391), " LO_mhz =", 75.0 * mean_ratio(25, 312391))
