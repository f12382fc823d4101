"""Run the filter in ngspice for a command bench (architecture section 5).

Each run is one ngspice process on one thread in the bench's own folder ($SIGNOFF_DIR): the header
signoff wrote ($SIGNOFF_HEADER: models, corner, seed, vdd), with its temperature set to the run's, the
cells ($SIGNOFF_NETLIST), and the project's fixture (benches/fixture.inc: 10 kOhm source following vcm,
PTAT reference on temper, 5 pF load, trim pins, nodesets). The operating point is printed by
benches/oppoint.ngs and checked (DR6); a fallback to a transient operating point, an ngspice error or a
missing output raises SimError, and the bench then exits non-zero.
"""
import os
import re
import subprocess

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
FALLBACK = "Transient op started"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class SimError(RuntimeError):
    pass


class Runner:
    def __init__(self):
        try:
            self.dir = os.environ["SIGNOFF_DIR"]
            self.header = open(os.environ["SIGNOFF_HEADER"]).read()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as e:
            raise SimError(f"not run by signoff: {e} is not set") from None
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.count = 0
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n")
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
                f.write(f"osdi {os.path.join(KIT_OSDI, name)}\n")
            f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")

    def header_at(self, temp):
        lines = [ln for ln in self.header.splitlines() if not ln.lower().startswith(".temp")]
        lines.append(f".temp {temp:g}")
        return "\n".join(lines)

    def sweep(self, code, rng, temp, f1, f2, per_decade=2000):
        """AC sweep of |v(out)| at a code, range and temperature. Returns (freqs, mags, figures)."""
        self.count += 1
        tag = f"run{self.count:03d}_c{code}_r{rng}_t{temp:g}"
        out = os.path.join(self.dir, tag + ".txt")
        deck = f"""wallhum-notch trim bench run: code {code}, range {rng}, {temp:g} C
{self.header_at(temp)}
.include {self.netlist}
.include {os.path.join(ROOT, 'benches', 'fixture.inc')}
.control
alterparam code = {code}
alterparam rng = {rng}
reset
op
set rn = {50 if rng == 0 else 60}
source {os.path.join(ROOT, 'benches', 'oppoint.ngs')}
ac dec {per_decade} {f1:.6g} {f2:.6g}
let hm = vm(out)
wrdata {out} hm
.endc
.end
"""
        path = os.path.join(self.dir, tag + ".sp")
        with open(path, "w") as f:
            f.write(deck)
        r = subprocess.run(["ngspice", "-b", path], cwd=self.dir, capture_output=True, text=True)
        log = r.stdout + r.stderr
        with open(os.path.join(self.dir, tag + ".log"), "w") as f:
            f.write(log)
        if FALLBACK in log:
            raise SimError(f"{tag}: ngspice fell back to a transient operating point (DR6)")
        errors = [ln for ln in log.splitlines() if ln.lower().startswith("error")]
        if r.returncode != 0 or errors:
            raise SimError(f"{tag}: ngspice failed: {(errors or [log[-300:]])[0]}")
        figs = {}
        for ln in log.splitlines():
            m = FIGURE.match(ln.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
        rn = 50 if rng == 0 else 60
        if figs.get(f"op_ok_{rn}") != 1.0:
            raise SimError(f"{tag}: operating point not valid (offsets or supply current out of range)")
        if not os.path.exists(out):
            raise SimError(f"{tag}: no sweep written")
        data = np.loadtxt(out, ndmin=2)
        if data.shape[1] < 2:
            raise SimError(f"{tag}: sweep file has {data.shape[1]} columns")
        return data[:, 0], data[:, 1], figs
