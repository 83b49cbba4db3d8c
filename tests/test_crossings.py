"""Clock-domain crossings of MEELO's logic (rtl/, top meelo_logic), checked on yosys' flattened
gate-level netlist.

The logic has two clocks, ref_clk and fdiv. The timing flow that follows times both together and
excepts only the synchronisers' own flip-flops, found by name:
    *_meta   the first stage of a two-flop data synchroniser: it samples one flip-flop of the other
             domain, or one asynchronous input, straight (no logic, no enable);
    *_rsync  a stage of a reset synchroniser: asserted by its asynchronous clear, released by a
             constant 1 through its own stages on its own clock;
    *_cdc    a bus register that loads flip-flops of the other domain straight (no logic) under
             an enable from its own domain (a synchronised handshake).
For every flip-flop the check takes its clock (a clock input straight, no derived clock), the
flip-flops and inputs in the fan-in cone of its data pins (D, enable, synchronous reset) and of its
asynchronous clear or set, and reports each register that
    - reaches a flip-flop of the other domain, or an asynchronous input, and is none of the above;
    - is cleared by anything but a flip-flop of its own domain and is not an *_rsync stage (an
      asynchronous release must come from its own clock);
    - is named as a synchroniser but is not one of the form above, or crosses nothing.
The bus (bus_we, bus_addr, bus_wdata) is synchronous to ref; rst_n, sby, win, vt_lo and vt_hi are
asynchronous. The cases that must fail run the same check on small made modules, each with one
fault, and must see it named.
"""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CLOCKS = ("ref_clk", "fdiv")
ASYNC = "async"
INPUTS = {"bus_we": "ref_clk", "bus_addr": "ref_clk", "bus_wdata": "ref_clk",
          "rst_n": ASYNC, "sby": ASYNC, "win": ASYNC, "vt_lo": ASYNC, "vt_hi": ASYNC}
TAGS = ("_meta", "_rsync", "_cdc")


def netlist(tmp_path, sources, top):
    """yosys' flattened gate-level netlist of top (generic cells, no mapping), the instance of
    each source file ({file: hierarchical path}) and the ports' names ({"u_bs.busy", ...}), from
    the netlist before flattening."""
    yosys = shutil.which("yosys")
    assert yosys, "yosys is not on PATH: this test needs it and must not be skipped"
    pre, out = tmp_path / f"{top}_hier.json", tmp_path / f"{top}.json"
    srcs = " ".join(str(s) for s in sources)
    script = (f"read_slang {srcs} --top {top} --keep-hierarchy; hierarchy -top {top}; "
              f"write_json {pre}; synth -top {top} -flatten -noabc; opt_clean; write_json {out}")
    run = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                         env=dict(os.environ, TMPDIR="/tmp"), timeout=300)
    assert run.returncode == 0 and out.exists(), (run.stdout + run.stderr)[-4000:]
    mods = json.loads(pre.read_text())["modules"]
    files, ports = {}, set()

    def walk(mod, prefix):
        f = src_file(mods[mod]["attributes"])
        assert f not in files, f"{f} is instantiated twice: the check names registers by file"
        files[f] = prefix
        ports.update(".".join(prefix + [p]) for p in mods[mod]["ports"])
        for cell in mods[mod]["cells"].values():
            if cell["type"] in mods:
                walk(cell["type"], prefix + [cell["attributes"]["hdlname"].split()[-1]])

    walk(next(k for k, v in mods.items() if "top" in v["attributes"]), [])
    return json.loads(out.read_text())["modules"][top], files, ports


def src_file(attrs):
    return attrs.get("src", "").split(":")[0]


def async_pins(kind):
    """Asynchronous pins of a yosys fine-grained flip-flop type."""
    if kind.startswith("$_SDFF"):
        return ()                                     # R is a synchronous reset: data
    if kind.startswith("$_ALDFF"):
        return ("L", "AD")
    return ("R", "S")


