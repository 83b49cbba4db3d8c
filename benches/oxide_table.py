"""Oxide bench's post script (benches/oxide.sp, R-12): the largest gate and junction voltages of every
lv MOS device of vco, div2 and lobuf over the last two LO periods that the deck wrote.

Reads in $SIGNOFF_DIR: run.sp (the top-level instances and the kit's model path), cells.spice (the
cells as simulated, div2 extracted) and oxide.raw (ngspice ASCII raw, every node). Prints the figures
that benches/oxide.sp lists, and one "note:" line a block naming the device that holds its largest
value; writes oxide_devices.txt (every device's figures) beside them. Anything it cannot read or
compute ends it with a non-zero exit and no figure.
"""
import os
import re
import sys

import numpy as np

BLOCKS = ("vco", "div2", "lobuf")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")


def fail(msg):
    print(f"oxide_table: {msg}", file=sys.stderr)
    sys.exit(1)


def logical_lines(path):
    """SPICE lines with '+' continuations joined, comments dropped, lower case."""
    out = []
    with open(path) as f:
        for raw in f:
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            s = s.split(";")[0].strip().lower()
            if s.startswith("+") and out:
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return out


def subckts(lines):
    """name -> (ports, [instance lines])"""
    cells, cur = {}, None
    for s in lines:
        t = s.split()
        if t[0] == ".subckt":
            cur = t[1]
            cells[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif t[0] == ".ends":
            cur = None
        elif cur is not None and t[0].startswith("x"):
            cells[cur][1].append(t)
    return cells


def instance_nodes(tokens):
    """(nodes, model) of an X line: the nodes run up to the model, the last token before parameters."""
    plain = [x for x in tokens[1:] if "=" not in x]
    return plain[:-1], plain[-1]


def read_raw(path):
    with open(path) as f:
        text = f.read()
    head, sep, body = text.partition("Values:\n")
    if not sep:
        fail(f"{path}: no Values section")
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
    vpart = head.split("Variables:\n", 1)[1]
    names = []
    for line in vpart.splitlines()[:nvar]:
        t = line.split()
        names.append(t[1].lower())
    vals = np.array(body.split(), dtype=object)
    # each point: index, then nvar values
    vals = vals.reshape(npts, nvar + 1)[:, 1:].astype(float)
    data = {}
    for i, n in enumerate(names):
        m = re.fullmatch(r"v\((.*)\)", n)
        data[m.group(1) if m else n] = vals[:, i]
    return data


def rising_crossings(t, x):
    idx = np.nonzero((x[:-1] < 0) & (x[1:] >= 0))[0]
    return t[idx] - x[idx] * (t[idx + 1] - t[idx]) / (x[idx + 1] - x[idx])


def kit_rating(run_sp):
    """Least VGS_MAX / VGD_MAX / VGB_MAX and VDS_MAX / VDB_MAX / VSB_MAX of the lv cards."""
    with open(run_sp) as f:
        m = re.search(r"^\.lib\s+(\S*)cornerMOSlv\.lib", f.read(), re.M | re.I)
    if not m:
        fail("run.sp names no cornerMOSlv.lib")
    card = os.path.join(m.group(1), "sg13g2_moslv_parm.lib")
    with open(card) as f:
        text = f.read()
    gate = [float(v) for v in re.findall(r"\bVG[SDB]_MAX\s*=\s*([0-9.]+)", text)]
    junc = [float(v) for v in re.findall(r"\bV(?:DS|DB|SB)_MAX\s*=\s*([0-9.]+)", text)]
    if not gate or not junc:
        fail(f"{card}: no safe-operating-area limits")
    return min(gate), min(junc)


def main():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        fail("SIGNOFF_DIR is not set")
    run_sp, cells_sp, raw = (os.path.join(d, n) for n in ("run.sp", "cells.spice", "oxide.raw"))
    for p in (run_sp, cells_sp, raw):
        if not os.path.isfile(p):
            fail(f"missing {p}")
    rating, jrating = kit_rating(run_sp)
    cells = subckts(logical_lines(cells_sp))
    top = [s.split() for s in logical_lines(run_sp) if s.startswith("x")]
    data = read_raw(raw)
    t = data.get("time")
    if t is None:
        fail("no time vector")

    def wave(net):
        if net in GROUND:
            return np.zeros_like(t)
        if net not in data:
            fail(f"no vector for node {net}")
        return data[net]

    # window: the last two LO periods (div2's I), with four tank periods in them
    lo = rising_crossings(t, wave("ip") - wave("in"))
    vco = rising_crossings(t, wave("tp") - wave("tn"))
    if len(lo) < 3 or len(vco) < 5:
        fail(f"{len(lo)} LO and {len(vco)} tank rising crossings written: not running or not dividing")
    t0, t1 = lo[-3], lo[-1]
    f_lo = 2 / (t1 - t0)
    f_vco = (len(vco) - 1) / (vco[-1] - vco[0])
    if abs(2 * f_lo / f_vco - 1) > 1e-3:
        fail(f"LO {f_lo/1e9:.4f} GHz is not half the tank's {f_vco/1e9:.4f} GHz")
    w = (t >= t0) & (t <= t1)
    if w.sum() < 50:
        fail(f"{w.sum()} points in the window")

    def vmax(x):
        return float(np.max(np.abs(x[w])))

    rows = []
    for blk in BLOCKS:
        insts = [x for x in top if instance_nodes(x)[1] == blk]
        if len(insts) != 1:
            fail(f"{len(insts)} instances of {blk} in run.sp")
        inst = insts[0]
        pins, _ = instance_nodes(inst)
        ports, body = cells[blk]
        conn = dict(zip(ports, pins))
        devs = 0
        for dev in body:
            nodes, model = instance_nodes(dev)
            if model not in MOS:
                continue
            devs += 1
            if len(nodes) != 4:
                fail(f"{blk}.{dev[0]}: {len(nodes)} nodes")
            nets = [conn.get(n, n if n in GROUND else f"{inst[0]}.{n}") for n in nodes]
            vd, vg, vs, vb = (wave(n) for n in nets)
            r = dict(blk=blk, name=dev[0], nets=nets, gs=vmax(vg - vs), gd=vmax(vg - vd),
                     gb=vmax(vg - vb), ds=vmax(vd - vs), db=vmax(vd - vb), sb=vmax(vs - vb))
            r["ox"] = max(r["gs"], r["gd"], r["gb"])
            r["gch"] = max(r["gs"], r["gd"])
            r["jn"] = max(r["db"], r["sb"])
            rows.append(r)
        if devs == 0:
            fail(f"no lv MOS devices in {blk}")

    with open(os.path.join(d, "oxide_devices.txt"), "w") as f:
        f.write("block device d g s b |Vgs| |Vgd| |Vgb| |Vds| |Vdb| |Vsb| (V)\n")
        for r in sorted(rows, key=lambda r: -r["ox"]):
            f.write(f"{r['blk']} {r['name']} {' '.join(r['nets'])} " + " ".join(
                f"{r[k]:.4f}" for k in ("gs", "gd", "gb", "ds", "db", "sb")) + "\n")

    print(f"ox_rating_v = {rating}")
    for blk in BLOCKS:
        br = [r for r in rows if r["blk"] == blk]
        top_ox = max(br, key=lambda r: r["ox"])
        top_gch = max(br, key=lambda r: r["gch"])
        print(f"ox_{blk}_max_v = {top_ox['ox']:.4f}")
        print(f"ox_{blk}_gch_max_v = {top_gch['gch']:.4f}")
        which = max(("gs", "gd", "gb"), key=lambda k: top_ox[k])
        d_, g_, s_, b_ = top_ox["nets"]
        print(f"note: {blk}: largest {top_ox['ox']:.3f} V (|V{which}|) at {top_ox['name']} "
              f"(d {d_}, g {g_}, s {s_}, b {b_}); {len(br)} devices")
    print(f"ox_max_v = {max(r['ox'] for r in rows):.4f}")
    over = [r for r in rows if r["ox"] > rating]
    print(f"ox_over_count = {len(over)}")
    if over:
        print("note: over the rating: " + ", ".join(f"{r['blk']}.{r['name']} {r['ox']:.3f}" for r in
                                                   sorted(over, key=lambda r: -r["ox"])))
    rds = max(rows, key=lambda r: r["ds"])
    rjn = max(rows, key=lambda r: r["jn"])
    print(f"vds_max_v = {rds['ds']:.4f}")
    print(f"vjn_max_v = {rjn['jn']:.4f}")
    print(f"note: largest |Vds| at {rds['blk']}.{rds['name']}, |Vdb| or |Vsb| at "
          f"{rjn['blk']}.{rjn['name']} (the card's VDS/VDB/VSB_MAX {jrating} V)")

    # the bank's off bits: their switch nodes (band pin low)
    vdd = float(np.mean(wave("vdd")[w]))
    off = [k for k in range(4) if float(np.mean(wave(f"band{k}")[w])) < vdd / 2]
    if off:
        nodes = [wave(f"xvco.{s}{k}")[w] for k in off for s in "ab"]
        print(f"bank_off_max_v = {max(float(np.max(x)) for x in nodes):.4f}")
        print(f"bank_off_min_v = {min(float(np.min(x)) for x in nodes):.4f}")
    else:
        print("note: no bank bit off: no off switch node")
    tp = wave("tp")[w]
    print(f"f_vco_ghz = {f_vco/1e9:.5f}")
    print(f"f_lo_ghz = {f_lo/1e9:.5f}")
    print(f"amp_mv = {(tp.max() - tp.min())/2*1e3:.2f}")


if __name__ == "__main__":
    main()
