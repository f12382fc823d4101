# Schematic and extracted core, side by side

The filter at tt (1.2 V, 27 C) with the drawn core cmult_l (KL) from its schematic and from its
extracted layout (capacitance). The other blocks are schematics with the estimated wire loads of
spice/wires.sp in both columns, and the sizes are the same (commit cd97013).

- **Schematic**: `signoff sim signoff/wallhum-notch.toml ac thd power loop stability trim startup
  --corner tt --samples 0 --schematic` on commit cd97013's circuits.
- **Extracted core**: the CI run of commit cd97013 (`.ci/run` on a clean clone), tt.

| row | limit | schematic | extracted core |
|---|---|---|---|
| notch_50 / notch_60 after the 27 C trim, worst of 1.08, 1.2, 1.32 V | <= 2% | 0.57 / 0.58% | 0.64 / 0.45% |
| notch_typical (60 Hz range, 1.2 V) | <= 2% | 0.19% | 0.32% |
| drift_50 / drift_60 at 70 C | <= 5% | 2.54 / 2.58% | 2.55 / 2.57% |
| notch at code 16, 27 C, 50 / 60 Hz range (ac bench) | | 49.990 / 59.880 Hz | 49.930 / 59.803 Hz |
| depth_50 / depth_60 | >= 30 dB | 78.7 / 83.4 dB | 73.4 / 74.1 dB |
| ripple_50 / ripple_60 | <= 1.6 dB | 1.256 / 1.258 dB | 1.255 / 1.257 dB |
| thd_50 / thd_60 | <= -40 dB | -68.4 / -69.9 dB | -68.2 / -70.0 dB |
| power | <= 8 uW | 2.708 uW | 2.708 uW |
| phase_margin, least of 20 loops | >= 50 deg | 67.0 deg (K2) | 54.3 deg (KL) |
| KL in place, code 0, 50 Hz range | | 68.7 deg | 54.3 deg |
| gain_margin, least | >= 10 dB | 20.5 dB | 16.0 dB |
| newton_iterations | <= 100 | 22 | 22 |
| stability | <= 5 mV | not measured | 0.062 mV |
| startup / startup_ladder | <= 50 ms / <= 15 mV | not measured | 24.8 ms / 2.44 mV |

The drawn core's wiring costs KL 14 deg of margin and 4.5 dB of gain margin (doc/failures.md 53 gives
the cause, capacitance on gn, o1 and t, and the halved R_t that answers it). It moves the notch at
code 16 down 0.12% in the 50 Hz range and 0.13% in the 60 Hz range, which the trim takes up, and
costs 5 to 9 dB of depth, still 40 dB above the row. Ripple, THD and power do not move.

**Not measured on the schematic.** The stability and start-up benches watch KL's first-stage output
o1 by its extracted name, xf.xkl.xk_o1; the schematic names that net xf.xkl.xk.o1, so under
`--schematic` both benches stop on a missing vector and print no figure (doc/failures.md 57). Both
rows are measured, and met, with the core extracted, which is how the sign-off judges them.
