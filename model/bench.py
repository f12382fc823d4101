#!/usr/bin/env python3
"""wallhum-notch model bench: the Verilog-A model characterised from block simulations at the run's
corner, its notch against the transistors' at codes 0, 16 and 31 in both ranges, and every code in
both ranges swept on it and trimmed by the trim procedure (model_codes.csv in the run folder)."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from trim.procedure import SweepError, TrimError, check_law, find_notch, pick_code, trim  # noqa: E402
from trim.sim import Runner, SimError, parse_figures  # noqa: E402

FREQ = 55.0                  # characterisation frequency, between the two notches
WINDOW = (0.55, 1.7)         # sweep span around the target, as the trim bench's
KL_SPAN = (30.0, 90.0)       # KL's gain sweep, over every notch of codes 0 to 31
KL_POINTS = 121
CASES = [(rng, code) for rng in (0, 1) for code in (0, 16, 31)]
ALL_CODES = [(rng, code) for rng in (0, 1) for code in range(32)]
TARGET = {0: 50.0, 1: 60.0}  # notch of each range, Hz
UNITS = 11                   # OTA units in the filter, all on the bias block's lines

# cap_cmim groups of the filter (w = l in um, four devices each)
GROUPS = {"c1": 66.87, "c2": 65.22, "c3": 66.87, "cl": 63.93}

# the fixture's supply, reference and trim-pin sources, then the bias block as the filter has it
BIAS = f""".include {os.path.join(ROOT, 'benches', 'sources.inc')}
Xbias iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss bias
XCvcma vcm vss cap_cmim w=57.6u l=57.6u
XCvcmb vcm vss cap_cmim w=57.6u l=57.6u
* held copy of vcm for the blocks' pins: the bias block's own vcm is a diode stack and must not take
* the AC currents of the hold sources
Ecm vcmh 0 vcm 0 1
"""


def ota_deck():
    """Eleven ota units on the bias block's lines, outputs held at vcm. Units 1 to 10 take an AC
    input (gm), unit 11 an AC output (go), so one AC run gives both. Each code and range is set as
    parameters and the circuit reset before its operating point (DR15)."""
    lines = [BIAS, "Vin inp vcmh dc 0 ac 1", "Voh oh vcmh dc 0 ac 1"]
    for k in range(1, UNITS):
        lines.append(f"Xu{k} inp vcmh o{k} ibo{k} vdd vss ota")
        lines.append(f"Vo{k} o{k} vcmh 0")
    lines.append(f"Xu{UNITS} vcmh vcmh o{UNITS} ibo{UNITS} vdd vss ota")
    lines.append(f"Vo{UNITS} o{UNITS} oh 0")
    out = " + ".join(f"i(vo{k})" for k in range(1, UNITS))
    ctl = [".control"]
    for rng in (0, 1):
        for code in range(32):
            tag = f"r{rng}_c{code}"
            ctl += [f"alterparam code = {code}", f"alterparam rng = {rng}", "reset",
                    f"ac lin 1 {FREQ:g} {FREQ:g}",
                    f"let g = real({out})/{UNITS - 1}", f'echo "gm_{tag} = $&g"',
                    f"let g = -real(i(vo{UNITS}))", f'echo "go_{tag} = $&g"']
    ctl += [".endc"]
    return "\n".join(lines + ctl) + "\n"


def conveyor_deck(kl_file):
    """K1, K3 and K2 (with zneg) as ccii lt=15u, KL as cmult_l, each on its own bias line, and the
    four cap_cmim groups."""
    caps = []
    for name, side in GROUPS.items():
        caps.append(f"V{name} cap_{name} 0 dc 0 ac 0")
        caps += [f"XC{name}{k} cap_{name} 0 cap_cmim w={side}u l={side}u" for k in range(4)]
    return BIAS + "\n".join([
        "* K1 and K3: x driven by a current, y and z at vcm",
        "I1 0 x1 dc 0 ac 0",
        "Vz1 z1 vcmh dc 0 ac 0",
        "Xk1 vcmh x1 x1 z1 gn1 gp1 cn11 cn21 cp1 nb1 ibk1 vdd vss ccii lt=15u",
        "I3 0 x3 dc 0 ac 0",
        "Vz3 z3 vcmh dc 0 ac 0",
        "Xk3 vcmh x3 x3 z3 gn3 gp3 cn13 cn23 cp3 nb3 ibk3 vdd vss ccii lt=15u",
        "* K2 and zneg: x driven by a current (gains, Z conductances), then y driven with x open (C_e)",
        "Vy2 y2 vcmh dc 0 ac 0",
        "I2 0 x2 dc 0 ac 0",
        "Vz2 z2 vcmh dc 0 ac 0",
        "Vzn2 zn2 vcmh dc 0 ac 0",
        "Xk2 y2 x2 x2 z2 gn2 gp2 cn12 cn22 cp2 nb2 ibk2 vdd vss ccii lt=15u",
        "Xzn gn2 gp2 zn2 vdd vss cn12 cn22 cp2 nb2 zneg",
        "* KL: the drawn core, n held at vcm or driven",
        "Il 0 xl dc 0 ac 0",
        "Vnl nl vcmh dc 0 ac 0",
        "Xkl nl vcmh xl xl ibk4 vdd vss cmult_l",
        ".nodeset v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2} v(xl)={vdd/2}",
        *caps,
        ".control",
        "op",
        "let vcmv = v(vcm)",
        'echo "op_vcm_v = $&vcmv"',
        "let dx = 1e3*(v(x2) - v(y2))",
        'echo "op_k2_x_minus_y_mv = $&dx"',
        "* ---- current gains",
        "alter @i1[acmag] = 1", "alter @i2[acmag] = 1", "alter @i3[acmag] = 1", "alter @il[acmag] = 1",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        *[f"let a = real(-i({v})) - 10\necho \"dalpha_{n} = $&a\"\nlet p = 180/pi*cph(-i({v}))\necho \"phase_{n} = $&p\""
          for n, v in (("k1", "vz1"), ("k3", "vz3"), ("k2p", "vz2"), ("kl", "vnl"))],
        "let a = real(i(vzn2)) - 11", 'echo "dalpha_k2n = $&a"',
        "* ---- KL in place against frequency, n driven: its gain rises as f^2 (its loop peaks), so the",
        "* model takes the capacitance at each notch",
        "alter @i1[acmag] = 0", "alter @i2[acmag] = 0", "alter @i3[acmag] = 0", "alter @il[acmag] = 0",
        "alter @vnl[acmag] = 1",
        f"ac lin {KL_POINTS} {KL_SPAN[0]:g} {KL_SPAN[1]:g}",
        "let ckl = imag(-i(vnl))/(2*pi*real(frequency))",
        f"wrdata {{kl_file}} ckl",
        "alter @vnl[acmag] = 0",
        "* ---- Z conductances, x open",
        "alter @i1[acmag] = 0", "alter @i2[acmag] = 0", "alter @i3[acmag] = 0", "alter @il[acmag] = 0",
        "alter @vz1[acmag] = 1", "alter @vz3[acmag] = 1", "alter @vz2[acmag] = 1", "alter @vzn2[acmag] = 1",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        *[f"let g = -real(i({v}))\necho \"gz_{n} = $&g\"" for n, v in
          (("k1", "vz1"), ("k3", "vz3"), ("k2p", "vz2"), ("k2n", "vzn2"))],
        "* ---- KL in place: n driven, x on its own loop (Z conductance and the loss folded in)",
        "alter @vz1[acmag] = 0", "alter @vz3[acmag] = 0", "alter @vz2[acmag] = 0", "alter @vzn2[acmag] = 0",
        "alter @vnl[acmag] = 1",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "let y = -i(vnl)",
        'let g = real(y)\necho "gz_kl = $&g"',
        f'let cv = imag(y)/(2*pi*{FREQ:g})\necho "ceff_kl = $&cv"',
        "* ---- K2's x-node current not copied: y driven, x open",
        "alter @vnl[acmag] = 0",
        "alter @vy2[acmag] = 1",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        f"let iz = -i(vz2)\nlet vx = v(x2)\nlet ce = real(iz/(-(0+1j)*2*pi*{FREQ:g}*vx))",
        'echo "izce_k2 = $&ce"',
        "* ---- cap_cmim groups of four",
        "alter @vy2[acmag] = 0",
        *[f"alter @v{n}[acmag] = 1" for n in GROUPS],
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        *[f"let cv = imag(-i(v{n}))/(2*pi*{FREQ:g})\necho \"cap_{n} = $&cv\"" for n in GROUPS],
        ".endc"]).replace("{kl_file}", kl_file) + "\n"


def wire_loads():
    """Node loads to vss of spice/wires.sp, summed by node (F). x1 and x3 are virtual grounds."""
    loads = {}
    text = open(os.path.join(ROOT, "spice", "wires.sp")).read()
    for m in re.finditer(r"^C\w+\s+(\w+)\s+vss\s+([0-9.]+)f", text, re.M):
        loads[m.group(1)] = loads.get(m.group(1), 0.0) + float(m.group(2)) * 1e-15
    return loads


def start_deck(name, body, env):
    """Start a block deck in batch mode on one thread (the folder's .spiceinit)."""
    header = open(os.environ["SIGNOFF_HEADER"]).read()
    path = os.path.join(env["dir"], name + ".sp")
    with open(path, "w") as f:
        f.write(f"wallhum-notch model bench: {name} at {os.environ.get('SIGNOFF_CORNER', '?')}\n")
        f.write(header + "\n")
        f.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        f.write(body)
        f.write(".end\n")
    log = open(os.path.join(env["dir"], name + ".log"), "w+")
    proc = subprocess.Popen(["ngspice", "-b", path], cwd=env["dir"], stdout=log, stderr=subprocess.STDOUT,
                            text=True)
    return name, proc, log


def finish_deck(started):
    """Wait for a block deck; its figures. SimError on any failure."""
    name, proc, log = started
    code = proc.wait()
    log.seek(0)
    lines = log.read().splitlines()
    log.close()
    errors = [ln for ln in lines if ln.lower().startswith("error") or "Transient op started" in ln]
    if code != 0 or errors:
        raise SimError(f"{name}: ngspice failed: {(errors or lines[-3:] or ['no output'])[0]}")
    figs = parse_figures(lines)
    bad = [k for k, v in figs.items() if not np.isfinite(v)]
    if bad:
        raise SimError(f"{name}: {bad[0]} is not finite")
    return figs


def osdi_path(env):
    """The model compiled here by openvaf."""
    source = os.path.join(ROOT, "model", "wallhum_notch.va")
    target = os.path.join(env["dir"], "wallhum_notch.osdi")
    if not shutil.which("openvaf"):
        raise SimError("openvaf is not installed")
    run = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True)
    if run.returncode != 0:
        raise SimError(f"openvaf failed: {run.stderr.strip()[-200:]}")
    return target


