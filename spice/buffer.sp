* buffer: two-stage Miller-compensated unity-gain output buffer (wallhum-notch)
*
* Ports: inp out ib vdd vss
*   inp  n3 of the ladder, vcm +/-75 mV (0.43 to 0.78 V over the corners with vcm +/-40 mV)
*   out  follows inp; load 5 pF
*   ib   10 nA PTAT from bias (ibb) INTO this pin; MB is the block's own NMOS diode
*
* Stage 1: NMOS pair M1 (outfb) / M2 (inp) in weak inversion, PMOS mirror M3/M4, NMOS tail MT.
* Stage 2: PMOS common source M6, NMOS sink M7. Miller Cc from out to y through Rz (a left-half
*   plane zero: Rz above 1/gm6). out is fed back to M1's gate through the loop probe Vlb.
* Current: 390 nA at tt (ib 10, tail 14 units, sink 14 units, each ~190 nA); 578 nA at ff, 70 C,
*   where PTAT (x1.14) and the NMOS copies' DIBL (their vds 0.3 to 0.6 V against MB's 0.05 V)
*   add up: the unit count is set by the 600 nA limit at ff.
* Noise: the pair takes half the current (gm1 = 2.8 uS a side) and a large area (flicker); the
*   mirror runs at lower gm/ID (W/L = 1) so that its current noise adds less than the pair's.
* Loop: UGF = gm1/(2 pi Cc) = 2.8 uS / (2 pi 8 pF) = 55 kHz (bench: 54 kHz, PM 83 deg at tt);
*   p2 = gm6/(2 pi 5 pF) = 180 kHz; Rz = 300 kOhm > 1/gm6 at every corner (LHP zero): PM 71 deg
*   at ff, 97 deg at ss.
*
.subckt buffer inp out ib vdd vss
XMB ib ib vss vss sg13_lv_nmos w=2u l=4u   $ bias diode, one unit at 10 nA; tail and sink are copies of this unit
* tail: 14 units, ~190 nA at tt (their vds above MB's vgs adds ~35%, NMOS DIBL)
XMT1 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 1
XMT2 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 2
XMT3 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 3
XMT4 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 4
XMT5 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 5
XMT6 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 6
XMT7 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 7
XMT8 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 8
XMT9 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 9
XMT10 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 10
XMT11 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 11
XMT12 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 12
XMT13 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 13
XMT14 tail ib vss vss sg13_lv_nmos w=2u l=4u   $ tail unit 14
XM1 x outfb tail vss sg13_lv_nmos w=20u l=4u   $ pair, inverting input: 5 nA/um, deep weak inversion (gm/ID 30); 80 um2 for flicker and offset
XM2 y inp tail vss sg13_lv_nmos w=20u l=4u   $ pair, non-inverting input
XM3 x x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror diode, 95 nA at W/L 1: gm/ID ~22, vsg 0.35 V tt
XM4 y x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror output
XM6 out y vdd vdd sg13_lv_pmos w=16u l=8u   $ second stage, 2x M3 for 2x its current: systematic offset -0.1 mV
* second-stage sink: 14 units at vds ~0.6 V: ~190 nA at tt
XM7_1 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 1
XM7_2 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 2
XM7_3 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 3
XM7_4 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 4
XM7_5 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 5
XM7_6 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 6
XM7_7 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 7
XM7_8 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 8
XM7_9 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 9
XM7_10 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 10
XM7_11 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 11
XM7_12 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 12
XM7_13 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 13
XM7_14 out ib vss vss sg13_lv_nmos w=2u l=4u   $ sink unit 14
XRZ y rz vss rhigh w=0.5e-6 l=110e-6   $ Rz 300 kOhm (rhigh, 220 sq), about 1.7/gm6 at tt: zero in the left half plane at every corner
XCC rz out cap_cmim w=73u l=73u   $ Cc 8.0 pF (5,329 um2, one device), top plate on rz
Vlb out outfb 0   $ loop-break probe
* operating-point initial guesses for Newton (inner nodes at tt, as offsets from the rail or vdd/2
* they sit near; written by sizing/nodesets.py from the filter's tt operating point): without them
* the filter's operating point needs gmin stepping. They do not change the operating point found.
.nodeset v(outfb)={vdd/2+0.000} v(rz)={vdd/2+0.251} v(tail)={vdd/2-0.119} v(x)={vdd/2+0.255} v(y)={vdd/2+0.251}
.ends buffer
