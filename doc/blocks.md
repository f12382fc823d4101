# wallhum-notch blocks

Each block is one subcircuit in spice/, written by hand and sized by the script of the same name in
sizing/. This page holds what the netlists leave out: ports, topology, stack tables and the reasons
behind the loop design. Figures are from the schematic, and each names the bench run that made it.

Identical parallel units on the same nets are written as one kit device with m. The kit divides
each device's threshold and mobility spread by sqrt(m W L), so a merged group keeps its statistical
spread in those. Its width and length error is drawn once per instance, which overstates narrow
merged groups a little (the OTA's offset, below). The filter went from about 2,400 transistors to
about 650 this way.

| block | transistors before | after |
|---|---|---|
| ota (eleven in the filter) | 125 | 34 |
| ccii (four) | 115 | 46 |
| zneg | 159 | 15 |
| bias | 353 | 73 |
| buffer | 34 | 8 |

## filter

spice/filter.sp is the top level: wiring, the cap_cmim devices and the conveyors' loop probes. It
follows the doubly terminated elliptic prototype (R = 1, C1 = C3 = 1.4922, L2 = 0.4547, C2 = 1.4198,
notch at 1.24458 f0). Every resistor is one ota unit (gm = 50 nS at code 16, 50 Hz range), and each
capacitor is eleven times its cap_cmim devices, since a conveyor's ten Z units sink ten times the
capacitor's current from the node it serves. The node equations, with gm = 1, are:

    n1: 2 in - n1 - 3 nl = s C1 n1 + s C2 (n1 - n3)
    nl: n1 - n3 = s 3 C_L nl            (I_L = 3 nl, so L2 = C_L, nl scaled by 3)
    n3: 3 nl - n3 = s C3 n3 + s C2 (n3 - n1)

C2 floats between n1 and n3. K2's x2 follows n3 and carries the top plates of C2', the bottom plates
sit on n1, ten Z+ units feed n1 and zneg's eleven Z- units feed n3. Capacitor sizes come from
`python3 sizing/caps.py` (four devices each, MIM.g).

| port | description |
|---|---|
| in | signal input, DC at vcm, driven from 10 kOhm |
| out | buffered output (n3), loaded by 5 pF |
| vcm | signal common mode (vdd/2), made in bias and exported for the driving stage |
| iref | 100 nA PTAT reference, flowing in from the supply side |
| t4..t0 | trim code, t0 the LSB, static CMOS levels (1 = vdd) |
| rng | range bit (0: 50 Hz, 1: 60 Hz) |
| vdd, vss | supply |

### Noise

The project's noise figure is the output noise from 0.5 to 100 Hz divided by the DC gain (noise
bench, code 16, the sweep's |H| at 0.5 Hz as the gain). We state it in two parts. The white part is
the floor of the technique (DR27): each conveyor copies its x-side pair's shot noise ten times and
adds that of its ten Z units, about 18 uV a conveyor at 1 nA and 10 MOhm, and that current is
pinned by K2's swing. The flicker part is the rest, and it is the larger one.

| corner | range | output | white | flicker | flicker share of the power |
|---|---|---|---|---|---|
| tt | 50 Hz | 139.4 uV | 79.3 uV | 114.6 uV | 68% |
| tt | 60 Hz | 125.5 uV | 73.7 uV | 101.6 uV | 66% |
| ss | 50 Hz | 143.0 uV | 77.4 uV | 120.3 uV | 71% |
| ss | 60 Hz | 128.5 uV | 72.4 uV | 106.1 uV | 68% |
| ff | 50 Hz | 157.8 uV | 92.9 uV | 127.5 uV | 65% |
| ff | 60 Hz | 142.1 uV | 86.0 uV | 113.2 uV | 63% |

The figures are from the CI run of commit b9231c8 (noise bench, drawn core extracted). The flicker
attempt of doc/failures.md 66 (the other conveyors' gp source units at 4x area) read 130.6 uV at tt
but was withdrawn.

The target is the white floor with flicker under a third of the power, 90 uV. It is missed at every
corner, and at ff, 50 Hz range, the white part alone is above it, so the drawn core is not redrawn
for flicker (signoff/pending).

The contributors are summed by block instance from each device's partial sources in ngspice's
integrated noise plot, referred to the output. PSP names them flicker (channel, and a second one for
the edge transistor, zero in this kit since swedge = 0), idid (the part of the channel thermal noise not correlated with
the gate), igig (the induced gate noise network, which carries the correlated rest of the channel
thermal noise into the drain), igs and igd (gate current shot noise), ibs and ibd (junctions), and
the thermal noise of the gate, bulk, well, junction and access resistors. Only the two flicker
sources and the resistors' 1/f parts are counted as flicker. At tt, 50 Hz range, flicker is 68% of
the power, idid 23% and igig 10%, and the rest is under 0.1%. The partial sources add up to
ngspice's total to better than 1e-6% in power, and the output spectrum integrated in trapezoids
reads 0.2% above that total.

| contributor (tt, 50 Hz range) | noise | white | flicker | share of the power |
|---|---|---|---|---|
| xf.xkl | 86.7 uV | 52.9 uV | 68.7 uV | 38.6% |
| xf.xk3 | 49.9 uV | 24.7 uV | 43.4 uV | 12.8% |
| xf.xk1 | 45.8 uV | 19.4 uV | 41.5 uV | 10.8% |
| xf.xzn | 41.0 uV | 17.3 uV | 37.2 uV | 8.6% |
| xf.xk2 | 37.2 uV | 24.7 uV | 27.8 uV | 7.1% |
| xf.xu3 | 32.0 uV | 24.2 uV | 20.9 uV | 5.2% |

The other OTAs give 1.3 to 1.6% each, bias 2.4%, the buffer 0.5% and the source resistor nothing
to speak of. At ss zneg moves up to third place, and at ff U3 moves up to fourth (signoff sim, noise
bench at tt, ss and ff, this tree). Note that a PSP device's own total in the output-referred plot
is not its noise (doc/failures.md 60), so the bench never reads it.

### The 27 C trim inside the decks

The ac, thd and power decks share no results with the trim bench, so each one trims again at 27 C
(benches/trim27.ngs) and prints the code it picked, which must equal the trim bench's. The rule is
the trim procedure's. Each sweep is linear, and the notch is the vertex of the least-squares
parabola through |H|^2 at the five points around the sampled minimum. How far that vertex moves when
the window grows to seven points is the fit's own error bound, and a sweep whose bound exceeds
0.025% of its notch is refused as too coarse. A sweep is also refused when it has fewer than 21
points or did not run whole, when |H| is not finite, when its minimum lies within three points of an
edge, and when another dip is as deep as the notch within the two fits' errors (twin minima).

The search is short, because every sweep costs an operating point of the whole filter. The first
code is swept wide (451 points over 0.6 to 1.5 times the target), then the code that the law
predicts from it (notch proportional to 58 + code), then single steps towards the target. Codes
after the first get a narrow sweep (121 points over +/-3% around the law's estimate), and a narrow
sweep that is refused is swept again wide before its code is dropped. A dropped code stays dropped.
Every code measured is kept in a table by code, and after each sweep the notch must rise strictly
with code over all of them, or the code law is refused and the deck prints no code. The trim ends
when no code is left to sweep between the closest codes below and above the target. The code picked
is the one closest to the target among every code measured, ties to the lower, so the order of the
sweeps cannot change it.

At tt the search takes two sweeps a range, and the grids keep a wide margin to the bound (`signoff
sim signoff/wallhum-notch.toml ac --corner tt --samples 0`, run /work/runs/hA/hA_ac, cmult_l
extracted; the thd and power decks read the same).

| sweep (tt, 1.2 V, 27 C) | points | step | bound |
|---|---|---|---|
| code 16, 50 Hz range, wide | 451 | 0.2% of the target | 0.0071% |
| code 17, 50 Hz range, narrow | 121 | 0.05% | 0.00045% |
| code 16, 60 Hz range, wide | 451 | 0.2% of the target | 0.0071% |
| code 17, 60 Hz range, narrow | 121 | 0.05% | 0.00045% |

The bound grows as the square of the step over the notch, so the wide grid is coarsest for a notch
at 0.6 times the target: 0.0183% on the ideal ladder (tests/test_deck_steps.py). The wide grid at
half its points would read 0.028% and be refused. The ac bench's own notch sweep (benches/acmeas.ngs,
301 points over +/-3%) reads 0.00007% there.

## ccii

The conveyor is a CCII+ with ten Z+ units. A folded-cascode first stage (NMOS pair XM1/XM2, PMOS fold
XP3/XP4 with cascodes XP5/XP6, NMOS cascode mirror XN7 to XN10) drives o1. o1 drives XPb, whose
current sets the gate line gn through the diode XNG. gn drives the x-side NMOS sink XNX0 and every
copy of it, while the PMOS sources sit on the static line gp (1 nA a unit). The follower's feedback
input xfb (the M2 gate) is a port: the filter joins it to x through a 0 V probe (Vlb1 to Vlb3, Vlbl in
spice/filter.sp), where the loop bench breaks each loop. The block holds no ideal element. The Z array copies the x-side pair on the same gate and cascode lines,
so signal and standing currents copy alike and I_z = +10 I_x. It draws about 136 nA at tt,
the 10 nA ib included (conveyor bench).

| port | description |
|---|---|
| y | follower input, high impedance |
| x | follower output and current input |
| xfb | follower feedback input (M2 gate), joined to x outside |
| z | ten Z+ units, I_z = +10 I_x, both currents taken into the pins |
| gn | signal gate line of the NMOS sinks (x side, Z units, zneg's copies) |
| gp | static gate line of the PMOS sources |
| cn1, cn2, cp | cascode lines of the output units |
| nb | bias-mirror gate line |
| ib | 10 nA PTAT line from bias, into a stacked NMOS diode |
| vdd, vss | supply |

Parameter: lt, the length of the I_t unit that sets R_t (default 10u, the drawn core; 15u in K1 to K3).

gn, gp, cn1, cn2, cp and nb are ports because zneg must copy K2's output pair on exactly the same
lines. They are left open in K1, K3 and KL.

### The multiplier loop

The follower is two integrators with a zero. C_c (3 pF) at o1 reaches vdd through two stacked PMOS
diodes XPT1/XPT2 at I_t, so R_t = 2 n U_T / I_t. I_t is one NMOS unit on nb (XMLt), so it tracks ib
and R_t stays flat over temperature; the unit's length is the block's one parameter, lt. Above the
zero the first stage's gain is gm1 R_t, and R_t with the capacitance at o1 and t makes the next pole.
The drawn core puts about 100 fF on gn, 45 fF on o1 (its coupling to gn included) and 32 fF on t
(C_c's bottom plate). With R_t at 28 MOhm that pole fell near 50 kHz, and KL's margin in place fell
from 67 deg on the schematic to 33 deg on the extracted core (doc/failures.md 53), so the drawn core
has lt = 10u: I_t about 5 nA, R_t about 14 MOhm, zero near 4 kHz. K1, K2 and K3 cross unity through
the ladder near 1.3 kHz, where that zero comes too late: they fell to 42 deg at ff (doc/failures.md
55), so they have lt = 15u: R_t about 21 MOhm, zero near 2.5 kHz, which also keeps the multiplied
capacitor's loss under 0.1 deg at the ff crossings (entry 51).

The load at x is what sets the loop, and it is not C'. With the node n free, the Z copies make n
follow x, and the follower sees

    Z_x = (Y_n + 11 s C') / (Y_n s (C' + C_x) + s^2 C' C_x)

which is 1/(s C') only when n is held. When n floats it tends to 11 / (s (C_n + C_x)), a load about
a hundred times lighter, and the first cut's loop (tuned for 25 pF) crossed over near 600 kHz and
oscillated in the filter (DR29). A 10 pF cap_cmim from x to vss in K1, K3 and KL bounds that load.
x is a virtual ground, so the current in that capacitor is only the follower's error. K2 may not
load x2 to ground (DR3), so it gets 2 pF from x2 to its own input n3 instead, which carries only
the tracking error x2 - n3.

| loop (conveyor and loop benches, tt, code 0, 50 Hz range) | phase margin | gain margin | crossover |
|---|---|---|---|
| one K1-type multiplier (lt = 15u), n to vcm through 10 MOhm | 77 deg | 21.6 dB | 19 kHz |
| K1 in place | 68 deg | 23.6 dB | 1.4 kHz and above |
| K2 in place | 67 deg | 20.5 dB | 1.3 kHz and above |
| K3 in place | 69 deg | 24.1 dB | 1.4 kHz and above |
| KL in place, drawn core extracted | 54 deg | 16.0 dB | 14 kHz |

The least over the 20 loops of each corner: 54.3 deg and 16.0 dB at tt, 54.0 deg and 15.6 dB at ss,
55.0 deg and 19.6 dB at ff, each KL's (loop bench, signoff sim, drawn core extracted, the other blocks
from their schematics with the wire loads of spice/wires.sp).

K1, K2 and K3 in place cross unity three times: once near 1.4 kHz, where the ladder's nodes still
look like the held case, and twice more above. The margin given is the least over the crossings
above 600 Hz. These figures are from `signoff sim` runs of the conveyor and loop benches on this
commit's sizes, schematic except KL.

With n held (the conveyor bench's gain and loss cases) the same loop has little margin, because the
load is then 25 pF. That case never occurs in the filter, and the bench only uses it in AC.

### Stack table

First cut at ss, 1.08 V, 0 C, y = x = z at vcm - 75 mV / + 75 mV (0.465 / 0.615 V), vds (vdsat) in
mV, names without the leading X. The bias leg of the zero resistor (mc_t, mlt) changed since, and
its two chain devices sit in triode by design. Composite bottoms XPS, XNS and XNSE are in triode by
design, and diodes XND and XNE sit at vds = vgs. At z = 0.425 V (vcm - 40 mV - 75 mV) the NMOS stack
has 0.425 V for three devices: XNX2 gets about 135 mV (vdsat + 37 mV), XNX0 and XNX1 sit at
vdsat + 46 mV.

      mb0c    212( 99)  212( 99)     pg_0    310( 93)  310( 93)     n9      213( 98)  211( 98)
      mb0_0   193( 99)  193( 99)     ps      230(165)  230(165)     n7      305(124)  302(122)
      mb0_1   193( 99)  193( 99)     pd      347( 93)  347( 93)     n8      306(124)  303(122)
      mt_0    276( 99)  407( 99)     nd0     114( 98)  114( 98)     n10     235( 98)  238( 98)
      mc_t    175( 97)  175( 97)     nd1     114( 98)  114( 98)     pb      928(143)  928(143)
      mlt_0   186( 97)  186( 97)     ns      144(113)  144(113)     ng      152( 98)  152( 98)
      mc_vbp  530( 98)  530( 98)     ne0     132( 98)  132( 98)     pt1     295( 99)  295( 99)
      ml_vbp  192( 99)  192( 99)     ne1     132( 98)  132( 98)     pt2     344( 99)  344( 99)
      mc_gp   577( 98)  577( 98)     nse     144(120)  144(120)     px0     247( 93)  247( 93)
      ml_gp   192( 99)  192( 99)     m1      576( 98)  445( 98)     px1     368( 93)  218( 93)
      mc_cp   315(100)  315(100)     m2      576( 98)  445( 98)     nx2     175( 98)  320( 98)
      ml_cp   188(100)  188(100)     p3_0    227( 95)  229( 95)     nx1     144( 98)  149( 98)
      pb1     358( 95)  358( 95)     p4_0    227( 95)  229( 95)     nx0     145( 98)  145( 98)
      pb5     822( 95)  822( 95)     p5      334( 93)  338( 93)
      pb6     661( 95)  661( 95)     p6      312( 93)  310( 93)

## cmult_l

cmult_l is KL, the conveyor with its 24.56 pF C_L' at the gyrator node nl, and the block that will be
drawn. Its ports are n (nl, the top plates and z), y (vcm), x (the bottom plates of C_L' and the
10 pF x load, a virtual ground), xfb (the follower's M2 gate), ib, vdd and vss. The filter joins x to
xfb through its probe Vlbl, so the loop bench breaks KL's loop on the drawn core as on the schematic.
n sees 11 C_L' = 270.2 pF.

## zneg

zneg holds the eleven Z- units of K2. It copies K2's x-side current eleven times with inverted sign
into n3, so that I_zn = -11 I_x. It draws about 60 nA at tt (67 nA at ss).

| Port | Connects to | Notes |
|---|---|---|
| gn | K2 ccii gn | signal gate line of the x-side NMOS sink |
| gp | K2 ccii gp | standing gate line of the x-side PMOS source |
| zn | n3 | output, I_zn = -11 I_x |
| vdd, vss | supplies | |
| cn1, cn2 | K2 ccii cn1, cn2 | NMOS cascode lines, so that the copies sit at the x-side sink's own bottom vds (NMOS gds/ID is 0.55 /V) |
| cp | K2 ccii cp | PMOS cascode line |
| nb | K2 ccii nb | bias-mirror line for the X sinks |

The block has no NMOS diode, because a low-Vt NMOS diode at 1 nA is in triode at ff. Node pd is
sunk by A, eleven copies of the x-side sink that carry 11 (I2 + I_x), and by X, ten nb units of
about 1.2 nA each (about 12 nA). It is fed by P, eleven copies of the x-side source (11 I2), and by
the PMOS diode bank XPI. The bank therefore carries D = A - P + X = X + 11 I_x, and XPO copies it
into zn. An identical X (XNY) also sinks from zn, so I_zn = X - D = -11 I_x. X only has to keep D
above zero for I_x down to -1 nA, and K2 peaks at about 0.8 nA.

The signal runs from gn through the eleven NMOS copies and the PMOS mirror into zn. The mirror pole
gm/C(pd) sits near 60 kHz.

Every group is a cascoded stack of identical units on the same nets, so each is written as one
stack with m on every device. The middle nodes of the units merge. The ratios stay ratios of
identical units: 11 A : 11 P : 11 XPI : 11 XPO, and 10 X at pd against 10 X at zn. The block went
from 159 devices (eleven units of nine devices and twenty X units of three) to 15 devices.

The block carries no operating-point guesses. Guesses at the X-sink stack nodes taken at tt left
the matrix singular at ss, 1.08 V (code 23), and the filter's operating point fell back to a
transient one.

Stack at ss, 1.08 V, 0 C, from an operating point of the K2 ccii with zneg (schematic, merged
netlist), y, z and zn held at vcm -75 mV and +75 mV, x open. Each entry is vds (vdsat) in mV, for
zn at -75 / +75 mV.

| Device | Role | -75 mV | +75 mV |
|---|---|---|---|
| XNC0 | A sink | 145 (98) | 145 (98) |
| XNC1 | A first cascode | 152 (98) | 152 (98) |
| XNC2 | A second cascode | 400 (98) | 400 (98) |
| XPC0 | P source | 247 (93) | 247 (93) |
| XPC1 | P cascode | 136 (93) | 136 (93) |
| XPI0 | mirror input | 221 (98) | 221 (98) |
| XPI1 | mirror input cascode | 161 (93) | 161 (93) |
| XPO0 | mirror output | 222 (98) | 221 (98) |
| XPO1 | mirror output cascode | 393 (93) | 244 (93) |
| XNX0 | X at pd | 148 (101) | 148 (101) |
| XNX1 | X at pd, first cascode | 152 (98) | 152 (98) |
| XNX2 | X at pd, second cascode | 397 (98) | 397 (98) |
| XNY0 | X at zn | 148 (101) | 148 (101) |
| XNY1 | X at zn, first cascode | 145 (98) | 150 (98) |
| XNY2 | X at zn, second cascode | 172 (98) | 317 (98) |

The least margin, vds - vdsat, is 43 mV, on the P cascode XPC1.

## ota

The OTA is one ladder resistor of the filter. Its output current is +gm (v(inp) - v(inn)), with
gm = 50 nS at ib = 10 nA (27 C). gm is proportional to ib, which the bias block delivers as a PTAT
current trimmed by the notch code. The filter uses eleven of them.

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode at vcm |
| out | output | current output, held near vcm by the ladder node |
| ib | input | bias current from the bias block, flowing into the pin |
| vdd, vss | supply | 1.08 to 1.32 V |

### Topology

NMOS source followers (MNF1, MNF2, bulk at vss) shift both inputs down by 0.22 to 0.27 V into the
common-mode window of the PMOS pairs at ss, 1.08 V. Their gain of about 0.85 is part of the signal
attenuation. The input stage is a multi-tanh triplet of PMOS pairs. Every input device has a
diode-connected PMOS of the same unit in its source, and each pair sits in its own n-well at its
tail node, so the tanh is widened by n(n + 1). The outer pairs are 11:1 units and crossed, which
offsets them by ln(11)/2 in tanh units, and the centre pair is 4:4. With tails of 6:6:4 units the
cubic term cancels and gm stays flat within 0.3 to 0.8% over +/-100 mV at every corner.

The pairs fold into NMOS sinks (5 units a side) with narrow, long common-gate devices MNCP and MNCN,
loaded by a stacked-diode PMOS cascode mirror (wide mirror devices, narrow cascodes). The common-gate
line vbn is the VSG of a PMOS diode (MPVD), so the fold nodes sit at VT(p) - VT(n) plus a constant
and track over corners: 0.21, 0.20 and 0.17 V at ss, tt and ff. An NMOS diode stack moved them from
0.25 to 0.11 V. The output resistance is ro of the sink times the gain of MNCN, about 20 GOhm at
tt and ss and 16 GOhm at ff. At ff, 70 C about a third of the output conductance is drain leakage
(gate-edge junction and gate tunnelling), which is why the cascodes are narrow.

There is no attenuating current mirror: the followers and the offset outer pairs (sech^2 of about
0.3) provide the attenuation, and the tails total 1.67 ib. The block has no feedback loop inside.

Every ratio is a ratio of identical units: NMOS 1/40 for each copy of ib (MNB, MNR, the fold sinks,
and the follower sinks at two units' width), PMOS 2/8 for the reference and the tails, PMOS 2/4 for
the pair devices and their diodes. The kit's current per um rises about 3x from W = 1 to 20 um at
fixed W/L, and the NMOS VT moves with L by corner, so a copy is only exact in the same unit.
Identical units on the same nets are written as one kit device with m, which keeps their
statistical spread in VT and mobility. Devices that set no ratio (MNBC, MNRC, MNS1/2, MPV) are
single devices.

The supply current is 62 nA at ib = 12 nA, tt (ib itself not counted). The ib pin sits at 0.26 V
(tt), 0.36 V (ss, 0 C) and 0.14 V (ff, 70 C).

### Stack table

From benches/ota.sp at ss, 1.08 V, 0 C, ib = 13.1 nA (code 31, 60 Hz range, PTAT), all pins at
vcm = 0.54 V, run with signoff sim on the schematic. The current is that of the whole device
(all m units), and each matched twin reads alike.

| device | W/L (um) | m | vds (mV) | vdsat (mV) | id (nA) | diode |
|---|---|---|---|---|---|---|
| MNB | 1/40 | 4 | 197 | 101 | 13.10 | yes |
| MNBC | 6/40 | 1 | 184 | 100 | 13.10 | yes |
| MNR | 1/40 | 5 | 187 | 101 | 16.30 | |
| MNRC | 5/40 | 1 | 578 | 101 | 16.30 | |
| MPB | 2/8 | 12 | 316 | 93 | 16.30 | yes |
| MPT1, MPT2 | 2/8 | 6 | 220 | 93 | 8.14 | |
| MPT3 | 2/8 | 4 | 220 | 93 | 5.43 | |
| MNF1, MNF2 | 0.35/14 | 1 | 824 | 105 | 8.28 | |
| MNS1, MNS2 | 2/40 | 1 | 256 | 102 | 8.28 | |
| MI1P, MI2N | 2/4 | 11 | 367 | 92 | 7.46 | |
| MI1N, MI2P | 2/4 | 1 | 366 | 92 | 0.68 | |
| MI3P, MI3N | 2/4 | 4 | 367 | 92 | 2.71 | |
| MD1P, MD2N | 2/4 | 11 | 277 | 92 | 7.46 | yes |
| MD1N, MD2P | 2/4 | 1 | 277 | 92 | 0.68 | yes |
| MD3P, MD3N | 2/4 | 4 | 277 | 92 | 2.71 | yes |
| MNFP, MNFN | 1/40 | 5 | 216 | 101 | 16.50 | |
| MNCP | 0.5/40 | 1 | 236 | 109 | 5.65 | |
| MNCN | 0.5/40 | 1 | 323 | 109 | 5.66 | |
| MPV | 4/8 | 1 | 589 | 93 | 2.59 | |
| MPVD | 0.2/40 | 1 | 491 | 126 | 2.58 | yes |
| MPM1 | 12/4 | 1 | 290 | 92 | 5.65 | yes |
| MPM1C | 2/4 | 1 | 338 | 94 | 5.65 | yes |
| MPM2 | 12/4 | 1 | 290 | 92 | 5.65 | |
| MPM2C | 2/4 | 1 | 250 | 94 | 5.65 | |

Over the 8 pin cases (inp, inn and out each at vcm +/- 75 mV) the least vds - vdsat of a non-diode
device is 61 mV, on the tails MPT with the inputs at vcm + 75 mV. MPM2C has about 85 mV at
out = vcm + 75 mV, and the diodes keep at least 83 mV. Note that the 50 mV rule holds at ss only for
vcm within about 10 mV of vdd/2. With vcm moved by +40 or -40 mV the least margin falls to 22 mV
(MPM2C) or 40 mV (MNCN).

### Device count

The first cut had 136 devices and the unit-per-instance netlist 125. With identical parallel units
merged into kit devices with m, the block has 34 devices, which every bench figure confirms at tt,
ss and ff.

### Input offset

The bench prints offset_mv, the differential input that nulls the output current with the output
held at vcm, taken from the first operating point and gm at zero input. Over 300 mismatch samples at
tt its sigma is 4.87 mV, above the 3 mV budget (the unmerged netlist read 4.21 mV, because the kit
draws dw once for a merged device). A sensitivity run, 1 mV of VT on each device in turn, gives the
offset per mV of VT and, with the kit's mismatch coefficients, the share of the variance:

| devices | offset per mV of VT | gate area (um2 each) | share |
|---|---|---|---|
| MNFP, MNFN (fold sinks) | 6.95 mV | 200 | 47% |
| MNF1, MNF2 (followers) | 1.00 mV | 4.9 | 34% |
| MPM1, MPM2 (mirror) | 2.9 mV | 48 | 9% |
| MPT1, MPT2 (outer tails) | 3.13 mV | 96 | 5% |
| MNS1, MNS2 (follower sinks) | 1.08 mV | 80 | 2% |

The fold sinks weigh heavily because their 12.5 nA is referred to the input through gm = 50 nS.
With every NMOS copy unit at 2/80 instead of 1/40 and the followers at 1.4/56, a trial read
2.82 mV over 300 samples, but the higher follower output took 27 mV from the tails' headroom at ss,
so the followers need retuning before that sizing can land.

## bias

The bias block turns the 100 nA PTAT reference into the eleven trimmed OTA currents, five untrimmed
10 nA lines for the conveyors and the buffer, and the common-mode voltage vcm. It is built from
current mirrors only. There is no amplifier loop in it, so it needs no loop probe.

| Pin | Direction | Function |
|---|---|---|
| iref | in | 100 nA PTAT reference, fed from vdd into the pin; its NMOS diode stack is in the block |
| t0 to t4 | in | trim code, static CMOS levels (1 = vdd), t0 the LSB |
| rng | in | range bit, 1 selects the 60 Hz range (OTA currents x 6/5) |
| ibo1 to ibo11 | out | OTA currents, sourced into each OTA's own NMOS diode (pin at 0.1 to 0.4 V) |
| ibk1 to ibk4, ibb | out | conveyor and buffer currents, 10.0 nA each, untrimmed, PTAT |
| vcm | out | vdd/2, about 5 MOhm, loaded by gates only and decoupled in spice/filter.sp |
| vdd, vss | supply | |

The OTA current follows I = I_lsb (58 + code), times 6/5 at rng = 1. It is 10.0 nA at code 16,
rng 0 and 27 C. It rises a little faster than the PTAT reference, so that the trimmed notch holds
over temperature (see Temperature below). The conveyor and buffer lines stay PTAT.

### Topology

The reference current flows into MR, 50 NMOS sub-units of 2 nA. MND (5 sub-units, 10 nA) feeds the
DAC reference MPD, 76 PMOS units. The DAC legs copy MPD with 58 fixed units and switched legs of 1, 2,
4, 8 and 16 units, and each switched leg reaches the sum node nsum through an NMOS switch gated by t0
to t4. The DAC current goes into MNM (7 units of 0.15/75), and MNO (5 shorter units of 0.15/44) copies
it into the OTA master MPM (6 PMOS units) at a ratio of 1.04 at tt, with a sixth MNO unit switched
in at rng = 1. Each of the eleven outputs is a copy of
6 units. MNK (5 sub-units) feeds the untrimmed master MPK, which is copied 1:1 into ibk1 to ibk4 and
ibb. vcm comes from four identical PMOS diodes in series, each in its own n-well with its bulk on its
source, so each drops exactly vdd/4 and no start-up circuit is needed.

Every mirror is a stacked cascode (diode and cascode diode at equal density), so mirror and copy sit
at the same vds, and every output is cascoded. MNM and MNO are the one exception: MNMC has 8 units
against MNM's 7, so no sits about 15 mV under nm (see Temperature). The PMOS cascodes sit in their own n-wells with bulk on
source. This gives 64 mV less vsg at ss and keeps their gate-drain leakage inside the device.

The code ratios rest only on counts of identical PMOS DAC units: code 0 gives 58/74 = 0.784 and code
31 gives 89/74 = 1.203. The range ratio rests on 6 against 5 identical MNO units at one vds. MPD
has 76 units rather than 74 because the trimmed path gains 2.7% at tt (MNO against MNM, less the
NMOS pair vds and the PMOS gate leakage), and I_lsb = 10 nA/76 restores 10.0 nA at code 16.

The switches are short, because gate leakage is about 0.1 nA/um2 at 1 V, ff and 70 C. Every switch
that is off sits at vgs <= -0.2 V, because a low-Vt NMOS leaks nanoamperes at vgs = 0 when hot. The
DAC switch gets this from its source on nsum (an off leg floats up to vdd). The range switch gets it
from its source on pmc, with a PMOS pull-up that feeds sub-unit 6 while rng = 0.

### Sizes

Sizes come from sizing/bias.py.

| Unit | W / L (um) | Current | Reason |
|---|---|---|---|
| NMOS sub-unit (MR, MND, MNK) | 0.4 / 80 | 2 nA | vgs 0.17 V at tt |
| NMOS diode unit (MNM) | 0.15 / 75 | 1.1 to 1.7 nA | dense, for vds at ff |
| NMOS copy unit (MNO) | 0.15 / 44 | 1.6 to 2.4 nA | shorter than MNM's unit: the copy ratio rises with temperature |
| NMOS cascode unit | 0.15 / 30 | one a sub-unit | same density as the sub-unit; MNMC has one unit more than MNM |
| PMOS DAC unit | 0.5 / 20 | 132 pA | 2.2% sigma a unit, 0.1% on the code 31/16 ratio |
| PMOS DAC cascode unit | 0.15 / 0.5 | one a DAC unit | 20x the unit's W/L |
| PMOS OTA unit | 8 / 10 | 1.67 nA | six an output (480 um2) give 0.31% sigma against 0.5% asked |
| line unit (MPK, ibk, ibb) | 6 / 3 | 10 nA | cascode 1.5 / 0.5 in its own n-well |

### Merged devices

Identical parallel units on the same nets are written as one kit device with m. The block went from
353 to 73 devices. Units on different nets stay apart. Each DAC leg is one device with its unit count
as m (m = 58, 1, 2, 4, 8 and 16, and the same m on its cascode), and the sixth MNO sub-unit stays a
leg of its own beside the five merged ones (m = 5). The bias bench at tt fell from 140 to 23 CPU
seconds. Its currents moved by at most 0.2% (i16_na 10.006 to 9.987 nA at tt), its code ratios
by at most 0.0018 and its headroom figures by at most 0.1 mV. The ratio moves are smaller than the
scatter of the unmerged deck's code steps (1.02% to 1.83% at ff, against 1.07% to 1.71% merged).

### Current

At 27 C, code 16 and rng 0 the block draws 305 nA, the 100 nA reference included (iref 100, MND 10,
DAC 10, MNO 10 plus 2 in the pull-up, MNK 10, OTA outputs 11 x 10, lines 5 x 10, vcm 4). At code 31
and rng 1 it draws 360 nA, and 448 nA at ff and 70 C.

### Temperature

The trim is made at 27 C and held from 0 to 70 C, so the notch moves with the OTA's gm over
temperature. On an exact PTAT ib one OTA unit's gm moves by +1.3% at 0 C and by -2.8% at 70 C at tt
(-2.6% at ss). Its subthreshold slope factor n rises with temperature, and gm/ID goes as 1/(n Ut).
The capacitors (3.6 ppm/K) and the conveyors' gains (under 0.1% from 27 to 70 C) add little. With a
PTAT OTA current the notch therefore drifted by +1.2% at 0 C and -2.5% at 70 C at tt and ss.

The block cancels most of this in the MNM to MNO copy. In weak inversion the copy ratio goes as
exp(-dVT/(n Ut)). A 0.15/44 unit sits about 5 mV higher in threshold than a 0.15/75 unit (more at
ss, less at ff), so its share grows as Ut grows. The OTA current then moves by -1.7% at 0 C and
+1.8% at 70 C against PTAT at tt. We keep the width at the minimum and change only the length,
because the threshold's width dependence in this kit changes sign between the process corners.

The ff corner behaves differently at 70 C. There the NMOS mirrors of this block and of every OTA run
at vgs of about 3 to 4 Ut, and a copy at a higher vds than its diode carries more current. With the
earlier equal-density stacks this block's OTA current came out 2.6% over PTAT at ff, 70 C (0.2% at
tt), and the OTA's own gm fell only 0.5% there, so the notch rose at both ends at ff (+0.9% at 0 C,
+2.8% at 70 C). MNMC therefore has one unit more than MNM, so no sits about 15 mV under nm and MNO
gives back most of that gain. At tt and ss, where the mirrors sit at 5 Ut or more, this costs under
0.3%.

`python3 sizing/bias.py --temperature` prints the OTA current against PTAT, the OTA's own gm drift
and their product at each process. The notch drift with the 27 C code held, from the trim bench
(drawn core extracted), is given below beside the drift with the earlier PTAT OTA current (CI run of
commit 454696b).

| Process | 0 C, 50 / 60 Hz | 70 C, 50 / 60 Hz | PTAT OTA current, 0 C | PTAT OTA current, 70 C |
|---|---|---|---|---|
| tt, 1.2 V | -0.38 / -0.34% | -1.05 / -1.05% | +1.21 / +1.22% | -2.54 / -2.58% |
| ss, 1.08 V | -0.90 / -0.86% | +0.34 / +0.43% | +1.24 / +1.24% | -2.41 / -2.33% |
| ff, 1.32 V | +1.17 / +1.23% | +1.39 / +0.48% | +0.90 / +0.94% | +2.77 / +1.80% |

The design target of 1.1% is met at tt and ss. At ff the notch is still high at both ends. No
monotonic change of the OTA current with temperature can cancel that. At 70 C, 0.7 to 0.9% of it in
the 50 Hz range is not in the OTA's gm at all.

The same threshold step moves the OTA current at 27 C with process, to -4.7% at ss and +2.4% at ff
against tt (+0.8% and -1.1% before), so the trim codes move too. At ss, 1.08 V, code 31 now reaches
+4.5% over the target (+9.1% before), and at ff, 1.32 V, code 0 reaches -11.4% (-13.5% before).

### Stack

The table holds vds and vdsat in mV at ss, 1.08 V, 0 C, code 31, rng 1 (DR5), from benches/bias.sp
at ss (signoff sim, schematic). Every device in a current path has vds >= vdsat + 50 mV.

| Device | vds / vdsat | Cascode | vds / vdsat |
|---|---|---|---|
| MR | 225 / 107 | MRC | 275 / 107 |
| MND | 225 / 107 | MNDC | 262 / 107 |
| MNK | 225 / 107 | MNKC | 222 / 107 |
| MNM | 280 / 125 | MNMC | 289 / 109 |
| MNO | 279 / 125 | MNOC | 192 / 109 |
| MNO6 | 279 / 125 | MNO6C | 192 / 109 |
| MPD | 311 / 93 | MPDC | 282 / 99 |
| MDF (fixed leg) | 311 / 93 | MDFC | 200 / 99 |
| MD0 (t0 leg) | 311 / 93 | MD0C | 199 / 99 |
| MD4 (t4 leg) | 311 / 93 | MD4C | 195 / 99 |
| MPM | 299 / 92 | MPMC | 310 / 95 |
| MO1 (OTA output) | 299 / 92 | MO1C | 588 / 95 |
| MPK | 315 / 93 | MPKC | 318 / 95 |
| MK1 (ibk line) | 315 / 93 | MK1C | 583 / 95 |
| XV1 to XV4 (vcm) | 270 / 92 | | |

### Monotonicity

The bench prints min_step_pct, the least step between neighbouring codes in either range as a
percentage of the code 16, rng 0 current. One LSB is about 1.35%. The least step is 1.38% at tt.
It was 1.32% at ss and 1.07% at ff before the MNO copy units were shortened. At ff the steps into codes 8, 16 and 24 are about 0.2 LSB short, and
the row's 0.5% leaves room for that. The planted fault tests/faults/bias_bits_swapped.patch swaps t2
and t3 and must fail this row.

## buffer

The output buffer is a two-stage Miller-compensated amplifier in unity gain. It follows n3 and drives
the 5 pF output load. It draws 176 nA at tt, 148 nA at ss and 257 nA at ff, 70 C (buffer bench,
signoff sim, this commit; 390 and 578 nA at tt and ff before the change below).

| Port | Connects to | Notes |
|---|---|---|
| inp | n3 | vcm +/-75 mV, 0.43 to 0.78 V over the corners with vcm +/-40 mV |
| out | output pin | follows inp, 5 pF load |
| ib | bias ibb | 10 nA PTAT into this pin, sunk by the block's own NMOS diode MB |
| vdd, vss | supplies | |

The first stage is an NMOS pair (M1 on outfb, M2 on inp) in weak inversion with a PMOS mirror
M3/M4 and an NMOS tail MT. The second stage is the PMOS common source M6 with the NMOS sink M7.
Cc runs from out to y through Rz. out is fed back to M1's gate through the 0 V loop-break probe Vlb.

The tail is 4 copies of MB's unit (2/4) and the sink 8, about 55 and 110 nA at tt; their vds lies
above MB's, which adds about 35% at tt through NMOS DIBL. M6 is four units of M3 (8/8), since it
carries four times M3's current (8 sink units against 2 a side) and a single wider PMOS has a
higher VT in this kit: as one 33/8 device it left 1.0 mV of systematic offset, as four units 0.04.

The tail was 14 units and the sink 14 until the start-up bench's run time was traced to the step
its power-up may take (doc/failures.md 59): a twentieth of the fastest loop's period, and the
buffer's loop, at 76 kHz at ff in the filter, was the fastest by five times; the conveyors' loops
cross at 16 kHz at most. The buffer needs none of that bandwidth (it follows a node that moves
below 100 Hz), so its first stage now runs at 4 units: gm1 = 0.87 uS a side, and the loop crosses
at gm1/(2 pi Cc) = 0.87 uS / (2 pi 8 pF) = 17 kHz. The output pole gm6/(2 pi 5 pF) is near 100 kHz.
Rz = 300 kOhm is about 1/gm6 at tt, so the zero stays above 280 kHz at every corner (in the right
half plane at ss, 2.7 deg at the crossing). The buffer bench reads a 16.4 kHz crossover with 78.6
deg of phase margin at tt, 13.5 kHz and 84.5 deg at ss, 24.0 kHz and 73.1 deg at ff (signoff sim,
this commit). The supply current fell by 214 nA at tt (0.26 uW). What it costs: the white input
noise rises from about 130 to 216 nV/rtHz (sizing/buffer.py; the bench reads 279 against 174
nV/rtHz at 1 kHz and 1.32 against 1.16 uV/rtHz at 10 Hz), a few uV at the output over the band
against its 154 uV.

The pair has a large area (80 um2 a side) for flicker noise and offset. The mirror runs at a lower
gm/ID than the pair, so that its current noise adds less.

The input offset is 1.01 mV sigma over 20 mismatch samples at tt (0.98 mV with the 14-unit tail),
against the 3 mV budget. The pair dominates it. From the kit's mismatch coefficients the pair alone
gives 0.62 mV and the mirror, referred through gm3/gm1, adds 0.29 mV (0.68 mV together); the tail,
sink and bias diode add almost nothing (100 samples with their mismatch switched off read 0.73 mV,
first cut).

The tail units, the sink units and M6's units are each on the same nets, so each group is written as
one device with m. The block has 8 MOS devices, Rz, Cc and Vlb.

Stack at ss, 1.08 V, 0 C, from an operating point of the buffer alone in unity gain (schematic,
merged netlist, ib 9.1 nA PTAT, 5 pF load), inp at vcm -75 mV and +75 mV. Each entry is vds
(vdsat) in mV, PMOS as magnitudes, with the device's current (a hand deck on the ss corner's model
cards, /work/runs/bufstack/stack_ss.sp, run on this commit's spice/buffer.sp).

| Device | Role | -75 mV | +75 mV | current (nA) |
|---|---|---|---|---|
| MB | bias diode | 182 (98) | 182 (98) | 9.1 |
| MT | tail, 4 units | 340 (98) | 471 (98) | 41.6 / 45.7 |
| M1 | pair, outfb | 382 (98) | 248 (98) | 20.8 / 22.8 |
| M2 | pair, inp | 379 (98) | 245 (98) | 20.8 / 22.8 |
| M3 | mirror diode | 358 (95) | 361 (95) | 20.8 / 22.8 |
| M4 | mirror output | 361 (95) | 364 (95) | 20.8 / 22.8 |
| M6 | second stage, 4 units | 615 (95) | 465 (95) | 91.0 / 99.6 |
| M7 | sink, 8 units | 465 (98) | 615 (98) | 91.0 / 99.6 |

Every device has at least 148 mV above its vdsat, the pair at the high input. The offset of the
schematic in unity gain is -0.06 and -0.08 mV at the two inputs.

## model

model/wallhum_notch.va is the ladder's node equations of the filter section, with each block reduced
to the parameters below. model/bench.py (the `model` command bench) fills them at the run's corner
from block simulations, never from the filter, and then compares the model's notch with the
transistors' at codes 0, 16 and 31 in both ranges. The blocks run on the bias block's own lines,
fed by the fixture's 100 nA PTAT reference, and every held pin sits on a buffered copy of vcm.

| parameter | what it is | how it is measured |
|---|---|---|
| gm | one OTA unit's transconductance at the code and range | ten units on ibo1 to ibo10, AC input at 55 Hz, outputs held at vcm, mean of the ten; every code in both ranges |
| go | one unit's output conductance | unit 11, AC on its held output |
| c1, c2, c3, cl | C' of each group of four cap_cmim | measured in the deck at the corner's cap models, not read from the netlist |
| cn1, cnl, cn3 | wire and plate loads on the ladder nodes | read from spice/wires.sp (284, 30 and 139 fF) |
| alpha1, alpha3, alpha2p | Z+ current gain of ccii lt=15u | x driven by an AC current at 55 Hz, y and z held at vcm |
| alpha2n | zneg's Z- gain on K2's lines | as alpha2p, at zneg's output |
| alphal | KL's gain, the drawn core cmult_l | its capacitance at n in place (n driven, 30 to 90 Hz) over cl, minus one, taken at each case's notch |
| gz1, gz3, gz2p, gz2n | Z output conductance | AC on z with x open |
| gzl | KL's loss conductance | real part of n's admittance in place at 55 Hz |
| ce2 | K2's x-node capacitance not copied (DR12) | y driven with x open, I_z / (-alpha s v_x), plus the 110 fF of wire and plate load on x2 |

KL's gain is not flat. The drawn core's loop (lt = 10u) peaks, and the gain rises as f^2 from 10.012
at 39 Hz to 10.040 at 72 Hz (tt). Its n also carries the drawn core's own extracted loads. So the
bench runs the model once with the 55 Hz current gain, then again with the in-place capacitance at
that pass's notch. K2's ce2 does not move the notch, because its current is proportional to v(n3),
which is nulled there, and the OTAs' go moves it by under 0.001%. Both are kept for the response
around the notch.

Every notch is found by trim.procedure.find_notch on the trim bench's grid (1,000 points a decade,
0.55 to 1.7 times the range's target). The figures below come from `signoff sim
signoff/wallhum-notch.toml model --corner C --samples 0` (runs /work/runs/model_tt, model_ss and
model_ff, cmult_l extracted, the other blocks schematic).

| figure | tt | ss | ff |
|---|---|---|---|
| gm, code 16, 50 / 60 Hz (nS) | 50.08 / 60.02 | 50.75 / 60.79 | 50.75 / 60.34 |
| go, code 16, 60 Hz (pS) | 44.4 | 43.8 | 83.1 |
| alpha1 = alpha3 = alpha2p | 10.00001 | 10.00001 | 9.99996 |
| alpha2n | 10.9916 | 10.9962 | 10.9631 |
| alphal at 55 Hz (current gain) | 10.0235 | 10.0272 | 10.0277 |
| alphal in place, range 0 code 0 to range 1 code 31 | 10.041 to 10.069 | 10.038 to 10.066 | 10.051 to 10.091 |
| gz1, gz2p, gz2n, gzl (pS) | 12.8, 12.8, 21.8, 26.9 | 7.2, 7.2, 16.3, 31.6 | 79.0, 77.9, 127.9, 104.5 |
| c1 / c2 / cl (pF) | 26.872 / 25.564 / 24.563 | 29.552 / 28.113 / 27.013 | 24.193 / 23.015 / 22.114 |
| ce2 (fF) | 115.8 | 112.4 | 149.6 |
| largest notch error (%) | 0.189 | 0.187 | 0.244 |

| case | tt, model / transistors (Hz) | ss | ff |
|---|---|---|---|
| 50 Hz range, code 0 | 39.227 / 39.194 | 36.169 / 36.136 | 45.000 / 44.943 |
| 50 Hz range, code 16 | 49.993 / 49.934 | 46.063 / 46.008 | 56.313 / 56.231 |
| 50 Hz range, code 31 | 60.046 / 59.964 | 55.297 / 55.224 | 67.059 / 66.932 |
| 60 Hz range, code 0 | 47.019 / 46.968 | 43.335 / 43.289 | 53.365 / 53.301 |
| 60 Hz range, code 16 | 59.892 / 59.809 | 55.160 / 55.084 | 66.923 / 66.800 |
| 60 Hz range, code 31 | 71.907 / 71.772 | 66.195 / 66.071 | 79.772 / 79.579 |

The model reads 0.08 to 0.24% high at every corner, against the 1.5% of the model_agreement row. The
rest of the gap still grows with the notch frequency, so some frequency dependence of the other
blocks is still missing.

### Code sweeps

With its parameters filled, the model is swept at every code in both ranges at the corner's own
temperature, each code with KL's in-place gain at its own notch, and the trim procedure picks the
code from those sweeps: its bisection from code 16 and its pick over all 32 must agree, and the notch
must rise with code over all 32, or the bench fails. The model_trim_50 and model_trim_60 rows hold
the notch at the picked code within the 2% of the notch rows. The table is model_codes.csv in the
bench's folder, and doc/trim_codes.csv (with doc/trim_codes.png) is made from a whole run's three
corners by `make datasheet`. From the CI run of commit b9231c8:

| corner | code, 50 / 60 Hz | notch at that code (Hz) | code 0 and code 31 against the target |
|---|---|---|---|
| tt, 27 C | 16 / 16 | 50.091 / 60.007 | -22.2 and +21.3% / -22.3 and +21.0% |
| ss, 0 C | 28 / 28 | 50.055 / 59.924 | -34.0 and +3.8% / -34.1 and +3.6% |
| ff, 70 C | 6 / 7 | 49.998 / 60.304 | -9.0 and +37.8% / -10.1 and +36.6% |

At ss and 0 C code 31 is only 3.6% above the target. That is the model at 0 C. The trim is made at
27 C, where the trim bench reads +4.2 to +4.5% at ss and 1.08 V, the least margin of any corner since
the bias reshaping against n(T) (doc/failures.md 71).

The OTA deck sets each code and range as parameters and resets before its operating point, as every
filter deck does (DR15). Each of its 64 operating points runs gmin stepping, because the deck has no
operating-point guesses of its own, and the filter's (spice/nodesets/), renamed onto the deck's
units, did not spare it at tt. It is most of the bench's time, 2.6 to 3.3 minutes a corner in the
CI run of b9231c8.

## Crossings

The locked corners pair slow transistors with a cold, low supply and worst-case passives, and fast
transistors with a hot, high supply and best-case passives. A block that leans on one of those
pairings would pass them and still fail in the field, so we run each block's own bench once more at
four corners that break them. They are written once in signoff/crossings.corners.toml, and
signoff/crossings.toml and signoff/cmult_l.crossings.toml add them to the sign-off configurations, so
every block row is judged there exactly as it is signed off. The mismatch rows (ota_offset,
buffer_offset) run their own 50 and 20 samples at each crossing.

| corner | MOS | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 0 C | typical |
| ff_hot_low | ff | 1.08 V | 70 C | typical |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 70 C | wcs |

`make crossings` runs them outside CI, two simulations at a time, in about 4.5 minutes of wall time
and 9 CPU-minutes. doc/crossings.py then writes build/crossings/table.md, and the target fails if a
figure is missing or a row is missed without a pending row `crossings:spec:ROW`. The table below is
that file from the run on the current sizes.

Generated by doc/crossings.py from `make crossings` (signoff sim), figures from the schematic, cap_ratio from the extracted layout.

| block | row | limit | ss_cold | ff_hot_low | ss_bcs | ff_wcs | result |
|---|---|---|---|---|---|---|---|
| ota | ota_gm_lin | <= 1 % | 0.20003 | 0.54827 | 0.20003 | 0.62797 | met |
| ota | ota_gm_cm | <= 1 % | 0.3391 | 0.20178 | 0.3391 | 0.15379 | met |
| ota | ota_rout | >= 10 GOhm | 26.168 | 10.612 | 26.168 | 12.369 | met |
| ota | ota_current | <= 120 nA | 85.584 | 107.06 | 85.584 | 108.92 | met |
| ota | ota_headroom | >= 50 mV | 67.075 | -41.247 (missed) | 67.075 | -39.814 (missed) | missed, listed |
| ota | ota_offset | <= 3 mV | 1.9065 | 2.2382 | 1.9065 | 2.2275 | met |
| ccii | conv_gain | <= 0.5 % | 0.000207 | 1.0764e-05 | 0.0001866 | 0.00019162 | met |
| ccii | conv_phase | <= 0.1 deg | 3.0582e-05 | 0.00036463 | 2.8878e-05 | 0.00048935 | met |
| zneg | conv_zneg_phase | <= 0.25 deg | 0.059868 | 0.078391 | 0.059866 | 0.077904 | met |
| zneg | conv_zneg_gain | <= 0.5 % | 0.034563 | 0.27543 | 0.034584 | 0.33566 | met |
| ccii | conv_k2_bw | >= 11.6 kHz | 2.3025 (missed) | 1.7797 (missed) | 2.5579 (missed) | 1.6722 (missed) | missed, listed |
| ccii | conv_loss | <= 0.1 deg | 0.024888 | 0.083598 | 0.022377 | 0.088265 | met |
| ccii | mult_pm | >= 55 deg | 75.596 | 80.451 | 74.423 | 80.812 | met |
| ccii | mult_gm | >= 10 dB | 21.892 | 25.681 | 20.985 | 26.022 | met |
| ccii | mult_still | <= 5 mV | 0.0079895 | 0.014287 | 0.0071033 | 0.014016 | met |
| ccii | conv_zrout | >= 10 GOhm | 138.52 | 16.275 | 138.52 | 12.828 | met |
| bias | bias_low | <= 0.8 | 0.78299 | 0.78824 | 0.78299 | 0.78896 | met |
| bias | bias_high | >= 1.2 | 1.2031 | 1.2001 | 1.2031 | 1.2015 | met |
| bias | bias_range | <= 0.5 % | 0.0058333 | 0.023333 | 0.0058333 | 0.099167 | met |
| bias | bias_monotonic | >= 0.5 % | 1.3205 | 1.2824 | 1.3205 | 1.0722 | met |
| bias | bias_current | <= 500 nA | 275.67 | 359.91 | 275.67 | 386.65 | met |
| buffer | buffer_offset | <= 3 mV | 0.97361 | 0.95366 | 0.97361 | 0.95442 | met |
| cmult_l | cap_ratio, extracted | 10.89 to 11.11 | 11.071 | 11.097 | 11.066 | 11.104 | met |

## Run time

What each bench costs in the sign-off run, from the CI run of commit b9231c8 (8 cores, one ngspice
thread a run). CPU-minutes are summed over the bench's runs from each run folder's start and end
times: every run is one single-threaded ngspice, so they stand for its CPU time, the few seconds of
each post script included. Analyses are the op, ac, noise and tran analyses of one run at tt (each
with its own operating point), and re-reads the resets that re-read the circuit after code, range or
a sine was set as a parameter (DR15).

| bench | runs | analyses a run (tt) | re-reads a run (tt) | CPU-minutes | longest run |
|---|---|---|---|---|---|
| ac | 53 (3 corners, 50 samples at tt) | 13 | 6 | 23.9 | 0.6 min |
| thd | 3 | 17 at tt (the level sweep), 9 elsewhere | 16 at tt | 3.9 | 2.0 min (tt) |
| power | 1 | 4 | 3 | 0.2 | 0.2 min |
| noise | 3 | 4 | 1 | 0.5 | 0.2 min |
| loop | 3 | 24 | 4 | 2.6 | 1.0 min |
| stability | 3 | 4 | 2 | 1.0 | 0.4 min |
| startup | 3 | 31 | 6 | 24.2 | 8.6 min (ff) |
| offsets | 50 (samples at tt) | 2 | 2 | 7.0 | 0.2 min |
| trim (command bench) | 18 sessions | 14 operating points at tt, 12 sweeps | one a sweep | 15.8 | 1.3 min |
| conveyor | 3 | 8 | 0 | 2.1 | 0.8 min |
| bias | 3 | 67 | 65 | 1.1 | 0.4 min |
| ota | 53 (3 corners, 50 samples at tt) | 31 | 0 | 0.5 | under 0.1 min |
| buffer | 20 (samples at tt) | 7 | 0 | 0.1 | under 0.1 min |
| model (command bench) | 3 | 64 ota operating points, block decks, 6 filter sweeps, 2 model decks | 64 in the OTA deck | 9.2 | 3.3 min (ss) |

The start-up bench is the largest and sets the wall time. Its power-up runs at a twentieth of the
fastest loop's period, which the bench finds at each case's operating point by breaking the five
amplifier loops as the loop bench does (1 us at every corner: 2.9, 3.5 and 2.0 us found at tt, ss
and ff, capped at 1 us, doc/failures.md 59), until the bias has stayed in band for 2 ms (DR29);
then the ladder's decay runs at 100 us steps for about four decay times (DR26). Its ff run takes
longest because the power-up runs the most 2 ms pieces there (24 and 20 ms): 8.6 minutes under the
full run's load in the CI run of b9231c8, against 15.5 minutes at 0.5 us steps in a whole run at
commit d99bf80 (the buffer before its change, on this machine). The wallhum-notch sign-off run took
839 s for its rows and 370 s for its faults in the CI run of b9231c8.