def model_notches(params, gm, go, alphal, osdi, env):
    """The model's notch (Hz) and depth (|H|min) at every code in both ranges, on the transistors'
    grid, with KL's gain alphal[case]."""
    shared = " ".join(f"{k}={v:.8g}" for k, v in params.items() if k != "alphal")
    lines = ["wallhum-notch model bench: the Verilog-A filter", ".control", f"pre_osdi {osdi}", ".endc",
             "Vref ref 0 0.6"]
    for rng, code in ALL_CODES:
        tag = f"r{rng}c{code}"
        lines += [f".model wn_{tag} wallhum_notch gm={gm[(rng, code)]:.8g} go={go[(rng, code)]:.8g}"
                  f" alphal={alphal[(rng, code)]:.8g} {shared}",
                  f"Vs_{tag} src_{tag} ref dc 0 ac 1", f"Rs_{tag} src_{tag} in_{tag} 10k",
                  f"N_{tag} in_{tag} out_{tag} ref wn_{tag}", f"Cl_{tag} out_{tag} 0 5p"]
    lines.append(".control")
    files = {}
    for rng in (0, 1):
        target = TARGET[rng]
        lines.append(f"ac dec 1000 {WINDOW[0] * target:.6g} {WINDOW[1] * target:.6g}")
        files[rng] = os.path.join(env["dir"], f"model_range{rng}.txt")
        lines.append(f"wrdata {files[rng]} " + " ".join(f"vm(out_r{rng}c{code})" for code in range(32)))
    lines += [".endc", ".end"]
    path = os.path.join(env["dir"], "model_filter.sp")
    open(path, "w").write("\n".join(lines) + "\n")
    for f in files.values():
        if os.path.exists(f):
            os.remove(f)
    run = subprocess.run(["ngspice", "-b", path], cwd=env["dir"], capture_output=True, text=True)
    log = run.stdout + run.stderr
    open(os.path.join(env["dir"], "model_filter.log"), "w").write(log)
    if run.returncode != 0 or any(ln.lower().startswith("error") for ln in log.splitlines()):
        raise SimError("model filter: ngspice failed")
    notches = {}
    for rng, f in files.items():
        if not os.path.exists(f):
            raise SimError(f"model filter: no sweep for range {rng}")
        # wrdata writes a frequency column before each vector
        data = np.loadtxt(f, ndmin=2)
        if data.shape[1] != 64:
            raise SimError(f"model filter: range {rng} sweep has {data.shape[1]} columns, not 64")
        for code in range(32):
            notches[(rng, code)] = find_notch(data[:, 2 * code], data[:, 2 * code + 1])
    return notches


