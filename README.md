# wallhum-notch

A third-order elliptic low-pass filter with a trimmed 50/60 Hz mains notch, for the analog front end
of a dry-electrode EEG sensor on IHP SG13G2 (sg13_lv devices only), 1.08 to 1.32 V, 0 to 70 C. The
notch sits at 50.0 or 60.0 Hz (range pin `rng`), is trimmed by a 5-bit code (pins `t4..t0`) spanning
about -22% to +20%, and drifts little with temperature because the OTA currents are PTAT. It is a
gm-C ladder whose grounded capacitors are multiplied by 11 with second-generation current conveyors
(CCII), so 104 pF of MIM stands for 1.14 nF.

```
            U1 (2 units)      U3 (1)                     shared/architecture.md, section 2:
 in --10k--> +2gm(in-vcm) -> n1 ---> gm(n1-n3) -> nl      ladder  C1 = C3 = 1.4922, L2 = 0.4547,
            U2: -gm n1   ->  n1      U5 (3): +3gm nl -> n3        C2 = 1.4198 (R = 1), notch 1.245 f0
            U4 (3): -3gm nl -> n1    U6: -gm n3 -> n3
   K1: C1' (26.9 pF) x11 at n1      KL: C_L' (24.6 pF) x11 at nl (cmult_l, the drawn core)
   K3: C3' (26.9 pF) x11 at n3      K2: C2' (25.6 pF) floating n1-n3, x2 follows n3,
                                         10 Z+ into n1, zneg's 11 Z- into n3
   n3 --> two-stage buffer --> out (5 pF)      bias: iref (100 nA PTAT), t4..t0, rng -> 11 OTA
                                               currents I_lsb (58 + code) x (6/5 if rng), conveyor
                                               and buffer currents, vcm
```

## Results

Every figure below is from the **schematic** (transistor-level blocks, no layout yet), from the whole
sign-off run `signoff run signoff/wallhum-notch.toml` made by `.ci/run` on a clean clone of commit
4439f39 with an empty HOME, on 2026-12-22 (report: build/signoff/wallhum-notch/report.json; 8 cores).
Limits are the specification's (locked rows). THD and the DR6 check were made cheaper after that run
(benches/thd.sp, benches/oppoint.ngs): their figures are from that run, the fault's from `signoff sim`
with the patch applied (tt).

**Run time.** The spec check of that run took 5,462 s (91 minutes) on 8 cores, three times the
30-minute target (DR11); the planted fault then ran over 20 minutes before its operating-point check
was shortened. CI prints the whole figure (`CI: make test took N s`). The cause is about 2,500 PSP
devices (12 s an operating point); see signoff/pending.

| row | limit | result (where worst) | run |
|---|---|---|---|
| notch_50, notch_60: notch error after a 27 C trim, each process at 1.08, 1.20, 1.32 V | <= 2% | 0.61% / 0.52% (tt 1.20 V; quantisation, one code is 1.26% of the notch) | trim |
| notch_50_fine, notch_60_fine (stretch) | <= 1% | met: same figures | trim |
| drift_50, drift_60: notch move at 0 and 70 C with the 27 C code | <= 5% | 3.14% / 3.08% (tt, 70 C) | trim |
| depth_50, depth_60 at the trimmed code | >= 30 dB | 53.96 / 53.77 dB (ff) | ac |
| depth_50_mismatch, depth_60_mismatch (50 samples, tt) | >= 30 dB | 62.71 / 61.01 dB (least of the 49 samples that ran, seeds 1 to 50); **sample 29 gives no value**: its operating point does not converge (signoff/pending) | ac |
| ripple_50, ripple_60, DC to 0.8 fn | <= 1.6 dB | 1.306 / 1.231 dB (ss) | ac |
| thd_50, thd_60: 10 Hz, 100 mVpp | <= -40 dB | -67.90 / -69.25 dB (ss); at 0.8 fn at ss -62.5 dB; numerical floors below -91 dB | thd |
| power, 60 Hz range, tt, reference included | <= 8 uW | 2.33 uW (1.95 uA at 1.20 V) | power |
| phase_margin: least over K1, K2, K3, KL followers and the buffer, in place | >= 50 deg | 70.8 deg (ff, buffer) | loop |
| noise_50, noise_60 (stretch), input-referred 0.5 to 100 Hz | <= 40 uV | missed: 0.95 to 26 mV (as DR9 expected; largest contributors KL, K2, K3, U3, zneg) | noise |
| model_agreement | <= 1.5% | not built yet | model |
| core_area (reported) | | not built yet | layout |

Trim coverage (codes 0 and 31 against the target, 27 C): -22.2% / +19.3% at tt, 1.20 V; -29.1% /
+8.3% at ss, 1.08 V; -14.4% / +31.5% at ff, 1.32 V (the trim picks code 16 or 17, 23 or 24, and 10 or 11). The largest node swings for
1 V at the source over 1 to 100 Hz (DR2): n1 1.41, nl 1.45, n1 - n3 1.985 (ac bench, worst over the corners;
limits 1.5, 1.5, 2).

Project rows (block benches ota, conveyor, bias; tt, ss, ff): all met except the K2 follower's
bandwidth at ff, 9.98 kHz against 11.6 kHz (signoff/pending); its cost is inside the ac rows above.

Not built yet (signoff/pending): the Verilog-A model and its agreement row, the drawn and extracted
core (cmult_l) and its area, the datasheet. The response plot `docs/response.png` is made by
`make sim` (docs/plot_response.py) from the ac bench at tt.

## Commands

    make sim     # the main job: the filter at typical, both ranges: notch, depth, ripple, gain, power;
                 # writes docs/response.png
    make test    # the tests: the trim procedure's (pytest), then the whole sign-off run

`make test` is what CI runs (`.ci/run`, which first installs what the project uses: GNU make from
Debian, numpy, pytest and matplotlib from PyPI; ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` come with the machine). Other targets: `make tables` (gm/ID tables from ngspice),
`make cases` (the trim tests' inputs).

## Sign-off

The project needs **signoff**, the workplace's sign-off tool, on the PATH. `make test` ends with
`signoff run signoff/wallhum-notch.toml`, whose last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`,
which CI prints with the run: every row not met yet (with its figure and reason) and every part of the
specification not built yet. The specification's rows are locked in
`signoff/wallhum-notch.limits.toml` (an exact copy of the shared lock); the implementation's benches,
project rows and the planted fault are in `signoff/wallhum-notch.toml`.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: ota, ccii, zneg, cmult_l, bias, buffer; filter (the top level: wiring and cap_cmim) |
| sizing/ | gm/ID tables from ngspice (`gmid.py`), the sizing script of each block, `caps.py` |
| benches/ | ngspice decks (ac, thd, power, noise, loop; block benches ota, conveyor, bias, buffer), their shared fixture and control scripts |
| trim/ | the trim procedure (`procedure.py`), the trim command bench (`bench.py`, `sim.py`) |
| signoff/ | the sign-off configuration, the locked rows, the pending list |
| tests/ | pytest tests of the trim procedure and bench; tests/cases/ (inputs made here), tests/faults/ (planted bugs) |
| docs/ | response plot, design failures (failures.md), the review table (review.md) |
