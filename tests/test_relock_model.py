"""The relock model's gear (model/relock.py's worst wake on tb/settle_from_model.py's loop) and its
must-fail control: the gear's length cut to the old 3 us (tests/controls/gear_3us.patch, a deliberate
test bug applied to a copy of rtl/standby.sv) must take the model past the relock row at ss.

The loop is tb/settle_from_model.py's ss loop at the row's least bandwidth (120 kHz) with its table's
filter, R1 in the gear and the pump's gear ratio; the droop 1 ppm of either sign (the relock bench's
droop at ss, 85 C, from the park deck: 0.77 ppm); the release phase at five points over one LO period and two MASH
states (the relock bench takes nine and three). The wake's lead, sby's fall to the PFD's release, is
the cocotb wake case's (tb/test_logic.py, standby_keeps_state_and_wakes_in_order).
"""
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import settle_from_model as sfm  # noqa: E402
from model import relock  # noqa: E402

ROW_US = 12.0
LEAD_US = 0.901          # sby's fall to rst's fall in the cocotb wake case (the relock bench prints it)
DROOP_PPM = 1.0
PHASES = np.linspace(-0.5, 0.5, 5)
STATES = (1000, 3001)


def worst_us(standby_sv):
    t_fast = sfm.rtl_param(standby_sv, "T_FAST")
    t_fast_r = sfm.rtl_param(standby_sv, "T_FAST_R")
    lp = sfm.loop("ss", "bw120")
    try:
        ts, _, _ = relock.worst_wake(lp, DROOP_PPM, t_fast, t_fast_r, phases=PHASES, states=STATES)
    except relock.RelockError:
        return math.inf          # not settled within 85 % of the 16 us run: past the row
    return LEAD_US + ts * 1e6


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    work = tmp_path_factory.mktemp("gear")
    (work / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "standby.sv", work / "rtl" / "standby.sv")
    r = subprocess.run(["patch", "-p1", "--forward", "-d", str(work), "-i",
                        str(ROOT / "tests" / "controls" / "gear_3us.patch")], capture_output=True, text=True)
    assert r.returncode == 0, f"the control's patch did not apply: {r.stdout} {r.stderr}"
    return work / "rtl" / "standby.sv"


def test_product_gear_relocks_in_time():
    assert worst_us(ROOT / "rtl" / "standby.sv") <= ROW_US


def test_gear_cut_to_3us_misses_the_row(patched):
    assert sfm.rtl_param(patched, "T_FAST") == 225
    assert worst_us(patched) > ROW_US


def test_synchronous_release_read_from_the_mmd(tmp_path):
    """The relock bench's premise: a divider whose sync reaches a device releases on an LO edge."""
    free = tmp_path / "free.sp"
    free.write_text(".subckt mmd ckp ckn sync fdiv vdd vss\nx0 ckp ckn fdiv vdd vss cell\n.ends mmd\n")
    held = tmp_path / "held.sp"
    held.write_text(".subckt mmd ckp ckn sync fdiv vdd vss\nx0 ckp ckn fdiv vdd vss cell\n"
                    "xs s sync ckp vdd vss retime\n.ends mmd\n")
    assert not relock.synchronous_release(free)
    assert relock.synchronous_release(held)
