#!/usr/bin/env python3
"""Size the ladder's cap_cmim devices (architecture section 1).

Prototype (R = 1): C1 = C3 = 1.4922, L2 = 0.4547, C2 = 1.4198; notch at 1/sqrt(L2 C2) = 1.24458 w0.
Every resistor is one OTA unit of gm (50 nS at code 16 in the 50 Hz range), so C = c_norm gm / w0 with
w0 = 2 pi 50.0 / 1.24458. The gyrator node nl is scaled x3 (DR2): C_L = 3 L2 gm / w0. Each capacitor is
multiplied by 11 by its conveyor (ten Z units plus the capacitor's own current), so each cap_cmim is one
eleventh, split into four equal devices (rule MIM.g: at most 5,625 um2 each).

The kit's cap_cmim is C = 1.5 fF/um2 * w * l + 40 aF/um * 2 (w + l); square devices are solved for
their total, perimeter included. Prints the w = l of each device; spice/filter.sp and spice/cmult_l.sp
carry these values.
"""
import math

GM = 50e-9
FN = 50.0
W0 = 2 * math.pi * FN / 1.24458
CA = 1.5e-15      # F/um2
CP = 40e-18       # F/um
MULT = 11
DEVICES = 4


def side_um(c_dev):
    # CA a^2 + 4 CP a - c = 0
    return (-4 * CP + math.sqrt(16 * CP * CP + 4 * CA * c_dev)) / (2 * CA)


def main():
    caps = {
        "C1 (n1), C3 (n3)": 1.4922,
        "C2 (floating n1-n3, K2)": 1.4198,
        "C_L (nl, x3)": 3 * 0.4547,
    }
    total = 0.0
    for name, cn in caps.items():
        scaled = cn * GM / W0
        each = scaled / MULT / DEVICES
        a = side_um(each)
        total += scaled / MULT * (2 if name.startswith("C1") else 1)
        print(f"{name:26s} scaled {scaled*1e12:7.2f} pF  cap_cmim {scaled/MULT*1e12:6.2f} pF"
              f"  = 4 x {each*1e12:5.3f} pF, w = l = {a:.2f} um ({a*a:.0f} um2)")
    print(f"total cap_cmim {total*1e12:.1f} pF")


if __name__ == "__main__":
    main()
