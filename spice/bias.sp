* bias: trimmed OTA currents, untrimmed conveyor and buffer currents, and vcm (wallhum-notch)
*
* Ports: iref t0 t1 t2 t3 t4 rng ibo1..ibo11 ibk1..ibk4 ibb vcm vdd vss
*   iref         100 nA PTAT reference fed from vdd INTO this pin; its NMOS diode stack is here
*   t4..t0, rng  static CMOS levels (1 = vdd); t0 the LSB; rng = 1 selects the 60 Hz range
*   ibo1..11     OTA currents, sourced into each OTA's own NMOS diode (pin at 0.1 to 0.4 V):
*                I = I_lsb (58 + code), x 6/5 at rng = 1; 10.0 nA at code 16, rng 0, 27 C; PTAT
*   ibk1..4, ibb conveyor and buffer currents, 10.0 nA each, untrimmed, PTAT
*   vcm          vdd/2 from four identical PMOS diodes, each in its own n-well; high impedance
*                (about 5 MOhm), loaded by gates only, decoupled in spice/filter.sp
*
* Function (mirrors only: no amplifier loop, so no loop probe):
*   iref -> MR, 50 NMOS sub-units (2 nA each) -> MND, 5 sub-units (10 nA) -> MPD, the DAC
*   reference (73 PMOS units) -> DAC legs of 58 (fixed), 1, 2, 4, 8, 16 identical PMOS units; the
*   switched legs reach the sum node through an NMOS switch gated by t0..t4 -> I_dac into MNM
*   (5 sub-units) -> MNO, 5 sub-units and a sixth switched in at rng = 1 (x 6/5) -> MPM, the OTA
*   master (6 PMOS units) -> eleven outputs of 6 units each. MNK (5 sub-units) feeds MPK, the
*   untrimmed master, copied 1:1 into ibk1..4 and ibb.
*   Every mirror is a stacked cascode (diode + cascode diode, equal densities), so mirror and copy
*   sit at one vds; every output is cascoded. PMOS cascodes sit in their own n-wells (bulk on
*   source): 64 mV less vsg at ss and their gate-drain leakage stays inside the device.
*   Code ratios rest on unit counts of identical PMOS DAC units only: code 0 58/74 = 0.784,
*   code 31 89/74 = 1.203; the range ratio on 6 vs 5 identical MNO sub-units at one vds.
*   Switches are short (least gate leakage: it is about 0.1 nA/um2 at 1 V, ff, 70 C), and every
*   switch that is off sits at vgs <= -0.2 V (low-Vt NMOS leak nA at vgs = 0 when hot): the DAC
*   switch by its source on nsum (an off leg floats up to vdd); the range switch by its source on
*   pmc, with a PMOS pull-up that feeds sub-unit 6 while rng = 0.
*   DR4 (later): a shaping current summed into node iref reshapes the PTAT line.
*
* Current at 27 C, code 16, rng 0 (bench): 306 nA incl. the 100 nA reference (iref 100, MND 10,
*   I_dac 10, MNO 10 (+2 pull-up), MNK 10, OTA 11 x 10, ibk/ibb 5 x 10, vcm 4); 359 nA at code 31,
*   rng 1; 445 nA at ff, 70 C, code 31, rng 1.
*
* Sizes (sizing/bias.py): NMOS sub-unit w=0.4 l=80 at 2 nA (400 nA/sq, vgs 0.17 V tt; MNM/MNO
*   w=0.15 l=75, 2.7x denser, for vds at ff); NMOS cascode unit w=0.15 l=30 a sub-unit.
*   PMOS OTA unit w=8 l=10 at 1.67 nA: six per output = 480 um2, sigma(I)/I = 2.2 mV um x 31 /V
*   / sqrt(480 um2) = 0.31% (kit mismatch; 0.5% asked). PMOS DAC unit w=0.5 l=20 at 0.137 nA
*   (10 um2: 2.2% a unit, 0.1% on the code 31/16 ratio); DAC cascode unit w=0.15 l=0.5 a unit.
*   Line unit (ibk, ibb) w=6 l=3 at 10 nA, cascode w=1.5 l=0.5 (own n-well).
*
* Stack at ss, 1.08 V, 0 C, code 31, rng 1 (DR5), from benches/bias.sp: vds / vdsat in mV
*   (vds >= vdsat + 50 mV for every device in a current path; vcm diodes 270/92)
*   MR (ref sub-unit)     225 / 107   MR cascode            275 / 107
*   MND sub-unit          225 / 107   MND cascode           262 / 107
*   MNK sub-unit          225 / 107   MNK cascode           222 / 107
*   MNM sub-unit          280 / 125   MNM cascode           289 / 109
*   MNO sub-unit          279 / 125   MNO cascode           192 / 109
*   MPD unit              311 /  93   MPD cascode           282 /  99
*   DAC unit (fixed)      311 /  93   DAC cascode (fixed)   200 /  99
*   DAC unit (t0)         311 /  93   DAC cascode (t0)      199 /  99
*   DAC unit (t4)         311 /  93   DAC cascode (t4)      195 /  99
*   MPM unit              299 /  92   MPM cascode           310 /  95
*   OTA output unit       299 /  92   OTA output cascode    588 /  95
*   MPK                   315 /  93   MPK cascode           318 /  95
*   ibk unit              315 /  93   ibk cascode           583 /  95

