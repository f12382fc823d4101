# wallhum-notch: design failures met, with cause and fix

Each entry: what failed, why, and what was changed. Figures name the run that showed them; all are
from the schematic unless said otherwise.

## OTA (spice/ota.sp)

1. **Diode-degenerated doublet not linear enough.** Cause: at 100 mV and 0 C the pair's normalised
   input reached 0.7 to 0.85, and a multi-tanh doublet holds 1% of gm only to about 0.6. Fix: a
   triplet of pairs (outer pairs 11:1, crossed, centre pair 4:4), flat to about 1.1 in theory.
2. **Ratioed single devices gave the wrong triplet offset.** Cause: in this kit the current per um of
   width rises about 3x from W = 1 to 20 um at the same L (NMOS; PMOS less), so a drawn 5.5:1 ratio
   acted like about 10:1. Fix: every ratio is a count of identical unit instances.
3. **An NMOS input pair did not fit at ss, 1.08 V (DR5).** Cause: with a cascoded tail (NMOS gds/ID is
   0.4 to 0.9 /V) the input common-mode window was 135 to 185 mV wide. Fix: PMOS pairs, each in its
   own well at its tail (tails need no cascode, gds/ID about 0.02 /V), behind NMOS source followers
   that shift the inputs down 0.2 to 0.3 V (the budgeted level shift DR5 allows).
4. **gm fell to 28 nS at ff.** Cause: the common gates were biased from the ib node, which left the
   fold nodes at 50 mV; the sinks in triode soaked up signal current. Fix: a separate common-gate bias
   from a narrow, long diode on top of a unit diode; fold nodes now at 110 to 250 mV.
5. **The ib copy into the PMOS reference was 30% off and moved with ib.** Cause: the NMOS copy's vds
   did not match its diode's. Fix: stacked ib diodes, so that the copy's cascode pins its vds.
6. **A common gate squeezed at ss (-11 mV of headroom).** Cause: body effect in the PMOS mirror's
   cascode diodes pulled the mirror node low. Fix: those cascodes in their own wells (+42 mV).

7. **One long fold sink ratioed to the L = 10 um reference** carried 8.6 nA at tt and 24 nA at ss, and
   the fold node went to 0.7 V. Cause: the NMOS threshold moves with L differently at each corner.
   Fix: the sinks are reference units; the NMOS unit is 1/40 for every copy of ib.
8. **r_out 3.4 GOhm at ff.** Cause: the fold-node bias came from an NMOS diode stack, which follows
   the NMOS threshold (125 mV from ss to ff), so at ff the sinks were in triode. Fix: vbn is the VSG of
   a PMOS diode (0.2/40, own well); the fold node stays at 0.21 / 0.20 / 0.17 V (ss / tt / ff).
9. **A low-voltage cascode bias for the PMOS output mirror (tried) failed:** with a 4/4 mirror its VSG
   (about 0.2 V at ff) cannot hold both it and its cascode saturated. Fix: the stacked-diode mirror
   kept, widened to 12/4; the output cascode now has about 85 mV at out = vcm + 75 mV at ss.
10. **r_out at ff 9.4 GOhm against about 19 GOhm small-signal.** Cause: drain leakage of the 12 um
    output cascode at 70 C (gate-edge junction and gate-drain tunnelling, about 20 pA). Fix: cascodes
    2/4: 15.5 GOhm.
11. **Tail current per ib 4% high at ff, varying 3% over the ib range.** Cause: the copy's cascode at
    vds about 1 V has 14 mV less VGS (barrier lowering), which moved the copy's vds off its diode's.
    Fix: its diode 1.5 times wider, so that its VGS drops by the same amount.
12. **Tails at 43 mV at ss with the inputs at vcm + 75 mV.** Cause: the follower output sat too high.
    Fix: follower 0.35/14.

## Conveyors (spice/ccii.sp, spice/zneg.sp, spice/cmult_l.sp)

13. **NMOS current not proportional to W** (W = 6 gave 4.9 times W = 2 at L = 10). Fix: all current
   ratios by counting identical unit devices.
