* ccii: CCII+ with ten Z+ units, IHP SG13G2 sg13_lv, 10 nA bias line (wallhum-notch)
*
* Ports: y x z gn gp cn1 cn2 cp nb ib vdd vss
*   y    follower input (high impedance)        x   follower output, current input
*   z    ten Z+ units: I_z = +10 I_x, both currents taken INTO the pins
*   gn   signal gate line of the NMOS sinks (x side, Z units, zneg copies)
*   gp   standing gate line of the PMOS sources (diode bank XPG, 1 nA a unit)
*   cn1, cn2, cp   cascode lines of the output units; nb  bias-mirror gate line
*        (cn1 cn2 cp nb are ports because zneg must copy the output pair on exactly
*        the same gate and cascode lines: its NMOS units need the same bottom vds as
*        the x-side sink, and its X sinks hang on nb; leave them open in K1, K3, KL)
*   ib   10 nA PTAT line from bias, into a stacked NMOS diode here
*
* Function. A folded-cascode first stage (NMOS pair XM1/XM2, PMOS fold XP3/XP4 with
* cascodes XP5/XP6, self-biased NMOS cascode mirror XN7..XN10) drives o1. o1 drives
* XPb, whose current sets gn through the diode XNG: gn is the gate-driven signal line of
* the x-side NMOS sink XNX0 and of every copy. gp is static (1 nA a unit). Unity
* feedback x -> xfb through the loop probe Vlb (0 V in use). I_x = I_n - I_p at x;
* each Z unit copies the same gates and cascode lines, so signal and standing currents
* copy alike; at I_x = 0 only unit mismatch is left at z.
* Loop: two integrators (C_c at o1, the load at x) with a zero: C_c reaches vdd
* through the two stacked PMOS diodes XPT1/XPT2, R_t = 2 n UT / I_t = ~250 MOhm, I_t a
* series chain of 22 nb units (tracks ib; PTAT I over PTAT UT keeps R_t flat over T).
* No capacitor from x to any node (DR3); x parasitic reported by the conveyor bench.
* Current: ~135 nA at tt (10 nA ib included).
*
* Stack table, ss, 1.08 V, 0 C, y = x = z at vcm -75 mV / +75 mV (0.465 / 0.615 V);
* vds (vdss) in mV from an op run at ss; names without the leading X; first unit of each array:
*   Composite bottoms XPS, XNS, XNSE and the t-leg chain
*   XMLt_* (one long device in 22 parts) are in triode by design; diodes XNDx, XNEx sit at vds = vgs.
*   At vcm - 40 mV - 75 mV (z = 0.425 V) the NMOS stack has 0.425 V for three devices: XNX2 gets
*   ~135 mV (vdss + 37 mV); XNX0, XNX1 sit at vdss + 46 mV. Three 148 mV steps need z >= 0.444 V.
*   mb0c    212( 99)  212( 99)     pg_0    310( 93)  310( 93)     n9      213( 98)  211( 98)
*   mb0_0   193( 99)  193( 99)     ps      230(165)  230(165)     n7      305(124)  302(122)
*   mb0_1   193( 99)  193( 99)     pd      347( 93)  347( 93)     n8      306(124)  303(122)
*   mt_0    276( 99)  407( 99)     nd0     114( 98)  114( 98)     n10     235( 98)  238( 98)
*   mc_t    175( 97)  175( 97)     nd1     114( 98)  114( 98)     pb      928(143)  928(143)
*   mlt_0   186( 97)  186( 97)     ns      144(113)  144(113)     ng      152( 98)  152( 98)
*   mc_vbp  530( 98)  530( 98)     ne0     132( 98)  132( 98)     pt1     295( 99)  295( 99)
*   ml_vbp  192( 99)  192( 99)     ne1     132( 98)  132( 98)     pt2     344( 99)  344( 99)
*   mc_gp   577( 98)  577( 98)     nse     144(120)  144(120)     px0     247( 93)  247( 93)
*   ml_gp   192( 99)  192( 99)     m1      576( 98)  445( 98)     px1     368( 93)  218( 93)
*   mc_cp   315(100)  315(100)     m2      576( 98)  445( 98)     nx2     175( 98)  320( 98)
*   ml_cp   188(100)  188(100)     p3_0    227( 95)  229( 95)     nx1     144( 98)  149( 98)
*   pb1     358( 95)  358( 95)     p4_0    227( 95)  229( 95)     nx0     145( 98)  145( 98)
*   pb5     822( 95)  822( 95)     p5      334( 93)  338( 93)
*   pb6     661( 95)  661( 95)     p6      312( 93)  310( 93)
.subckt ccii y x z gn gp cn1 cn2 cp nb ib vdd vss
* ---- bias: ib into a stacked diode; every leg a cascoded copy of the nb unit (5 nA)
XMB0c ib ib nb vss sg13_lv_nmos w=2u l=10u  ; cascode diode: ib = 2 vgs gives the bias mirrors a cascode gate
XMB0_0 nb nb vss vss sg13_lv_nmos w=1u l=10u  ; nb unit, 5 nA (NMOS current is not proportional to W here: ratios by unit count)
XMB0_1 nb nb vss vss sg13_lv_nmos w=1u l=10u  ; second nb unit: 2 x 5 nA = ib
XMT_0 tail nb vss vss sg13_lv_nmos w=1u l=10u  ; tail, 6 units = 30 nA: gm1 = 0.58 uS for the K2 bandwidth
XMT_1 tail nb vss vss sg13_lv_nmos w=1u l=10u
XMT_2 tail nb vss vss sg13_lv_nmos w=1u l=10u
XMT_3 tail nb vss vss sg13_lv_nmos w=1u l=10u
XMT_4 tail nb vss vss sg13_lv_nmos w=1u l=10u
XMT_5 tail nb vss vss sg13_lv_nmos w=1u l=10u
XMC_t t ib bt0 vss sg13_lv_nmos w=1u l=10u  ; cascode of the t leg
XMLt_0 bt0 nb bt1 vss sg13_lv_nmos w=1u l=10u  ; 22 nb units in series: I_t = 5 nA / 22 ~ 0.22 nA, tracks ib
XMLt_1 bt1 nb bt2 vss sg13_lv_nmos w=1u l=10u
XMLt_2 bt2 nb bt3 vss sg13_lv_nmos w=1u l=10u
XMLt_3 bt3 nb bt4 vss sg13_lv_nmos w=1u l=10u
XMLt_4 bt4 nb bt5 vss sg13_lv_nmos w=1u l=10u
XMLt_5 bt5 nb bt6 vss sg13_lv_nmos w=1u l=10u
XMLt_6 bt6 nb bt7 vss sg13_lv_nmos w=1u l=10u
XMLt_7 bt7 nb bt8 vss sg13_lv_nmos w=1u l=10u
XMLt_8 bt8 nb bt9 vss sg13_lv_nmos w=1u l=10u
XMLt_9 bt9 nb bt10 vss sg13_lv_nmos w=1u l=10u
XMLt_10 bt10 nb bt11 vss sg13_lv_nmos w=1u l=10u
XMLt_11 bt11 nb bt12 vss sg13_lv_nmos w=1u l=10u
XMLt_12 bt12 nb bt13 vss sg13_lv_nmos w=1u l=10u
XMLt_13 bt13 nb bt14 vss sg13_lv_nmos w=1u l=10u
XMLt_14 bt14 nb bt15 vss sg13_lv_nmos w=1u l=10u
XMLt_15 bt15 nb bt16 vss sg13_lv_nmos w=1u l=10u
XMLt_16 bt16 nb bt17 vss sg13_lv_nmos w=1u l=10u
XMLt_17 bt17 nb bt18 vss sg13_lv_nmos w=1u l=10u
XMLt_18 bt18 nb bt19 vss sg13_lv_nmos w=1u l=10u
XMLt_19 bt19 nb bt20 vss sg13_lv_nmos w=1u l=10u
XMLt_20 bt20 nb bt21 vss sg13_lv_nmos w=1u l=10u
XMLt_21 bt21 nb vss vss sg13_lv_nmos w=1u l=10u
XMC_vbp vbp ib b_vbp vss sg13_lv_nmos w=1u l=10u  ; cascode
XML_vbp b_vbp nb vss vss sg13_lv_nmos w=1u l=10u  ; 5 nA into the fold bias diode
XMC_gp gp ib b_gp vss sg13_lv_nmos w=1u l=10u  ; cascode
XML_gp b_gp nb vss vss sg13_lv_nmos w=1u l=10u  ; 5 nA into the gp bank: 1 nA a unit
XMC_cp cp ib b_cp vss sg13_lv_nmos w=1u l=25u  ; cascode
XML_cp b_cp nb vss vss sg13_lv_nmos w=1u l=25u  ; ~2 nA into the cp composite
XPB1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u  ; fold bias diode, the PMOS unit at 5 nA
XPB5 cn1 vbp vdd vdd sg13_lv_pmos w=2u l=25u  ; ~2 nA into the cn1 composite
XPB6 cn2 vbp vdd vdd sg13_lv_pmos w=2u l=25u  ; ~2 nA into the cn2 composite
XPG_0 gp gp vdd vdd sg13_lv_pmos w=2u l=10u  ; gp bank: 5 output units as diode at 5 nA, so each unit carries 1 nA
XPG_1 gp gp vdd vdd sg13_lv_pmos w=2u l=10u
XPG_2 gp gp vdd vdd sg13_lv_pmos w=2u l=10u
XPG_3 gp gp vdd vdd sg13_lv_pmos w=2u l=10u
XPG_4 gp gp vdd vdd sg13_lv_pmos w=2u l=10u
XPS bp cp vdd vdd sg13_lv_pmos w=0.15u l=67u  ; composite bottom in triode: S_d/S_s = 450 puts bp 6.1 UT below vdd (vdss + 50 mV at 0 C)
XPD cp cp bp vdd sg13_lv_pmos w=2u l=2u  ; composite top, 2 nA/sq like every PMOS cascode
XND0 cn1 cn1 na vss sg13_lv_nmos w=4u l=1u  ; composite top: replica of the first NMOS cascode
XND1 cn1 cn1 na vss sg13_lv_nmos w=4u l=1u  ; second replica (2 nA leg)
XNS na cn1 vss vss sg13_lv_nmos w=0.3u l=50u  ; composite bottom in triode: na ~ 6 UT, Vt-free (bottom vds of every NMOS unit)
XNE0 cn2 cn2 ne vss sg13_lv_nmos w=4u l=1u  ; second composite top: replica of the second cascode
XNE1 cn2 cn2 ne vss sg13_lv_nmos w=4u l=1u  ; second replica
XNSE ne cn2 na vss sg13_lv_nmos w=0.3u l=150u  ; stacked on na: ne ~ 2 na; a diode in triode at ff errs alike in both composites
* ---- first stage: folded cascode, NMOS pair (vcm 0.43 V at ss leaves the tail 0.2 V)
XM1 f1 y tail vss sg13_lv_nmos w=4u l=2u  ; 15 nA, weak inversion, gm/ID ~ 31
XM2 f2 xfb tail vss sg13_lv_nmos w=4u l=2u  ; inverting input; its gate is the main x parasitic
XP3_0 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u  ; fold top, 7 units = 35 nA > tail 30 nA, so a full imbalance cannot latch
XP4_0 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u  ; the same on the output side
XP3_1 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_1 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP3_2 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_2 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP3_3 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_3 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP3_4 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_4 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP3_5 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_5 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP3_6 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP4_6 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u
XP5 m cp f1 vdd sg13_lv_pmos w=10u l=2u  ; fold cascode, 20 nA, on cp: f1 sits at bp
XP6 o1 cp f2 vdd sg13_lv_pmos w=10u l=2u  ; output fold cascode
XN9 m m m0 vss sg13_lv_nmos w=4u l=1u  ; mirror cascode diode, wide: low vgs keeps m well below f1
XN7 m0 m0 vss vss sg13_lv_nmos w=0.3u l=20u  ; mirror diode, dense: vgs ~0.2 V so a low-Vt NMOS still saturates at ff
XN8 a8 m0 vss vss sg13_lv_nmos w=0.3u l=20u  ; mirror output, vds = vgs(XN7) through the regular cascode
XN10 o1 m a8 vss sg13_lv_nmos w=4u l=1u  ; mirror output cascode
* ---- gate-line driver and compensation
XPb gn o1 vdd vdd sg13_lv_pmos w=0.15u l=8u  ; drives gn; dense so o1 stays >= 0.12 V under f2 at ff, small for C(o1)
XNG gn gn vss vss sg13_lv_nmos w=6u l=2u  ; gn diode, ~20 nA: gn pole gm/C(gn) ~ 150 kHz with zneg's copies on gn
XCc o1 t cap_cmim w=23.09u l=23.09u  ; C_c 0.8 pF: zero 1/(2 pi R_t C_c) ~ 0.8 kHz, a decade under the ~10 kHz crossover
XPT1 t1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; R_t: two PMOS diodes at I_t, 2/gm ~ 250 MOhm; tiny for little C at t
XPT2 t t t1 vdd sg13_lv_pmos w=0.15u l=0.5u  ; second diode of R_t
Vlb x xfb 0  ; loop-break probe (0 V in use)
* ---- output pair at x and ten Z+ units, identical stacks on gp/cp and gn/cn1/cn2
XPX0 pX gp vdd vdd sg13_lv_pmos w=2u l=10u  ; standing source, 1 nA; 20 um2 for 1.4% sigma(I); same unit everywhere on gp
XPX1 x cp pX vdd sg13_lv_pmos w=1u l=2u  ; cascode, 2 nA/sq like XPD so its source sits at bp
XNX2 x cn2 mX vss sg13_lv_nmos w=4u l=1u  ; second cascode: NMOS gds/ID is 0.55 /V, one cascode gives only ~100 GOhm a unit
XNX1 mX cn1 nX vss sg13_lv_nmos w=4u l=1u  ; first cascode, replica of XND so its source sits at na
XNX0 nX gn vss vss sg13_lv_nmos w=1u l=20u  ; signal sink, 1 nA; 20 um2 for 2.7% sigma(I); long L for gm/gds
XPZ10 pZ1 gp vdd vdd sg13_lv_pmos w=2u l=10u  ; standing source, 1 nA; 20 um2 for 1.4% sigma(I); same unit everywhere on gp
XPZ11 z cp pZ1 vdd sg13_lv_pmos w=1u l=2u  ; cascode, 2 nA/sq like XPD so its source sits at bp
XNZ12 z cn2 mZ1 vss sg13_lv_nmos w=4u l=1u  ; second cascode: NMOS gds/ID is 0.55 /V, one cascode gives only ~100 GOhm a unit
XNZ11 mZ1 cn1 nZ1 vss sg13_lv_nmos w=4u l=1u  ; first cascode, replica of XND so its source sits at na
XNZ10 nZ1 gn vss vss sg13_lv_nmos w=1u l=20u  ; signal sink, 1 nA; 20 um2 for 2.7% sigma(I); long L for gm/gds
XPZ20 pZ2 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ21 z cp pZ2 vdd sg13_lv_pmos w=1u l=2u
XNZ22 z cn2 mZ2 vss sg13_lv_nmos w=4u l=1u
XNZ21 mZ2 cn1 nZ2 vss sg13_lv_nmos w=4u l=1u
XNZ20 nZ2 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ30 pZ3 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ31 z cp pZ3 vdd sg13_lv_pmos w=1u l=2u
XNZ32 z cn2 mZ3 vss sg13_lv_nmos w=4u l=1u
XNZ31 mZ3 cn1 nZ3 vss sg13_lv_nmos w=4u l=1u
XNZ30 nZ3 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ40 pZ4 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ41 z cp pZ4 vdd sg13_lv_pmos w=1u l=2u
XNZ42 z cn2 mZ4 vss sg13_lv_nmos w=4u l=1u
XNZ41 mZ4 cn1 nZ4 vss sg13_lv_nmos w=4u l=1u
XNZ40 nZ4 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ50 pZ5 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ51 z cp pZ5 vdd sg13_lv_pmos w=1u l=2u
XNZ52 z cn2 mZ5 vss sg13_lv_nmos w=4u l=1u
XNZ51 mZ5 cn1 nZ5 vss sg13_lv_nmos w=4u l=1u
XNZ50 nZ5 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ60 pZ6 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ61 z cp pZ6 vdd sg13_lv_pmos w=1u l=2u
XNZ62 z cn2 mZ6 vss sg13_lv_nmos w=4u l=1u
XNZ61 mZ6 cn1 nZ6 vss sg13_lv_nmos w=4u l=1u
XNZ60 nZ6 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ70 pZ7 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ71 z cp pZ7 vdd sg13_lv_pmos w=1u l=2u
XNZ72 z cn2 mZ7 vss sg13_lv_nmos w=4u l=1u
XNZ71 mZ7 cn1 nZ7 vss sg13_lv_nmos w=4u l=1u
XNZ70 nZ7 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ80 pZ8 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ81 z cp pZ8 vdd sg13_lv_pmos w=1u l=2u
XNZ82 z cn2 mZ8 vss sg13_lv_nmos w=4u l=1u
XNZ81 mZ8 cn1 nZ8 vss sg13_lv_nmos w=4u l=1u
XNZ80 nZ8 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ90 pZ9 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ91 z cp pZ9 vdd sg13_lv_pmos w=1u l=2u
XNZ92 z cn2 mZ9 vss sg13_lv_nmos w=4u l=1u
XNZ91 mZ9 cn1 nZ9 vss sg13_lv_nmos w=4u l=1u
XNZ90 nZ9 gn vss vss sg13_lv_nmos w=1u l=20u
XPZ100 pZ10 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPZ101 z cp pZ10 vdd sg13_lv_pmos w=1u l=2u
XNZ102 z cn2 mZ10 vss sg13_lv_nmos w=4u l=1u
XNZ101 mZ10 cn1 nZ10 vss sg13_lv_nmos w=4u l=1u
XNZ100 nZ10 gn vss vss sg13_lv_nmos w=1u l=20u
* operating-point initial guesses for Newton (inner nodes at tt, as offsets from the rail or vdd/2
* they sit near; written by sizing/nodesets.py from the filter's tt operating point): without them
* the filter's operating point needs gmin stepping. They do not change the operating point found.
.nodeset v(a8)=0.253 v(b_cp)=0.137 v(b_gp)=0.141 v(b_vbp)=0.141 v(bp)={vdd-0.225} v(bt0)=0.225 v(bt1)=0.087 v(bt10)=0.022
+ v(bt11)=0.020 v(bt12)=0.017 v(bt13)=0.015 v(bt14)=0.013 v(bt15)=0.011 v(bt16)=0.009 v(bt17)=0.007 v(bt18)=0.006
+ v(bt19)=0.004 v(bt2)=0.067 v(bt20)=0.003 v(bt21)=0.001 v(bt3)=0.056 v(bt4)=0.048 v(bt5)=0.042 v(bt6)=0.037
+ v(bt7)=0.032 v(bt8)=0.029 v(bt9)=0.025 v(f1)={vdd-0.218} v(f2)={vdd-0.218} v(m)={vdd/2-0.228} v(m0)=0.241 v(mx)={vdd/2-0.262}
+ v(mz1)={vdd/2-0.262} v(mz10)={vdd/2-0.262} v(mz2)={vdd/2-0.262} v(mz3)={vdd/2-0.262} v(mz4)={vdd/2-0.262} v(mz5)={vdd/2-0.262} v(mz6)={vdd/2-0.262} v(mz7)={vdd/2-0.262}
+ v(mz8)={vdd/2-0.262} v(mz9)={vdd/2-0.262} v(na)=0.159 v(ne)={vdd/2-0.272} v(nx)=0.170 v(nz1)=0.170 v(nz10)=0.170 v(nz2)=0.170
+ v(nz3)=0.170 v(nz4)=0.170 v(nz5)=0.170 v(nz6)=0.170 v(nz7)=0.170 v(nz8)=0.170 v(nz9)=0.170 v(o1)={vdd/2+0.107}
+ v(px)={vdd-0.239} v(pz1)={vdd-0.239} v(pz10)={vdd-0.239} v(pz2)={vdd-0.239} v(pz3)={vdd-0.239} v(pz4)={vdd-0.239} v(pz5)={vdd-0.239} v(pz6)={vdd-0.239}
+ v(pz7)={vdd-0.239} v(pz8)={vdd-0.239} v(pz9)={vdd-0.239} v(t)={vdd/2+0.175} v(t1)={vdd-0.195} v(tail)={vdd/2-0.145} v(vbp)={vdd-0.292} v(xfb)={vdd/2-0.000}
.ends ccii
