"""Synthesis of MEELO's logic (rtl/, top meelo_logic) with yosys to the kit's sg13g2 standard cells.

yosys reads the SystemVerilog with its built-in read_slang, synthesises the flattened top, maps the
flip-flops and the logic to the typical Liberty (sg13g2_stdcell_typ_1p20V_25C), and the test asserts
that no latch is inferred, that every cell is a kit cell and that the design did not collapse (the
flip-flop count of the registers the RTL holds). A missing yosys, kit or Liberty fails the test.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ["mash111.sv", "regs.sv", "sequencer.sv", "standby.sv", "band_search.sv", "lock_detect.sv",
       "ref_loss.sv", "meelo_logic.sv"]
LIB_NAME = "sg13g2_stdcell_typ_1p20V_25C.lib"

# flip-flops the RTL holds (the count yosys must keep, less what it may share or find constant)
FLOPS_MIN = 420


def liberty():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set: the synthesis test needs the kit"
    lib = Path(pdk) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIB_NAME
    assert lib.is_file(), f"the kit's Liberty is missing: {lib}"
    return lib


def synthesise(tmp_path, sources=None, top="meelo_logic"):
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH: this test needs it and must not be skipped"
    lib = liberty()
    srcs = " ".join(str(s) for s in (sources or [ROOT / "rtl" / f for f in RTL]))
    stat = tmp_path / "stat.txt"
    script = (f"read_liberty -lib {lib}; "
              f"read_slang {srcs} --top {top}; "
              f"synth -top {top} -flatten; "
              "tee -o " + str(tmp_path / "latch_generic.txt") + " select -count t:$dlatch t:$_DLATCH_*; "
              f"dfflibmap -liberty {lib}; "
              f"abc -liberty {lib}; "
              "opt_clean; "
              f"tee -q -o {stat} stat -json -liberty {lib}; "
              "check -assert")
    env = dict(os.environ, TMPDIR="/tmp")
    run = subprocess.run([yosys, "-p", script], capture_output=True, text=True, env=env,
                         timeout=600)
    log = run.stdout + run.stderr
    read = (lambda p: p.read_text() if p.exists() else "")
    return run.returncode, read(stat), read(tmp_path / "latch_generic.txt"), log


def cell_counts(stat, top="meelo_logic"):
    """{cell type: count} of the top from yosys' stat -json."""
    data = json.loads(stat[stat.index("{"):])
    mods = data["modules"]
    mod = next(v for k, v in mods.items() if k.lstrip("\\") == top)
    return {k: int(v) for k, v in mod["num_cells_by_type"].items()}


def latch_count(stat, latch_generic, top="meelo_logic"):
    """Latches before mapping, and latch cells after it."""
    n_generic = int(re.search(r"(\d+)\s+objects", latch_generic)[1])
    counts = cell_counts(stat, top)
    return n_generic, {c: n for c, n in counts.items()
                       if re.match(r"sg13g2_dl|\$_?DLATCH|\$dlatch", c)}


def test_logic_synthesises_without_latches(tmp_path):
    rc, stat, latch_generic, log = synthesise(tmp_path)
    assert "logic loop" not in log, "a combinational loop (read_slang's form of an inferred latch)"
    assert rc == 0, log[-4000:]
    n_generic, latches = latch_count(stat, latch_generic)
    assert n_generic == 0, f"{n_generic} latches inferred before mapping"
    assert not latches, f"latch cells after mapping: {latches}"
    counts = cell_counts(stat)
    foreign = {c: n for c, n in counts.items() if not c.startswith("sg13g2_")}
    assert not foreign, f"cells that are not kit cells (unmapped): {foreign}"
    flops = sum(n for c, n in counts.items() if re.match(r"sg13g2_(dfrbp|sdfbbp|dfrbpq)", c))
    print(f"sg13g2 cells: {sum(counts.values())}, flip-flops: {flops}")
    assert flops >= FLOPS_MIN, f"only {flops} flip-flops: the design collapsed in synthesis"


LATCHING = {
    # read_slang turns an incomplete always_comb into a combinational loop, which check -assert
    # reports; an always_latch becomes a $dlatch, then a kit latch cell
    "comb": "module latching (input logic en, input logic [3:0] d, output logic [3:0] q);\n"
            "    always_comb if (en) q = d;\nendmodule\n",
    "latch": "module latching (input logic en, input logic [3:0] d, output logic [3:0] q);\n"
             "    always_latch if (en) q = d;\nendmodule\n",
}


@pytest.mark.parametrize("form", sorted(LATCHING))
def test_the_check_finds_a_latch(tmp_path, form):
    """The same flow on a module that holds a latch must find it (the case that must fail)."""
    src = tmp_path / "latching.sv"
    src.write_text(LATCHING[form])
    rc, stat, latch_generic, log = synthesise(tmp_path, [src], "latching")
    if "logic loop" in log:
        return
    n_generic, latches = latch_count(stat, latch_generic, "latching")
    assert n_generic > 0 or latches, (rc, n_generic, latches, log[-2000:])