.subckt bias iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss

* ---- NMOS reference stack at iref: 50 sub-units (2 nA each) and a cascode unit on each
XMR1 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 1: the NMOS sub-unit of every copy (MR, MND, MNK)
XMR2 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 2
XMR3 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 3
XMR4 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 4
XMR5 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 5
XMR6 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 6
XMR7 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 7
XMR8 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 8
XMR9 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 9
XMR10 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 10
XMR11 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 11
XMR12 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 12
XMR13 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 13
XMR14 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 14
XMR15 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 15
XMR16 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 16
XMR17 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 17
XMR18 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 18
XMR19 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 19
XMR20 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 20
XMR21 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 21
XMR22 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 22
XMR23 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 23
XMR24 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 24
XMR25 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 25
XMR26 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 26
XMR27 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 27
XMR28 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 28
XMR29 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 29
XMR30 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 30
XMR31 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 31
XMR32 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 32
XMR33 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 33
XMR34 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 34
XMR35 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 35
XMR36 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 36
XMR37 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 37
XMR38 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 38
XMR39 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 39
XMR40 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 40
XMR41 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 41
XMR42 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 42
XMR43 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 43
XMR44 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 44
XMR45 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 45
XMR46 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 46
XMR47 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 47
XMR48 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 48
XMR49 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 49
XMR50 nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ ref sub-unit 50
XMRC iref iref nrc vss sg13_lv_nmos w=0.15u l=30u m=50   $ ref cascode: one 2 nA cascode unit a sub-unit, same density (vds ~5 Ut at ff, 70 C)
* MND: 5 sub-units (10 nA) into the DAC reference MPD
XMND1 nd nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MND sub-unit 1
XMND2 nd nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MND sub-unit 2
XMND3 nd nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MND sub-unit 3
XMND4 nd nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MND sub-unit 4
XMND5 nd nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MND sub-unit 5
XMNDC pdc iref nd vss sg13_lv_nmos w=0.15u l=30u m=5   $ cascode units
* MNK: 5 sub-units (10 nA) into the untrimmed master MPK
XMNK1 nk nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MNK sub-unit 1
XMNK2 nk nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MNK sub-unit 2
XMNK3 nk nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MNK sub-unit 3
XMNK4 nk nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MNK sub-unit 4
XMNK5 nk nrc vss vss sg13_lv_nmos w=0.4u l=80u   $ MNK sub-unit 5
XMNKC pkc iref nk vss sg13_lv_nmos w=0.15u l=30u m=5   $ cascode units

