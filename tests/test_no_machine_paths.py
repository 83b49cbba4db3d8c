"""No tracked file holds a path of one machine (review R-13).

A run is named by its commit and command ("loop bench, commit c068ba1"), never by a folder that only
one machine holds: a clone has no such folder, so a figure cited by it cannot be rerun. The scan reads
every file that `git ls-files` lists and fails naming each file and line that holds such a path: a
folder under /work, /home or /root, or a run folder under /tmp (runs, run3, ...).
Tool locations reached through the machine's variables ($PDK_ROOT and its default /opt/pdk,
$FLOW_HOME, $PYTHON_EXE) are the machine kind's, not a run's, and are not matched.
Without git the test fails: it cannot list the tracked files.
"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# An absolute path starts the text or follows a character that cannot end a path word: a relative
# path (build/work) or a variable ($HOME, ~) is not one machine's folder. A path runs to a space,
# bracket, quote or separator; a sentence's full stop or colon after it is not part of it.
_START = r"(?<![\w.~$})/-])"
_REST = r"[^\s()\[\]{}'\"`,;]*"
MACHINE_PATH = re.compile(_START + r"/(?:work|home|root)/" + _REST
                          + "|" + _START + r"/tmp/[\w.-]*runs?" + _REST)


def machine_paths(text):
    """(line number, path) of each machine path in text."""
    hits = []
    for n, line in enumerate(text.splitlines(), 1):
        hits += [(n, m.group(0).rstrip(".:")) for m in MACHINE_PATH.finditer(line)]
    return hits


def tracked_files():
    """The repository's tracked files, from git (an error, never a skip, when git cannot list them)."""
    try:
        out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True)
    except FileNotFoundError as e:
        raise AssertionError("git is not installed: the tracked files cannot be listed") from e
    except subprocess.CalledProcessError as e:
        raise AssertionError(f"git ls-files failed: {e.stderr.decode(errors='replace').strip()}") from e
    names = [n for n in out.stdout.decode().split("\0") if n]
    assert names, "git ls-files lists no file"
    return names


def scan(names):
    """'file:line: path' for each machine path in the named files (relative to the root)."""
    found = []
    for name in names:
        path = ROOT / name
        if not path.is_file():                      # deleted in the work tree, not yet committed
            continue
        text = path.read_bytes().decode("utf-8", errors="replace")
        found += [f"{name}:{n}: {p}" for n, p in machine_paths(text)]
    return found


def test_no_tracked_file_holds_a_machine_path():
    found = scan(tracked_files())
    assert not found, "paths of one machine in tracked files:\n" + "\n".join(found)


# the made texts below are assembled from parts, so that the scan of the repository (and a plain
# git grep) does not find them in this file
WORK = "/" + "work" + "/"


def test_a_made_run_folder_is_reported():
    folder = WORK + "runs-x/tt"
    text = f"first line\nloop bench at tt ({folder}): locked 1\n"
    assert machine_paths(text) == [(2, folder)]


def test_each_pattern_is_reported_and_tool_variables_are_not():
    made = ["/" + "home/user/meelo/build", "/" + "root/runs/sbs", "/" + "tmp/runs/new_tt", "/" + "tmp/run3"]
    for p in made:
        assert machine_paths(f"see {p}.") == [(1, p)], p
    kept = ["export PDK_ROOT ?= /opt/pdk", "$FLOW_HOME/bin/openroad", "$PYTHON_EXE -m klayout",
            "build" + WORK + "deck.sp", "$HOME/.cache", "~" + WORK + "x", "signoff sim signoff/meelo.toml loop --corner tt",
            "/" + "tmp/pytest-of-x"]
    for line in kept:
        assert machine_paths(line) == [], line