class Netlist:
    def __init__(self, design, clocks=CLOCKS, inputs=INPUTS):
        mod, self.files, self.ports = design
        self.mod = mod
        self.clocks = clocks
        self.inputs = inputs
        self.port_of = {}                             # bit -> input port
        for name, p in mod["ports"].items():
            if p["direction"] == "input":
                for b in p["bits"]:
                    self.port_of[b] = name
        self.driver = {}                              # bit -> driving cell
        self.flops = {}
        for cname, c in mod["cells"].items():
            kind = c["type"]
            if kind == "$scopeinfo":
                continue
            if kind.startswith(("$_DLATCH", "$_SR_", "$dlatch")):
                raise AssertionError(f"latch {cname} ({kind}): the check does not take latches")
            if not kind.startswith("$_"):
                raise AssertionError(f"cell {cname} ({kind}) is not a fine-grained yosys cell")
            if "C" in c["connections"]:
                self.flops[cname] = c
            for pin, bits in c["connections"].items():
                if c["port_directions"][pin] == "output":
                    for b in bits:
                        if isinstance(b, int):
                            self.driver[b] = cname
        self.aliases = {}                             # bit -> [(name, instance path, width)]
        for name, n in mod["netnames"].items():
            if n["hide_name"]:
                continue
            path = n["attributes"].get("hdlname", name).split()[:-1]
            for i, b in enumerate(n["bits"]):
                if isinstance(b, int):
                    label = name if len(n["bits"]) == 1 else f"{name}[{i}]"
                    self.aliases.setdefault(b, []).append((label, path, len(n["bits"])))
        self.memo = {}

    def clock(self, cname):
        bit = self.flops[cname]["connections"]["C"][0]
        port = self.port_of.get(bit)
        assert port in self.clocks, f"flip-flop {self.name(cname)} is clocked by a derived net"
        return port

    def name(self, cname):
        """The register's name: of the Q bit's names, those of the instance whose file holds the
        flip-flop's process; a synchroniser's name first, then the widest vector (a register
        rather than a slice of it), then one that is not a port."""
        c = self.flops[cname]
        q = c["connections"]["Q"][0]
        names = self.aliases.get(q, [])
        inst = self.files.get(src_file(c["attributes"]))
        own = [(n, w) for n, p, w in names if p == inst] or [(n, w) for n, _, w in names]
        if not own:
            return cname
        return sorted(own, key=lambda a: (not any(t in a[0] for t in TAGS), -a[1],
                                          re.sub(r"\[\d+\]$", "", a[0]) in self.ports,
                                          len(a[0]), a[0]))[0][0]

    def sources(self, bit):
        """Flip-flops (('ff', cell)) and inputs (('in', port)) in the fan-in cone of a bit."""
        if not isinstance(bit, int):
            return frozenset()
        if bit in self.memo:
            return self.memo[bit]
        stack = [bit]
        while stack:
            b = stack[-1]
            if b in self.memo:
                stack.pop()
                continue
            if b in self.port_of:
                self.memo[b] = frozenset({("in", self.port_of[b])})
            elif b not in self.driver:
                self.memo[b] = frozenset()            # undriven
            elif self.driver[b] in self.flops:
                self.memo[b] = frozenset({("ff", self.driver[b])})
            else:
                c = self.mod["cells"][self.driver[b]]
                ins = [x for pin, bits in c["connections"].items()
                       if c["port_directions"][pin] == "input" for x in bits if isinstance(x, int)]
                todo = [x for x in ins if x not in self.memo]
                if todo:
                    stack.extend(todo)
                    continue
                self.memo[b] = frozenset().union(*(self.memo[x] for x in ins))
            stack.pop()
        return self.memo[bit]

    def cone(self, cname, pins):
        c = self.flops[cname]
        out = set()
        for pin in pins:
            for b in c["connections"].get(pin, []):
                out |= self.sources(b)
        return out

    def domain(self, src):
        kind, what = src
        if kind == "ff":
            return self.clock(what)
        assert what in self.inputs, f"input {what} has no domain in the check"
        return self.inputs[what]

    def label(self, src):
        return self.name(src[1]) if src[0] == "ff" else f"input {src[1]}"

    def table(self):
        """{register: (clock, data cone's domains, reset cone's domains)} and the faults,
        {register: [what]}; a vector register is one row."""
        regs = {}
        for cname, c in self.flops.items():
            reg = re.sub(r"\[\d+\]$", "", self.name(cname))
            regs.setdefault(reg, []).append(cname)
        rows, faults = {}, {}
        for reg, cells in sorted(regs.items()):
            clks = {self.clock(c) for c in cells}
            assert len(clks) == 1, f"{reg} has bits on both clocks"
            clk = clks.pop()
            data, rst, bad = set(), set(), []
            for cname in cells:
                c = self.flops[cname]
                apins = async_pins(c["type"])
                d = self.cone(cname, [p for p in c["connections"] if p not in ("C", "Q", *apins)])
                data |= d
                rst |= self.cone(cname, apins)
                if "_meta" in reg:
                    dbit = c["connections"]["D"][0]
                    straight = (self.inputs.get(self.port_of.get(dbit)) == ASYNC or (
                        self.driver.get(dbit) in self.flops
                        and self.clock(self.driver[dbit]) != clk))
                    if not straight or "E" in c["connections"] or c["type"].startswith("$_SDFF"):
                        bad.append("a synchroniser's first stage that does not sample one flop of "
                                   "the other domain or one asynchronous input straight (logic, "
                                   "an enable or a synchronous reset before it)")
                if "_cdc" in reg:
                    dbit = c["connections"]["D"][0]
                    straight = (self.driver.get(dbit) in self.flops
                                and self.clock(self.driver[dbit]) != clk)
                    en = self.cone(cname, ["E"]) if "E" in c["connections"] else {("none", "")}
                    if not straight or any(s[0] == "none" or self.domain(s) != clk for s in en):
                        bad.append("a bus register that does not load one flop of the other "
                                   "domain straight under an enable of its own domain")
            rows[reg] = (clk, sorted({self.domain(s) for s in data}),
                         sorted({self.domain(s) for s in rst}))
            foreign_d = sorted({self.label(s) for s in data if self.domain(s) != clk})
            unsync_r = sorted({self.label(s) for s in rst
                               if s[0] == "in" or self.domain(s) != clk})
            tag = next((t for t in TAGS if t in reg), None)
            if tag is None and foreign_d:
                bad.append(f"its data cone reaches {collapse(foreign_d)}")
            if tag != "_rsync" and unsync_r:
                bad.append(f"released by {collapse(unsync_r)}, not by its own clock")
            if tag == "_rsync":
                if not all(s[0] == "ff" and "_rsync" in self.name(s[1]) and self.domain(s) == clk
                           for s in data):
                    bad.append("a reset synchroniser's stage whose data is not a constant or its "
                               "own stages")
                if not unsync_r and not any("_rsync" in self.label(s) for s in data):
                    bad.append("a reset synchroniser's stage that synchronises nothing")
            if tag == "_cdc" and not foreign_d:
                bad.append("a bus register loaded from nothing of the other domain")
            if tag == "_meta" and not any(self.domain(s) != clk for s in data):
                bad.append("a synchroniser's first stage that samples nothing of another domain")
            if bad:
                faults[reg] = [f"{clk} flop: {w}" for w in dict.fromkeys(bad)]
        return rows, faults