* ---- DAC reference MPD: 73 PMOS units, stacked cascode diode on top. 73, not 74: the trimmed
*      path loses 1.4% at tt (NMOS pair vds, PMOS gate leakage); I_lsb = 10 nA/73 restores 10.0 nA
XMPD1 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 1
XMPD2 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 2
XMPD3 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 3
XMPD4 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 4
XMPD5 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 5
XMPD6 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 6
XMPD7 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 7
XMPD8 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 8
XMPD9 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 9
XMPD10 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 10
XMPD11 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 11
XMPD12 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 12
XMPD13 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 13
XMPD14 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 14
XMPD15 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 15
XMPD16 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 16
XMPD17 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 17
XMPD18 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 18
XMPD19 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 19
XMPD20 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 20
XMPD21 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 21
XMPD22 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 22
XMPD23 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 23
XMPD24 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 24
XMPD25 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 25
XMPD26 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 26
XMPD27 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 27
XMPD28 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 28
XMPD29 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 29
XMPD30 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 30
XMPD31 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 31
XMPD32 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 32
XMPD33 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 33
XMPD34 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 34
XMPD35 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 35
XMPD36 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 36
XMPD37 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 37
XMPD38 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 38
XMPD39 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 39
XMPD40 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 40
XMPD41 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 41
XMPD42 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 42
XMPD43 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 43
XMPD44 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 44
XMPD45 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 45
XMPD46 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 46
XMPD47 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 47
XMPD48 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 48
XMPD49 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 49
XMPD50 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 50
XMPD51 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 51
XMPD52 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 52
XMPD53 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 53
XMPD54 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 54
XMPD55 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 55
XMPD56 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 56
XMPD57 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 57
XMPD58 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 58
XMPD59 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 59
XMPD60 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 60
XMPD61 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 61
XMPD62 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 62
XMPD63 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 63
XMPD64 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 64
XMPD65 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 65
XMPD66 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 66
XMPD67 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 67
XMPD68 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 68
XMPD69 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 69
XMPD70 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 70
XMPD71 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 71
XMPD72 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 72
XMPD73 pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ DAC ref unit 73
XMPDC pdc pdc pd pd sg13_lv_pmos w=0.15u l=0.5u m=73   $ one cascode unit a DAC unit (W/L 20x); gate line pdc of the leg cascodes