14. **The first stage latched with x at 0.11 V.** Cause: the fold current sources were smaller than
   the tail. Fix: fold sources of 7 units (35 nA) against a 30 nA tail.
15. **Phase margin 7 deg.** Cause: a triode-PMOS zero resistor with a replica bias came out 10x low (the
   replica's length did not match). Fix: the zero resistor is two stacked PMOS diodes fed by a small
   tracking current.
16. **The zero resistor's sink did not track over corners** (0.24 against 0.44 nA, ss against tt). Fix:
    a series chain of 22 unit devices.
17. **At ff the low-threshold NMOS diodes sat at about 20 mV:** the cascode bias and zneg's NMOS mirror
    collapsed (cascodes at 40 to 50 mV, zn DC current 4 nA, Z output resistance 5.6 GOhm). Fix: two
    stacked threshold-independent bias generators; zneg rebuilt with no NMOS diode (matched sinks on
    the conveyor's bias line, the signal through a PMOS mirror).
18. **0.77 deg loss angle at ff.** Cause: the first stage's NMOS mirror in triode. Fix: a dense,
    regular-cascode mirror.
19. **The first stage's cascode in triode at ff.** Cause: its output sat too close to the cascode.
    Fix: a denser output-stage driver; its cost is the K2 follower bandwidth at ff (see
    signoff/pending).
20. **46 deg of phase margin.** Cause: 56 fF at the driver gate and the zero-resistor node put a pole
    near 10 kHz. Fix: a smaller driver and minimum-size resistor diodes.
21. **Loss angle 0.39 deg after a script slip** made the compensation capacitor about 23 mm on a side.
    Fix: corrected, and the run checked against the draft.

## Bias and buffer (spice/bias.sp, spice/buffer.sp)

22. **Operating points needed gmin or source stepping; one fell back to a transient operating point
   (code ratio 0.005).** Cause: floating DAC legs and leaky switches. Fix: short switches whose off
   state is reverse-biased; no floating middle nodes.
23. **Range ratio 7% off at ff.** Cause: a short PMOS range switch leaks about 1 nA at vsg = 0, 70 C.
   Fix: the range moved to the NMOS copy MNO: an NMOS switch held at vgs = -v(pmc), a PMOS pull-up.
24. **Large code-step errors at ff.** Cause: gate current of long switches (0.1 to 0.9 nA at 1 V, ff,
   70 C) and of PMOS dump switches, flowing into the sum node. Fix: minimum-area switches, no dump.
25. **A series NMOS dump stack leaked 0.3 to 0.5 nA at ff.** Cause: low-threshold NMOS at vgs = 0 when
   hot. Fix: no NMOS in a current path is ever off at vgs = 0.
26. **ratio_code31 was 1.1987 at ff** (row: >= 1.20). Cause: gate-drain leakage of wide output cascodes
   and vds mismatch in the NMOS mirror at vgs about 0.10 V. Fix: narrower cascodes at the mirror's
   density, and a 2.7x denser MNM/MNO.
27. **DR5 headroom at ss was 7 mV.** Fix: PMOS cascodes in their own n-wells (64 mV less vsg) and
   lower-density PMOS units.
28. **DAC leg cascodes in triode at ss.** Cause: narrow-width effect between cascodes of different
   widths. Fix: one identical cascode unit per DAC unit.
29. **The buffer drew 2.8 uA.** Cause: NMOS copies ratioed by width (24x) gave 135x through the
   narrow-width effect and DIBL. Fix: identical unit copies.
30. **Buffer phase margin 53 deg at ff.** Cause: Rz fell below 1/gm6 (right-half-plane zero). Fix: Rz
   300 kOhm (rhigh).

## Benches and simulation

31. **The DR6 fault was not caught by node offsets alone.** Cause: with ngspice's fallback to a
    transient operating point (planted by tests/faults/op_fallback.patch) the ladder's nodes still
    sat within 0.06 mV of vcm, while the OTAs' wells and tails were 0.4 V from rest; the AC response
    was nonsense (ripple 48 dB) and the operating-point check passed it. Fix: benches/oppoint.ngs also
    runs a 2 ms transient from the operating point and requires the ladder's nodes to move by less than
    0.2 mV and the supply current by less than 1% (the fallback moved them by 0.6 mV and 43%; true
    operating points by at most 0.02 mV and 0.002%). Then, with every block in transistors, the
    planted fault ran over 20 minutes in a sign-off run: from the fallback's far-off state (22 uA of
    supply current against 1.9) ngspice crawls through the 2 ms. Fix: a 50 us window with bounds of
    0.02 mV and 0.1%; the fault reads 856 mV and 91% there and fails in about 3 minutes, while true
    operating points read 0.0004 mV and 0.002% (ss).
32. **Every operating point of the transistor filter cost 7 to 42 s** (dynamic gmin stepping: Newton
    alone does not converge from the bench's nodesets even with 2,000 iterations), and the first ac
    bench re-read the circuit for every trim step: 5 min 40 s for one corner with eleven real OTAs.
    Fix: trim pins and range altered in place, never re-read; the in-deck trim follows the current law
    from code 16 to the bracketing neighbours and seeds the 60 Hz range with the 50 Hz code; fewer AC
    points; the trim bench drives one ngspice session through its pipe. Initial guesses inside each
    block (nodesets at its inner nodes, sizing/nodesets.py) let Newton converge directly: 42 s to 12 s
    for one operating point of the whole filter. What is left is the devices: about 2,500 PSP
    instances at 170 ms an iteration (59 iterations an operating point).
33. **ngspice control-language traps met here:** a vector made by `let` belongs to the plot of the last
    analysis and is gone after the next one (state now lives in shell variables); `<` in a `let` is
    read as input redirection (`lt` used); `reset` restores `.temp`; a variable name runs on through
    underscores (`{$rn}_db`); `alter @$lp[...]` does not substitute (`@{$lp}` does).
34. **A mismatch sample's operating point does not converge** (sample 29 of 50, the first 27 C trim
    step): dynamic and true gmin stepping and source stepping fail, then the transient operating point
    ("timestep too small"); the sample's run is void. Not fixed yet: listed in signoff/pending.
35. **The in-deck trim ran at the corner's temperature, not at 27 C** (ss picked code 31 on ideal
    blocks, where 23 was right). Cause: in ngspice 45 an `option temp=` inside a sourced script run
    from within a control block (if, foreach) does not take effect; at the calling level it does. Fix:
    the decks set the temperature around `source benches/trim27.ngs`; the scripts set none.

