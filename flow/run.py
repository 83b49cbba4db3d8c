"""The `flow` command bench: MEELO's logic (rtl/, top meelo_logic) through OpenROAD-flow-scripts on the
ihp-sg13g2 platform (flow/config.mk, flow/meelo_logic.sdc), then the kit's KLayout DRC deck on its GDS
and the kit's KLayout LVS deck against the flow's netlist (the flow's own `make lvs` fails as
installed). One run folder ($SIGNOFF_DIR, or --work); the flow on two threads.

Prints, as `name = number`:
  setup_slack_ns, hold_slack_ns   worst over the slow and fast Liberty corners, and each corner's
                                  (setup_slack_slow_ns ... hold_slack_fast_ns): the flow's final report on
                                  the routed layout's extracted parasitics (flow/final_slack.tcl)
  drc_violations                  markers of the kit's DRC deck (main and extra rules; density is the chip's)
  lvs_errors                      unmatched nets, devices, pins and instances of the kit's LVS deck
  cells, core_area_um2, utilisation_pct, cell_area_um2   the routed logic (fill and taps left out)
  power_run_mw, power_standby_mw, power_gated_uw   the flow's estimate at typical (flow/power.tcl)
  drc_control_violations, lvs_control_errors   the same decks on copies of the GDS and the netlist,
                                  each with a deliberate test bug (flow/controls/): both must be >= 1,
                                  or the bench fails
  cpu_min                         the bench's own CPU time, its tools' included
A step that fails, a report that is missing, or a section or line that does not parse ends the bench
with a non-zero exit: no figure reads as 0 for want of its report.

    python flow/run.py [--work DIR] [--cores N]
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
TOP = "meelo_logic"


def need_env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"flow: ${name} is not set")
    return value


def run(cmd, log, cwd, env=None, check=True):
    """Run a step, its output into log, and return its exit; with check, a non-zero exit ends the
    bench (the kit's decks are read by their reports instead: check=False)."""
    with open(log, "w") as f:
        rc = subprocess.run(cmd, cwd=cwd, env=env, stdout=f, stderr=subprocess.STDOUT).returncode
    if check and rc != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        print("\n".join("# " + line for line in tail))
        sys.exit(f"flow: {cmd[0]} {' '.join(cmd[1:3])} ... failed with exit {rc} (log {log})")
    return rc


def read(path, what):
    if not Path(path).is_file():
        sys.exit(f"flow: no {what} ({path})")
    return Path(path).read_text(errors="replace")


def corner_slacks(report):
    """{(check, corner): slack ns} from flow/final_slack.tcl's report: every corner's setup and hold."""
    out = {}
    for line in read(report, "corner slack report").splitlines():
        m = re.fullmatch(r"(setup|hold) (\w+) (-?\d+\.\d+)", line.strip())
        if not m:
            sys.exit(f"flow: unparsed line in {report}: {line!r}")
        out[(m[1], m[2])] = float(m[3])
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if (check, corner) not in out:
                sys.exit(f"flow: {report} has no {check} slack at the {corner} corner")
    return out


def metric(metrics, key):
    if key not in metrics:
        sys.exit(f"flow: the final metrics have no {key}")
    return float(metrics[key])


def drc_markers(gds, run_dir, python, tables=()):
    """Markers of the kit's DRC deck on gds: every item of every report database it writes. The main
    and the extra rules; the global density rules are the chip's, after its fill (--no_density), as
    signoff's own DRC of a block leaves them. tables: only those rule tables of the deck. One KLayout
    process reads the layout once for all the main tables (--mp=1): split a process a table, the
    loading cost twice the CPU (docs/cost.md)."""
    deck = Path(need_env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "drc.log"
    rc = run([python, str(deck), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={run_dir}",
              "--mp=1", "--no_density"] + [f"--table={t}" for t in tables], log, run_dir, check=False)
    said = read(log, "DRC log")
    dbs = sorted(run_dir.glob("*.lyrdb"))
    if not dbs or "Total DRC Run time" not in said:
        sys.exit(f"flow: the DRC deck did not finish on {gds.name} (exit {rc}, log {log})")
    count, rules = 0, {}
    for db in dbs:
        items = ET.parse(db).getroot().find("items")
        if items is None:
            sys.exit(f"flow: {db} has no items section")
        for item in items.iter("item"):
            rule = (item.findtext("category") or "?").strip("'")
            rules[rule] = rules.get(rule, 0) + 1
            count += 1
    for rule, n in sorted(rules.items()):
        print(f"# drc {gds.name}: {rule} x {n}")
    if (rc != 0) != (count > 0):                  # the deck exits 1 on markers, and only then
        sys.exit(f"flow: the DRC deck's exit {rc} and its {count} markers disagree (log {log})")
    return count


LVS_COUNT = r"""
import sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
xref = lvs.xref()
if xref is None:
    sys.exit("no cross-reference in the LVS database")
good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
bad = 0
for c in xref.each_circuit_pair():
    if c.status() not in good:
        bad += 1
    for each in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                 xref.each_subcircuit_pair):
        bad += sum(1 for p in each(c) if p.status() not in good)
print(f"lvs_mismatches {bad}")
"""


def lvs_mismatches(gds, netlist, run_dir, python, extracted=None):
    """Unmatched circuits, nets, devices, pins and instances of the kit's LVS deck: gds against netlist.
    With extracted (the layout netlist an earlier run of the deck extracted from gds), only the
    comparison runs."""
    deck = Path(need_env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    log = run_dir / "lvs.log"
    layout = f"--layout_netlist={extracted}" if extracted else f"--layout={gds}"
    rc = run([python, str(deck), layout, f"--netlist={netlist}", f"--topcell={TOP}",
              f"--run_dir={run_dir}", "--run_mode=deep"], log, run_dir, check=False)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        sys.exit(f"flow: the LVS deck wrote no database in {run_dir} (exit {rc}, log {log})")
    got = subprocess.run([python, "-c", LVS_COUNT, str(dbs[0])], capture_output=True, text=True)
    m = re.search(r"^lvs_mismatches (\d+)$", got.stdout, re.M)
    if got.returncode != 0 or not m:
        sys.exit(f"flow: the LVS database {dbs[0]} did not parse: {got.stderr.strip()[-400:]}")
    said = read(log, "LVS log")
    match = "Congratulations! Netlists match." in said
    n = int(m[1])
    if match != (n == 0):
        sys.exit(f"flow: the LVS log ({'match' if match else 'no match'}) and its database "
                 f"({n} mismatches) disagree")
    print(f"# lvs {gds.name} against {netlist.name}: {'match' if match else 'no match'}, exit {rc}")
    return n


def control(script, src, dst, python):
    """A copy of src with the deliberate test bug of flow/controls/<script> in it."""
    run([python, str(FLOW / "controls" / script), str(src), str(dst)], dst.with_suffix(".log"),
        dst.parent)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    # two threads: the placer and router spend less CPU on them than on eight (docs/cost.md)
    ap.add_argument("--cores", type=int, default=2)
    args = ap.parse_args()
    if not args.work:
        sys.exit("flow: no run folder ($SIGNOFF_DIR or --work)")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = need_env("FLOW_HOME")
    python = os.environ.get("PYTHON_EXE") or "python3"       # a Python with the klayout module
    env = dict(os.environ, TMPDIR="/tmp")                     # yosys-abc hangs on a long TMPDIR

    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"NUM_CORES={args.cores}"]
    results = work / "results/ihp-sg13g2" / TOP / "base"
    reports = work / "reports/ihp-sg13g2" / TOP / "base"
    logs = work / "logs/ihp-sg13g2" / TOP / "base"
    run(make, work / "flow.log", work, env)
    run(make + [str(results / "6_final.cdl")], work / "cdl.log", work, env)

    # ---- timing: each corner's worst setup and hold slack ----
    slack = corner_slacks(reports / "6_corner_slack.rpt")
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            print(f"{check}_slack_{corner}_ns = {slack[(check, corner)]:.4f}")
        print(f"{check}_slack_ns = {min(slack[(check, c)] for c in ('slow', 'fast')):.4f}")

    # ---- size, from the final step's metrics ----
    metrics = json.loads(read(logs / "6_report.json", "final metrics"))
    print(f"cells = {metric(metrics, 'finish__design__instance__count__stdcell'):.0f}")
    print(f"cell_area_um2 = {metric(metrics, 'finish__design__instance__area__stdcell'):.1f}")
    print(f"core_area_um2 = {metric(metrics, 'finish__design__core__area'):.1f}")
    print(f"utilisation_pct = {100 * metric(metrics, 'finish__design__instance__utilization'):.1f}")

    # ---- power at typical, the flow's estimate ----
    penv = dict(env, ODB=str(results / "6_final.odb"), SPEF=str(results / "6_final.spef"),
                REPORT_DIR=str(work),
                TYP_LIB=f"{flow_home}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
    run(["openroad", "-exit", "-no_init", str(FLOW / "power.tcl")], work / "power.log", work, penv)
    power = {s: json.loads(read(work / f"power_{s}.json", f"{s} power report"))["Total"]
             for s in ("run", "standby")}
    print(f"power_run_mw = {1e3 * power['run']['total']:.4f}")
    print(f"power_standby_mw = {1e3 * power['standby']['total']:.4f}")
    print(f"power_gated_uw = {1e6 * power['standby']['leakage']:.4f}")

    # ---- the kit's decks on the flow's GDS and netlist ----
    gds = results / "6_final.gds"
    netlist = work / f"{TOP}.cdl"                 # the flow's netlist with the cells' own CDL
    cells_cdl = Path(flow_home) / "platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl"
    netlist.write_text(read(results / "6_final.cdl", "the flow's CDL netlist") + read(cells_cdl, "cells' CDL"))
    print(f"drc_violations = {drc_markers(gds, work / 'drc', python)}")
    print(f"lvs_errors = {lvs_mismatches(gds, netlist, work / 'lvs', python)}")

    # ---- the cases that must fail: the same decks on copies, each with a deliberate test bug ----
    bad = work / "controls"
    bad.mkdir(exist_ok=True)
    control("m1_spacing.py", gds, bad / "m1_spacing.gds", python)
    # the deck's Metal1 table alone: the rest of the copy is the GDS checked above
    drc_control = drc_markers(bad / "m1_spacing.gds", bad / "drc", python, ["metal1"])
    print(f"drc_control_violations = {drc_control}")
    control("swap_nets.py", netlist, bad / "swap_nets.cdl", python)
    extracted = work / "lvs" / f"{gds.stem}_extracted.cir"          # the layout, as the main run read it
    read(extracted, "layout netlist of the LVS run")
    lvs_control = lvs_mismatches(gds, bad / "swap_nets.cdl", bad / "lvs", python, extracted)
    print(f"lvs_control_errors = {lvs_control}")

    # ---- the bench's own CPU: its processes' user and system time ----
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(u.ru_utime + u.ru_stime for u in used) / 60:.2f}")

    # a deck that passes a copy with a planted fault cannot judge the block: the bench fails
    if drc_control < 1 or lvs_control < 1:
        sys.exit(f"flow: a must-fail copy passed (DRC markers {drc_control}, LVS mismatches "
                 f"{lvs_control}): the decks' verdicts on the block stand on nothing")


if __name__ == "__main__":
    main()