* ---- DAC legs: identical units on pd; each leg its own cascode (20x W/L), switched legs
*      switched by an NMOS in the drain (t = 1 = vdd: on; its drop is above the cascode); an off
*      leg floats up to vdd and its switch sits at vgs = -v(nsum) (a leak of ~1 pA at ff, 70 C)
* fixed leg: 58 units
XMDF1 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 1
XMDF2 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 2
XMDF3 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 3
XMDF4 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 4
XMDF5 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 5
XMDF6 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 6
XMDF7 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 7
XMDF8 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 8
XMDF9 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 9
XMDF10 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 10
XMDF11 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 11
XMDF12 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 12
XMDF13 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 13
XMDF14 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 14
XMDF15 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 15
XMDF16 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 16
XMDF17 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 17
XMDF18 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 18
XMDF19 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 19
XMDF20 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 20
XMDF21 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 21
XMDF22 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 22
XMDF23 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 23
XMDF24 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 24
XMDF25 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 25
XMDF26 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 26
XMDF27 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 27
XMDF28 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 28
XMDF29 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 29
XMDF30 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 30
XMDF31 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 31
XMDF32 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 32
XMDF33 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 33
XMDF34 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 34
XMDF35 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 35
XMDF36 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 36
XMDF37 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 37
XMDF38 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 38
XMDF39 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 39
XMDF40 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 40
XMDF41 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 41
XMDF42 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 42
XMDF43 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 43
XMDF44 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 44
XMDF45 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 45
XMDF46 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 46
XMDF47 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 47
XMDF48 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 48
XMDF49 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 49
XMDF50 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 50
XMDF51 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 51
XMDF52 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 52
XMDF53 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 53
XMDF54 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 54
XMDF55 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 55
XMDF56 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 56
XMDF57 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 57
XMDF58 df pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ fixed unit 58
XMDFC nsum pdc df df sg13_lv_pmos w=0.15u l=0.5u m=58   $ one cascode unit a DAC unit (own n-well)
* leg t0: 1 unit(s)
XMD0_1 d0 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t0 unit 1
XMD0C s0 pdc d0 d0 sg13_lv_pmos w=0.15u l=0.5u   $ one cascode unit a DAC unit (own n-well)
XSW0 nsum t0 s0 vss sg13_lv_nmos w=0.25u l=0.13u   $ on at t0 = vdd (short: ~2 pA gate leak at ff); off: vgs = -v(nsum)
* leg t1: 2 unit(s)
XMD1_1 d1 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t1 unit 1
XMD1_2 d1 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t1 unit 2
XMD1C s1 pdc d1 d1 sg13_lv_pmos w=0.15u l=0.5u m=2   $ one cascode unit a DAC unit (own n-well)
XSW1 nsum t1 s1 vss sg13_lv_nmos w=0.25u l=0.13u   $ on at t1 = vdd (short: ~2 pA gate leak at ff); off: vgs = -v(nsum)
* leg t2: 4 unit(s)
XMD2_1 d2 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t2 unit 1
XMD2_2 d2 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t2 unit 2
XMD2_3 d2 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t2 unit 3
XMD2_4 d2 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t2 unit 4
XMD2C s2 pdc d2 d2 sg13_lv_pmos w=0.15u l=0.5u m=4   $ one cascode unit a DAC unit (own n-well)
XSW2 nsum t2 s2 vss sg13_lv_nmos w=0.25u l=0.13u   $ on at t2 = vdd (short: ~2 pA gate leak at ff); off: vgs = -v(nsum)
* leg t3: 8 unit(s)
XMD3_1 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 1
XMD3_2 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 2
XMD3_3 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 3
XMD3_4 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 4
XMD3_5 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 5
XMD3_6 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 6
XMD3_7 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 7
XMD3_8 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t3 unit 8
XMD3C s3 pdc d3 d3 sg13_lv_pmos w=0.15u l=0.5u m=8   $ one cascode unit a DAC unit (own n-well)
XSW3 nsum t3 s3 vss sg13_lv_nmos w=0.25u l=0.13u   $ on at t3 = vdd (short: ~2 pA gate leak at ff); off: vgs = -v(nsum)
* leg t4: 16 unit(s)
XMD4_1 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 1
XMD4_2 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 2
XMD4_3 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 3
XMD4_4 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 4
XMD4_5 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 5
XMD4_6 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 6
XMD4_7 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 7
XMD4_8 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 8
XMD4_9 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 9
XMD4_10 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 10
XMD4_11 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 11
XMD4_12 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 12
XMD4_13 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 13
XMD4_14 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 14
XMD4_15 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 15
XMD4_16 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u   $ t4 unit 16
XMD4C s4 pdc d4 d4 sg13_lv_pmos w=0.15u l=0.5u m=16   $ one cascode unit a DAC unit (own n-well)
XSW4 nsum t4 s4 vss sg13_lv_nmos w=0.25u l=0.13u   $ on at t4 = vdd (short: ~2 pA gate leak at ff); off: vgs = -v(nsum)

* ---- I_dac into MNM (5 sub-units, stacked cascode); MNO copies it 5:5, and 6:5 at rng = 1,
*      into the OTA master: the range ratio rests on 6 vs 5 identical sub-units at one vds
XMNM1 nm nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNM sub-unit 1: 1.6 to 2.4 nA each
XMNM2 nm nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNM sub-unit 2: 1.6 to 2.4 nA each
XMNM3 nm nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNM sub-unit 3: 1.6 to 2.4 nA each
XMNM4 nm nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNM sub-unit 4: 1.6 to 2.4 nA each
XMNM5 nm nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNM sub-unit 5: 1.6 to 2.4 nA each
XMNMC nsum nsum nm vss sg13_lv_nmos w=0.15u l=30u m=5   $ cascode diode units: nsum = vgs + vgs_c
XMNO1 no nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 1
XMNO2 no nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 2
XMNO3 no nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 3
XMNO4 no nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 4
XMNO5 no nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 5
XMNOC pmc nsum no vss sg13_lv_nmos w=0.15u l=30u m=5   $ cascode units
XMNO6 no6 nm vss vss sg13_lv_nmos w=0.15u l=75u   $ MNO sub-unit 6 (range)
XMNO6C qr nsum no6 vss sg13_lv_nmos w=0.15u l=30u   $ its cascode unit
XSWR pmc rng qr vss sg13_lv_nmos w=0.5u l=0.13u   $ range switch: on at rng = vdd (vgs >= 0.32 V at ff); off: vgs = -v(pmc) <= -0.45 V
XPUR qr rng vdd vdd sg13_lv_pmos w=0.15u l=10u   $ range pull-up: feeds sub-unit 6 at rng = 0; off at rng = 1 (vsg = 0, ~3 pA at ff)

