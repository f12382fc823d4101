wallhum-notch design review
===========================

Every finding of the design reviews, from the plan (DR1 to DR12), the second review of the plan
(R2-1 to R2-3), the review of the first landing (DR13 to DR24), the revised plan (DR25 to DR28) and
the review runs in time (DR29). Each row gives the failing case, its severity, the fix or the reason
for none, the test or run that covers it, and its status. Runs are benches of
``signoff/wallhum-notch.toml`` on the schematic. "CI run" is the clean-clone run of ``.ci/run`` named
in the README; other figures name their ``signoff sim`` run. *Open* rows are in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 25 20 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - status
   * - DR1
     - C2 split across two conveyors: a 2 kHz follower gives 32 dB depth and 1.55 dB ripple
     - high
     - the floating multiplier: one C2', y = n3, ten Z+ into n1, zneg's eleven Z- into n3
     - ac (depth, ripple, every corner, 50 samples); conveyor (zneg gain and phase)
     - closed; K2's follower bandwidth row open (see DR29)
   * - DR2
     - nl peaks at 4.4x the input, past the OTAs' +/-100 mV
     - high
     - nl scaled x3 (U4, U5 three units, C_L x3)
     - ac prints peak_n1, peak_nl, peak_n13
     - closed: 1.41, 1.45, 1.98 at tt (ac, signoff sim)
   * - DR3
     - Z units copying a folded-cascode output give I_z = 5 I_x; 1 pF at K2's x moves the notch 1.7%
     - high
     - gate-driven output pair at x copied on the same lines; K2's plates with the bottom on n1; no
       capacitor from K2's x to ground (K2's 2 pF to its own y carries only the tracking error)
     - conveyor (conv_gain, conv_phase, x_cap_ff); every filter deck's operating point
     - closed
   * - DR4
     - notch rows at 0 and 70 C carry the drift: 2.2 to 2.7% at ff
     - high
     - notch rows at 27 C; drift rows at 0 and 70 C with the 27 C code
     - trim
     - closed; the bias block's OTA copies reshape the PTAT current against n(T) (doc/failures.md 71): worst drift 1.39% at ff against the 1.1% design target (0.34 to 1.39% over the corners, CI run of b9231c8), the 5% row holds
   * - DR5
     - no common-mode window for a stacked degenerated pair at ss, 1.08 V, 0 C
     - high
     - PMOS pairs behind NMOS level-shift followers; stack tables in doc/blocks.md
     - ota (ota_headroom at ss, ota_gm_cm)
     - closed
   * - DR6
     - a silent fallback to a transient operating point still prints a notch
     - high
     - every deck checks its operating point in a transient (benches/oppoint.ngs), now at 0.5 us steps
     - fault op_fallback (spec:depth_50)
     - closed
   * - DR7
     - loss at nl over budget; Z standing current against offsets
     - medium
     - loss budget per element; K1, K3, KL at a few nA
     - conveyor (conv_loss, conv_zrout)
     - closed for the loss; offsets under DR16 and DR25
   * - DR8
     - trim span short of +20%; notch fit too coarse; one bad sweep aborts a trim
     - high
     - I_lsb (58 + code), range x6/5; |H|^2 fitted; an unbracketed code is dropped
     - bias rows; cover rows; tests/test_trim.py
     - closed
   * - DR9
     - noise referred to the input through the notch: one OTA at n3 alone is about 75 uV
     - medium
     - budget by injection node; the 40 uV stretch row is reported, not eased
     - noise
     - open: stretch row missed as expected (DR18, DR27)
   * - DR10
     - the ladder's own loops have about 14 deg
     - low
     - the margin row covers the amplifier and multiplier loops; the ladder is judged by its response
     - loop prints pm_ladder_* apart
     - closed
   * - DR11
     - the trim bench could take 8 CPU-hours
     - medium
     - shared runs, bisection, one ngspice session
     - CI prints wall and CPU time
     - see DR22
   * - DR12
     - the model misses the conveyor's uncopied x current
     - medium
     - I_z = alpha (I_x - s C_e v_x) in model/wallhum_notch.va, C_e measured with y driven (model bench)
     - model bench: model_agreement 0.19 / 0.19 / 0.24% at tt / ss / ff (signoff sim); C_e moves the notch by under 0.001%, since v(n3) is nulled there (doc/blocks.md, model)
     - closed: every code in both ranges is swept on the model at tt, ss and ff and trimmed there (model_trim_50, model_trim_60; doc/trim_codes.png)
   * - R2-1
     - signed errors let a far-low notch pass
     - high
     - magnitudes printed, signed values beside them
     - tests/test_trim_bench.py; the model bench prints trim_50_err_pct and trim_60_err_pct as magnitudes, signed beside them
     - closed
   * - R2-2
     - depth and ripple judged at code 16, not the trimmed code
     - medium
     - ac and thd trim at 27 C and measure with that code
     - ac, thd
     - closed
   * - R2-3
     - the conveyors' x impedance missing from the loss budget
     - medium
     - loss angle and K2 bandwidth rows
     - conveyor (conv_loss, conv_k2_bw)
     - conv_loss closed; conv_k2_bw open (2.05 to 2.27 kHz, CI run of b9231c8; see DR29)
   * - DR13
     - the ripple window ends at a coarse-grid notch; MIN and MAX see only grid points
     - medium
     - window at exactly 0.8 times the fitted notch, end value interpolated (benches/acmeas.ngs)
     - tests/test_deck_steps.py: the ac deck's measures on the ideal prototype ladder read 1.249 dB within 0.01 dB
     - closed
   * - DR14
     - in-deck trims take a raw minimum, accept edges, stop in silence; power at code 16
     - medium
     - the decks' 27 C trim follows the trim procedure's rule (benches/trim27.ngs, trimpick.ngs, notchfit.ngs): |H|^2 fitted, edges and a falling code law refused, out of steps fails loudly; each deck prints its code; power at the trimmed code
     - tests/test_deck_steps.py (six code-law cases on the ideal ladder); ac, thd, power print code_50, code_60
     - closed
   * - DR15
     - altering pins between operating points voids mismatch sample 29
     - medium
     - code, range and the sine are parameters set before every operating point, each followed by a reset (ac, thd, power, noise, loop, stability, startup, trim, and the model bench's OTA deck)
     - ac with 50 samples (depth_50_mismatch, depth_60_mismatch)
     - closed: 50 of 50 samples give figures at tt (ac, signoff sim, drawn core extracted)
   * - DR16
     - node offsets up to 22 mV under mismatch, bounded by no row
     - medium
     - a row: every node and x - y within 15 mV in each of 50 samples
     - offsets (50 samples)
     - open: 21.1 mV in 2 of 50 samples at tt (CI run of b9231c8), four recorded attempts (signoff/pending)
   * - DR17
     - start-up never simulated
     - high
     - benches/startup.sp: vdd, iref and the pins ramped from 0 with uic at a twentieth of the fastest loop's period (found in the bench from every loop, at most 1 us); the ladder's decay from the state power-up reached at 100 us steps; a loop resting at zero current would get a start-up device (none found)
     - startup (locked row bias_settle_ms; project row startup_ladder)
     - closed: see the README's table
   * - DR18
     - the 40 uV stretch row is out of reach; per-device noise totals misread
     - low
     - contributors from partial sources (benches/noise_top.py); output figure over the DC gain
     - noise: noise_sum (partial sources against the total, 0.0000% by construction, trapezoid check 0.2%); noise_out_50/60 (139.6 uV at tt, missed, listed)
     - open: the output figure is listed; one flicker attempt recorded and not kept (doc/failures.md 66 to 69)
   * - DR19
     - a non-monotonic DAC or a lost Z unit passes the rows
     - high
     - min_step_pct row; two planted faults
     - bias (bias_monotonic); faults bias_bits_swapped and z_unit_lost
     - closed: the swapped bits read -11.4% at every corner (bias, signoff sim); the lost unit fails
       conv_gain in the faults check of the CI run
   * - DR20
     - schematics carry no wire or plate loads
     - medium
     - spice/wires.sp: estimated plate and route loads with their reasons, included by every filter deck; the drawn core carries its own, extracted
     - every filter bench
     - closed
   * - DR21
     - loops at code 16 only; the K2 crossing through the ladder unargued
     - medium
     - loops at codes 0 and 31 in both ranges; ladder crossing printed apart
     - loop (20 loops)
     - closed
   * - DR22
     - the sign-off run took 83 to 91 minutes on 8 cores
     - high
     - units merged with m (about 2,400 to 650 transistors); Newton from guesses (61 iterations at tt); the buffer's loop slowed from 76 to 25 kHz at ff, so the start-up's step follows the conveyors' loops (doc/failures.md 59)
     - CI prints wall and CPU time
     - see README
   * - DR23
     - the trim procedure passes coarse grids, twin minima and odd code laws in silence
     - medium
     - refusals in trim/procedure.py: the notch fit's own bound (the vertex's move from five to seven points, at most 0.025%), twin minima within the fits' error, a notch that does not rise with code, non-finite figures
     - tests/test_trim.py (1 Hz linear and 100 a decade refused with bounds of 0.69 and 0.82% against true errors of 0.70 and 0.88%; the bench's 1,000 a decade passes); tests/test_deck_steps.py (the decks' grids, a coarse grid, twins, folded and short code laws, the pick in every order)
     - closed: the in-deck trims of ac, thd and power follow the same rule (benches/notchfit.ngs, parabola.ngs, trimpick.ngs), with cases against trim/procedure.py in tests/test_deck_steps.py; at tt each picks the trim bench's code in both ranges with every figure unchanged (signoff sim, drawn core extracted)
   * - DR24
     - CI and the main job depend on the machine's Python; a pipe hides the exit status
     - medium
     - make builds build/venv from requirements.txt; pipefail in the Makefile
     - .ci/run on a clean clone with an empty HOME
     - closed
   * - DR25
     - 6 mV sigma per node passes the 15 mV row in all 50 samples 29% of the time
     - medium
     - budget 4.3 mV a node; block offset rows
     - ota_offset (1.81 mV sigma, 50 samples), buffer_offset (0.98 mV); offsets
     - open with DR16: block budgets met, node budget not
   * - DR26
     - start-up within 50 ms is shorter than the ladder's decay
     - medium
     - bias by 50 ms (bias_settle_ms, the last time any bias line, vcm, x - y or the supply current is out of its band over power-up and the ladder's decay); ladder at t_bias + 4 decay times (startup_ladder)
     - startup at every corner, range 0 code 0 and range 1 code 31
     - closed
   * - DR27
     - the output-noise target lay below the technique's white floor
     - low
     - white floor stated first; flicker target (noise_out_50/60, 90 uV)
     - noise: white 79.4 uV, flicker 114.8 uV at tt, 50 Hz range (KL 38.6% of the power)
     - open: the gp source units of K1 to K3 and zneg at 4x area took the row from 139.6 to 130.6 uV at tt but left the model bench's conveyor deck unsolvable at ss, so they were reverted; without every flicker source but KL's it would read 105.0 uV, so the row waits on the drawn core (doc/failures.md 66 to 69)
   * - DR28
     - tt nodesets do not reach ss or ff
     - medium
     - nodesets per process, supply and temperature from sizing/nodesets.py; Newton-iterations row
     - trim (newton_iterations <= 100; 36 at ss); ac, thd, power, noise print theirs (benches/newton.py)
     - closed
   * - DR29
     - every multiplier oscillates at 80 to 100 kHz with its node at its real impedance
     - high
     - 10 pF from x to vss in K1, K3, KL; 2 pF from x2 to n3; C_c 3 pF; R_t about 21 MOhm in K1 to K3 and 14 MOhm in the drawn core (doc/failures.md 53, 55)
     - stability row at every corner; mult_pm, mult_gm, mult_still (conveyor); loop with gain margin
     - closed: o1 within 0.28 mV at tt, ss, ff (stability, signoff sim, drawn core extracted); loops 54.0 deg and 15.6 dB least (loop); K2's follower bandwidth with n1 held 2.1 kHz (open)
