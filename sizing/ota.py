#!/usr/bin/env python3
"""Size the OTA (spice/ota.sp) from the gm/ID tables: prints the sizes chosen and why.

Design equations (weak inversion, bulk-referenced, UT = kT/q):
  diode-degenerated pair:  ln I (1 + kappa) = kappa^2 Vin + const  ->  kappa_eff = kappa^2/(1+kappa)
  one pair:                dI = It tanh(x),  x = kappa_eff vd / (2 UT)
  triplet:                 gm(x) ~ w sech^2(x) + sech^2(x - b) + sech^2(x + b),  b = ln(A)/2
  OTA gm:                  gm = a_f (kappa_eff / 2UT) It_outer (w + 2 sech^2 b)    (a_f: follower gain)
"""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
UT = 0.025852  # 27 C


def table(dev):
    path = os.path.join(HERE, "tables", f"sg13_lv_{dev}.csv")
    d = np.loadtxt(path, delimiter=",", skiprows=2)    # line 1: provenance, line 2: column names
    return {k: d[:, i] for i, k in enumerate(["L_um", "vgs", "id_per_w", "gm_id", "gds_id", "vdsat_est"])}


def gm_id_at(t, l_um, i_per_w):
    m = np.isclose(t["L_um"], l_um) & (t["id_per_w"] > 0)
    return float(np.interp(np.log(i_per_w), np.log(t["id_per_w"][m]), t["gm_id"][m]))


def triplet_best(xmax):
    s2 = lambda x: 1 / np.cosh(x) ** 2
    x = np.linspace(0, xmax, 200)
    best = (9, 0, 0)
    for w in np.arange(0.5, 1.0, 0.01):
        for b in np.arange(0.9, 1.5, 0.005):
            f = w * s2(x) + s2(x - b) + s2(x + b)
            e = np.max(np.abs(f / f[0] - 1))
            best = min(best, (e, w, b))
    return best


nm, pm = table("nmos"), table("pmos")
gmid_p = gm_id_at(pm, 5.0, 0.3e-9)          # PMOS pair unit, ~0.3 nA/um at ib = 10 nA
n_p = 1 / (gmid_p * UT)
kap = 1 / n_p
keff = kap ** 2 / (1 + kap)
print(f"PMOS pair unit: gm/ID {gmid_p:.1f} /V -> n {n_p:.2f}; degenerated kappa_eff {keff:.3f}")
a_f = 0.85                                   # NMOS follower gain ~ kappa_n (bulk at vss), from the op
x100 = a_f * 0.100 * keff / (2 * UT * 273.15 / 300.15)
print(f"tanh argument at 100 mV, 0 C: x = {x100:.2f}  (a doublet holds 1% only to x = 0.6: use a triplet)")
e, w, b = triplet_best(1.0)
print(f"triplet minimax over x <= 1.0: w = {w:.2f}, b = {b:.3f} (A = exp(2b) = {np.exp(2*b):.1f}), error {100*e:.2f}%")
print("  units: A = 11 (11:1 unit pairs); tails 6:6:4 (w = 0.667); retuned in simulation at tt/ss/ff")
A, wu = 11, 4 / 6
sech2 = 1 / np.cosh(np.log(A) / 2) ** 2
gm_per_it = a_f * keff / (2 * UT) * (wu + 2 * sech2)
it = 50e-9 / gm_per_it
print(f"gm per outer tail current {gm_per_it:.2f} nS/nA -> outer tail {it*1e9:.2f} nA, "
      f"all tails {it*(2+wu)*1e9:.1f} nA at ib = 10 nA")
print(f"  realised: ib -> 5/4 copy -> 12 PMOS reference units; tails 6+6+4 units = {16*1.25/12:.2f} ib "
      "(the simulated kappa_eff is higher than this estimate: body effect inside each pair's well)")
gmid_n = gm_id_at(nm, 10.0, 0.25e-9)
gdsid_n = float(np.interp(np.log(0.25e-9), np.log(nm["id_per_w"][np.isclose(nm["L_um"], 10.0)]),
                          nm["gds_id"][np.isclose(nm["L_um"], 10.0)]))
