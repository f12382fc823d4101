#!/usr/bin/env python3
"""Write the filter's operating-point guesses, one file per process, supply and temperature.

Newton reaches the filter's operating point in a few tens of iterations from guesses close to it, and
often not at all from tt guesses at ss or ff (DR28). This script finds each operating point by
continuation: a process's first point is solved from the blocks' own tt guesses, and every other point
starts from its nearest solved neighbour, stepping the supply by at most 40 mV and the temperature by
at most 10 C. The solutions are written to spice/nodesets/PROCESS_VDD_TEMP.inc as top-level .nodeset
lines on the filter instance xf (code 16, 50 Hz range), which benches/fixture.inc and trim/sim.py
include. They are guesses only: every bench still checks the operating point it gets.

Usage: nodesets.py [PROCESS ...]     (default: tt ss ff; needs ngspice and $PDK_ROOT)
"""
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
OUT = os.path.join(ROOT, "spice", "nodesets")
BLOCKS = ["ota", "ccii", "zneg", "cmult_l", "bias", "buffer"]

# process: (MOS, resistor and capacitor corner, supply of its own corner)
PROCESS = {"tt": ("tt", "typ", 1.2), "ss": ("ss", "wcs", 1.08), "ff": ("ff", "bcs", 1.32)}
SUPPLIES = (1.08, 1.2, 1.32)
TEMPS = (0, 27, 70)
VDD_STEP = 0.04
TEMP_STEP = 10.0


def targets(process):
    """The points the sign-off needs: 27 C at every supply, and 0 and 70 C at the corner's own."""
    own = PROCESS[process][2]
    return [(v, 27.0) for v in SUPPLIES] + [(own, float(t)) for t in TEMPS if t != 27]


def file_name(process, vdd, temp):
    return os.path.join(OUT, f"{process}_{vdd:.2f}v_{temp:g}c.inc")


def header(process, vdd, temp):
    mos, passive, _ = PROCESS[process]
    libs = [("cornerMOSlv.lib", f"mos_{mos}"), ("cornerMOShv.lib", f"mos_{mos}"),
            ("cornerRES.lib", f"res_{passive}"), ("cornerCAP.lib", f"cap_{passive}"),
            ("cornerHBT.lib", f"hbt_{passive}"), ("cornerDIO.lib", f"dio_{mos}")]
    lines = [f".lib {os.path.join(KIT, 'models', name)} {section}" for name, section in libs]
    return "\n".join(lines + [".option method=gear reltol=1e-4", f".temp {temp:g}", f".param vdd={vdd:g}"])