def code_sweeps(notches):
    """The trim procedure on the model's sweeps: the search the trim bench makes, and the pick over
    all 32 codes, which must agree. CodeLawError when the notch does not rise with code."""
    picks = {}
    for rng, target in TARGET.items():
        every = {code: notches[(rng, code)][0] for code in range(32)}
        check_law(every)
        search = trim(lambda code: every[code], target)
        picked = pick_code(every, target)
        if picked[0] != search["code"]:
            raise TrimError(f"range {rng}: the search picks code {search['code']} and the pick over"
                            f" every code {picked[0]}")
        picks[rng] = search
    return picks


def write_codes(notches, picks, temp, path):
    """The model's notch at every code in both ranges, the picked code marked."""
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    with open(path, "w") as f:
        f.write("# wallhum-notch model bench (model/bench.py): the Verilog-A model's notch at every code,"
                f" {corner}, {temp:g} C\n")
        f.write("source,corner,range_hz,code,notch_hz,depth_db,picked\n")
        for rng, code in ALL_CODES:
            fn, depth = notches[(rng, code)]
            mark = int(picks[rng]["code"] == code)
            f.write(f"model,{corner},{int(TARGET[rng])},{code},{fn:.5f},{20 * np.log10(depth):.2f},{mark}\n")


def characterise(run, env):
    """The OTA deck, the conveyor deck, then the transistors' six sweeps, one ngspice at a time."""
    ota = finish_deck(start_deck("otas", ota_deck(), env))
    kl_file = os.path.join(env["dir"], "kl_gain.txt")
    if os.path.exists(kl_file):
        os.remove(kl_file)
    conv = finish_deck(start_deck("conveyors", conveyor_deck(kl_file), env))
    if not os.path.exists(kl_file):
        raise SimError("conveyors: no KL gain sweep written")
    kl_gain = np.loadtxt(kl_file, ndmin=2)
    spice = {}
    for rng, code in CASES:
        target = TARGET[rng]
        f, m = run.sweep(code, rng, run.temp, WINDOW[0] * target, WINDOW[1] * target)
        spice[(rng, code)] = find_notch(f, m)[0]
    return conv, kl_gain, spice, ota


