"""Reset contents of the Icp trim table in rtl/regs.sv (DR-4), from the model's own choice.

The model (model/measure.py table_code, which the budget and loop benches use) picks the pump's
trim code from the VCO's measured local K: the code whose tt Icp times K comes nearest to
ICP_K_DESIGN. The logic cannot measure K; it holds one code per band (trim = table[band]). So
each band's reset entry is table_code of that band's local K at vmid (0.575 V, where the band
search leaves vtune), from the tuning bench at tt (CI on commit 11a22e1: the mean of
dfdv_b<band>_v053 and dfdv_b<band>_v062, MHz/V at the VCO).

    python tb/trim_table.py     prints each band's K and code, and the four register words
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

# (dfdv at 0.53 V, dfdv at 0.62 V) by band, MHz/V at the VCO: tuning bench, tt, commit 11a22e1
DFDV_TT = [(99.04, 97.72), (97.59, 96.44), (96.01, 94.88), (94.89, 93.70), (92.94, 92.13),
           (91.59, 90.80), (90.22, 89.57), (89.01, 88.37), (87.26, 86.96), (86.18, 85.79),
           (84.88, 84.64), (83.78, 83.66), (82.39, 82.43), (81.31, 81.43), (80.23, 80.30),
           (79.27, 79.43)]


def codes():
    return [measure.table_code(0.5 * (a + b) * 1e6) for a, b in DFDV_TT]


def words(cs):
    """Register words 0x4..0x7: band 4a+i in bits [4i+3:4i] of word 0x4+a."""
    return [sum(cs[4 * a + i] << (4 * i) for i in range(4)) for a in range(4)]


if __name__ == "__main__":
    cs = codes()
    for band, ((a, b), c) in enumerate(zip(DFDV_TT, cs)):
        k = 0.5 * (a + b)
        icp = measure.TRIM_ICP_TT[c]
        print(f"# band {band:2d}: K {k:5.1f} MHz/V -> code {c:2d} (tt Icp {icp * 1e6:.2f} uA, "
              f"Icp x K {icp * k * 1e6:.0f} against {measure.ICP_K_DESIGN:.0f})")
    for a, w in enumerate(words(cs)):
        print(f"trim_word_{4 + a:X} = 0x{w:04X}")
