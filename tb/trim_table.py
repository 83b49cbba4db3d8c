"""Reset contents of the Icp trim table in rtl/regs.sv (DR-4, R-1), chosen by the loop's bandwidth.

The logic holds one pump code per band (trim = table[band]); it cannot measure K, and the register
reset is one table for every corner. So each band's code is the one that puts the worst loop
bandwidth of that band as far inside 120-180 kHz as it goes (margin to the nearer edge, as
model/budget.py's bw_margin), the worst taken over vtune 0.35, 0.4625, 0.575, 0.6875 and 0.80 V (the
window's ends, vmid and the quarters: the local K peaks inside the window) at every corner whose
band search uses the band for an LO of 1.870-1.940 GHz (the band whose vmid LO is nearest,
measure.lock_point). A band no corner uses there gets the same choice over all three corners' points.

At each point: the bandwidth is the -3 dB frequency of |G| (model/loopeq.py loop_figures) with the
measured local K at the VCO (halved at the LO), N = f_LO / 75 MHz, the corner's fitted filter with the
VCO's measured capacitance at vtune added to C3 (budget.with_vco), and the code's measured DC Icp at
out = vtune times (1 + G_PUMP).

The figures are tb/trim_data.json, generated: tb/trim_measure.py at each corner (once at its default
0.35 / 0.575 / 0.80 V, once with `0.4625 0.6875`), gathered here by `collect`.

    python tb/trim_table.py                    the table, the worst bandwidth per band and corner,
                                               the four register words
    python tb/trim_table.py collect A.json ... gather tb/trim_measure.py's corner files into tb/trim_data.json
"""

import json
import math
import sys
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
import loopeq  # noqa: E402

DATA = ROOT / "tb" / "trim_data.json"
CORNERS = ("tt", "ss", "ff")
F_REF = budget.F_REF
LO_RANGE = (1.870e9, 1.940e9)
VMID = 0.575
# The pump's effective gain is its DC Icp times (1 + G_PUMP): the slope of the PFD + pump's net charge
# per cycle about lock under the MASH's dither, over the DC current. An assumption from the budget
# helper's one measurement on the PFD of that time (+5 %), not measured here.
G_PUMP = 0.05


def load(path=DATA):
    d = json.loads(Path(path).read_text())
    missing = [c for c in CORNERS if c not in d.get("corners", {})]
    if missing:
        raise SystemExit(f"{path.name}: no figures for corner(s) {', '.join(missing)}")
    return d


def vco_point(cd, band, v):
    for p in cd["vco"]:
        if p["band"] == band and abs(p["vtune"] - v) < 1e-6:
            return p
    raise SystemExit(f"corner {cd['corner']}: no VCO figure for band {band} at {v} V")


def icp(cd, code, v):
    for p in cd["pump"]:
        if p["code"] == code and abs(p["vout"] - v) < 1e-6:
            return p["icp"]
    raise SystemExit(f"corner {cd['corner']}: no pump figure for code {code} at {v} V")


def vtunes(cd):
    return sorted({p["vtune"] for p in cd["vco"]})


def used_bands(cd):
    """The bands the band search picks at this corner for an LO anywhere in 1.870-1.940 GHz: for
    each LO (1 MHz steps) the band whose vmid LO is nearest."""
    vm = min(vtunes(cd), key=lambda v: abs(v - VMID))
    f_mid = {b: vco_point(cd, b, vm)["f_lo"] for b in range(16)}
    n = round((LO_RANGE[1] - LO_RANGE[0]) / 1e6)
    return sorted({min(f_mid, key=lambda b: abs(f_mid[b] - f)) for f in
                   (LO_RANGE[0] + i * 1e6 for i in range(n + 1))})


def figures(data, corner, band, v, code):
    return _figures(id(data), corner, band, v, code)


_DATA = {}


def _loop(key, corner, band, v, code):
    cd = _DATA[key]["corners"][corner]
    p = vco_point(cd, band, v)
    filt = budget.with_vco({k: cd["filter"][k] for k in ("r1", "c1", "c2", "r3", "c3")}, p["c_vt"])
    return icp(cd, code, v) * (1 + G_PUMP), p["k_vco"] / 2, p["f_lo"] / F_REF, filt


@lru_cache(maxsize=None)
def _figures(key, corner, band, v, code):
    r = loopeq.loop_figures(*_loop(key, corner, band, v, code))
    return r["bw"], r["pm"]


@lru_cache(maxsize=None)
def bandwidth(key, corner, band, v, code):
    """The -3 dB bandwidth alone (Hz): what the choice needs (loop_figures' bw)."""
    return loopeq.bandwidth(loopeq.open_loop(*_loop(key, corner, band, v, code)))


