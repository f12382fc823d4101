#!/usr/bin/env python3
"""Post script of the noise bench: the largest input-referred noise contributors, by block instance.

Reads noise_50.txt and noise_60.txt (ngspice's integrated noise plot, written by benches/noise.sp in
the run's folder, $SIGNOFF_DIR) and prints, for each range, the five block instances (xf.xu3, xf.xkl,
...) whose devices add the most input-referred noise over 0.5 to 100 Hz, in uV rms, as
noise_top<k>_<range>_uvrms, with the instance named on a comment line. A missing file is an error.
"""
import collections
import math
import os
import re
import sys

LINE = re.compile(r"^inoise_total_(\S+) = (\S+)$")


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    for rn in (50, 60):
        path = os.path.join(d, f"noise_{rn}.txt")
        if not os.path.exists(path):
            sys.exit(f"noise post: {path} missing (no valid operating point, or the deck failed)")
        per = collections.defaultdict(float)
        seen = 0
        for ln in open(path):
            m = LINE.match(ln.strip())
            if not m:
                continue
            name, val = m.group(1), float(m.group(2))
            parts = name.split(".")
            # a MOS device's total (its partial sources carry a suffix: _flicker, _idid, ...), or the
            # source resistor; the block instance is the two levels under the bench (xf.xu3, xf.xkl)
            if re.fullmatch(r"nsg13_lv_[np]mos", parts[-1]):
                inst = ".".join(parts[1:3])
            elif name == "rsrc":
                inst = "rsrc (bench source, 10 kOhm)"
            else:
                continue
            per[inst] += val * val
            seen += 1
        if not seen:
            sys.exit(f"noise post: no contributions in {path}")
        top = sorted(per.items(), key=lambda kv: -kv[1])[:5]
        for k, (inst, p) in enumerate(top, start=1):
            print(f"# noise {rn} Hz range, contributor {k}: {inst}")
            print(f"noise_top{k}_{rn}_uvrms = {1e6 * math.sqrt(p):.3f}")


if __name__ == "__main__":
    main()
