#!/usr/bin/env python3
"""The figures the trim table is chosen from, at one corner (DR-4, R-1): tb/trim_table.py reads them.

For every band 0-15 at vtune 0.35, 0.575 and 0.80 V: the local K at the VCO, the LO and the VCO's
capacitance at vtune (model/measure.py vco_step: VCO + coil + div2 + bias on transistors, +-15 mV);
each trim code's up and dn current with out at the same voltages (pump_currents, each pump
from its own transistor bias block); the filter fitted to the lf block's admittance (filter_values).

Run with every cell, through the corner's header and cells as signoff gives them to a command bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR, $SIGNOFF_CORNER, $SIGNOFF_VDD, $SIGNOFF_TEMP), one
ngspice thread a run. Writes trim_<corner>.json in the run folder and prints its figures;
`tb/trim_table.py collect` gathers the three corners into tb/trim_data.json.

    tb/trim_measure.py [VTUNE ...]     the given vtunes instead of VTUNES (a second run at more
                                       points; collect merges the runs of a corner)
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import measure as ms  # noqa: E402

VTUNES = (0.35, 0.575, 0.80)          # the window's ends (vt_lo, vt_hi) and vmid
BANDS = range(16)
CODES = range(16)


def main():
    c = ms.Corner.from_env()
    vtunes = [float(a) for a in sys.argv[1:]] or VTUNES
    t0 = os.times()
    vco = []
    for band in BANDS:
        for v in vtunes:
            r = ms.vco_step(c, band, v)
            vco.append({"band": band, "vtune": v, "k_vco": float(r["k_vco"]), "f_lo": float(r["f_lo"]),
                        "c_vt": float(r["c_vt"])})
            print(f"k_b{band}_v{round(v * 1000):04d} = {r['k_vco'] / 1e6:.3f}", flush=True)
    pump = []
    for code in CODES:
        for v in vtunes:
            r = ms.pump_currents(c, code, vout=v)
            pump.append({"code": code, "vout": v, "up": float(r["up"]), "dn": float(r["dn"]), "icp": float(r["icp"])})
        print(f"icp_c{code}_v{round(v * 1000):04d} = {pump[-1]['icp'] * 1e6:.3f}", flush=True)
    filt = {k: float(v) for k, v in ms.filter_values(c).items()}
    t1 = os.times()
    cpu = (t1.children_user - t0.children_user) + (t1.children_system - t0.children_system)
    out = {"corner": c.name, "vdd": c.vdd, "temp": c.temp, "vco": vco, "pump": pump, "filter": filt,
           "cpu_s": round(cpu, 1)}
    tag = "" if vtunes == VTUNES else "_" + "_".join(f"{round(v * 1000):04d}" for v in vtunes)
    (c.dir / f"trim_{c.name}{tag}.json").write_text(json.dumps(out, indent=1))
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
