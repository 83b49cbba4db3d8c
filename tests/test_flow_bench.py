"""The flow bench's report readers (flow/run.py): a report that is missing, a corner left out or a
line that does not parse ends the bench; none reads as a slack of 0."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import run  # noqa: E402

GOOD = "setup slow 0.9338\nhold slow 0.1392\nsetup fast 1.8560\nhold fast 0.0914\n"


def test_corner_slacks_read(tmp_path):
    rpt = tmp_path / "6_corner_slack.rpt"
    rpt.write_text(GOOD)
    slack = run.corner_slacks(rpt)
    assert slack[("setup", "slow")] == pytest.approx(0.9338)
    assert slack[("hold", "fast")] == pytest.approx(0.0914)


@pytest.mark.parametrize("text", [
    GOOD.replace("hold fast 0.0914\n", ""),             # a corner's hold left out
    GOOD.replace("0.1392", "nan"),                        # a line that does not parse
    GOOD + "setup typ\n",                                 # a stray line
    "",                                                   # an empty report
])
def test_corner_slacks_fail(tmp_path, text):
    rpt = tmp_path / "6_corner_slack.rpt"
    rpt.write_text(text)
    with pytest.raises(SystemExit):
        run.corner_slacks(rpt)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        run.corner_slacks(tmp_path / "none.rpt")


def test_missing_metric_fails():
    with pytest.raises(SystemExit):
        run.metric({"finish__design__core__area": 1.0}, "finish__design__instance__count__stdcell")
