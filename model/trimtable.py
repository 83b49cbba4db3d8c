"""The pump trim code the logic sets for a band: trim = table[band] (DR-4, R-1).

The table is rtl/regs.sv's reset words TRIM_RESET (the single source; tb/trim_table.py chooses it):
band 4a+i in bits [4i+3:4i] of word 0x4+a, word 0x4 in the lowest 16 bits, so band b is bits
[4b+3:4b] of the 64-bit constant.

    logic_trim(band) -> the band's 4-bit code
"""
import re
from pathlib import Path

REGS = Path(__file__).resolve().parent.parent / "rtl" / "regs.sv"
_RESET = re.compile(r"localparam\s+logic\s*\[63:0\]\s*TRIM_RESET\s*=\s*64'h([0-9A-Fa-f_]+)\s*;")


def trim_reset(regs=REGS):
    """TRIM_RESET of rtl/regs.sv as an int; ValueError when the file holds not exactly one."""
    found = _RESET.findall(Path(regs).read_text())
    if len(found) != 1:
        raise ValueError(f"{Path(regs).name}: {len(found)} TRIM_RESET definitions (need one)")
    digits = found[0].replace("_", "")
    if len(digits) != 16:
        raise ValueError(f"{Path(regs).name}: TRIM_RESET has {len(digits)} hex digits (need 16)")
    return int(digits, 16)


def logic_trim(band, regs=REGS):
    """The trim code of band 0-15 from the logic's reset table."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not 0-15")
    return (trim_reset(regs) >> (4 * band)) & 0xF
