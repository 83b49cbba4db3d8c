# Behavioural stand-ins for the loop bench

Each file here has the same subcircuit name and ports as its block in `blocks/` (or, for `mmd`, the
level above) and models it with ideal elements, B sources and XSPICE digital primitives. They closed
the loop before any transistor block existed, and stay as the reference against which each block was
swapped in: `python3 model/loop.py --header H --netlist N --dir D --behavioural vco,div2,...`
replaces the named blocks by these files (docs/loop.md has the record). Nothing here is signed off; no row reads them.