## Stability in time, merging and offsets (second pass)

36. **Every capacitance multiplier oscillated at 80 to 100 kHz in the filter** (DR29). Cause: with
    its node n at a real impedance instead of held, the follower's load at x is no longer C' but, at
    high frequency, 11 / (s (C_n + C_x)): the Z copies make n follow x, so the follower sees its own
    node's parasitics divided by eleven. A loop designed for 25 pF at x then crossed over near
    600 kHz with its phase past -300 deg (single multiplier, n to vcm through 10 MOhm, tt). Fix: a
    10 pF cap_cmim from x to vss in K1, K3 and KL (x is a virtual ground, so its current is only the
    follower's error) bounds that load, and the compensation moves to C_c = 3 pF with R_t about
    28 MOhm (two nb units in series feed the R_t diodes): the single multiplier now has 70 deg and
    16 dB at 30 kHz (conveyor bench, tt), and the whole filter stays within 0.4 mV at every o1
    (stability bench, tt, ss, ff).
37. **K2 kept 34 deg in place after that fix** (loop bench, tt, 79 kHz). Cause: K2 may not load x2
    to ground (DR3), and above K1's crossover n1 floats, so K2's load collapses the same way. Fix: a
    2 pF cap_cmim from x2 to n3, its own input y. It carries only the tracking error x2 - n3, which
    the Z copies multiply into a second-order term, and lifts K2 to 83 deg (loop bench, tt).
38. **K2's follower bandwidth with n1 held fell from 18 kHz to 2.4 kHz** (conveyor bench, tt).
    Cause: the stabilized compensation. A K2 of its own with the old, faster compensation (R_t 80 to
    250 MOhm, C_c 0.8 pF) oscillated beside the stabilized K1 and K3 in a capacitor-network testbench.
    Not fixed: the ripple rows that this bandwidth guards still read 1.23 dB at tt; the row is listed.
39. **The operating-point check read 0.41 mV of drift in the stability bench.** Cause: the bench's
    kicks started at 20 us, inside the check's 50 us window. Fix: the kicks start at 60 us.
40. **The OTA offset is 4.87 mV sigma** against 3 mV (ota bench, 300 samples, tt). Half the variance
    is the fold sinks and a third the input followers. Merging raised it from 4.21 mV because the kit
    draws the width error once per instance, not per m, which overstates narrow merged groups.
41. **4x gate area on the OTA's NMOS copy units and 16x on its followers** read 2.82 mV but left
    38 mV less headroom at ss (34 mV against 50), since the longer followers drop less gate-source
    voltage. Not kept.
42. **Wider NMOS copy units at 4/40** left the ss headroom at 29 mV and r_out at ff at 7.4 GOhm. Not
    kept. The OTA offset row is listed with its three attempts.
43. **The filter's operating point needed 1,700 Newton iterations again** after the conveyor's
    compensation leg changed. Cause: stale guesses at the R_t node and no guesses at all inside
    zneg. Fix: both written again from a tt operating point (sizing/nodesets.py): 61 iterations.
44. **Node offsets of 9.2 mV sigma at n1 and n3** (offsets bench, 50 samples, tt; 7 of 50 samples past
    15 mV). Cause: the OTAs' 4.87 mV input offsets (six OTAs drive n1) and the conveyors' Z current
    error, 0.36 nA a conveyor, ten times the x-side pair's mismatch. Fix, first part: the OTA's fold
    sinks on their own gate line at 8/160, PMOS units 4/16, followers 1/28 (1.81 mV sigma, 300
    samples). Node sigma 6.6 mV, one sample out.
45. **Conveyor NMOS sink units at 4x area** (1/20 to 2/40 in the x-side sink, the ten Z sinks and
    zneg's eleven copies, the gn diode and its driver as four units each, so the gn pole stays): Z
    error 0.36 to 0.18 nA, node sigma 5.2 mV, one sample out at 15.7 mV. It cost K1/KL's loss angle
    with the node held at ff (0.099 to 0.168 deg) and about 0.6 uW, and, found only in the whole
    run's loop bench, the in-place margins at tt (K2 12.6 deg, K1 26.6 deg, 6.2 dB least). Not kept:
    the conveyor is back to its stabilized sizes.
46. **PMOS source units at 4x area as well left the operating point unsolvable** at code 0 (gmin and
    source stepping failed at tt). Not kept.
47. **Every filter operating point at ss failed after the OTA change,** and at any corner one 4-code
    step from the guesses' code failed too. Cause: the trim legs' switch nodes sit at vdd when their
    bit is off and near 0.77 V when on, so guesses taken at code 16 were a volt off for every other
    code. Fix: sizing/nodesets.py finds each process, supply and temperature by continuation and
    writes guesses whose trim-leg nodes follow the code bits: 15 to 34 Newton iterations at codes 0,
    16 and 31 at ss.
48. **The operating-point check refused true operating points at ss** (drift 0.045 mV in 50 us against
    0.02 mV, offsets under 1 mV) in the whole run of the 4x conveyor. Seen with the margins of 45;
    re-checked on the conveyor's stabilized sizes (signoff/pending says what was shown).
49. **The operating-point check still refused ss at code 16** (drift 0.037 mV in 50 us) on the
    stabilized conveyor. Cause: Newton stopped inside ngspice's default tolerances (reltol 1e-4,
    vntol 1 uV) with each conveyor's o1 0.3 mV from rest; the first microseconds of the transient
    finished the job and moved every ladder node by 35 uV together. Tightening vntol or abstol alone
    changed nothing. Fix: reltol 3e-5 and vntol 10 nV in benches/fixture.inc: 2.5 uV of drift, and the
    0.5 us transient ran no slower. reltol 1e-5 was tried first: tt at 70 C then needed gmin stepping
    (2,972 iterations against 16).
50. **With the drawn core extracted, the ss operating point fell into a wrong state** (vcm at 0.075 V,
    290 s of stepping). Cause: the extracted netlist names the core's inner nets xk_o1 where the
    schematic has xk.o1, so none of the generated guesses reached them. Fix: sizing/nodesets.py writes
    the core's inner nets in both namings.
51. **The multiplied capacitor's loss angle passes 0.1 deg at ff, 70 C with typical or wcs MIM**
    (KL 0.105 and 0.111 deg at the crossings ff_hot_low and ff_wcs; 0.0994 deg at the locked ff with
    bcs caps; make crossings, schematic). Cause: the sinks on gn need only 20 mV of vgs there, so the
    gn diode XNG sits at vds = 20 mV, its drain conductance exceeds its gm, and the gain from o1 to gn
    falls from 0.39 to 0.19. The follower's output impedance at x doubles. XNG at 1/10 read 1.61 deg,
    since the sinks pin gn. Mended with 53: with R_t halved the loss read 0.082 and 0.086 deg there;
    with K1's R_t at 21 MOhm (entry 55) it reads 0.084 and 0.088 deg (make crossings).
52. **OTA headroom -41 mV at ff, 70 C** (the crossings ff_hot_low and ff_wcs, and the locked ff, where
    the row is not judged since DR5 sets it at ss). The low-Vt diode MNB sits at vgs = 91 mV, under
    the model's vdss of 126 mV, and its copies follow it into triode. gm, r_out and current meet their
    rows there. Listed under crossings:spec:ota_headroom.
53. **The drawn core cost KL's loop half its margin** (loop bench, tt: 33 deg and 9.0 dB on the
    extracted core against 67 deg and 16.2 dB on the schematic). Cause: the wiring adds about 100 fF
    on gn, 45 fF on o1 and 32 fF on t (C_c's bottom plate), and with R_t at 28 MOhm the pole that R_t
    makes with them fell to about 50 kHz, near the 25 kHz crossover. Taking each group out of the
    extracted netlist gave back 7 to 11 deg, all of them 34 deg. Moving C_c's bottom plate to o1 and
    dropping the o1-gn coupling gave 44 deg; doubling the gn diode 59 deg, at a 34% lower crossover.
    Fix: R_t halved (I_t from one nb unit, not two in series), which keeps the low-frequency loop gain
    and moves the zero to about 4 kHz: 62 deg and 16 dB for one KL with n at 10 MOhm, extracted.
54. **The start-up bench's ladder step gave no figure at ss, range 0, code 0.** At the end of the
    0.5 us power-up (4 ms) the ladder was far from rest (nl 280 mV low, n1 62 mV high, n3 55 mV low),
    and the operating point held at that state failed Newton, gmin and source stepping; the transient
    operating point that followed lost the reference (vcm 0.076 V, then "timestep too small"), which
    voided the whole run and with it bias_settle_ms. Range 1, code 31 (ladder nearer rest) solved.
    Fix: the decay's transient starts from the plain operating point and leads n1, nl and n3 to the
    power-up's state through a ramp, holds them and lets go (benches/startup.sp). A 2 ms ramp (140
    mV/ms on nl) asked more of KL's follower than it gives at ss: its x moved 150 mV and the supply
    current 6.8%, so the bias band was left; a 40 ms ramp, slower than the ladder's own decay, holds
    to 45 ms. The decay then stopped 72 ms in on a step too small (at the same time with trap as with
    Gear); with the filter decks' tolerances (reltol 3e-5, vntol 10 nV, entry 49) it runs through,
    at about 2.6 times the CPU time of that transient.
