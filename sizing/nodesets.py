#!/usr/bin/env python3
"""Write a block's operating-point initial guesses (the `.nodeset` line inside its subcircuit).

The filter's operating point needs dynamic gmin stepping (7 to 9 s each with about 2,000 devices)
unless Newton starts near the answer. Each block therefore carries, just before `.ends`, a `.nodeset`
of its inner nodes, written so that it holds at every corner: as an offset from the reference the node
sits near at tt (vss, vdd/2 or vdd). They are initial guesses only: the operating point found does not
depend on them (the benches check it, benches/oppoint.ngs).

Usage: nodesets.py OPDUMP INSTANCE PORTS...
  OPDUMP    ngspice `print all` of a filter operating point at tt (1.2 V), e.g. from a run of
            benches/ac.sp with `print all > op.txt` after `op`
  INSTANCE  the block instance's path in that run, e.g. xf.xk1 (a ccii) or xf.xzn (zneg)
  PORTS     the block's port names, which get no nodeset
Prints the `.nodeset` line (continuation lines of ten nodes).
"""
import re
import sys

VDD_TT = 1.2


def main():
    dump, inst, ports = sys.argv[1], sys.argv[2], set(sys.argv[3:])
    pat = re.compile(r"^" + re.escape(inst) + r"\.(\w+) = (\S+)$")
    vals = {}
    for ln in open(dump):
        m = pat.match(ln.strip())
        if m and m.group(1) not in ports:
            vals[m.group(1)] = float(m.group(2))
    if not vals:
        sys.exit(f"no inner node of {inst} in {dump}")
    items = []
    for node, v in sorted(vals.items()):
        refs = {"": 0.0, "vdd/2": VDD_TT / 2, "vdd": VDD_TT}
        ref = min(refs, key=lambda r: abs(v - refs[r]))
        d = v - refs[ref]
        if ref == "":
            items.append(f"v({node})={v:.3f}")
        else:
            items.append(f"v({node})={{{ref}{d:+.3f}}}")
    lines = [" ".join(items[i:i + 8]) for i in range(0, len(items), 8)]
    print(".nodeset " + "\n+ ".join(lines))


if __name__ == "__main__":
    main()
