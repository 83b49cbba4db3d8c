"""The park bench's budget reader (benches/park_budget.py): every corner's log must be there with every
figure; a figure over its budget, missing or unparsed fails, and none reads as 0."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import park_budget  # noqa: E402

GOOD = "entry_ppm = 1.2\nwake_ppm = 0.8\nleak_pa = 21.0\nleak_pump_pa = 12.5\nleak_vco_pa = 3.1\n"


def write(root, texts):
    for corner, text in texts.items():
        d = Path(root) / "spec" / "park" / f"{corner}_temp_85.0"
        d.mkdir(parents=True)
        (d / "run.log").write_text(text)


def test_budget_met(tmp_path):
    write(tmp_path, {c: GOOD for c in ("tt", "ss", "ff")})
    assert park_budget.main(tmp_path) == 0


@pytest.mark.parametrize("ss", [
    GOOD.replace("entry_ppm = 1.2", "entry_ppm = -5.5"),     # a step down counts by its size
    GOOD.replace("leak_pump_pa = 12.5", "leak_pump_pa = 20.4"),
    GOOD.replace("wake_ppm = 0.8\n", ""),                      # a figure not printed
    GOOD.replace("leak_pa = 21.0", "leak_pa = nan"),           # nan is no figure
])
def test_budget_missed(tmp_path, ss):
    write(tmp_path, {"tt": GOOD, "ss": ss, "ff": GOOD})
    assert park_budget.main(tmp_path) == 1


def test_missing_corner_fails(tmp_path):
    write(tmp_path, {"tt": GOOD, "ff": GOOD})
    assert park_budget.main(tmp_path) == 1


def test_unparsed_figure_fails(tmp_path):
    write(tmp_path, {c: GOOD + "leak_vco_pa = 3.1x\n" for c in ("tt", "ss", "ff")})
    with pytest.raises(SystemExit):
        park_budget.main(tmp_path)


def test_ngspice_error_fails(tmp_path):
    bad = GOOD + "doAnalyses: TRAN:  Timestep too small; time = 6.1822e-09, timestep = 2.5e-23\n"
    write(tmp_path, {"tt": GOOD, "ss": GOOD, "ff": bad})
    with pytest.raises(SystemExit):
        park_budget.main(tmp_path)