55. **K1 and K3 in place fell to 42 deg of phase margin at ff** (loop bench, limit 50; 54 deg KL,
    50 deg K2) once R_t was halved for the drawn core (entry 53) and the wire loads were added. Their
    loops cross unity near 1.2 kHz through the ladder, where halving R_t moved the zero from about 2 to
    4 kHz and took its phase lead away. Back at R_t 28 MOhm K1 read 85 deg at ff, but the multiplied
    capacitor's loss had passed 0.1 deg at the ff crossings with it (entry 51). Fix: R_t set per
    instance (ccii parameter lt, the length of the I_t unit): 15u in K1, K2 and K3 (R_t about 21 MOhm:
    65 deg at ff, loss 0.088 deg at ff_wcs), 10u in the drawn core.
56. **CI printed 0 s of CPU time for a run of 19 minutes on 8 cores.** Cause: .ci/run piped the
    shell's `times` into `tail`, and in a pipe the builtin runs in a subshell, which has no children.
    Fix: `times` writes to a file in the shell that ran `make test`.
57. **The stability and start-up benches print nothing on the schematic.** They watch KL's o1 by the
    extracted core's net name (xf.xkl.xk_o1), which the schematic calls xf.xkl.xk.o1, so a run with
    `--schematic` stops on a missing vector. Not mended: the sign-off simulates the extracted core,
    where both benches read KL; a bench that reads either name without an error line is still to find.