def collapse(labels):
    """'u_bs.cnt_f[0..13]' for the bits of one vector."""
    groups = {}
    for lab in labels:
        m = re.match(r"(.*)\[(\d+)\]$", lab)
        base, idx = (m[1], int(m[2])) if m else (lab, None)
        groups.setdefault(base, []).append(idx)
    out = []
    for base, idx in sorted(groups.items()):
        bits = sorted(i for i in idx if i is not None)
        if not bits:
            out.append(base)
        elif len(bits) == 1:
            out.append(f"{base}[{bits[0]}]")
        elif bits == list(range(bits[0], bits[-1] + 1)):
            out.append(f"{base}[{bits[0]}..{bits[-1]}]")
        else:
            out.append(f"{base}[{','.join(map(str, bits))}]")
    return ", ".join(out)


def rtl_sources():
    return sorted((ROOT / "rtl").glob("*.sv"))


def test_every_crossing_through_a_synchroniser(tmp_path):
    net = Netlist(netlist(tmp_path, rtl_sources(), "meelo_logic"))
    rows, faults = net.table()
    syncs = {r: v for r, v in rows.items() if any(t in r for t in TAGS)}
    for reg, (clk, ddom, rdom) in syncs.items():
        print(f"{reg}: {clk} flop, data from {'/'.join(ddom) or 'a constant'}, "
              f"cleared from {'/'.join(rdom) or '-'}")
    print(f"{len(net.flops)} flip-flops in {len(rows)} registers, {len(syncs)} of them "
          "synchroniser registers")
    assert len(net.flops) > 300, f"only {len(net.flops)} flip-flops: the netlist is not the logic"
    assert {c for c, _, _ in rows.values()} == set(CLOCKS), "both clocks hold flip-flops"
    assert not faults, "crossings not through a synchroniser:\n" + "\n".join(
        f"  {reg}: {'; '.join(what)}" for reg, what in sorted(faults.items()))


