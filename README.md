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
   K1: C1' (26.9 pF) x11 at n1      KL: C_L' (24.6 pF) x11 at nl (cmult_l, DRAWN)
   K3: C3' (26.9 pF) x11 at n3      K2: C2' (25.6 pF) floating n1-n3, x2 follows n3,
                                         10 Z+ into n1, zneg's 11 Z- into n3
   n3 --> two-stage buffer --> out (5 pF)      bias: iref (100 nA PTAT), t4..t0, rng -> 11 OTA
                                               currents I_lsb (58 + code) x (6/5 if rng), conveyor
                                               and buffer currents, vcm
```

## Results

The filter is stable in time: every capacitance multiplier holds its operating point with its node at
the node's real impedance (doc/failures.md 36, doc/blocks.md). Every figure below comes from the
**CI run of commit b9231c8** (`.ci/run` on a clean clone, 8 cores; its report is
build/signoff/wallhum-notch/report.json), at the corners tt, ss (1.08 V, 0 C) and ff (1.32 V, 70 C).
The filter benches simulate the drawn core cmult_l **extracted** (its layout with capacitance) and the
other blocks from their **schematics** with the estimated wire loads of spice/wires.sp; the block
benches simulate schematics, except cap_ratio, which is the extracted core's, and the model rows come
from the Verilog-A **model**. doc/extracted.md sets the schematic's and the extracted core's figures
side by side. Limits are the specification's (locked rows) or the project's own.

| row | limit | result (tt / ss / ff) | source |
|---|---|---|---|
| notch_50 / notch_60 after the 27 C trim, every supply | <= 2% | 0.62 / 0.69% worst (tt), 0.56 / 0.58% (ss), 0.53 / 0.59% (ff) | filter, trim bench |
| notch_typical | <= 2% | 0.14% | filter, trim bench |
| drift_50 / drift_60, 0 and 70 C with the 27 C code | <= 5% | 1.05 / 1.05%, 0.90 / 0.86%, 1.39 / 1.23% | filter, trim bench |
| depth_50 / depth_60 | >= 30 dB | 73.6 / 73.7, 68.9 / 73.2, 51.5 / 52.1 dB | filter, ac bench |
| depth, 50 mismatch samples (tt) | >= 30 dB | 70.5 / 72.2 dB least | filter, ac bench |
| ripple_50 / ripple_60 | <= 1.6 dB | 1.25 / 1.26, 1.26 / 1.26, 1.27 / 1.23 dB | filter, ac bench |
| thd_50 / thd_60, 10 Hz, 100 mVpp | <= -40 dB | -68.2 / -69.7, -68.2 / -68.8, -68.9 / -70.3 dB | filter, thd bench |
| power, 60 Hz range, reference included | <= 8 uW | 2.45 uW (tt) | filter, power bench |
| phase_margin, 20 loops in place, codes 0 and 31, both ranges | >= 50 deg | 54.2 / 54.0 / 55.0 deg (KL, the drawn core) | filter, loop bench |
| gain_margin | >= 10 dB | 16.0 / 15.6 / 19.6 dB | filter, loop bench |
| stability: largest o1 peak-to-peak, kicked, at 0.5 us steps | <= 5 mV | 0.062 / 0.064 / 0.28 mV | filter, stability bench |
| startup: bias, vcm, x - y and supply current settled | <= 50 ms | 25.8 / 33.4 / 20.4 ms | filter, startup bench |
| startup_ladder: ladder at t_bias + 4 decay times | <= 15 mV | 1.88 / 3.06 / 0.44 mV | filter, startup bench |
| offsets: every node and x - y, 50 samples (tt) | <= 15 mV | 21.1 mV in 2 of 50 (listed) | filter, offsets bench |
| newton_iterations, any one operating point | <= 100 | 20 / 34 / 26 | filter, trim bench |
| mult_pm, mult_gm: one multiplier at 10 MOhm | >= 55 deg, >= 10 dB | 76.6 deg, 21.6 dB least | conveyor bench |
| conv_k2_bw | >= 11.6 kHz | 2.27 / 2.09 / 2.05 kHz (listed) | conveyor bench |
| ota_offset, buffer_offset (sigma) | <= 3 mV | 1.94 mV (50 samples), 1.01 mV (20) | ota and buffer benches |
| model_agreement: Verilog-A model against the transistors, codes 0, 16, 31, both ranges | <= 1.5% | 0.19 / 0.17 / 0.25% | model bench |
| model_trim_50 / model_trim_60: every code swept on the model, trimmed there | <= 2% | 0.18 / 0.01, 0.11 / 0.13, 0.00 / 0.51% | model bench |
| noise_out_50 / noise_out_60: output noise 0.5 to 100 Hz over the DC gain | <= 90 uV | 139.4 / 143.0 / 157.8, 125.5 / 128.5 / 142.1 uV (listed) | filter, noise bench |
| bias_monotonic: least code step | >= 0.5% | 1.38 / 1.40 / 1.07% | bias bench |
| cmult_l cap_ratio at 75 Hz | 11.00 +/- 1% | 11.073 / 11.077 / 11.084 | extracted core, signoff/cmult_l.toml |
| core_area (reported) | | 116,316 um2 | drawn core |

The three planted faults (a lost Z unit, two swapped trim bits, an operating-point fallback) fail the
rows they must, and so does the drawn core's (a Z unit's drain left open). The input-referred noise
rows are stretch rows, missed as the design review expects (DR9, DR18). Everything not met is in
`signoff/pending`, which CI prints: K2's follower bandwidth, the offsets row, two rows at the crossing
corners and the output-noise rows. The datasheet (doc/datasheet.md) gives every figure with its
minimum, typical and maximum, its source and its run, and the plots of response, trim codes, THD
against level and noise.

**Run time** (architecture section 6). `make test`, the drawn core's sign-off and the trim
procedure's tests included, took 1,243 s (20.7 minutes) of wall time and 108.1 CPU-minutes (user and
system) on 8 cores in the CI run of commit b9231c8, against budgets of 25 minutes and 190
CPU-minutes; on a 2-core machine that is about 54 minutes, inside CI's 120 (an estimate from the CPU
time, not a run). Earlier CI runs took 18.0 to 20.8 minutes (commits 454696b to a8664d2). The CI run
of eb183b4, one commit before, took 44.7 minutes, because the THD bench's level sweep ran past
signoff's 30-minute patience at ff (doc/failures.md 72); the sweep now runs at tt only. The start-up
bench sets the wall time (its ff run, 8.6 minutes under the run's load). doc/blocks.md has the table
per bench. `make sim` took 44 s of wall time on the same machine at commit acf9e79 (ac and power at
tt, the layout drawn first); it was not timed again.

## Commands

    make sim     # the main job: the filter at typical, both ranges: notch, depth, ripple, gain, power;
                 # writes doc/response.png
    make test    # the tests: the trim procedure's (pytest), the drawn core's sign-off, the whole sign-off run
    make layout  # the drawn core: build/gds/cmult_l.gds and doc/cmult_l_layout.png

`make test` is what CI runs (`.ci/run`, which first installs what the project uses: GNU make from
Debian, numpy, pytest and matplotlib from PyPI into build/venv, made by make; ngspice 45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT` and
`signoff` come with the machine). Other targets: `make tables` (gm/ID tables from ngspice),
`make cases` (the trim tests' inputs), `make model` (the Verilog-A model), `make datasheet` (the
datasheet's plots and figure table from the last `make test`).

## Sign-off

The project needs **signoff**, the workplace's sign-off tool, on the PATH. `make test` ends with
`signoff run signoff/wallhum-notch.toml`, whose last line is the verdict: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`,
which CI prints with the run: every row not met yet (with its figure and reason) and every part of the
specification not built yet. The specification's rows are locked in
`signoff/wallhum-notch.limits.toml` (an exact copy of the shared lock); the implementation's benches,
project rows and the planted faults are in `signoff/wallhum-notch.toml`; the drawn core's own sign-off is
`signoff/cmult_l.toml`. `make crossings` runs each block's bench at four corners that break the
locked pairings, outside CI (doc/blocks.md, Crossings).

## Layout of the project

| folder | what |
|---|---|
| spice/ | one block a file: ota, ccii, zneg, cmult_l, bias, buffer; filter (the top level: wiring and cap_cmim); wires (estimated wire and plate loads); nodesets/ (operating-point guesses, generated by sizing/nodesets.py) |
| sizing/ | gm/ID tables from ngspice (`gmid.py`), the sizing script of each block, `caps.py` |
| benches/ | ngspice decks (ac, thd, power, noise, loop, stability, startup, offsets; block benches ota, conveyor, bias, buffer, cmult_l), their shared fixture and control scripts |
| trim/ | the trim procedure (`procedure.py`), a trim from sweeps at any codes (`pick.py`), the trim command bench (`bench.py`, `sim.py`) |
| model/ | the Verilog-A model (`wallhum_notch.va`) and the model command bench that characterises it and sweeps every code on it (`bench.py`) |
| signoff/ | the sign-off configuration, the locked rows, the pending list |
| tests/ | pytest tests of the trim procedure and bench, of the filter decks' steps on the ideal ladder and of the crossings table; tests/cases/ (inputs made here), tests/faults/ (planted bugs) |
| layout/ | cmult_l.py, which draws the core from IHP's PCells and places and wires it with klayout.db (gdstk was not needed), and plot.py for doc/cmult_l_layout.png |
| doc/ | the datasheet (datasheet.md, its plots and trim_codes.csv, made by datasheet_plots.py and datasheet_table.py), blocks (blocks.md), schematic against extracted core (extracted.md), design failures (failures.md), the review table (design_review.rst), response and layout plots and their scripts |