58. **The whole run took 27.1 minutes on 8 cores in the second CI run** (1,627 s against 1,136 s in
    the first, same circuits; budget 25). The start-up bench sets it: its ff run took 12 minutes alone
    and 19 under the full run's load, because its power-up runs at 0.5 us steps until every x - y and
    the supply current have settled too, and at ff they follow the ladder's first swings (K2's follower
    slewing) for about 20 ms. Attempt: stop the 0.5 us power-up once the bias lines and vcm had stayed
    in band for 2 ms with every o1 still, and watch x - y and the supply current in the 100 us decay.
    It cut the ff fine run from 20 to 6 ms a case, but the decay, restarted from the ladder's three
    node voltages, does not carry K2's slewing state: ff, range 1, code 31 read 8.3 ms against 16.1 ms
    from the run at 0.5 us throughout (the worst case, ss, read the same 30.7 ms). Not kept, since it
    reads early; the run time stays listed in signoff/pending.
59. **The start-up bench still set the run's wall time** (entry 58; second recorded attempt). Its
    power-up ran at 0.5 us, a twentieth of the 100 kHz the first cut oscillated at, not of any loop
    the stable filter has. The loop bench now prints each loop's highest unity crossing: the
    conveyors' loops cross at 16 kHz at most, the buffer's at 58 kHz at tt and 76 kHz at ff, five
    times faster than anything else and for no use (it follows n3, below 100 Hz). Fix, in two parts:
    the buffer's first stage down from 14 to 4 tail units and its sink from 14 to 8, M6 as four M3
    units (17 kHz at tt, 25 kHz at ff in place; 73 to 84 deg; 214 nA and 0.26 uW less at tt); and
    the power-up's step found in the bench from the loops at the case's operating point
    (benches/loops.ngs), a twentieth of the fastest period, at most 1 us. At the full step (2.0,
    2.9 and 3.5 us at ff, tt and ss) ngspice stopped on a step too small, mostly at the first step
    after a resume, at the reference's node: with the reference as a B source on v(vdd) or on time,
    on a node, as a PWL source, and with 50 fF on its node (startup at all three corners with the
    first, the second and the last two; the rest on a 3 ms piece at tt). It ran through only at ff,
    and there not with the 50 fF. The 1 us cap ran through at every corner (signoff sim, this
    commit: 25.6, 31.2 and 20.6 ms at tt, ss and ff); at ss, range 0, code 0 the old buffer at 0.95 us read the
    same settling as at 0.5 us (1.443 ms and 30.66 ms against 1.443 and 30.65). With the new buffer
    the supply current is 10% lower, so its 2% band is narrower: ss, range 0, code 0 now leaves it
    until 9.8 ms of the power-up (1.2 ms before) while the ladder swings, and bias_settle_ms reads
    31.2 ms at ss (30.7 before).

