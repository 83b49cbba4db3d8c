"""model/trimtable.py reads the logic's trim table from rtl/regs.sv, and that table is the one
tb/trim_table.py chooses from tb/trim_data.json."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import trim_table  # noqa: E402
from model import trimtable  # noqa: E402


@pytest.fixture(scope="module")
def chosen():
    return trim_table.codes()


def test_regs_matches_the_choice(chosen):
    assert [trimtable.logic_trim(b) for b in range(16)] == chosen


def test_words_match_the_constant(chosen):
    w = trim_table.words(chosen)
    assert trimtable.trim_reset() == sum(x << (16 * a) for a, x in enumerate(w))


def test_data_holds_every_corner_band_and_point():
    d = trim_table.load()
    for c in trim_table.CORNERS:
        cd = d["corners"][c]
        vs = trim_table.vtunes(cd)
        assert all(any(abs(v - w) < 1e-6 for v in vs) for w in (0.35, 0.4625, 0.575, 0.6875, 0.80))
        for b in range(16):
            for v in trim_table.vtunes(cd):
                assert trim_table.vco_point(cd, b, v)["k_vco"] > 0
        for code in range(16):
            assert trim_table.icp(cd, code, 0.575) > 0


def test_a_changed_table_is_caught(tmp_path, chosen):
    """Must fail: a regs.sv whose band 5 entry differs from the choice."""
    text = (ROOT / "rtl" / "regs.sv").read_text()
    old = trimtable.trim_reset()
    bad = old ^ (0x1 << 20)                       # band 5's lowest bit flipped
    digits = f"{bad:016X}"
    new_const = "_".join(digits[i:i + 4] for i in range(0, 16, 4))
    old_const = "_".join(f"{old:016X}"[i:i + 4] for i in range(0, 16, 4))
    assert old_const in text
    p = tmp_path / "regs.sv"
    p.write_text(text.replace(old_const, new_const))
    assert [trimtable.logic_trim(b, p) for b in range(16)] != chosen


def test_no_or_two_tables_fail(tmp_path):
    p = tmp_path / "regs.sv"
    p.write_text("module regs; endmodule\n")
    with pytest.raises(ValueError):
        trimtable.logic_trim(0, p)
    line = "localparam logic [63:0] TRIM_RESET = 64'h8888_7777_7666_6665;\n"
    p.write_text(line + line)
    with pytest.raises(ValueError):
        trimtable.logic_trim(0, p)
    with pytest.raises(ValueError):
        trimtable.logic_trim(16)
