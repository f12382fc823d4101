#!/usr/bin/env python3
"""Size spice/buffer.sp from the gm/ID tables (tt, 27 C): currents, gm, Miller Cc, Rz, noise."""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
Q = 1.602e-19


def gmid(dev, w, l, i):
    d = np.genfromtxt(os.path.join(HERE, "tables", f"sg13_lv_{dev}.csv"), delimiter=",", skip_header=2)
    lt = min(d[:, 0], key=lambda x: abs(x - min(l, 10.0)))
    s = d[d[:, 0] == lt]
    k = np.argmin(abs(np.log(s[:, 2] * w * lt / l) - np.log(i)))
    return s[k, 1], s[k, 3]


def main():
    cl, i1, i2 = 5e-12, 55e-9, 110e-9       # load; tail (4 units) and second stage (8 units), bench at tt
    # gm1 puts the loop near 16 kHz at tt (24 at ff), under the conveyors' crossings x 2: the transients'
    # largest step is a twentieth of the fastest loop's period (DR29)
    v1, g1 = gmid("nmos", 20, 4, i1 / 2)
    v3, g3 = gmid("pmos", 8, 8, i1 / 2)
    v6, g6 = gmid("pmos", 8, 8, i2 / 4)      # M6: four units of M3
    gm1, gm3, gm6 = g1 * i1 / 2, g3 * i1 / 2, g6 * i2
    print(f"pair w=20 l=4 at {i1/2*1e9:.0f} nA: vgs {v1:.3f} V, gm/ID {g1:.1f}, gm1 {gm1*1e6:.2f} uS")
    print(f"mirror w=8 l=8: vsg {v3:.3f} V, gm/ID {g3:.1f}; M6 4 x (8/8): gm6 {gm6*1e6:.2f} uS")
    cc = 8.0e-12
    ugf, p2 = gm1 / (2 * np.pi * cc), gm6 / (2 * np.pi * cl)
    print(f"Cc {cc*1e12:.1f} pF: UGF {ugf/1e3:.0f} kHz, p2 {p2/1e3:.0f} kHz, p2/UGF {p2/ugf:.1f}")
    rz = 300e3
    fz = 1 / (2 * np.pi * cc * abs(rz - 1 / gm6))
    side = "left" if rz > 1 / gm6 else "right"
    print(f"Rz {rz/1e3:.0f} kOhm = {rz*gm6:.2f}/gm6: zero at {fz/1e3:.0f} kHz ({side} half plane, far above the crossing);"
          f" rhigh 1360 Ohm/sq, w=0.5 l={rz/1360*0.5:.0f} um")
    # white input noise: shot noise 2qI of the pair device and of its mirror device, both
    # sides, referred to the input by gm1
    s = 2 * 2 * (2 * Q * i1 / 2) / gm1 ** 2
    print(f"white input noise ~{np.sqrt(s)*1e9:.0f} nV/rtHz (pair and mirror shot noise); "
          f"x sqrt(20.5 kHz) = {np.sqrt(s*20.5e3)*1e6:.1f} uV in the filter's weighting (DR9)")
    print(f"supply: 10 + {i1*1e9:.0f} + {i2*1e9:.0f} = {10+(i1+i2)*1e9:.0f} nA at tt (<= 600 at ff, x1.48)")


if __name__ == "__main__":
    main()