## Noise bench

60. **The noise contributors were misread** (DR18). The first post script ranked block instances by
    the PSP devices' own totals, which gave thousands of uV a block against an output of 139 uV
    (tt, 50 Hz range). Two things were wrong. The script read the input-referred plot, whose
    device totals are right and add up to the input figure (8,295 uV), but through the notch they
    weigh each source by its node's equivalent bandwidth (DR9), so they rank the input figure, not
    the output. And in the output-referred plot ngspice writes each OSDI device's own total from the
    wrong vector: for each of the 753 PSP devices it equals exactly that device's input-referred
    idid partial, and together they read 4,990 uV against the circuit's 138.9 uV. Fix:
    benches/noise_top.py sums each device's partial sources from the output-referred plot and never
    reads a device's own total. The partials add up to ngspice's output total to better than 1e-6%
    in power at every corner, and the noise_sum row holds that within 5%.

## Model bench

61. **KL's current gain read 6.92 and its Z conductance -30.7 nS** (model bench, first run at tt).
    Cause: the bench held y, z and n at the bias block's own vcm, a diode stack with 10 pF, so the
    hold sources' AC currents moved vcm and every conveyor's x and y with it. Fix: the block decks hold
    every pin on a copy of vcm (an E source), and KL then reads 10.024 at 55 Hz.