# ---- the cases that must fail: made modules with one fault each --------------------------------
MADE_HEAD = """module made (input logic ref_clk, input logic fdiv, input logic rst_n,
             input logic win, output logic q1, output logic q0);
    logic [1:0] ref_rsync, fdiv_rsync;
    logic       a, b, b_meta, b_s, w_meta, w_s;
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_rsync <= 2'b00; else ref_rsync <= {ref_rsync[0], 1'b1};
    always_ff @(posedge fdiv or negedge rst_n)
        if (!rst_n) fdiv_rsync <= 2'b00; else fdiv_rsync <= {fdiv_rsync[0], 1'b1};
    always_ff @(posedge ref_clk or negedge ref_rsync[1])
        if (!ref_rsync[1]) begin a <= 1'b0; b <= 1'b0; w_meta <= 1'b0; w_s <= 1'b0; end
        else begin a <= !a ^ w_s; b <= a; w_meta <= win; w_s <= w_meta; end
    always_ff @(posedge fdiv or negedge fdiv_rsync[1])
        if (!fdiv_rsync[1]) begin b_meta <= 1'b0; b_s <= 1'b0; end
        else begin b_meta <= b; b_s <= b_meta; end
"""
MADE = {
    # every crossing through a synchroniser: nothing to report
    "clean": ("", "    assign q1 = b_s;\n    assign q0 = a;\n", None),
    # an fdiv flop samples a ref flop with no synchroniser
    "plain": ("logic plain;\n", "    always_ff @(posedge fdiv or negedge fdiv_rsync[1])\n"
              "        if (!fdiv_rsync[1]) plain <= 1'b0; else plain <= a;\n"
              "    assign q1 = b_s;\n    assign q0 = plain;\n", "plain"),
    # an fdiv flop cleared by a ref flop (released on a ref edge)
    "reset": ("logic cleared;\n", "    always_ff @(posedge fdiv or negedge a)\n"
              "        if (!a) cleared <= 1'b0; else cleared <= b_s;\n"
              "    assign q1 = b_s;\n    assign q0 = cleared;\n", "cleared"),
    # a synchroniser's first stage behind logic of two ref flops
    "logic_meta": ("logic c_meta, c_s;\n",
                   "    always_ff @(posedge fdiv or negedge fdiv_rsync[1])\n"
                   "        if (!fdiv_rsync[1]) begin c_meta <= 1'b0; c_s <= 1'b0; end\n"
                   "        else begin c_meta <= a & b; c_s <= c_meta; end\n"
                   "    assign q1 = b_s;\n    assign q0 = c_s;\n", "c_meta"),
    # a synchroniser's name on a flop that crosses nothing
    "named": ("logic d_cdc;\n", "    always_ff @(posedge fdiv or negedge fdiv_rsync[1])\n"
              "        if (!fdiv_rsync[1]) d_cdc <= 1'b0; else d_cdc <= !b_s;\n"
              "    assign q1 = b_s;\n    assign q0 = d_cdc;\n", "d_cdc"),
}


@pytest.mark.parametrize("case", sorted(MADE))
def test_the_check_finds_a_crossing(tmp_path, case):
    """The same check on a made module: the clean one passes, each fault is named."""
    decl, body, culprit = MADE[case]
    src = tmp_path / "made.sv"
    src.write_text(MADE_HEAD + "    " + decl + body + "endmodule\n")
    net = Netlist(netlist(tmp_path, [src], "made"), inputs={"rst_n": ASYNC, "win": ASYNC})
    _, faults = net.table()
    if culprit is None:
        assert not faults, faults
    else:
        assert set(faults) == {culprit}, f"the check reported {faults}, not {culprit} alone"
