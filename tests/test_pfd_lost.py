"""R-10's planted case: with the PFD's missing-edge hold taken out of blocks/pfd.sp
(tests/controls/pfd_no_missing_edge_hold.patch, a deliberate test bug applied to a copy), the pfd_lost
bench must read a lost charge over the lost-reference return's 5 ppm budget, where the product reads
under it.

Each tree (the product's blocks, and a copy with the patch) is copied into a temporary directory and
its pfd_lost bench runs at tt through `signoff sim` there. The run is shortened to 40 ns after the last
reference edge (the deck's twin; 100 ns in the bench itself): the held dn edge comes 13.3 ns after the
last edge, so the copy's pump has drained for ~27 ns by the end (~1 pC), while the product's stops
~3-4 ns after the held edge. A run that ends in an error, a log without the figure, or a machine without
the signoff command fails; nothing is skipped."""

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "controls" / "pfd_no_missing_edge_hold.patch"
BUDGET_PPM = 5.0
TWIN_BENCH = ".param twin = 100n"
TWIN_SHORT = ".param twin = 40n"


def make_tree(tmp, patched):
    tree = tmp / ("patched" if patched else "product")
    for d in ("blocks", "benches", "signoff"):
        shutil.copytree(ROOT / d, tree / d)
    deck = tree / "benches" / "pfd_lost.sp"
    text = deck.read_text()
    assert text.count(TWIN_BENCH) == 1, "pfd_lost.sp: the run's length (twin) is not where the test expects it"
    deck.write_text(text.replace(TWIN_BENCH, TWIN_SHORT))
    if patched:
        proc = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-d", str(tree), "-i", str(PATCH)],
                              capture_output=True, text=True)
        assert proc.returncode == 0, f"the control patch does not apply:\n{proc.stdout}{proc.stderr}"
    return tree


def start(tree):
    with open(tree / "sim.out", "w") as log:
        return subprocess.Popen(["signoff", "sim", "signoff/meelo.toml", "pfd_lost", "--corner", "tt"], cwd=tree,
                                stdout=log, stderr=subprocess.STDOUT, start_new_session=True)


def lost_ppm(tree, proc):
    proc.wait(timeout=1200)
    run_log = tree / "build" / "signoff" / "meelo.sim.pfd_lost" / "spec" / "pfd_lost" / "tt" / "run.log"
    assert run_log.exists(), (tree / "sim.out").read_text()
    text = run_log.read_text()
    bad = [l for l in text.splitlines() if re.search(r"error|timestep too small|no such vector", l, re.I)]
    assert not bad, f"{tree.name}: the run failed: {bad[:3]}"
    found = re.findall(r"^lost_ppm = (\S+)\s*$", text, re.M)
    assert len(found) == 1, f"{tree.name}: lost_ppm printed {len(found)} times"
    ppm = float(found[0])
    assert ppm == ppm, f"{tree.name}: lost_ppm is not a number"
    return ppm


def test_missing_edge_hold_keeps_the_lost_charge_in_budget(tmp_path):
    product, patched = make_tree(tmp_path, False), make_tree(tmp_path, True)
    # the two runs at once (one thread each): ~2 minutes of wall time instead of ~4
    runs = [(product, start(product)), (patched, start(patched))]
    try:
        ppm = {tree.name: lost_ppm(tree, proc) for tree, proc in runs}
    finally:
        for _, proc in runs:
            if proc.poll() is None:
                os.killpg(proc.pid, signal.SIGKILL)      # the run's own group: signoff and its ngspice
    assert ppm["patched"] > BUDGET_PPM, f"the copy without the hold reads {ppm['patched']} ppm: the bench misses the case"
    assert ppm["product"] < BUDGET_PPM, f"the product reads {ppm['product']} ppm against the {BUDGET_PPM} ppm budget"
