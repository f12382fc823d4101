* filter: wallhum-notch top level, wiring and capacitors
.include spice/wires.sp
.subckt filter in out vcm iref t0 t1 t2 t3 t4 rng vdd vss

* ---- bias: eleven trimmed OTA currents, four conveyor currents, the buffer's, vcm
Xbias iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss bias

* ---- transconductors (ota: out current = +gm (inp - inn))
* U1, two units: +2 gm (in - vcm) into n1 (the source termination, 0 dB DC gain)
Xu1a in vcm n1 ibo1 vdd vss ota
Xu1b in vcm n1 ibo2 vdd vss ota
* U2: -gm n1 into n1 (source resistor)
Xu2 vcm n1 n1 ibo3 vdd vss ota
* U3: +gm (n1 - n3) into nl (gyrator, inductor current)
Xu3 n1 n3 nl ibo4 vdd vss ota
* U4, three units: -3 gm nl into n1 (gyrator)
Xu4a vcm nl n1 ibo5 vdd vss ota
Xu4b vcm nl n1 ibo6 vdd vss ota
Xu4c vcm nl n1 ibo7 vdd vss ota
* U5, three units: +3 gm nl into n3 (gyrator)
Xu5a nl vcm n3 ibo8 vdd vss ota
Xu5b nl vcm n3 ibo9 vdd vss ota
Xu5c nl vcm n3 ibo10 vdd vss ota
* U6: -gm n3 into n3 (load resistor)
Xu6 vcm n3 n3 ibo11 vdd vss ota

* ---- K1: C1 = 295.6 pF at n1 as 11 x 26.87 pF; y at vcm, x1 a virtual ground (bottom plates on x1)
Xk1 vcm x1 x1fb n1 gn1 gp1 cn1_1 cn2_1 cp1 nb1 ibk1 vdd vss ccii lt=15u
XC1a n1 x1 cap_cmim w=66.87u l=66.87u
XC1b n1 x1 cap_cmim w=66.87u l=66.87u
XC1c n1 x1 cap_cmim w=66.87u l=66.87u
XC1d n1 x1 cap_cmim w=66.87u l=66.87u
XCx1a x1 vss cap_cmim w=57.6u l=57.6u
XCx1b x1 vss cap_cmim w=57.6u l=57.6u

* ---- K3: C3 = 295.6 pF at n3, as K1
Xk3 vcm x3 x3fb n3 gn3 gp3 cn1_3 cn2_3 cp3 nb3 ibk3 vdd vss ccii lt=15u
XC3a n3 x3 cap_cmim w=66.87u l=66.87u
XC3b n3 x3 cap_cmim w=66.87u l=66.87u
XC3c n3 x3 cap_cmim w=66.87u l=66.87u
XC3d n3 x3 cap_cmim w=66.87u l=66.87u
XCx3a x3 vss cap_cmim w=57.6u l=57.6u
XCx3b x3 vss cap_cmim w=57.6u l=57.6u

* ---- KL: C_L = 270.2 pF at nl (the drawn core: conveyor and its 24.56 pF inside)
Xkl nl vcm xl xlfb ibk4 vdd vss cmult_l

* ---- K2: C2 = 281.2 pF floating n1-n3. x2 follows n3; top plates on x2, bottom plates on n1, so
* that x2 carries no plate parasitic (DR3); ten Z+ into n1, zneg's eleven Z- into n3 on K2's gate,
* cascode and bias lines (gn2 gp2 cn1_2 cn2_2 cp2 nb2); K1's and K3's such lines stay internal
Xk2 n3 x2 x2fb n1 gn2 gp2 cn1_2 cn2_2 cp2 nb2 ibk2 vdd vss ccii lt=15u
Xzn gn2 gp2 n3 vdd vss cn1_2 cn2_2 cp2 nb2 zneg
XC2a x2 n1 cap_cmim w=65.22u l=65.22u
XC2b x2 n1 cap_cmim w=65.22u l=65.22u
XC2c x2 n1 cap_cmim w=65.22u l=65.22u
XC2d x2 n1 cap_cmim w=65.22u l=65.22u
XCxy x2 n3 cap_cmim w=36.5u l=36.5u

* ---- estimated wire and plate loads (DR20); the drawn core carries its own
Xwires n1 nl n3 x1 x2 x3 vss wires

* ---- follower loop probes, x to the M2 gate: 0 V in use, AC in the loop bench
Vlb1 x1 x1fb 0
Vlb2 x2 x2fb 0
Vlb3 x3 x3fb 0
Vlbl xl xlfb 0

* ---- output buffer: unity gain from n3, 5 pF load outside
Xbuf n3 out ibb vdd vss buffer

* ---- vcm decoupling (vcm is loaded only by gates): 2 x 5 pF (MIM.g: at most 5,625 um2 a device)
XCvcma vcm vss cap_cmim w=57.6u l=57.6u
XCvcmb vcm vss cap_cmim w=57.6u l=57.6u
.ends filter
