# wallhum-notch: review table

Each finding of the plan's design review (DR1 to DR12) and of the second review of the plan (R2-1 to
R2-3), the test or run that covers it, and its status. "Run" names a bench of
`signoff/wallhum-notch.toml`; its figures come from the schematic unless said otherwise. Status words:
*covered* (the test or run exists and is part of `make test`), *met* / *missed* (what its last run
showed, with the run), *not built yet* (the part comes in a later issue; its row is in signoff/pending).

| id | finding | covered by | status |
|---|---|---|---|
| DR1 | floating C2 split across two conveyors: depth set by a follower's lag | spice/filter.sp uses the paper's floating multiplier (one C2', y = n3, ten Z+ into n1, zneg's eleven Z- into n3). Runs: ac (depth and ripple, both ranges, trimmed code, every corner; mismatch 50 samples), conveyor (conv_zneg_gain, conv_zneg_phase, conv_k2_bw rows) | covered; met on the schematic (CI run): depth 53.8 to 64.9 dB at the corners, at least 61.0 dB over the 50 mismatch samples; conveyor bench: zneg gain error 0.08 / 0.04 / 0.34%, phase 0.07 / 0.06 / 0.08 deg (tt/ss/ff, helper run); K2 bandwidth 18.2 / 17.4 kHz at tt / ss, **missed at ff: 9.98 kHz** (signoff/pending) |
| DR2 | swing at the gyrator node nl | nl scaled x3 in spice/filter.sp (U4, U5 three units; C_L x3). Run: ac prints peak_n1, peak_nl, peak_n13 over 1 to 100 Hz (limits 1.5, 1.5, 2); thd also at 0.8 fn (thd08_*) | covered; met (CI run, ac at tt/ss/ff): n1 at most 1.41, nl at most 1.45, n1 - n3 at most 1.985; thd at 0.8 fn runs at ss only (THD08) |
| DR3 | Z units cannot copy a folded-cascode output; x capacitance not copied | spice/ccii.sp: folded-cascode first stage, gate-driven output pair at x, ten Z+ copies on the same lines; no capacitor from x; K2's MIM bottom plates on n1. Runs: conveyor (conv_gain, conv_phase, x_cap_ff, z_dc_na); every filter deck's operating point (offsets from vcm, benches/oppoint.ngs) | covered; met (conveyor bench, tt/ss/ff): gain error at most 5e-4 %, phase at most 2e-4 deg at 75 Hz; x parasitic 4.3 / 1.7 / 29 fF; filter operating point within 2.7 mV of vcm (x within 2.7 mV of y) at every node at the corners (ac bench op_* lines; worst at ff) |
| DR4 | notch rows measured at 0 and 70 C carried the drift | trim bench: notch rows at 27 C (where the trim is made), drift rows at 0 and 70 C with the 27 C code; it prints temp_c and iref_na_at_T, and splits quant_*_pct (27 C) from drift_signed_*_pct | covered; met (CI run, trim): notch error at most 0.61% at 27 C over every process and supply; drift at most 3.14% (tt, 70 C); iref simulated 91.0 / 100.0 / 114.3 nA at 0 / 27 / 70 C. The 1.1% drift target of the architecture is not reached (3.1%); the row (5%) is |
| DR5 | no common mode fits a stacked degenerated pair at ss, 1.08 V, 0 C | each block file's header carries its stack table at ss, 1.08 V, 0 C, code 31, 60 Hz range; run ota (ota_headroom row, vds - vdsat >= 50 mV; ota_gm_cm row over vcm +/-75 mV) | covered; ota_headroom met at ss (61 mV, helper run); each block header has its ss stack table; the conveyor stack leaves vcm a window of about vdd/2 +/-10 mV at ss (the OTA likewise): vcm = vdd/2 from bias |
| DR6 | silent fallback to a transient operating point | every filter deck prints its operating point (benches/oppoint.ngs) and prints no figure that relies on it unless it is valid; the trim bench exits non-zero on "Transient op started"; fault tests/faults/op_fallback.patch must fail spec:depth_50 | covered; caught: with the planted fault (tests/faults/op_fallback.patch) the ac deck at tt printed op_ok 0 (supply current 22 uA, moving 91% in 50 us) and no depth (signoff sim ac, tt, after the window change); it is part of every sign-off run (faults check) |
| DR7 | loss at nl over budget; Z standing current against offsets | conveyor run: loss_deg (K1/K3/KL loss angle, conv_loss row), zrout_gohm; ota_rout row; the ac bench's mismatch samples print every node's offset (op_*_mv) | covered; met: loss angle 0.027 / 0.030 / 0.081 deg at 75 Hz (conveyor bench, tt/ss/ff); OTA r_out 20 / 19 / 15.5 GOhm; Z r_out 78 / 139 / 12.8 GOhm; the mismatch samples print every node offset (largest 22 mV of any node or x - y over the 50 samples of the clean-clone run of 4439f39); a row bounding them is not built yet (signoff/pending) |
| DR8 | trim span short of +20%; notch fit too coarse; one bad sweep aborts a trim | bias: I_lsb (58 + code), range x6/5 on I_lsb; bias run (bias_low, bias_high, bias_range rows; ratio_c<code>_r<rng> for all 32 codes in both ranges); trim/procedure.py fits |H|^2 (tests: known notch within 0.05%, edge minimum, truncated, garbled, unbracketed code dropped); cover_* rows | covered; met (bias bench, tt/ss/ff): code 0 ratio 0.782 / 0.782 / 0.789, code 31 ratio 1.2024 / 1.2029 / 1.2010, range error 0.07 / 0.004 / 0.24%; trim tests pass (tests/test_trim.py) |
| DR9 | noise budget ignored the notch in input referral | noise run prints noise_*_uvrms and the five largest contributors by block (benches/noise_top.py); the 40 uV stretch row is expected to be missed | covered; the noise run prints the figure and the five largest contributors (KL, K2, K3, U3, zneg at tt); stretch row missed as expected: 1.9 / 1.2 mV at tt, 0.95 to 26 mV over the corners (CI run, code 16) |
| DR10 | "every feedback loop" includes the ladder's own loops | loop run breaks each amplifier loop at its probe vlb (K1, K2, K3, KL, buffer; bias has none) and lists each margin; the ladder's loops are judged by the response rows | covered; met (CI run): least margin 83.1 / 97.0 / 70.8 deg (tt/ss/ff; the buffer at ff); conveyors in place 96.9 to 157 deg; the K2 loop also crosses near the notch through the ladder (pm_ladder_k2, 41 to 46 deg), printed apart as DR10 says |
| DR11 | sign-off run time of the trim bench | trim bench: bisection from 16 plus codes 0 and 31 (14 AC runs at 27 C, 16 away from it, printed as runs); the whole run's time is printed by .ci/run | covered; **the 30-minute target is missed**: the spec check alone took 91 min on 8 cores in the clean-clone run of commit 4439f39 (listed in signoff/pending with its cause) |
| DR12 | the model misses the conveyor's uncopied x-node current | not built yet (the Verilog-A model, a later issue); the conveyor bench already prints x_cap_ff | not built yet |
| R2-1 | signed error figures let a far-too-low notch pass the notch, drift and model rows | trim bench prints magnitudes (notch_*_err_pct, drift_*_pct) with the signed values beside them (quant_*_pct, drift_signed_*_pct); tests/test_trim_bench.py: a slow part whose code 31 reaches only 47.0 Hz reads 6% (fails the 2% row), a -8% drift reads 8%. The model bench (later) takes the largest magnitude over codes and ranges: written into its pending row | fixed (trim, drift); model not built yet |
| R2-2 | depth and ripple signed off at code 16, not at the trimmed code | ac and thd trim at 27 C at their own process and supply (benches/trim27.ngs, the trim bench's rule) and measure at the corner's temperature with that code; code 16 stays as a printout (_c16) | fixed |
| R2-3 | the conveyors' x impedance missing from the loss budget | conveyor run: K1/K3/KL loss angle <= 0.1 deg at 75 Hz (conv_loss row, loss40_deg printed), K2 follower bandwidth >= 200 f0 = 11.6 kHz (conv_k2_bw row); ripple and depth recomputed by the ac run on the transistor filter | covered; met at tt and ss, K2 bandwidth missed at ff (9.98 against 11.6 kHz, listed); ripple 1.21 to 1.31 dB and depth 53.8 to 64.9 dB on the transistor filter at every corner (CI run) |