def solve(process, vdd, temp, guess, folder, code=16, rng=0):
    """Operating point at one point, from a guess (dict or None). Returns the node voltages or None."""
    deck = os.path.join(folder, "op.sp")
    dump = os.path.join(folder, "op.txt")
    if os.path.exists(dump):
        os.remove(dump)
    cells = "\n".join(f".include {os.path.join(ROOT, 'spice', b + '.sp')}" for b in BLOCKS)
    with open(deck, "w") as f:
        f.write(f"wallhum-notch operating point {process} {vdd:g} V {temp:g} C\n{header(process, vdd, temp)}\n"
                f"{cells}\n.include {os.path.join(ROOT, 'benches', 'fixture.inc')}\n")
        if guess:
            f.write(nodeset_lines(guess))
        f.write(f".control\nalterparam code={code}\nalterparam rng={rng}\nreset\nop\nrusage totiter\n"
                f"print all > {dump}\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = run.stdout + run.stderr
    if "Transient op" in log or "failed" in log.lower() or not os.path.exists(dump):
        return None
    every = {}
    for ln in open(dump):
        m = re.match(r"^(\S+) = (\S+)$", ln.strip())
        if m and "#" not in m.group(1):
            every[m.group(1)] = float(m.group(2))
    volts = {k: v for k, v in every.items() if k.startswith("xf.")}
    vcm = every.get("vcm")
    # a solution with the ladder off its common mode is a wrong state, not an operating point
    if vcm is None or abs(vcm - vdd / 2) > 0.02 or abs(volts["xf.n1"] - vcm) > 0.05:
        return None
    return volts


def nodeset_lines(volts):
    """The .nodeset lines. A trim leg's switch nodes sit near vdd when its bit is off and at the on
    leg's level when it is on, so they follow the code (the solution is at code 16, t4 alone on), and
    the range leg's follow rng."""
    items = []
    for k, v in sorted(volts.items()):
        leg = re.fullmatch(r"xf\.xbias\.([ds])([0-4])", k)
        if leg:
            bit = int(leg.group(2))
            on = volts[f"xf.xbias.{leg.group(1)}4"]
            v = f"{{floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)})>0.5?{on:.5g}:vdd}}"
            items.append(f"v({k})={v}")
        elif k == "xf.xbias.qr":
            # the range leg: pulled up at rng = 0, on the cascode line pmc at rng = 1
            items.append(f"v({k})={{rng>0.5?{volts['xf.xbias.pmc']:.5g}:{v:.5g}}}")
        else:
            items.append(f"v({k})={v:.5g}")
            # the drawn core's inner nets as its extracted netlist names them (xk/o1 is xk_o1)
            inner = re.fullmatch(r"xf\.xkl\.xk\.([^.]+)", k)
            if inner:
                items.append(f"v(xf.xkl.xk_{inner.group(1)})={v:.5g}")
    return "".join(".nodeset " + " ".join(items[i:i + 8]) + "\n" for i in range(0, len(items), 8))


def steps(a, b, size):
    n = max(1, int(abs(b - a) / size + 0.999))
    return [a + (b - a) * k / n for k in range(1, n + 1)]


def walk(process):
    folder = tempfile.mkdtemp(prefix=f"nodesets_{process}_")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        for name in sorted(os.listdir(os.path.join(KIT, "osdi"))):
            f.write(f"osdi {os.path.join(KIT, 'osdi', name)}\n")
    # ngspice reads the start-up file beside the deck; the deck runs from the project's root
    solved = {}
    own = PROCESS[process][2]
    for vdd in [own] + [v for v in SUPPLIES if v != own]:
        sol = solve(process, vdd, 27.0, None, folder)
        if sol:
            solved[(vdd, 27.0)] = sol
            break
    if not solved:
        return process, f"no first point of {process} converged from the blocks' guesses"
    for vdd, temp in targets(process):
        if (vdd, temp) in solved:
            continue
        start = min(solved, key=lambda p: (abs(p[0] - vdd) / VDD_STEP + abs(p[1] - temp) / TEMP_STEP))
        sol, (v, t) = solved[start], start
        path = [(x, t) for x in steps(v, vdd, VDD_STEP)] if v != vdd else []
        path += [(vdd, y) for y in steps(t, temp, TEMP_STEP)] if t != temp else []
        for point in path:
            sol = solve(process, point[0], point[1], sol, folder)
            if sol is None:
                return process, f"{process}: no solution at {point[0]:.3f} V, {point[1]:g} C on the way"
        solved[(vdd, temp)] = sol
    os.makedirs(OUT, exist_ok=True)
    for (vdd, temp), sol in solved.items():
        if (vdd, temp) not in targets(process):
            continue
        with open(file_name(process, vdd, temp), "w") as f:
            f.write(f"* generated by sizing/nodesets.py: operating-point guesses, {process}, {vdd:.2f} V, "
                    f"{temp:g} C, code 16, 50 Hz range; do not edit\n")
            f.write(nodeset_lines(sol))
    return process, f"{process}: {len(targets(process))} points written"


def main():
    procs = sys.argv[1:] or list(PROCESS)
    with ThreadPoolExecutor(len(procs)) as ex:
        for _, msg in ex.map(walk, procs):
            print(msg)


if __name__ == "__main__":
    main()
