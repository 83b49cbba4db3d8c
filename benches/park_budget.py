"""Holds the park bench's figures to the relock budget of architecture section 3 (R-9).

Reads the run logs that `make park` leaves (a folder a corner at 85 C under build/park/spec/park/), prints the
figures a corner per line, and exits 1 when a corner misses the budget, when a corner's log is missing,
or when a figure is missing or unparsed, or the run has an ngspice error. Budget at 85 C, each corner's process and supply:
  entry_ppm  <= 5    the standby entry's step of the filter's level, through the local K
  wake_ppm   <= 5    the wake's step
  leak_pa    <= 40   everything that leaks into the filter in the parked state
  leak_pump_pa <= 20 the pump's share (the cp row's hold leakage)
  leak_vco_pa  <= 10 the VCO's share (varactor and the park's devices)
"""
import re
import sys
from pathlib import Path

BUDGET = {"entry_ppm": 5.0, "wake_ppm": 5.0, "leak_pa": 40.0, "leak_pump_pa": 20.0, "leak_vco_pa": 10.0}
CORNERS = ("tt", "ss", "ff")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")
# an ngspice error voids the run's figures (a failed measure leaves the last run's value in place)
ERROR = re.compile(r"^Error|Timestep too small|simulation\(s\) aborted|no such variable|is not available")


def figures(log):
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        if ERROR.search(line.strip()):
            raise SystemExit(f"park: the run in {log} has an error: {line.strip()}")
        m = LINE.match(line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise SystemExit(f"park: unparsed figure in {log}: {line.strip()}")
    return out


def misses(f):
    """One corner's misses of the budget: each figure not printed, or over its limit."""
    return [f"{k} not printed" if k not in f else f"{k} = {f[k]:.3g} against {lim:g}"
            for k, lim in BUDGET.items() if k not in f or not abs(f[k]) <= lim]


def main(root):
    bad = []
    print("corner " + " ".join(f"{k:>13}" for k in BUDGET))
    for c in CORNERS:
        # signoff sim --at temp=85 names a corner's folder tt_temp_85.0
        logs = sorted((Path(root) / "spec" / "park").glob(f"{c}_temp_85*/run.log"))
        if len(logs) != 1:
            bad.append(f"{c}: {len(logs)} run logs at 85 C, not one")
            continue
        log = logs[0]
        f = figures(log)
        bad += [f"{c}: {m}" for m in misses(f)]
        print(f"{c:6} " + " ".join(f"{f[k]:>13.3g}" if k in f else f"{'-':>13}" for k in BUDGET))
    for b in bad:
        print("park: miss: " + b)
    print("park: " + ("budget met at tt, ss and ff (85 C)" if not bad else f"{len(bad)} misses"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/park"))
