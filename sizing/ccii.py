#!/usr/bin/env python3
"""Size the conveyor family (ccii, zneg, cmult_l) from the gm/ID tables and print why.

Reads sizing/tables/sg13_lv_{nmos,pmos}.csv (tt, 27 C, W = 1 um, |vds| = 0.3 V) and the kit's
mismatch constants (sg13g2_moslv_mismatch.lib: A_vt 3.9 mV um NMOS, 2.2 mV um PMOS). Prints the
unit sizes, the Z offset and r_out they give, and the follower loop (two integrators and a zero)
that sets K2's bandwidth and the K1/K3/KL loss angle. Device sizes in spice/ccii.sp and
spice/zneg.sp follow these numbers; the transistor bench (benches/conveyor.sp) is the check.
"""
import os
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
UT = 0.02585            # kT/q at 27 C
AVT = {"nmos": 3.9e-3, "pmos": 2.2e-3}   # V um, kit mismatch (1 sigma)


def table(dev):
    d = np.genfromtxt(os.path.join(HERE, "tables", f"sg13_lv_{dev}.csv"), delimiter=",",
                      names=True, skip_header=1)
    return d


def at_density(d, l_um, i_per_um):
    """gm/ID, gds/ID and vgs of a W = 1 um device of length l_um carrying i_per_um."""
    r = d[np.isclose(d["L_um"], l_um)]
    k = np.argmin(abs(np.log(r["id_per_w"]) - np.log(i_per_um)))
    return r["gm_id"][k], r["gds_id"][k], r["vgs"][k]


def main():
    n, p = table("nmos"), table("pmos")
    ib, i2 = 10e-9, 1e-9          # bias line; standing current of one output unit
    print("conveyor sizing (tt, 27 C)")

    # ---- output units: 1 nA, the least that carries K2's 0.8 nA peak x current (class A)
    gmn, gdsn, vgsn = at_density(n, 10.0, i2 / 1.0 * 20 / 10)   # W=1 L=20 ~ W=1 L=10 at half density
    gmp, gdsp, vgsp = at_density(p, 10.0, i2 / 2.0)             # W=2 L=10
    an, ap = 1 * 20, 2 * 10                                     # um2
    sn = gmn * AVT["nmos"] / np.sqrt(an)
    sp = gmp * AVT["pmos"] / np.sqrt(ap)
    spn = np.hypot(sn, sp)
    # ten Z units against the one x-side pair: I_z = I2 (sum eps_z) - 10 I2 eps_x
    sig_z = np.sqrt(10 + 100) * i2 * spn
    print(f"  output unit: NMOS sink W=1 L=20 (gm/ID {gmn:.1f}, sigma(I) {100*sn:.1f}%), "
          f"PMOS source W=2 L=10 (gm/ID {gmp:.1f}, sigma(I) {100*sp:.1f}%), {i2*1e9:.1f} nA")
    print(f"  Z offset at I_x = 0: sqrt(110) x I2 x {100*spn:.1f}% = {sig_z*1e9:.2f} nA sigma "
          f"(budget 0.5 nA; {sig_z*1e10:.1f} mV at 10 MOhm)")

    # ---- r_out: NMOS gds/ID ~0.55 /V even at L = 10 um, so the NMOS side is double cascoded
    gmc, gdsc, _ = at_density(n, 1.0, i2 / 4.0)
    r1 = 1 / (gdsn * i2)
    r_single = gmc / gdsc * r1
    r_double = gmc / gdsc * r_single
    print(f"  NMOS r_out a unit: bottom {r1/1e9:.1f} GOhm, one cascode {r_single/1e9:.0f} GOhm, "
          f"two {r_double/1e12:.1f} TOhm -> ten units {r_double/10/1e9:.0f} GOhm "
          f"(one cascode would give {r_single/10/1e9:.0f} GOhm, under 10)")

    # ---- first stage and loop
    i1 = 15e-9                                  # a pair device (tail 6 nb units = 30 nA)
    gm1 = at_density(n, 2.0, i1 / 4.0)[0] * i1  # W=4 L=2
    n_p = 1.3
    i_t = 5e-9 / 22                             # t leg: 22 nb units in series
    r_t = 2 * n_p * UT / i_t                    # two stacked PMOS diodes
    c_c = 0.8e-12
    k_mir = 0.35                                # gm(XPb)/gm(XNG): XPb runs dense (ff headroom)
    gm2 = gmn * i2
    c_x = 25.57e-12
    wc = gm1 * r_t * k_mir * gm2 / c_x
    wz = 1 / (r_t * c_c)
    print(f"  first stage: tail 30 nA, gm1 = {gm1*1e6:.2f} uS; tops 7 units = 35 nA (> tail: no latch)")
    print(f"  R_t = 2 n UT / I_t = {r_t/1e6:.0f} MOhm at I_t = {i_t*1e9:.2f} nA; C_c = {c_c*1e12:.1f} pF")
    print(f"  crossover ~ gm1 R_t k gm2 / C2' = {wc/2/np.pi/1e3:.1f} kHz, zero {wz/2/np.pi/1e3:.2f} kHz "
          f"(K2 bandwidth wants >= 11.6 kHz closed loop)")
    # K1 loss: x impedance ~ inductive below the zero; loss ~ 16 (w/wc)^3 for wz = wc/4
    w = 2 * np.pi * 75
    print(f"  K1 loss from the loop at 75 Hz ~ (w/wc)^3 wc/wz = "
          f"{np.degrees((w/wc)**3 * wc/wz):.4f} deg (plus Z conductance over wC)")

    # ---- zneg
    x_arr = 10 * 1.2e-9
    print(f"  zneg: X = 10 nb units (W=1 L=40) ~ {x_arr*1e9:.0f} nA keeps the mirror on for "
          f"I_x > {-x_arr/11*1e9:.2f} nA; mirror 11:11 PMOS W=1 L=20")
    print(f"  supply, ccii: ib 10 + legs ~16 + first stage 70 + gn driver ~20 + units 11 = ~130 nA")


if __name__ == "__main__":
    main()
