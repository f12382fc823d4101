#!/usr/bin/env python3
"""Size spice/bias.sp from the gm/ID tables (tt, 27 C, W = 1 um, |vds| = 0.3 V).

Prints each unit's current density, vgs, gm/ID and mismatch, the trim law's unit counts and the
supply current. Long devices (L > 10 um) are read from the L = 10 um rows scaled by 10/L.
With --temperature it also simulates the block and one OTA (ngspice, $PDK_ROOT) at tt, ss and ff, and
prints the OTA current at code 16 against PTAT at 0 and 70 C, the OTA's own gm drift on an exact PTAT
ib, and their product.
"""
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}    # V um, one-sigma delvto (kit sg13g2_moslv_mismatch.lib)
ABETA = {"nmos": 0.005, "pmos": 0.0033}   # um, one-sigma factuo


def table(dev):
    d = np.genfromtxt(os.path.join(HERE, "tables", f"sg13_lv_{dev}.csv"), delimiter=",", skip_header=2)
    return d


def at_current(dev, w, l, i):
    """vgs, gm/ID of a W x L device carrying i (A), from the nearest table length."""
    d = table(dev)
    lt = min(d[:, 0], key=lambda x: abs(x - min(l, 10.0)))
    s = d[d[:, 0] == lt]
    idw = s[:, 2] * w * (lt / l)           # long devices: current ~ W/L
    k = np.argmin(abs(np.log(idw) - np.log(i)))
    return s[k, 1], s[k, 3]


def sigma_i(dev, w, l, n, gmid):
    """relative current sigma of n parallel units of W x L."""
    area = n * w * l
    return np.hypot(gmid * AVT[dev], ABETA[dev]) / np.sqrt(area)


def main():
    iref, i16 = 100e-9, 10e-9
    print("trim law: I = I_lsb (58 + code), code 16 = 74 LSB; 0.784 to 1.203; x 6/5 at rng = 1")
    # NMOS sub-unit: 2 nA; W/L 0.005 keeps vgs ~0.17 V at tt (0.11 V at ff, 0.23 V at ss)
    vgs, g = at_current("nmos", 0.4, 80, 2e-9)
    print(f"NMOS sub-unit w=0.4 l=80 at 2 nA: vgs {vgs:.3f} V, gm/ID {g:.1f}; 50 in MR (100 nA),"
          f" 5 in MND and MNK (10 nA); sigma a sub-unit {100*sigma_i('nmos', 0.4, 80, 1, g):.1f}%")
    vgs, g = at_current("nmos", 0.15, 75, 10e-9 / 7)
    print(f"MNM unit w=0.15 l=75 at 1.43 nA (7 units): vgs {vgs:.3f} V; MNMC 8 units of 0.15/30,"
          f" MNOC 5, so no sits under nm")
    vgs, g = at_current("nmos", 0.15, 44, 2e-9)
    print(f"MNO copy unit w=0.15 l=44 at 2 nA: gm/ID {g:.1f}; range ratio 6/5 sigma"
          f" {100*0.2*np.sqrt(1.2)*sigma_i('nmos', 0.15, 44, 1, g):.2f}%; its threshold against the"
          f" l=75 diode shapes the copy over temperature (--temperature)")
    # PMOS OTA output: six units, sigma <= 0.5% asked
    iu = i16 / 6
    for w, l in [(4, 10), (5, 10), (8, 10)]:
        vgs, g = at_current("pmos", w, l, iu)
        print(f"PMOS OTA unit w={w} l={l} at {iu*1e9:.2f} nA: vsg {vgs:.3f} V, gm/ID {g:.1f};"
              f" six units: sigma {100*sigma_i('pmos', w, l, 6, g):.2f}%")
    print("  chosen w=8 l=10: 0.31%, and the lowest vsg (ss headroom of the NMOS copy into MPM's stack)")
    # DAC: 76 reference units and 58 + 31 leg units, identical
    iu = 10e-9 / 76
    vgs, g = at_current("pmos", 0.5, 20, iu)
    su = sigma_i("pmos", 0.5, 20, 1, g)
    print(f"PMOS DAC unit w=0.5 l=20 at {iu*1e12:.0f} pA: vsg {vgs:.3f} V, sigma a unit {100*su:.1f}%,"
          f" on the code 31/16 ratio {100*su*np.sqrt(15)/89:.2f}%")
    print("  MPD has 76 units, not 74: takes back the 2.7% the trimmed path gains at tt (MNO against MNM)")
    # supply current at 27 C, code 16, rng 0
    parts = {"iref": 100, "MND": 10, "I_dac": 10, "MNO": 10, "pull-up (rng 0)": 2, "MNK": 10,
             "OTA 11 x 10": 110, "ibk/ibb 5 x 10": 50, "vcm": 4}
    print("supply current (nA):", parts, "=", sum(parts.values()), "(<= 500)")