def choose(data):
    """{band: (code, corners used, worst margin Hz)}: each band's code of greatest worst margin."""
    _DATA[id(data)] = data
    used = {c: used_bands(data["corners"][c]) for c in CORNERS}
    out = {}
    for band in range(16):
        corners = [c for c in CORNERS if band in used[c]] or list(CORNERS)
        pts = [(c, v) for c in corners for v in vtunes(data["corners"][c])]

        def worst(code):
            return min(budget.bw_margin(bandwidth(id(data), c, band, v, code)) for c, v in pts)

        # Each point's bandwidth rises with the code's Icp, so its margin rises then falls, and so
        # does the worst of them: climb from the middle code to the maximum.
        code = 8
        while True:
            step = max((c for c in (code - 1, code + 1) if 0 <= c <= 15), key=worst)
            if worst(step) <= worst(code):
                break
            code = step
        out[band] = (code, [c for c in CORNERS if band in used[c]], worst(code))
    return out, used


def words(cs):
    """Register words 0x4..0x7: band 4a+i in bits [4i+3:4i] of word 0x4+a."""
    return [sum(cs[4 * a + i] << (4 * i) for i in range(4)) for a in range(4)]


def codes(path=DATA):
    data = load(path)
    return [choose(data)[0][b][0] for b in range(16)]


def report(path=DATA):
    data = load(path)
    table, used = choose(data)
    print(f"# figures: {path.name} ({data.get('generator', '?')}); pump gain (1 + {G_PUMP:g}) x DC Icp")
    for c in CORNERS:
        print(f"# {c}: bands used for 1.870-1.940 GHz: {', '.join(map(str, used[c]))}")
    worst_all = {c: [math.inf, 0.0, math.inf] for c in CORNERS}
    for band in range(16):
        code, corners, margin = table[band]
        parts = []
        for c in CORNERS:
            f = [figures(data, c, band, v, code) for v in vtunes(data["corners"][c])]
            bws = [x[0] / 1e3 for x in f]
            ks = [vco_point(data["corners"][c], band, v)["k_vco"] / 1e6 for v in vtunes(data["corners"][c])]
            mark = "*" if c in corners else " "
            parts.append(f"{c}{mark} K {min(ks):5.1f}-{max(ks):5.1f} bw {min(bws):5.1f}-{max(bws):5.1f}")
            if c in corners:
                w = worst_all[c]
                w[0], w[1], w[2] = min(w[0], min(bws)), max(w[1], max(bws)), min(w[2], min(x[1] for x in f))
        state = "fits" if margin >= 0 else f"OUT by {-margin / 1e3:.1f} kHz"
        print(f"# band {band:2d} code {code:2d} margin {margin / 1e3:5.1f} kHz ({state}{'' if corners else ', unused'}): "
              + " | ".join(parts))
    for c in CORNERS:
        lo, hi, pm = worst_all[c]
        print(f"bw_min_khz_{c} = {lo:.2f}")
        print(f"bw_max_khz_{c} = {hi:.2f}")
        print(f"pm_min_deg_{c} = {pm:.2f}")
    cs = [table[b][0] for b in range(16)]
    print("# table (band 0..15): " + " ".join(map(str, cs)))
    for a, w in enumerate(words(cs)):
        print(f"trim_word_{4 + a:X} = 0x{w:04X}")
    print(f"# TRIM_RESET = 64'h{'_'.join(f'{w:04X}' for w in reversed(words(cs)))}")


def collect(files):
    """Merge tb/trim_measure.py's files (one or more runs a corner, at different vtunes)."""
    corners = {}
    for f in files:
        d = json.loads(Path(f).read_text())
        if d["corner"] not in corners:
            corners[d["corner"]] = dict(d, cpu_s=[d["cpu_s"]])
            continue
        m = corners[d["corner"]]
        for k in ("r1", "c1", "c2", "r3", "c3"):
            if abs(d["filter"][k] / m["filter"][k] - 1) > 1e-6:
                raise SystemExit(f"{f}: filter {k} differs from the corner's other run")
        have = {(p["band"], p["vtune"]) for p in m["vco"]}
        m["vco"] += [p for p in d["vco"] if (p["band"], p["vtune"]) not in have]
        have = {(p["code"], p["vout"]) for p in m["pump"]}
        m["pump"] += [p for p in d["pump"] if (p["code"], p["vout"]) not in have]
        m["cpu_s"].append(d["cpu_s"])
    DATA.write_text(json.dumps({
        "generator": "tb/trim_measure.py at each corner (signoff's header and cells, every cell), "
                     "gathered by tb/trim_table.py collect",
        "corners": {c: corners[c] for c in CORNERS if c in corners}}, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "collect":
        collect(sys.argv[2:])
    else:
        report()
