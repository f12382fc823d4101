"""Run the filter in ngspice for a command bench (architecture section 5).

One ngspice process on one thread in the bench's own folder ($SIGNOFF_DIR), driven through its pipe
mode, so that the kit is read once for each temperature's session: the header signoff wrote
($SIGNOFF_HEADER: models, corner, seed, vdd, the run's temperature), the cells ($SIGNOFF_NETLIST) and
the project's fixture (benches/fixture.inc: 10 kOhm source following vcm, PTAT reference on temper,
5 pF load, trim pins, nodesets) and this process's operating-point guesses (spice/nodesets/). Each
sweep sets the code and range as parameters, resets, sets the temperature and runs the AC sweep; the
operating point of each code whose figures are printed is printed and checked (benches/oppoint.ngs,
DR6). Every operating point's Newton iterations are counted (DR28): the reset zeroes ngspice's
counts, and the one analysis after it adds its operating point's iterations to the total and its
time steps' to the transient count. ngspice's own notice of a fallback to a transient operating point
(read from every reply), an ngspice error, an operating point out of bounds, a missing count or a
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
ITERATIONS = re.compile(r"^(Total|Transient) iterations = (\d+)$")
MAX_LINES = 200000      # a reply longer than this is a runaway: stop reading


class SimError(RuntimeError):
    pass


def parse_figures(lines):
    """The `name = number` lines ngspice printed (echo, meas), as a dict; other lines are skipped."""
    figs = {}
    for ln in lines:
        m = FIGURE.match(ln.strip())
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figs


class Runner:
    def __init__(self):
        try:
            self.dir = os.environ["SIGNOFF_DIR"]
            header = open(os.environ["SIGNOFF_HEADER"]).read()
            netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as e:
            raise SimError(f"not run by signoff: {e} is not set") from None
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.count = 0
        self.newton = []    # (tag, Newton iterations) of every operating point, in order
        with open(os.path.join(self.dir, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n")
            for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
                f.write(f"osdi {os.path.join(KIT_OSDI, name)}\n")
            f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        self.header, self.netlist = header, netlist
        self.log = open(os.path.join(self.dir, "ngspice_session.log"), "w")
        self.proc = None
        self.marker = 0
        self._start(27.0)

    def _start(self, temp):
        """A session on the guesses of this process and supply at a temperature (DR28): 27 C, or the
        run's own temperature where a file for it exists. Nodesets are read with the circuit, so a
        new temperature needs a new session."""
        if self.proc is not None:
            self.close_session()
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
        guesses = os.path.join(ROOT, "spice", "nodesets", f"{process}_{self.vdd:.2f}v_{temp:g}c.inc")
        if not os.path.exists(guesses):
            guesses = os.path.join(ROOT, "spice", "nodesets", f"{process}_{self.vdd:.2f}v_27c.inc")
        self.guess_temp = temp
        deck = os.path.join(self.dir, f"trim_filter_{temp:g}c.sp")
        with open(deck, "w") as f:
            f.write(f"wallhum-notch trim bench: the filter at {os.environ.get('SIGNOFF_CORNER', '?')}\n")
            f.write(self.header + "\n")
            f.write(f".include {self.netlist}\n")
            f.write(f".include {os.path.join(ROOT, 'benches', 'fixture.inc')}\n")
            if os.path.exists(guesses):
                f.write(f".include {guesses}\n")
            f.write(".end\n")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], cwd=self.dir, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     bufsize=1)
        reply = self._send("echo circuit read")
        errors = [ln for ln in reply if ln.lower().startswith("error")]
        if errors:
            raise SimError(f"ngspice could not read the circuit: {errors[0].strip()}")

    def _send(self, commands):
        """Send commands; return the lines ngspice printed for them."""
        self.marker += 1
        mark = f"__wallhum_done_{self.marker}__"
        self.proc.stdin.write(commands + f"\necho {mark}\n")
        self.proc.stdin.flush()
        out = []
        for _ in range(MAX_LINES):
            ln = self.proc.stdout.readline()
            if not ln:
                raise SimError("ngspice stopped: " + "".join(out[-5:]))
            self.log.write(ln)
            if ln.strip() == mark:
                return out
            out.append(ln)
        raise SimError("ngspice reply too long")

    def close_session(self):
        if self.proc.poll() is None:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
            self.proc.wait(timeout=60)

    def close(self):
        self.close_session()
        self.log.close()

    def _at(self, tag, code, rng, temp, commands):
        """Set code, range and temperature, run commands; check the reply; its figures. Code and
        range are parameters set before the operating point, never pins altered between operating
        points (DR15); the reset also re-evaluates the trim legs' guesses for the code."""
        if temp != self.guess_temp:
            self._start(temp)
        reply = self._send(f"""echo "# {tag}"
alterparam code={code}
alterparam rng={rng}
reset
option temp={temp:g}
{commands}
rusage totiter traniter""")
        if FALLBACK in "".join(reply):
            raise SimError(f"{tag}: ngspice fell back to a transient operating point (DR6)")
        errors = [ln.strip() for ln in reply if ln.lower().startswith("error")]
        if errors:
            raise SimError(f"{tag}: ngspice failed: {errors[0]}")
        counts = dict(m.groups() for m in map(ITERATIONS.match, (ln.strip() for ln in reply)) if m)
        if len(counts) != 2:
            raise SimError(f"{tag}: ngspice printed no Newton iteration counts")
        self.newton.append((tag, int(counts["Total"]) - int(counts["Transient"])))
        return parse_figures(reply)

    def check_op(self, code, rng, temp):
        """The operating point at a code, range and temperature, printed and checked (DR6)."""
        rn = 50 if rng == 0 else 60
        figs = self._at(f"op_c{code}_r{rng}_t{temp:g}", code, rng, temp,
                        f"set rn = {rn}\nsource {os.path.join(ROOT, 'benches', 'oppoint.ngs')}")
        if figs.get(f"op_ok_{rn}") != 1.0:
            raise SimError(f"code {code}, range {rng}, {temp:g} C: operating point not valid "
                           "(offsets, supply current or its drift out of bounds)")
        return figs

    def sweep(self, code, rng, temp, f1, f2, per_decade=1000):
        """AC sweep of |v(out)| at a code, range and temperature. Returns (freqs, mags).

        Every sweep's operating point is covered by the fallback notice in ngspice's reply; the
        offsets and drift are checked by check_op at the codes whose figures are printed."""
        self.count += 1
        tag = f"run{self.count:03d}_c{code}_r{rng}_t{temp:g}"
        out = os.path.join(self.dir, tag + ".txt")
        # a sweep left by an earlier run in this folder must never be read as this one's
        if os.path.exists(out):
            os.remove(out)
        self._at(tag, code, rng, temp, f"""ac dec {per_decade} {f1:.6g} {f2:.6g}
let hm = vm(out)
wrdata {out} hm""")
        if not os.path.exists(out):
            raise SimError(f"{tag}: no sweep written")
        data = np.loadtxt(out, ndmin=2)
        if data.shape[1] < 2:
            raise SimError(f"{tag}: sweep file has {data.shape[1]} columns")
        return data[:, 0], data[:, 1]
