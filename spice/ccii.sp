* ccii: CCII+ with ten Z+ units (wallhum-notch)
.subckt ccii y x xfb z gn gp cn1 cn2 cp nb ib vdd vss lt=10u
* ---- bias: ib into a stacked diode; every leg a cascoded copy of the nb unit (5 nA)
XMB0c ib ib nb vss sg13_lv_nmos w=2u l=10u  ; cascode diode: ib = 2 vgs gives the bias mirrors a cascode gate
XMB0 nb nb vss vss sg13_lv_nmos w=1u l=10u m=2  ; nb unit, 5 nA (NMOS current is not proportional to W here: ratios by unit count)
XMT tail nb vss vss sg13_lv_nmos w=1u l=10u m=6  ; tail, 6 units = 30 nA: gm1 = 0.58 uS for the K2 bandwidth
XMC_t t ib bt0 vss sg13_lv_nmos w=1u l=10u  ; cascode of the t leg
XMLt bt0 nb vss vss sg13_lv_nmos w=1u l={lt}  ; I_t ~ 5 nA at lt = 10u (one nb unit: KL), ~3.3 nA at 15u (K1 to K3, their ladder crossings); tracks ib
XMC_vbp vbp ib b_vbp vss sg13_lv_nmos w=1u l=10u  ; cascode
XML_vbp b_vbp nb vss vss sg13_lv_nmos w=1u l=10u  ; 5 nA into the fold bias diode
XMC_gp gp ib b_gp vss sg13_lv_nmos w=1u l=10u  ; cascode
XML_gp b_gp nb vss vss sg13_lv_nmos w=1u l=10u  ; 5 nA into the gp bank: 1 nA a unit
XMC_cp cp ib b_cp vss sg13_lv_nmos w=1u l=25u  ; cascode
XML_cp b_cp nb vss vss sg13_lv_nmos w=1u l=25u  ; ~2 nA into the cp composite
XPB1 vbp vbp vdd vdd sg13_lv_pmos w=2u l=10u  ; fold bias diode, the PMOS unit at 5 nA
XPB5 cn1 vbp vdd vdd sg13_lv_pmos w=2u l=25u  ; ~2 nA into the cn1 composite
XPB6 cn2 vbp vdd vdd sg13_lv_pmos w=2u l=25u  ; ~2 nA into the cn2 composite
XPG gp gp vdd vdd sg13_lv_pmos w=2u l=10u m=5  ; gp bank: 5 output units as diode at 5 nA, so each unit carries 1 nA
XPS bp cp vdd vdd sg13_lv_pmos w=0.15u l=67u  ; composite bottom in triode: S_d/S_s = 450 puts bp 6.1 UT below vdd (vdss + 50 mV at 0 C)
XPD cp cp bp vdd sg13_lv_pmos w=2u l=2u  ; composite top, 2 nA/sq like every PMOS cascode
XND cn1 cn1 na vss sg13_lv_nmos w=4u l=1u m=2  ; composite top: replica of the first NMOS cascode
XNS na cn1 vss vss sg13_lv_nmos w=0.3u l=50u  ; composite bottom in triode: na ~ 6 UT, Vt-free (bottom vds of every NMOS unit)
XNE cn2 cn2 ne vss sg13_lv_nmos w=4u l=1u m=2  ; second composite top: replica of the second cascode
XNSE ne cn2 na vss sg13_lv_nmos w=0.3u l=150u  ; stacked on na: ne ~ 2 na; a diode in triode at ff errs alike in both composites
* ---- first stage: folded cascode, NMOS pair (vcm 0.43 V at ss leaves the tail 0.2 V)
XM1 f1 y tail vss sg13_lv_nmos w=4u l=2u  ; 15 nA, weak inversion, gm/ID ~ 31
XM2 f2 xfb tail vss sg13_lv_nmos w=4u l=2u  ; inverting input; its gate is the main x parasitic
XP3 f1 vbp vdd vdd sg13_lv_pmos w=2u l=10u m=7  ; fold top, 7 units = 35 nA > tail 30 nA, so a full imbalance cannot latch
XP4 f2 vbp vdd vdd sg13_lv_pmos w=2u l=10u m=7  ; the same on the output side
XP5 m cp f1 vdd sg13_lv_pmos w=10u l=2u  ; fold cascode, 20 nA, on cp: f1 sits at bp
XP6 o1 cp f2 vdd sg13_lv_pmos w=10u l=2u  ; output fold cascode
XN9 m m m0 vss sg13_lv_nmos w=4u l=1u  ; mirror cascode diode, wide: low vgs keeps m well below f1
XN7 m0 m0 vss vss sg13_lv_nmos w=0.3u l=20u  ; mirror diode, dense: vgs ~0.2 V so a low-Vt NMOS still saturates at ff
XN8 a8 m0 vss vss sg13_lv_nmos w=0.3u l=20u  ; mirror output, vds = vgs(XN7) through the regular cascode
XN10 o1 m a8 vss sg13_lv_nmos w=4u l=1u  ; mirror output cascode
* ---- gate-line driver and compensation
XPb gn o1 vdd vdd sg13_lv_pmos w=0.15u l=8u  ; drives gn; dense so o1 stays >= 0.12 V under f2 at ff, small for C(o1)
XNG gn gn vss vss sg13_lv_nmos w=6u l=2u  ; gn diode, ~20 nA: gn pole gm/C(gn) ~ 150 kHz with zneg's copies on gn
XCc o1 t cap_cmim w=44.72u l=44.72u  ; C_c 3 pF: zero 1/(2 pi R_t C_c) ~ 4 kHz at lt = 10u, ~2.5 kHz at 15u, under the multiplier crossover
XPT1 t1 t1 vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; R_t: two PMOS diodes at I_t, 2/gm ~ 14 MOhm at lt = 10u (drawn wiring), ~21 MOhm at 15u
XPT2 t t t1 vdd sg13_lv_pmos w=0.15u l=0.5u  ; second diode of R_t
* ---- output pair at x and ten Z+ units, identical stacks on gp/cp and gn/cn1/cn2
XPX0 pX gp vdd vdd sg13_lv_pmos w=2u l=10u  ; standing source, 1 nA; 20 um2 for 1.4% sigma(I); same unit everywhere on gp
XPX1 x cp pX vdd sg13_lv_pmos w=1u l=2u  ; cascode, 2 nA/sq like XPD so its source sits at bp
XNX2 x cn2 mX vss sg13_lv_nmos w=4u l=1u  ; second cascode: NMOS gds/ID is 0.55 /V, one cascode gives only ~100 GOhm a unit
XNX1 mX cn1 nX vss sg13_lv_nmos w=4u l=1u  ; first cascode, replica of XND so its source sits at na
XNX0 nX gn vss vss sg13_lv_nmos w=1u l=20u  ; signal sink, 1 nA; 20 um2 for 2.7% sigma(I); long L for gm/gds
XPZ10 pZ1 gp vdd vdd sg13_lv_pmos w=2u l=10u m=10  ; standing source, 1 nA; 20 um2 for 1.4% sigma(I); same unit everywhere on gp
XPZ11 z cp pZ1 vdd sg13_lv_pmos w=1u l=2u m=10  ; cascode, 2 nA/sq like XPD so its source sits at bp
XNZ12 z cn2 mZ1 vss sg13_lv_nmos w=4u l=1u m=10  ; second cascode: NMOS gds/ID is 0.55 /V, one cascode gives only ~100 GOhm a unit
XNZ11 mZ1 cn1 nZ1 vss sg13_lv_nmos w=4u l=1u m=10  ; first cascode, replica of XND so its source sits at na
XNZ10 nZ1 gn vss vss sg13_lv_nmos w=1u l=20u m=10  ; signal sink, 1 nA; 20 um2 for 2.7% sigma(I); long L for gm/gds
* Newton's starting guesses at tt, written by sizing/nodesets.py
.nodeset v(a8)=0.252 v(b_cp)=0.137 v(b_gp)=0.141 v(b_vbp)=0.141 v(bp)={vdd-0.224} v(bt0)=0.157 v(f1)={vdd-0.218}
+ v(f2)={vdd-0.218} v(m)={vdd/2-0.228} v(m0)=0.241 v(mx)={vdd/2-0.262} v(mz1)={vdd/2-0.262} v(na)=0.159 v(ne)={vdd/2-0.272} v(nx)=0.170
+ v(nz1)=0.170 v(o1)={vdd/2+0.108} v(px)={vdd-0.239} v(pz1)={vdd-0.239} v(t)={vdd/2-0.002} v(t1)={vdd-0.278} v(tail)={vdd/2-0.145} v(vbp)={vdd-0.292}
.ends ccii
