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

RESULTS-TABLE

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