CORNER = {"tt": 1.2, "ss": 1.08, "ff": 1.32}   # each process at its own corner's supply
TEMPS = (0, 27, 70)


def simulate(deck):
    """Run one deck on one ngspice thread; its 'name = value' lines."""
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\n")
            for name in sorted(os.listdir(os.path.join(KIT, "osdi"))):
                f.write(f"osdi {os.path.join(KIT, 'osdi', name)}\n")
        with open(os.path.join(folder, "t.sp"), "w") as f:
            f.write(deck)
        run = subprocess.run(["ngspice", "-b", "t.sp"], cwd=folder, capture_output=True, text=True)
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", run.stdout, re.M)}


def temperature():
    """The bias block's ibo1 (code 16, rng 0) and one OTA's gm on an exact PTAT ib, at 0, 27 and
    70 C, at each process: the OTA current against PTAT, the OTA's own gm drift, and their product,
    the drift the notch follows."""
    root = os.path.dirname(HERE)
    loads = "".join(f"Vo{k} ibo{k} lo{k} 0\nXLo{k} lo{k} lo{k} vss vss sg13_lv_nmos w=2u l=2u\n"
                    for k in range(1, 12))
    loads += "".join(f"XLk{k} ibk{k} ibk{k} vss vss sg13_lv_nmos w=2u l=2u\n" for k in range(1, 5))
    ptat = {t: (t + 273.15) / 300.15 for t in TEMPS}
    for corner, vdd in CORNER.items():
        head = (f".lib {KIT}/models/cornerMOSlv.lib mos_{corner}\n.option reltol=1e-5\n"
                f".param vdd={vdd}\nvdd vdd 0 {vdd}\nvss vss 0 0\n")
        pins = "".join(f"Vt{b} t{b} 0 {vdd * ((16 >> b) & 1):g}\n" for b in range(5))
        ctl = "".join(f"option temp={t}\nop\nlet x = i(vo1)*1e9\necho \"ib_{t} = $&x\"\n"
                      f"let x = 1e3*(v(xb.nm) - v(xb.no))\necho \"dv_{t} = $&x\"\n" for t in TEMPS)
        bias = simulate(f"""bias over temperature, {corner}
{head}.include {root}/spice/bias.sp
Bref vdd iref I=100n*(temper+273.15)/300.15
{pins}Vrng rng 0 0
Xb iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss bias
XLb ibb ibb vss vss sg13_lv_nmos w=2u l=2u
{loads}.control
{ctl}.endc
.end
""")
        ctl = "".join(f"option temp={t}\nop\nac lin 1 55 55\nlet x = abs(real(i(vo)))*1e9\n"
                      f"echo \"gm_{t} = $&x\"\n" for t in TEMPS)
        ota = simulate(f"""one ota on an exact PTAT ib, {corner}
{head}.include {root}/spice/ota.sp
Bib vdd ib I=10n*(temper+273.15)/300.15
Vcm cm 0 {vdd / 2}
Vin inp cm dc 0 ac 1
Vo out cm 0
X1 inp cm out ib vdd vss ota
.control
{ctl}.endc
.end
""")
        if len(bias) != 6 or len(ota) != 3:
            sys.exit(f"{corner}: ngspice gave no figures")
        for t in (0, 70):
            shape = bias[f"ib_{t}"] / bias["ib_27"] / ptat[t]
            own = ota[f"gm_{t}"] / ota["gm_27"]
            print(f"{corner} {t:2d} C: ibo1 against PTAT {100 * (shape - 1):+.2f}%, the OTA's own gm"
                  f" {100 * (own - 1):+.2f}%, gm {100 * (shape * own - 1):+.2f}%;"
                  f" nm - no {bias[f'dv_{t}']:.0f} mV ({bias['dv_27']:.0f} at 27 C)")


if __name__ == "__main__":
    main()
    if "--temperature" in sys.argv[1:]:
        temperature()