* ---- OTA master MPM: 6 units and a stacked cascode diode (own n-well)
XMPM1 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 1
XMPM2 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 2
XMPM3 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 3
XMPM4 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 4
XMPM5 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 5
XMPM6 pm pm vdd vdd sg13_lv_pmos w=8u l=10u   $ master unit 6
XMPMC pmc pmc pm pm sg13_lv_pmos w=3u l=0.5u   $ cascode diode; gate line of the output cascodes

* ---- eleven OTA outputs: 6 units each and a cascode
XMO1_1 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 1
XMO1_2 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 2
XMO1_3 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 3
XMO1_4 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 4
XMO1_5 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 5
XMO1_6 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo1 unit 6
XMO1C ibo1 pmc o1 o1 sg13_lv_pmos w=3u l=0.5u   $ ibo1 cascode
XMO2_1 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 1
XMO2_2 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 2
XMO2_3 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 3
XMO2_4 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 4
XMO2_5 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 5
XMO2_6 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo2 unit 6
XMO2C ibo2 pmc o2 o2 sg13_lv_pmos w=3u l=0.5u   $ ibo2 cascode
XMO3_1 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 1
XMO3_2 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 2
XMO3_3 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 3
XMO3_4 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 4
XMO3_5 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 5
XMO3_6 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo3 unit 6
XMO3C ibo3 pmc o3 o3 sg13_lv_pmos w=3u l=0.5u   $ ibo3 cascode
XMO4_1 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 1
XMO4_2 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 2
XMO4_3 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 3
XMO4_4 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 4
XMO4_5 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 5
XMO4_6 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo4 unit 6
XMO4C ibo4 pmc o4 o4 sg13_lv_pmos w=3u l=0.5u   $ ibo4 cascode
XMO5_1 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 1
XMO5_2 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 2
XMO5_3 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 3
XMO5_4 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 4
XMO5_5 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 5
XMO5_6 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo5 unit 6
XMO5C ibo5 pmc o5 o5 sg13_lv_pmos w=3u l=0.5u   $ ibo5 cascode
XMO6_1 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 1
XMO6_2 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 2
XMO6_3 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 3
XMO6_4 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 4
XMO6_5 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 5
XMO6_6 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo6 unit 6
XMO6C ibo6 pmc o6 o6 sg13_lv_pmos w=3u l=0.5u   $ ibo6 cascode
XMO7_1 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 1
XMO7_2 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 2
XMO7_3 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 3
XMO7_4 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 4
XMO7_5 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 5
XMO7_6 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo7 unit 6
XMO7C ibo7 pmc o7 o7 sg13_lv_pmos w=3u l=0.5u   $ ibo7 cascode
XMO8_1 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 1
XMO8_2 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 2
XMO8_3 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 3
XMO8_4 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 4
XMO8_5 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 5
XMO8_6 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo8 unit 6
XMO8C ibo8 pmc o8 o8 sg13_lv_pmos w=3u l=0.5u   $ ibo8 cascode
XMO9_1 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 1
XMO9_2 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 2
XMO9_3 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 3
XMO9_4 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 4
XMO9_5 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 5
XMO9_6 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo9 unit 6
XMO9C ibo9 pmc o9 o9 sg13_lv_pmos w=3u l=0.5u   $ ibo9 cascode
XMO10_1 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 1
XMO10_2 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 2
XMO10_3 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 3
XMO10_4 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 4
XMO10_5 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 5
XMO10_6 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo10 unit 6
XMO10C ibo10 pmc o10 o10 sg13_lv_pmos w=3u l=0.5u   $ ibo10 cascode
XMO11_1 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 1
XMO11_2 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 2
XMO11_3 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 3
XMO11_4 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 4
XMO11_5 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 5
XMO11_6 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u   $ ibo11 unit 6
XMO11C ibo11 pmc o11 o11 sg13_lv_pmos w=3u l=0.5u   $ ibo11 cascode

