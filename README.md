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
the node's real impedance (doc/failures.md 36, doc/blocks.md). Figures below come from the
**schematic**, from `signoff sim` runs of single benches on the final sizes (8 cores, one
ngspice thread a run); the whole sign-off run of the final commit is the one CI makes, and its report
(build/signoff/wallhum-notch/report.json) and its wall and CPU time lines (`CI: make test took ...`)
are the record. The drawn core's figures come from the **extracted layout** (`signoff run
signoff/cmult_l.toml`). Limits are the specification's (locked rows) or the project's own.

| row | limit | result | source, run |
|---|---|---|---|
| stability: largest o1 peak-to-peak, kicked, 0.25 ms at 0.5 us steps | <= 5 mV | 0.024 mV tt, 0.027 mV ss | schematic, stability bench |
| one multiplier at 10 MOhm: phase and gain margin | >= 55 deg, >= 10 dB | 70.3 deg, 16.3 dB (tt) | schematic, conveyor bench |
| phase_margin, gain_margin: 20 loops in place, codes 0 and 31, both ranges | >= 50 deg, >= 10 dB | 66.9 deg, 14.6 dB least (tt) | schematic, loop bench |
| notch_50 / notch_60 after the 27 C trim, every process and supply | <= 2% | 0.57 / 0.59% (tt), 0.57 / 0.45% (ss), 0.55 / 0.50% (ff) | schematic, trim bench |
| drift_50 / drift_60, 0 and 70 C with the 27 C code | <= 5% | 2.55 / 2.56% (tt), 2.41 / 2.31% (ss), 2.75 / 1.81% (ff) | schematic, trim bench |
| ripple_50 / ripple_60 | <= 1.6 dB | 1.23 / 1.24 dB (tt) | schematic, ac bench |
| depth_50 | >= 30 dB | 63.5 dB (tt) | schematic, ac bench |
| offsets: every node and x - y, 50 samples | <= 15 mV | 18.7 mV in 1 of 50 (listed) | schematic, offsets bench |
| ota_offset, buffer_offset (sigma) | <= 3 mV | 1.81 mV (300 samples), 0.98 mV (20) | schematic, ota and buffer benches |
| bias_monotonic: least code step | >= 0.5% | 1.33 / 1.32 / 1.07% (tt/ss/ff) | schematic, bias bench |
| cmult_l cap_ratio at 75 Hz | 11.00 +/- 1% | 11.073 / 11.077 / 11.084 (tt/ss/ff) | extracted layout, signoff/cmult_l.toml |
| core_area (reported) | | 119,891 um2 | extracted layout |

At ss the operating-point check of the ac and thd benches (code 16) reads 0.037 mV of drift in 50 us
against its 0.02 mV bound, so those rows print no figure there (listed in signoff/pending).

Earlier figures (notch after trim, drift, THD, power, noise) were last signed on the first landing's
unstable filter and are re-made by the whole run on this commit. Everything not met or not built is
in `signoff/pending`, which CI prints.

**Run time.** The filter went from about 2,400 to about 650 transistors (identical units merged with
m) and its operating point from about 1,300 Newton iterations to 15 to 34 (per-corner guesses,
sizing/nodesets.py). The whole run's wall and CPU time are printed by CI; the budget (25 minutes on 8
cores, 190 CPU-minutes) stays listed in signoff/pending until a run shows it.

## Commands

    make sim     # the main job: the filter at typical, both ranges: notch, depth, ripple, gain, power;
                 # writes doc/response.png
    make test    # the tests: the trim procedure's (pytest), the drawn core's sign-off, the whole sign-off run
    make layout  # the drawn core: build/gds/cmult_l.gds and doc/cmult_l_layout.png

`make test` is what CI runs (`.ci/run`, which first installs what the project uses: GNU make from
Debian, numpy, pytest and matplotlib from PyPI into build/venv, made by make; ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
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
| layout/ | cmult_l.py, which draws the core from IHP's PCells and places and wires it with klayout.db (gdstk was not needed), and plot.py for doc/cmult_l_layout.png |
| doc/ | blocks (blocks.md), design failures (failures.md), the review table (design_review.rst), response and layout plots |