62. **The model's notch sat 0.16 to 0.40% above the transistors'** (tt, codes 0 to 31, both ranges),
    rising with the notch frequency. Cause: KL is not the flat gain the first bench took at 55 Hz.
    With the drawn core's lt = 10u loop its gain rises as f^2 (10.012 at 39 Hz, 10.024 at 55 Hz,
    10.040 at 72 Hz), and its n carries the core's own extracted loads, so n sees 0.26% more than
    (1 + alphal) cl at 55 Hz. Fix: the bench sweeps KL's capacitance in place from 30 to 90 Hz and
    runs the model a second time with the gain that gives it at each case's first-pass notch. The
    gap is now 0.09 to 0.19% at tt (0.19, 0.19 and 0.24% at tt, ss and ff). K2's x-node
    capacitance of DR12 (116 fF on x2 with the wires) was tried and does not move the notch at all,
    because its current is proportional to v(n3), which is nulled there, and the OTA output
    conductance (30 to 83 pS) moves it by under 0.001%.
63. **The OTA deck's 64 operating points each ran gmin stepping** once the codes were set as
    parameters with a reset (DR15), and the deck took 140 s at tt under load, against 91 s with the
    trim pins altered between operating points. The filter's guesses (spice/nodesets/, code 16),
    renamed onto the deck's bias block and its eleven units, were tried at tt and did not spare one
    of them, so they were taken out again. Not mended: the deck stays as it is, about a minute a
    corner more than before.

## Deck steps

64. **The THD bench printed an empty 1% level** (first run of the level sweep, tt). The level before
    the crossing was kept with `let`, and a vector made by `let` belongs to the plot that was current
    then: the next transient made a new plot and the vector was gone from the expression. Fix: the
    previous level and THD are kept as `set` variables, which belong to no plot.
65. **The in-deck twin check looked at one candidate dip only** (first cut of the new
    benches/notchfit.ngs, on the ideal ladder). Its loop was `repeat $fitcount`, and ngspice takes a
    `repeat` count when it reads the script, before the variable exists, so it printed "no such
    variable" and ran once. Fix: a `while` on a vector that counts down.

## Flicker noise attempt

66. **The output noise rows stay missed after the flicker attempt** (DR27; recorded attempt). In
    each conveyor the x-side pair carries the flicker: the follower loop makes the x-side sink carry
    the source's current and the ten Z sinks copy it, so the pair's noise reaches z ten times in
    amplitude against sqrt(10) for the ten independent Z units. The gp source units of K1 to K3 and
    zneg's copies went to 4u x 20u (the same W/L and current at 4x the area), which took
    noise_out_50 from 139.6 to 130.6 uV and noise_out_60 from 125.7 to 118.6 uV at tt, and every
    row it touches read met at tt, ss and ff in signoff sim. But the conveyor bench's operating point
    at ss had come from ngspice's transient fallback, which went unseen, and the CI run of eb183b4
    found the model bench's conveyor deck at ss unsolvable without it (the deck refuses it). Hand
    runs of that deck fall back with the new unit under either bias block and solve with the old
    unit. The conveyor bench's first operating point at ss fell back even with the unit at its old
    size once the size was a subcircuit parameter (w={wp}), while the ccii with literal sizes solves
    there. Not kept: the change is reverted, and the rows cannot be met this way anyway. With every
    flicker source but KL's removed they would read 105.0 and 94.3 uV at tt, and the drawn core is
    not redrawn for flicker (DR27).
