"""The `logic` command bench: MEELO's logic (rtl/) under its cocotb cases (tb/test_logic.py) on
Icarus Verilog, one process, one core.

Prints one line a case (`# case NAME: pass` or `# case NAME: FAIL ...`), then the figures
    cases = N        cases run, the must-fail controls among them
    failures = N     cases that failed, and cases that did not run or report
A must-fail control rebuilds the top with one parameter made wrong (the product's parameter,
overridden for the run), or from a copy of rtl/ with a deliberate test bug patched in
(tb/controls/*.patch, applied with `patch`), and reruns the case that must catch it: the control
passes when that case fails, and counts as a failure when it passes or cannot be built.
Exits non-zero when the simulator or cocotb cannot run at all (no iverilog, a build error, no
results file from the main run); a case that cannot run counts as a failure.

    python tb/run_logic.py [--only CASE[,CASE]] [--no-controls]
"""

import argparse
import ast
import os
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
SOURCES = [ROOT / "rtl" / f for f in ("mash111.sv", "regs.sv", "sequencer.sv", "standby.sv",
                                      "band_search.sv", "lock_detect.sv", "ref_loss.sv",
                                      "meelo_logic.sv")] + [TB / "tb_logic.sv"]
TOP = "tb_logic"
SEED = 20261220

# (control name, top parameters, deliberate test bug patched into a copy of rtl/, cases that must fail)
CONTROLS = [
    ("settle_16_cycles", {"SETTLE": 16}, None, ["band_search_settle_wait"]),
    ("lock_32_cycles", {"LOCK_COLD": 32, "LOCK_WAKE": 32}, None,
     ["lock_after_settling_cold", "lock_after_settling_wake"]),
    ("rst_after_hold", {}, "rst_after_hold.patch", ["pfd_reset_whenever_hold"]),
    ("lost_ref_no_rst", {}, "lost_ref_no_rst.patch", ["pfd_reset_whenever_hold"]),
    ("ack_on_lost_r", {}, "ack_on_lost_r.patch", ["lost_reference_every_phase"]),
]


def one_line(text):
    """A message on one comment line: the bench prints nothing a figure parser could misread."""
    return " | ".join(x.strip() for x in str(text).splitlines() if x.strip())


def case_names():
    """The cocotb tests of tb/test_logic.py, in file order."""
    tree = ast.parse((TB / "test_logic.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for dec in node.decorator_list:
                src = ast.unparse(dec)
                if src.startswith("cocotb.test"):
                    names.append(node.name)
    return names


def results(xml_path):
    """{case: (passed, message)} from cocotb's xUnit file."""
    out = {}
    root = ET.parse(xml_path).getroot()
    for tc in root.iter("testcase"):
        bad = tc.find("failure")
        if bad is None:
            bad = tc.find("error")
        msg = "" if bad is None else (bad.get("message") or bad.text or "").strip()
        out[tc.get("name")] = (bad is None and tc.find("skipped") is None, msg)
    return out


def patched_sources(work, patch):
    """SOURCES with rtl/ taken from a copy under work with tb/controls/<patch> applied."""
    copy = work / "src"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    r = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(TB / "controls" / patch)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError(f"patch {patch} did not apply: {r.stdout} {r.stderr}")
    return [copy / "rtl" / s.name if s.parent == ROOT / "rtl" else s for s in SOURCES]


def run(work, params, cases, patch=None):
    """Build the top with params (and a deliberate test bug) and run the given cases; returns
    results() or None."""
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    build = work / "build"
    sources = SOURCES if patch is None else patched_sources(work, patch)
    runner.build(sources=[str(s) for s in sources], hdl_toplevel=TOP, build_dir=str(build),
                 build_args=["-g2012"], parameters=params, timescale=("1ns", "1ps"),
                 always=True, log_file=str(work / "build.log"))
    xml = work / "results.xml"
    if xml.exists():
        xml.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "COCOTB_ANSI_OUTPUT": "0"}
    runner.test(test_module="test_logic", hdl_toplevel=TOP, build_dir=str(build),
                test_dir=str(work), results_xml=str(xml), seed=SEED, testcase=cases,
                extra_env=env, log_file=str(work / "sim.log"))
    return results(xml) if xml.exists() else None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--only", default="")
    ap.add_argument("--no-controls", action="store_true")
    args = ap.parse_args()

    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            print(f"# {tool} is not on PATH: the logic bench cannot run")
            return 2
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as e:
        print(f"# cocotb cannot be imported ({e}): the logic bench cannot run")
        return 2

    base = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    base.mkdir(parents=True, exist_ok=True)
    names = case_names()
    if args.only:
        names = [n for n in names if n in args.only.split(",")]
    t0 = time.time()
    cases = failures = 0

    try:
        res = run(base / "main", {}, names)
    except Exception as e:  # noqa: BLE001  (a build or simulator failure: no verdict at all)
        print(f"# the simulator did not run: {type(e).__name__}: {one_line(e)}")
        return 2
    if res is None:
        print("# no results file from the cocotb run: the logic bench cannot give a verdict")
        return 2
    for n in names:
        cases += 1
        ok, msg = res.get(n, (False, "did not run or report"))
        if not ok:
            failures += 1
        print(f"# case {n}: {'pass' if ok else 'FAIL ' + one_line(msg)[:600]}")

    if not args.no_controls and not args.only:
        for cname, params, patch, must_fail in CONTROLS:
            try:
                r = run(base / f"control_{cname}", params, must_fail, patch)
            except Exception as e:  # noqa: BLE001
                r = None
                print(f"# control {cname}: the simulator did not run ({type(e).__name__}: "
                      f"{one_line(e)})")
            for n in must_fail:
                cases += 1
                caught = r is not None and n in r and not r[n][0]
                if not caught:
                    failures += 1
                what = patch if patch else params
                print(f"# control {cname} ({what}): case {n} "
                      + ("fails, as it must" if caught else "did NOT fail: the case misses it"))

    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    ru_self = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"# wall {time.time() - t0:.0f} s, cpu {ru.ru_utime + ru.ru_stime + ru_self.ru_utime + ru_self.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