* ---- untrimmed master MPK and its 10 nA lines: one line unit (mirror + cascode) per 10 nA;
*      add unit pairs on a line to multiply it (ibk2 x 2: a second XMK2b/XMK2bC pair)
XMPK pk pk vdd vdd sg13_lv_pmos w=6u l=3u   $ 10 nA
XMPKC pkc pkc pk pk sg13_lv_pmos w=1.5u l=0.5u   $ cascode diode
XMK1 k1a pk vdd vdd sg13_lv_pmos w=6u l=3u   $ ibk1: 10 nA
XMK1C ibk1 pkc k1a k1a sg13_lv_pmos w=1.5u l=0.5u   $ ibk1 cascode
XMK2 k2a pk vdd vdd sg13_lv_pmos w=6u l=3u   $ ibk2: 10 nA
XMK2C ibk2 pkc k2a k2a sg13_lv_pmos w=1.5u l=0.5u   $ ibk2 cascode
XMK3 k3a pk vdd vdd sg13_lv_pmos w=6u l=3u   $ ibk3: 10 nA
XMK3C ibk3 pkc k3a k3a sg13_lv_pmos w=1.5u l=0.5u   $ ibk3 cascode
XMK4 k4a pk vdd vdd sg13_lv_pmos w=6u l=3u   $ ibk4: 10 nA
XMK4C ibk4 pkc k4a k4a sg13_lv_pmos w=1.5u l=0.5u   $ ibk4 cascode
XMB ba pk vdd vdd sg13_lv_pmos w=6u l=3u   $ ibb: 10 nA
XMBC ibb pkc ba ba sg13_lv_pmos w=1.5u l=0.5u   $ ibb cascode

* ---- vcm = vdd/2: four identical PMOS diodes, each with its bulk on its own source (own
*      n-well), so each drops vdd/4 exactly; no start-up needed
XV1 v1 v1 vdd vdd sg13_lv_pmos w=1u l=10u   $ vdd/4 each: 2 nA tt, 0.5 nA ss, 6 nA ff
XV2 vcm vcm v1 v1 sg13_lv_pmos w=1u l=10u
XV3 v3 v3 vcm vcm sg13_lv_pmos w=1u l=10u
XV4 vss vss v3 v3 sg13_lv_pmos w=1u l=10u
* operating-point initial guesses for Newton (inner nodes at tt, as offsets from the rail or vdd/2
* they sit near; written by sizing/nodesets.py from the filter's tt operating point): without them
* the filter's operating point needs gmin stepping. They do not change the operating point found.
.nodeset v(ba)={vdd-0.246} v(d0)={vdd-0.000} v(d1)={vdd-0.000} v(d2)={vdd-0.000} v(d3)={vdd-0.000} v(d4)={vdd-0.237} v(df)={vdd-0.237} v(k1a)={vdd-0.246}
+ v(k2a)={vdd-0.246} v(k3a)={vdd-0.246} v(k4a)={vdd-0.246} v(nd)=0.176 v(nk)=0.176 v(nm)=0.197 v(no)=0.199 v(no6)=0.200
+ v(nrc)=0.174 v(nsum)={vdd/2-0.212} v(o1)={vdd-0.217} v(o10)={vdd-0.217} v(o11)={vdd-0.217} v(o2)={vdd-0.217} v(o3)={vdd-0.217} v(o4)={vdd-0.217}
+ v(o5)={vdd-0.217} v(o6)={vdd-0.217} v(o7)={vdd-0.217} v(o8)={vdd-0.217} v(o9)={vdd-0.217} v(pd)={vdd-0.237} v(pdc)={vdd/2+0.185} v(pk)={vdd-0.245}
+ v(pkc)={vdd/2+0.110} v(pm)={vdd-0.216} v(pmc)={vdd/2+0.159} v(qr)={vdd-0.001} v(s0)={vdd-0.000} v(s1)={vdd-0.000} v(s2)={vdd-0.000} v(s3)={vdd-0.000}
+ v(s4)={vdd/2-0.212} v(v1)={vdd/2+0.300} v(v3)=0.300
.ends bias
