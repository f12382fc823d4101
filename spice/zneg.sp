* zneg: eleven Z- units for K2, I_zn = -11 I_x (wallhum-notch)
.subckt zneg gn gp zn vdd vss cn1 cn2 cp nb

* A: eleven copies of the x-side sink, signal
XNC0 nC gn vss vss sg13_lv_nmos w=1u l=20u m=11  ; ccii's sink unit
XNC1 mC cn1 nC vss sg13_lv_nmos w=4u l=1u m=11  ; first cascode, as in ccii
XNC2 pd cn2 mC vss sg13_lv_nmos w=4u l=1u m=11  ; second cascode, as in ccii

* P: eleven copies of the x-side source, standing
XPC0 pC gp vdd vdd sg13_lv_pmos w=2u l=10u m=11  ; ccii's source unit
XPC1 pd cp pC vdd sg13_lv_pmos w=1u l=2u m=11  ; cascode on cp, as in ccii

* PMOS mirror pd to zn, 11:11 units
XPI0 pI pd vdd vdd sg13_lv_pmos w=1u l=20u m=11  ; diode through its cascode so its vds equals XPO's; dense (1x20) so pd sits low enough for the P copies' cascodes
XPI1 pd cp pI vdd sg13_lv_pmos w=1u l=2u m=11  ; cascode on cp, as in ccii
XPO0 pO pd vdd vdd sg13_lv_pmos w=1u l=20u m=11  ; output unit, identical to XPI
XPO1 zn cp pO vdd sg13_lv_pmos w=1u l=2u m=11  ; cascode on cp, as in ccii

* X: ten nb units at pd, ten at zn
XNX0 nX nb vss vss sg13_lv_nmos w=1u l=40u m=10  ; nb unit at ~1.2 nA, 40 um2 (X arrays match to 0.1 nA sigma)
XNX1 mX cn1 nX vss sg13_lv_nmos w=8u l=1u m=10  ; first cascode, twice as wide: the X unit runs above 1 nA, this keeps its bottom at na
XNX2 pd cn2 mX vss sg13_lv_nmos w=8u l=1u m=10  ; second cascode, twice as wide for the same reason
XNY0 nY nb vss vss sg13_lv_nmos w=1u l=40u m=10  ; identical to the X at pd
XNY1 mY cn1 nY vss sg13_lv_nmos w=8u l=1u m=10
XNY2 zn cn2 mY vss sg13_lv_nmos w=8u l=1u m=10

* No initial guesses in this block: guesses at the X-sink stack nodes taken at tt left the matrix
* singular at ss, 1.08 V (code 23), and the filter's operating point fell back to a transient one.
* Newton's starting guesses at tt, written by sizing/nodesets.py
.nodeset v(mc)={vdd/2-0.253} v(mx)={vdd/2-0.245} v(my)={vdd/2-0.254} v(nc)=0.170 v(nx)=0.178 v(ny)=0.177 v(pc)={vdd-0.237} v(pd)={vdd/2+0.291}
+ v(pi)={vdd-0.217} v(po)={vdd-0.218}
.ends zneg
