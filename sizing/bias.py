#!/usr/bin/env python3
"""Size spice/bias.sp from the gm/ID tables (tt, 27 C, W = 1 um, |vds| = 0.3 V).

Prints each unit's current density, vgs, gm/ID and mismatch, the trim law's unit counts and the
supply current. Long devices (L > 10 um) are read from the L = 10 um rows scaled by 10/L.
"""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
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
    vgs, g = at_current("nmos", 0.15, 75, 2e-9)
    print(f"MNM/MNO sub-unit w=0.15 l=75 at 2 nA: vgs {vgs:.3f} V (denser: mirror vds at ff);"
          f" range ratio 6/5 sigma {100*0.2*np.sqrt(1.2)*sigma_i('nmos', 0.15, 75, 1, g):.2f}%")
    # PMOS OTA output: six units, sigma <= 0.5% asked
    iu = i16 / 6
    for w, l in [(4, 10), (5, 10), (8, 10)]:
        vgs, g = at_current("pmos", w, l, iu)
        print(f"PMOS OTA unit w={w} l={l} at {iu*1e9:.2f} nA: vsg {vgs:.3f} V, gm/ID {g:.1f};"
              f" six units: sigma {100*sigma_i('pmos', w, l, 6, g):.2f}%")
    print("  chosen w=8 l=10: 0.31%, and the lowest vsg (ss headroom of the NMOS copy into MPM's stack)")
    # DAC: 73 reference units and 58 + 31 leg units, identical
    iu = 10e-9 / 73
    vgs, g = at_current("pmos", 0.5, 20, iu)
    su = sigma_i("pmos", 0.5, 20, 1, g)
    print(f"PMOS DAC unit w=0.5 l=20 at {iu*1e12:.0f} pA: vsg {vgs:.3f} V, sigma a unit {100*su:.1f}%,"
          f" on the code 31/16 ratio {100*su*np.sqrt(15)/89:.2f}%")
    print("  MPD has 73 units, not 74: restores the 1.4% the trimmed path loses at tt (bench)")
    # supply current at 27 C, code 16, rng 0
    parts = {"iref": 100, "MND": 10, "I_dac": 10, "MNO": 10, "pull-up (rng 0)": 2, "MNK": 10,
             "OTA 11 x 10": 110, "ibk/ibb 5 x 10": 50, "vcm": 4}
    print("supply current (nA):", parts, "=", sum(parts.values()), "(<= 500)")


if __name__ == "__main__":
    main()