67. **The vcm diodes at 4x area gave no start-up figure** (same attempt). Together with the gp
    change, the power-up in range 0, code 0 stopped at the first step after the 2 ms resume with a
    step too small at the reference node, the trap of entry 59; each change alone powers up within
    0.003 ms of the baseline. Not kept (it was worth 1.2 uV).
68. **zneg's mirror at 2.25x area doubled the Z- phase error**, from 0.070 to 0.154 deg at 75 Hz
    (tt, against 0.25). The larger gates load pd, which sets the mirror pole, and at a fixed W/L and
    current the flicker power and the pole frequency trade one for one. Not kept.
69. **The gn sinks at 1.96x area cost K1 to K3 3.5 dB of gain margin** (tt). More gate capacitance
    on gn, and the sinks' lower vgs took about 4.7 nA from each conveyor's gn diode, which moved the
    gn pole. Not kept.

## Offsets (fourth attempt)

70. **The offsets row is still missed with the conveyors' sinks at twice the area** (tt, 50
    samples, signoff sim). With the gp source units at 4x area (entry 66, since reverted) the worst
    node read 19.6 mV in 1 of 50 samples (sample 30, n1 -19.6 mV and n3 -18.0 mV), against 21.2 mV in 2 of
    50 before. The gn sink units of K1 to K3 and zneg's copies at 1.4u x 28u (1.96x the area, the
    same W/L) took it to 17.8 mV, still in sample 30, against 15 mV. The Z currents' offset falls
    only as the square root of the area, and the same sinks cost K1 to K3 3.5 dB of gain margin
    (entry 69). Not kept: the row stays listed. Sample 30 moves n1 and n3 together, so the next step
    is to split its ladder offset into the OTAs' and the conveyors' parts before sizing again.

## Drift and the THD level sweep

71. **The 1.1% drift target (DR4) is missed at ff after the bias reshaping** (recorded attempt,
    kept). The OTA's gm on an exact PTAT current moves +1.30% at 0 C and -2.78% at 70 C at tt,
    because its n rises with temperature. The bias block's OTA copies (MNO, MNO6) went from
    0.15/75 to 0.15/44 against MNM's 0.15/75, so their share of the current grows with Ut, and MNMC
    took one unit more than MNM so that no sits 15 mV under nm, which takes back the mirrors' gain at
    ff, 70 C. The worst drift fell from 2.77% to 1.39% (CI run of eb183b4: 0.34 to 1.39% over the
    corners at 0 and 70 C). At ff the notch is still high at both ends: there the OTA's own gm moves
    +1.36% and -0.49%, since its NMOS mirrors sit near 3 Ut at 70 C and copies at a higher vds gain
    current, and a further 0.7 to 0.9% at 70 C is not in the OTA's gm. A change of the OTA current
    that is monotonic in temperature lowers only one end, and at 70 C tt and ss need more current
    while ff needs less, so no bias reshaping alone reaches 1.1% at ff. Costs: at ss, 1.08 V, code 31
    now reaches +4.5% over the target (+9.1% before), and MNO's headroom at tt is 44 mV (73 before).
72. **The THD bench ran past 30 minutes at ff** (CI run of eb183b4). The level sweep for the
    datasheet reached 500 mVpp at -48 dB and kept going, and the transients near clipping at 1.32 V
    took far more Newton iterations than at tt, where 1% lies at 433 mVpp. Fix: the level sweep runs
    at the typical corner only, as the datasheet's curve is typical.
