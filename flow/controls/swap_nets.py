"""Deliberate test bug (a must-fail case of the flow bench; never part of the product): writes a copy of
the logic's CDL netlist in which the first instance of the top cell that joins two signal nets has
those two nets swapped on its pins, so that the flow bench's LVS must report a mismatch.

    python swap_nets.py IN.cdl OUT.cdl
"""
import sys

TOP = "meelo_logic"
SUPPLIES = {"VDD", "VSS", "vdd", "vss"}

src, dst = sys.argv[1:3]
lines = []
for raw in open(src).read().splitlines():            # join CDL's "+" continuation lines
    if raw.startswith("+") and lines:
        lines[-1] += " " + raw[1:].strip()
    else:
        lines.append(raw)

inside, done = False, None
for i, line in enumerate(lines):
    words = line.split()
    if words and words[0].upper() == ".SUBCKT":
        inside = len(words) > 1 and words[1] == TOP
    elif words and words[0].upper() == ".ENDS":
        inside = False
    elif inside and done is None and words and words[0].upper().startswith("X"):
        pins = [k for k, w in enumerate(words[1:-1], start=1) if w not in SUPPLIES and "=" not in w]
        nets = {words[k] for k in pins}
        if len(nets) >= 2:
            a = pins[0]
            b = next(k for k in pins if words[k] != words[a])
            words[a], words[b] = words[b], words[a]
            lines[i] = " ".join(words)
            done = (words[0], words[b], words[a])
if done is None:
    sys.exit(f"swap_nets: no instance of {TOP} joins two signal nets in {src}")
open(dst, "w").write("\n".join(lines) + "\n")
print(f"swap_nets: {done[0]}: nets {done[1]} and {done[2]} swapped")
