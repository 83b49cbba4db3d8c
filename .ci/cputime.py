#!/usr/bin/env python3
"""Run a command and print the CPU time it took, in all and by bench.

Usage: python3 .ci/cputime.py -- make test

The total is exact: the user and system time of every process the command started and waited for
(getrusage of the children). The split by bench is sampled: once a second, every process that descends
from the command and whose SIGNOFF_DIR or working folder lies in a run folder of signoff
(build/signoff/CONFIG/spec/BENCH/CORNER/...) is read from /proc (user + system time) and counted to
that bench and corner. A process's last second is missed, so the split is a lower bound; what it does
not reach (pytest, set-up, signoff's own work) is printed as the rest.
"""
import os
import re
import subprocess
import sys
import time
import resource
from collections import defaultdict

TICK = os.sysconf("SC_CLK_TCK")
RUN = re.compile(r"build/signoff/([^/]+)/spec/([^/]+)/([^/]+)")


def run_folder(pid):
    """The run folder a process works for, or None."""
    try:
        with open(f"/proc/{pid}/environ", "rb") as f:
            env = dict(x.split(b"=", 1) for x in f.read().split(b"\0") if b"=" in x)
        where = env.get(b"SIGNOFF_DIR", b"").decode(errors="replace")
        if not where:
            where = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    m = RUN.search(where)
    return (m.group(1), m.group(2), m.group(3)) if m else None


def processes():
    """pid -> (parent pid, CPU seconds: utime + stime) of every process now running, one read of
    /proc/PID/stat each."""
    now = {}
    for name in os.listdir("/proc"):
        if name.isdigit():
            try:
                with open(f"/proc/{name}/stat") as f:
                    fields = f.read().rsplit(")", 1)[1].split()
                now[int(name)] = (int(fields[1]), (int(fields[11]) + int(fields[12])) / TICK)
            except (OSError, IndexError, ValueError):
                pass
    return now


def descends(pid, root, now):
    while pid > 1:
        pid = now.get(pid, (0, 0.0))[0]
        if pid == root:
            return True
    return False


def main():
    if "--" not in sys.argv:
        sys.exit("usage: cputime.py -- COMMAND ...")
    cmd = sys.argv[sys.argv.index("--") + 1:]
    child = subprocess.Popen(cmd)
    seen = {}                       # (pid, start) -> (bench key, cpu seconds)
    me = os.getpid()
    while child.poll() is None:
        now = processes()
        for pid, (_, cpu) in now.items():
            if pid in (me, child.pid) or not descends(pid, child.pid, now):
                continue
            key = run_folder(pid)
            if key is None:
                continue
            try:
                start = os.stat(f"/proc/{pid}").st_ctime
            except OSError:
                continue
            seen[(pid, start)] = (key, cpu)
        time.sleep(1.0)
    rc = child.returncode
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    by = defaultdict(float)
    for key, cpu in seen.values():
        by[key] += cpu
    print("CI: CPU time by bench run (sampled once a second, a lower bound; minutes of one core):")
    for (config, bench, corner), cpu in sorted(by.items()):
        print(f"CI:   {config:12s} {bench:12s} {corner:6s} {cpu / 60:7.1f} min")
    benches = defaultdict(float)
    for (config, bench, _), cpu in by.items():
        benches[(config, bench)] += cpu
    for (config, bench), cpu in sorted(benches.items()):
        print(f"CI: bench {config}/{bench}: {cpu / 60:.1f} core-minutes over its corners")
    rest = total - sum(by.values())
    print(f"CI: rest (pytest, set-up, signoff itself, unsampled seconds): {rest / 60:.1f} core-minutes")
    print(f"CI: total CPU time of '{' '.join(cmd)}': {total / 60:.1f} core-minutes (limit 200)")
    sys.exit(rc)


if __name__ == "__main__":
    main()
