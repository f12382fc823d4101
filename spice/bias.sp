* bias: trimmed OTA currents, conveyor and buffer currents, and vcm
.subckt bias iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss

* ---- NMOS reference stack at iref, 50 sub-units of 2 nA
XMR nrc nrc vss vss sg13_lv_nmos w=0.4u l=80u m=50   $ sub-unit of MR, MND and MNK: vgs 0.17 V at tt, 0.23 V at ss
XMRC iref iref nrc vss sg13_lv_nmos w=0.15u l=30u m=50   $ one cascode unit a sub-unit, same density (vds ~5 Ut at ff, 70 C)

* MND into the DAC reference
XMND nd nrc vss vss sg13_lv_nmos w=0.4u l=80u m=5   $ 10 nA
XMNDC pdc iref nd vss sg13_lv_nmos w=0.15u l=30u m=5

* MNK into the untrimmed master
XMNK nk nrc vss vss sg13_lv_nmos w=0.4u l=80u m=5   $ 10 nA
XMNKC pkc iref nk vss sg13_lv_nmos w=0.15u l=30u m=5

* ---- DAC reference MPD with its stacked cascode diode
* 76 units, not 74: the trimmed path gains 2.7% at tt (the MNO copy units against MNM, less the
* NMOS pair vds and PMOS gate leakage), so I_lsb = 10 nA/76 brings code 16 back to 10.0 nA.
XMPD pd pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=76   $ DAC unit, 132 pA: 2.2% sigma a unit, 0.1% on the 31/16 ratio
XMPDC pdc pdc pd pd sg13_lv_pmos w=0.15u l=0.5u m=76   $ one cascode unit a DAC unit (20x W/L); gate line of the leg cascodes

* ---- DAC legs of identical units on pd, each with its own cascode (own n-well)
* The switched legs reach nsum through an NMOS in the drain, on at t = vdd. An off leg floats up to
* vdd, so its switch sits at vgs = -v(nsum) and leaks about 1 pA at ff, 70 C.
* fixed leg
XMDF df pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=58   $ 58 units
XMDFC nsum pdc df df sg13_lv_pmos w=0.15u l=0.5u m=58

* leg t0
XMD0 d0 pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=1   $ 1 unit
XMD0C s0 pdc d0 d0 sg13_lv_pmos w=0.15u l=0.5u m=1
XSW0 nsum t0 s0 vss sg13_lv_nmos w=0.25u l=0.13u   $ short: ~2 pA gate leak at ff

* leg t1
XMD1 d1 pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=2   $ 2 units
XMD1C s1 pdc d1 d1 sg13_lv_pmos w=0.15u l=0.5u m=2
XSW1 nsum t1 s1 vss sg13_lv_nmos w=0.25u l=0.13u

* leg t2
XMD2 d2 pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=4   $ 4 units
XMD2C s2 pdc d2 d2 sg13_lv_pmos w=0.15u l=0.5u m=4
XSW2 nsum t2 s2 vss sg13_lv_nmos w=0.25u l=0.13u

* leg t3
XMD3 d3 pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=8   $ 8 units
XMD3C s3 pdc d3 d3 sg13_lv_pmos w=0.15u l=0.5u m=8
XSW3 nsum t3 s3 vss sg13_lv_nmos w=0.25u l=0.13u

* leg t4
XMD4 d4 pd vdd vdd sg13_lv_pmos w=0.5u l=20u m=16   $ 16 units
XMD4C s4 pdc d4 d4 sg13_lv_pmos w=0.15u l=0.5u m=16
XSW4 nsum t4 s4 vss sg13_lv_nmos w=0.25u l=0.13u