def main():
    # the Runner first: it writes the folder's .spiceinit (one thread, the kit's OSDI) for every deck
    run = Runner()
    env = {"dir": run.dir}

    # ---- blocks, then the transistors' sweeps
    conv, kl_gain, spice, ota = characterise(run, env)
    needed = ["dalpha_k1", "dalpha_k3", "dalpha_k2p", "dalpha_k2n", "dalpha_kl", "gz_k1", "gz_k3", "gz_k2p",
              "gz_k2n", "gz_kl", "izce_k2"] + [f"cap_{n}" for n in GROUPS]
    needed += [f"{q}_r{r}_c{c}" for q in ("gm", "go") for r in (0, 1) for c in range(32)]
    missing = [k for k in needed if k not in conv and k not in ota]
    if missing:
        raise SimError(f"block decks printed no {missing[0]}")

    # ---- model parameters
    loads = wire_loads()
    for name in ("k1", "k3", "k2p", "kl"):
        conv[f"alpha_{name}"] = 10 + conv[f"dalpha_{name}"]
    conv["alpha_k2n"] = 11 + conv["dalpha_k2n"]
    alpha2p = conv["alpha_k2p"]
    params = {
        "c1": conv["cap_c1"], "c2": conv["cap_c2"], "c3": conv["cap_c3"], "cl": conv["cap_cl"],
        "cn1": loads.get("n1", 0.0), "cnl": loads.get("nl", 0.0), "cn3": loads.get("n3", 0.0),
        "alpha1": conv["alpha_k1"], "alpha2p": alpha2p, "alpha2n": conv["alpha_k2n"],
        "alpha3": conv["alpha_k3"], "alphal": conv["alpha_kl"],
        "gz1": conv["gz_k1"], "gz2p": conv["gz_k2p"], "gz2n": conv["gz_k2n"],
        "gz3": conv["gz_k3"], "gzl": conv["gz_kl"],
        # the conveyor's own x-node capacitance, and the wire and plate loads on x2
        "ce2": conv["izce_k2"] / alpha2p + loads.get("x2", 0.0),
    }
    gm = {(r, c): ota[f"gm_r{r}_c{c}"] for r in (0, 1) for c in range(32)}
    go = {(r, c): ota[f"go_r{r}_c{c}"] for r in (0, 1) for c in range(32)}
    # a conductance that reads negative is a measurement fault, not a device
    negative = [k for k in ("gz1", "gz2p", "gz2n", "gz3", "gzl") if not params[k] >= 0]
    negative += [f"go_r{r}_c{c}" for (r, c), v in go.items() if not v >= 0]
    if negative:
        raise SimError(f"{negative[0]} reads negative")

    # ---- notches: model and transistors on the same grid
    # KL as its current gain at 55 Hz, then as the gain that gives its in-place capacitance at the
    # notch of that first pass: the drawn core's own loads on n and x are folded in
    osdi = osdi_path(env)
    alphal = {case: params["alphal"] for case in ALL_CODES}
    model = model_notches(params, gm, go, alphal, osdi, env)
    outside = [case for case in ALL_CODES if not KL_SPAN[0] <= model[case][0] <= KL_SPAN[1]]
    if outside:
        raise SimError(f"model notch of {outside[0]} lies outside KL's gain sweep")
    alphal = {case: float(np.interp(model[case][0], kl_gain[:, 0], kl_gain[:, 1])) / params["cl"] - 1
              for case in ALL_CODES}
    model = model_notches(params, gm, go, alphal, osdi, env)
    errors = []
    cases = {}
    for rng, code in CASES:
        fn = spice[(rng, code)]
        cases[(rng, code)] = (model[(rng, code)][0], fn)
        errors.append(abs(model[(rng, code)][0] - fn) / fn * 100.0)

    # ---- every code on the model, trimmed by the procedure
    picks = code_sweeps(model)
    write_codes(model, picks, run.temp, os.path.join(env["dir"], "model_codes.csv"))

    # ---- figures
    print(f"temp_c = {run.temp:g}")
    for (rng, code), (fm, ft) in cases.items():
        rn = int(TARGET[rng])
        print(f"notch_model_{rn}_c{code}_hz = {fm:.5f}")
        print(f"notch_spice_{rn}_c{code}_hz = {ft:.5f}")
        print(f"notch_err_{rn}_c{code}_pct = {100.0 * (fm - ft) / ft:.4f}")
        print(f"alphal_{rn}_c{code} = {alphal[(rng, code)]:.5f}")
    print(f"notch_err_pct = {max(errors):.4f}")
    for rng, res in picks.items():
        rn = int(TARGET[rng])
        print(f"code_{rn} = {res['code']}")
        print(f"notch_{rn}_hz = {res['notch_hz']:.5f}")
        print(f"trim_signed_{rn}_pct = {res['err_pct']:.4f}")
        print(f"trim_{rn}_err_pct = {abs(res['err_pct']):.4f}")
        for key, code in (("low", 0), ("high", 31)):
            print(f"cover_{rn}_{key}_pct = {100.0 * (model[(rng, code)][0] - TARGET[rng]) / TARGET[rng]:.3f}")
        print(f"# model {rn} Hz range, notch at codes 0 to 31: "
              + " ".join(f"{model[(rng, code)][0]:.3f}" for code in range(32)))
    for name in ("alpha1", "alpha2p", "alpha2n", "alpha3", "alphal"):
        print(f"{name} = {params[name]:.5f}")
    print(f"alpha1_err_pct = {abs(params['alpha1'] / 10 - 1) * 100:.4f}")
    for name in ("gz1", "gz2p", "gz2n", "gz3", "gzl"):
        print(f"{name}_ps = {params[name] * 1e12:.4f}")
    for name in ("c1", "c2", "c3", "cl"):
        print(f"{name}_pf = {params[name] * 1e12:.5f}")
    print(f"ce2_ff = {params['ce2'] * 1e15:.3f}")
    print(f"ceff_kl_pf = {conv['ceff_kl'] * 1e12:.4f}")
    for r in (0, 1):
        rn = int(TARGET[r])
        for c in (0, 16, 31):
            print(f"gm_{rn}_c{c}_ns = {gm[(r, c)] * 1e9:.5f}")
            print(f"go_{rn}_c{c}_ps = {go[(r, c)] * 1e12:.4f}")
    for r in (0, 1):
        print(f"# gm_ns range {r}: " + " ".join(f"{gm[(r, c)] * 1e9:.4f}" for c in range(32)))
    for name in ("cn1", "cnl", "cn3"):
        print(f"# {name} = {params[name] * 1e15:.1f} fF (spice/wires.sp)")
    print(f"runs = {run.count}")
    run.close()


if __name__ == "__main__":
    try:
        main()
    except (SimError, SweepError, TrimError, OSError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