print(f"NMOS W/L 1/10 at 2.5 nA: gm/ID {gmid_n:.1f} /V, gds/ID {gdsid_n:.2f} /V (table, L <= 10 um only)")

# r_out of the folded cascode, set by the NMOS side: r_down = ro(sink) * (gm + gmb) ro (common gate)
# gds/ID at vds 0.15-0.2 V from simulation (benches/ota.sp and its stack table): L = 10: 0.60,
# L = 40: 0.40; common gate 0.5/40: 0.25 (tt) to 0.30 (ss)
i_sink, i_cg = 12.8e-9, 4.4e-9             # at ib = 10 nA, tt: 5 sink units; branch = sink - pair share
for name, g_sink, g_cg in (("first cut: sink 1/10, CG 2/20", 0.60, 0.45),
                           ("this cut:  sink 1/40, CG 0.5/40", 0.40, 0.26)):
    r = (1 / (g_sink * i_sink)) * (1 / (UT * g_cg))
    print(f"  {name}: r_down ~ {r / 1e9:.0f} GOhm (row >= 10; simulated 20 GOhm at tt for this cut)")
print("  NMOS unit 1/40 for every copy of ib on r (MNB, MNR, follower sinks): VT moves with L by"
      " corner, so a copy is exact only in the same unit")
print("  fold nodes: vbn = VSG of a PMOS diode (0.2/40 at 2.1 nA): VT(p) - VT(n) tracks over corners,"
      " fold at 0.21/0.19/0.14 V (ss/tt/ff); each sink needs vds >= vdsat + 50 mV = 0.15 V at ss")
vsg_max = 1.08 - (0.54 + 0.075) - (0.094 + 0.050)
print(f"  PMOS stacked-diode mirror: VSG(MPM1) <= {vsg_max:.3f} V at ss keeps MPM2C 50 mV at out = vcm + 75 mV:"
      " MPM1/MPM2 four 12/4 units (0.25 V; one wider device has a higher VT); cascodes 2/4 (leakage scales with W)")

# input offset: sigma^2 = sum over devices of (S_vt AVT / sqrt(W L m))^2 + (S_w dW / W)^2
# S_vt (mV of offset per mV of VT) and S_w from a sensitivity run at tt (1 mV of delvto, 4 nm of w)
# AVT 3.9 (n) and 2.2 (p) mV um, dW 4 nm once per kit device (the kit draws w once for all m)
AVT = {"n": 3.9, "p": 2.2}
rows = (("fold sinks MNFP/N 8/160 x4", "n", 7.6, 8, 160, 4, 0.22),
        ("mirror MPM1/2 12/4 x4", "p", 3.2, 12, 4, 4, 0.03),
        ("followers MNF1/2 1/28", "n", 1.0, 1, 28, 1, 0.13),
        ("outer tails MPT1/2 4/16 x6", "p", 3.1, 4, 16, 6, 0.09),
        ("follower sinks MNS1/2 4/40", "n", 1.0, 4, 40, 1, 0.05))
total = 0.0
for name, kind, s_vt, w, l, m, dw in rows:
    one = ((s_vt * AVT[kind] / np.sqrt(w * l * m)) ** 2 + dw ** 2) ** 0.5
    total += 2 * one ** 2
    print(f"  offset {name}: {one:.2f} mV a side")
print(f"  offset, these five pairs: {total ** 0.5:.2f} mV; the pairs and diodes add about 0.8 mV in quadrature"
      " (300 samples at tt: 1.81 mV)")
print("  the sinks get their own gate line rf (MPF 3 PMOS units into one sink unit, 4:1), since a sink unit"
      " this large sits 40 mV lower in VGS than 1/40 and would leave MNR without headroom at ss")
print("  followers: gate-channel leakage grows as L^2 at fixed current, so area goes into W (1/28, 13 pS at ff);"
      " the lost VGS is restored by 15 nA follower sinks (MNS 4/40)")