* ---- I_dac into MNM, copied by MNO into the OTA master, and by one more copy unit at rng = 1
* The copy units are shorter than the diode's. A 0.15/44 unit sits about 5 mV higher in threshold
* than a 0.15/75 one, so in weak inversion its share grows with Ut: -1.7% at 0 C and +1.8% at 70 C
* against PTAT at tt, which cancels most of the OTA's gm/ID fall (its n rises). Only L differs,
* because this kit's width dependence of the threshold changes sign between process corners.
* MNMC has one unit more than MNM, so no sits about 15 mV under nm. At ff, 70 C, where the NMOS
* mirrors run at vgs ~3 Ut, this takes back what the copies of this block and of every OTA gain
* there from their higher vds. At tt and ss it costs under 0.3%.
* The range ratio rests on 6 against 5 identical copy units at one vds, so the sixth stays its own
* leg behind the range switch.
XMNM nm nm vss vss sg13_lv_nmos w=0.15u l=75u m=7   $ 1.4 nA a unit at code 16
XMNMC nsum nsum nm vss sg13_lv_nmos w=0.15u l=30u m=8   $ cascode diode, 8 units: less dense than MNOC
XMNO no nm vss vss sg13_lv_nmos w=0.15u l=44u m=5   $ 5 copy units of 2 nA: 1.04 x MNM at tt
XMNOC pmc nsum no vss sg13_lv_nmos w=0.15u l=30u m=5
XMNO6 no6 nm vss vss sg13_lv_nmos w=0.15u l=44u m=1   $ range unit
XMNO6C qr nsum no6 vss sg13_lv_nmos w=0.15u l=30u m=1
XSWR pmc rng qr vss sg13_lv_nmos w=0.5u l=0.13u   $ on: vgs >= 0.32 V at ff; off: vgs = -v(pmc) <= -0.45 V
XPUR qr rng vdd vdd sg13_lv_pmos w=0.15u l=10u   $ feeds sub-unit 6 at rng = 0; off at rng = 1 (~3 pA at ff)

* ---- OTA master MPM with its stacked cascode diode (own n-well)
XMPM pm pm vdd vdd sg13_lv_pmos w=8u l=10u m=6   $ 1.67 nA a unit: six give 0.31% sigma (0.5% asked), lowest vsg at ss
XMPMC pmc pmc pm pm sg13_lv_pmos w=3u l=0.5u   $ gate line of the output cascodes

* ---- eleven OTA outputs of six units and a cascode each
XMO1 o1 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO1C ibo1 pmc o1 o1 sg13_lv_pmos w=3u l=0.5u
XMO2 o2 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO2C ibo2 pmc o2 o2 sg13_lv_pmos w=3u l=0.5u
XMO3 o3 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO3C ibo3 pmc o3 o3 sg13_lv_pmos w=3u l=0.5u
XMO4 o4 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO4C ibo4 pmc o4 o4 sg13_lv_pmos w=3u l=0.5u
XMO5 o5 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO5C ibo5 pmc o5 o5 sg13_lv_pmos w=3u l=0.5u
XMO6 o6 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO6C ibo6 pmc o6 o6 sg13_lv_pmos w=3u l=0.5u
XMO7 o7 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO7C ibo7 pmc o7 o7 sg13_lv_pmos w=3u l=0.5u
XMO8 o8 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO8C ibo8 pmc o8 o8 sg13_lv_pmos w=3u l=0.5u
XMO9 o9 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO9C ibo9 pmc o9 o9 sg13_lv_pmos w=3u l=0.5u
XMO10 o10 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO10C ibo10 pmc o10 o10 sg13_lv_pmos w=3u l=0.5u
XMO11 o11 pm vdd vdd sg13_lv_pmos w=8u l=10u m=6
XMO11C ibo11 pmc o11 o11 sg13_lv_pmos w=3u l=0.5u

* ---- untrimmed master MPK and its 10 nA lines
* One line unit (mirror and cascode) gives 10 nA. A line that needs more gets further unit pairs of
* its own, e.g. a second XMK2b/XMK2bC pair for 20 nA on ibk2.
XMPK pk pk vdd vdd sg13_lv_pmos w=6u l=3u   $ 10 nA
XMPKC pkc pkc pk pk sg13_lv_pmos w=1.5u l=0.5u   $ cascode diode (own n-well)
XMK1 k1a pk vdd vdd sg13_lv_pmos w=6u l=3u
XMK1C ibk1 pkc k1a k1a sg13_lv_pmos w=1.5u l=0.5u
XMK2 k2a pk vdd vdd sg13_lv_pmos w=6u l=3u
XMK2C ibk2 pkc k2a k2a sg13_lv_pmos w=1.5u l=0.5u
XMK3 k3a pk vdd vdd sg13_lv_pmos w=6u l=3u
XMK3C ibk3 pkc k3a k3a sg13_lv_pmos w=1.5u l=0.5u
XMK4 k4a pk vdd vdd sg13_lv_pmos w=6u l=3u
XMK4C ibk4 pkc k4a k4a sg13_lv_pmos w=1.5u l=0.5u
XMB ba pk vdd vdd sg13_lv_pmos w=6u l=3u
XMBC ibb pkc ba ba sg13_lv_pmos w=1.5u l=0.5u

* ---- vcm = vdd/2 from four PMOS diodes
* Each diode has its bulk on its own source (own n-well), so each drops exactly vdd/4 and no
* start-up is needed.
XV1 v1 v1 vdd vdd sg13_lv_pmos w=1u l=10u   $ 2 nA tt, 0.5 nA ss, 6 nA ff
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
