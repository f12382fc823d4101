* zneg: eleven Z- units for K2, I_zn = -11 I_x (into zn), IHP SG13G2 sg13_lv (wallhum-notch)
*
* Ports: gn gp zn vdd vss cn1 cn2 cp nb
*   gn gp          the K2 ccii's output-pair gate lines (signal gn, standing gp)
*   cn1 cn2 cp nb  the K2 ccii's cascode lines and bias-mirror line: the copies must sit at the
*                  x-side sink's exact bottom vds (NMOS gds/ID 0.55 /V), and the X sinks hang on nb
*
* Function (no NMOS diode anywhere: a low-Vt NMOS diode at 1 nA is in triode at ff):
*   pd sinks A = 11 NMOS copies of the x-side sink (11 (I2 + I_x)) and X (10 nb units, ~12 nA),
*   and is fed by P = 11 PMOS copies of the x-side source (11 I2) and by the diode bank XPI;
*   so the bank carries D = A - P + X = X + 11 I_x, which XPO copies into zn;
*   zn also sinks an identical X (XNY): I_zn = X - D = -11 I_x.
*   X only has to keep D > 0 for I_x down to -1 nA (K2 peak ~0.8 nA).
* Signal path: gn -> 11 NMOS copies -> PMOS mirror (pole gm/C(pd) ~ 60 kHz) -> zn.
* Current: ~60 nA at tt.
* Stack table, ss, 1.08 V, 0 C, zn (and the K2 ccii's y, z) at vcm -75 / +75 mV; vds(vdss) in mV
* (first unit of each array; the others are identical):
*   nc10    145( 98)  145( 98)     pi10    221( 98)  221( 98)     nx11    152( 98)  152( 98)
*   nc11    152( 98)  152( 98)     pi11    161( 93)  161( 93)     nx12    397( 98)  397( 98)
*   nc12    400( 98)  400( 98)     po10    222( 98)  221( 98)     ny10    148(101)  148(101)
*   pc10    247( 93)  247( 93)     po11    393( 93)  244( 93)     ny11    145( 98)  150( 98)
*   pc11    136( 93)  136( 93)     nx10    148(101)  148(101)     ny12    172( 98)  317( 98)
.subckt zneg gn gp zn vdd vss cn1 cn2 cp nb
XNC10 nC1 gn vss vss sg13_lv_nmos w=1u l=20u  ; A: copy of the x-side sink (ccii unit), signal
XNC11 mC1 cn1 nC1 vss sg13_lv_nmos w=4u l=1u  ; first cascode, as in ccii
XNC12 pd cn2 mC1 vss sg13_lv_nmos w=4u l=1u  ; second cascode, as in ccii
XPC10 pC1 gp vdd vdd sg13_lv_pmos w=2u l=10u  ; P: copy of the x-side source (ccii unit), standing
XPC11 pd cp pC1 vdd sg13_lv_pmos w=1u l=2u  ; cascode on cp, as in ccii
XPI10 pI1 pd vdd vdd sg13_lv_pmos w=1u l=20u  ; mirror input unit, diode through its cascode so its vds equals XPO's; dense (1x20) so pd sits low enough for the P copies' cascodes
XPI11 pd cp pI1 vdd sg13_lv_pmos w=1u l=2u  ; cascode on cp, as in ccii
XPO10 pO1 pd vdd vdd sg13_lv_pmos w=1u l=20u  ; mirror output unit, 1:1 with XPI (11 vs 11 units)
XPO11 zn cp pO1 vdd sg13_lv_pmos w=1u l=2u  ; cascode on cp, as in ccii
XNC20 nC2 gn vss vss sg13_lv_nmos w=1u l=20u
XNC21 mC2 cn1 nC2 vss sg13_lv_nmos w=4u l=1u
XNC22 pd cn2 mC2 vss sg13_lv_nmos w=4u l=1u
XPC20 pC2 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC21 pd cp pC2 vdd sg13_lv_pmos w=1u l=2u
XPI20 pI2 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI21 pd cp pI2 vdd sg13_lv_pmos w=1u l=2u
XPO20 pO2 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO21 zn cp pO2 vdd sg13_lv_pmos w=1u l=2u
XNC30 nC3 gn vss vss sg13_lv_nmos w=1u l=20u
XNC31 mC3 cn1 nC3 vss sg13_lv_nmos w=4u l=1u
XNC32 pd cn2 mC3 vss sg13_lv_nmos w=4u l=1u
XPC30 pC3 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC31 pd cp pC3 vdd sg13_lv_pmos w=1u l=2u
XPI30 pI3 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI31 pd cp pI3 vdd sg13_lv_pmos w=1u l=2u
XPO30 pO3 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO31 zn cp pO3 vdd sg13_lv_pmos w=1u l=2u
XNC40 nC4 gn vss vss sg13_lv_nmos w=1u l=20u
XNC41 mC4 cn1 nC4 vss sg13_lv_nmos w=4u l=1u
XNC42 pd cn2 mC4 vss sg13_lv_nmos w=4u l=1u
XPC40 pC4 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC41 pd cp pC4 vdd sg13_lv_pmos w=1u l=2u
XPI40 pI4 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI41 pd cp pI4 vdd sg13_lv_pmos w=1u l=2u
XPO40 pO4 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO41 zn cp pO4 vdd sg13_lv_pmos w=1u l=2u
XNC50 nC5 gn vss vss sg13_lv_nmos w=1u l=20u
XNC51 mC5 cn1 nC5 vss sg13_lv_nmos w=4u l=1u
XNC52 pd cn2 mC5 vss sg13_lv_nmos w=4u l=1u
XPC50 pC5 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC51 pd cp pC5 vdd sg13_lv_pmos w=1u l=2u
XPI50 pI5 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI51 pd cp pI5 vdd sg13_lv_pmos w=1u l=2u
XPO50 pO5 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO51 zn cp pO5 vdd sg13_lv_pmos w=1u l=2u
XNC60 nC6 gn vss vss sg13_lv_nmos w=1u l=20u
XNC61 mC6 cn1 nC6 vss sg13_lv_nmos w=4u l=1u
XNC62 pd cn2 mC6 vss sg13_lv_nmos w=4u l=1u
XPC60 pC6 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC61 pd cp pC6 vdd sg13_lv_pmos w=1u l=2u
XPI60 pI6 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI61 pd cp pI6 vdd sg13_lv_pmos w=1u l=2u
XPO60 pO6 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO61 zn cp pO6 vdd sg13_lv_pmos w=1u l=2u
XNC70 nC7 gn vss vss sg13_lv_nmos w=1u l=20u
XNC71 mC7 cn1 nC7 vss sg13_lv_nmos w=4u l=1u
XNC72 pd cn2 mC7 vss sg13_lv_nmos w=4u l=1u
XPC70 pC7 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC71 pd cp pC7 vdd sg13_lv_pmos w=1u l=2u
XPI70 pI7 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI71 pd cp pI7 vdd sg13_lv_pmos w=1u l=2u
XPO70 pO7 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO71 zn cp pO7 vdd sg13_lv_pmos w=1u l=2u
XNC80 nC8 gn vss vss sg13_lv_nmos w=1u l=20u
XNC81 mC8 cn1 nC8 vss sg13_lv_nmos w=4u l=1u
XNC82 pd cn2 mC8 vss sg13_lv_nmos w=4u l=1u
XPC80 pC8 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC81 pd cp pC8 vdd sg13_lv_pmos w=1u l=2u
XPI80 pI8 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI81 pd cp pI8 vdd sg13_lv_pmos w=1u l=2u
XPO80 pO8 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO81 zn cp pO8 vdd sg13_lv_pmos w=1u l=2u
XNC90 nC9 gn vss vss sg13_lv_nmos w=1u l=20u
XNC91 mC9 cn1 nC9 vss sg13_lv_nmos w=4u l=1u
XNC92 pd cn2 mC9 vss sg13_lv_nmos w=4u l=1u
XPC90 pC9 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC91 pd cp pC9 vdd sg13_lv_pmos w=1u l=2u
XPI90 pI9 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI91 pd cp pI9 vdd sg13_lv_pmos w=1u l=2u
XPO90 pO9 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO91 zn cp pO9 vdd sg13_lv_pmos w=1u l=2u
XNC100 nC10 gn vss vss sg13_lv_nmos w=1u l=20u
XNC101 mC10 cn1 nC10 vss sg13_lv_nmos w=4u l=1u
XNC102 pd cn2 mC10 vss sg13_lv_nmos w=4u l=1u
XPC100 pC10 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC101 pd cp pC10 vdd sg13_lv_pmos w=1u l=2u
XPI100 pI10 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI101 pd cp pI10 vdd sg13_lv_pmos w=1u l=2u
XPO100 pO10 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO101 zn cp pO10 vdd sg13_lv_pmos w=1u l=2u
XNC110 nC11 gn vss vss sg13_lv_nmos w=1u l=20u
XNC111 mC11 cn1 nC11 vss sg13_lv_nmos w=4u l=1u
XNC112 pd cn2 mC11 vss sg13_lv_nmos w=4u l=1u
XPC110 pC11 gp vdd vdd sg13_lv_pmos w=2u l=10u
XPC111 pd cp pC11 vdd sg13_lv_pmos w=1u l=2u
XPI110 pI11 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPI111 pd cp pI11 vdd sg13_lv_pmos w=1u l=2u
XPO110 pO11 pd vdd vdd sg13_lv_pmos w=1u l=20u
XPO111 zn cp pO11 vdd sg13_lv_pmos w=1u l=2u
XNX10 nX1 nb vss vss sg13_lv_nmos w=1u l=40u  ; X at pd: nb unit at ~1.2 nA, 40 um2 (X arrays match to 0.1 nA sigma)
XNX11 mX1 cn1 nX1 vss sg13_lv_nmos w=8u l=1u  ; first cascode, twice as wide: the X unit runs above 1 nA, this keeps its bottom at na
XNX12 pd cn2 mX1 vss sg13_lv_nmos w=8u l=1u  ; second cascode, twice as wide for the same reason
XNY10 nY1 nb vss vss sg13_lv_nmos w=1u l=40u  ; X at zn, identical to the X at pd
XNY11 mY1 cn1 nY1 vss sg13_lv_nmos w=8u l=1u  ; first cascode, twice as wide: the X unit runs above 1 nA, this keeps its bottom at na
XNY12 zn cn2 mY1 vss sg13_lv_nmos w=8u l=1u  ; second cascode, twice as wide for the same reason
XNX20 nX2 nb vss vss sg13_lv_nmos w=1u l=40u
XNX21 mX2 cn1 nX2 vss sg13_lv_nmos w=8u l=1u
XNX22 pd cn2 mX2 vss sg13_lv_nmos w=8u l=1u
XNY20 nY2 nb vss vss sg13_lv_nmos w=1u l=40u
XNY21 mY2 cn1 nY2 vss sg13_lv_nmos w=8u l=1u
XNY22 zn cn2 mY2 vss sg13_lv_nmos w=8u l=1u
XNX30 nX3 nb vss vss sg13_lv_nmos w=1u l=40u
XNX31 mX3 cn1 nX3 vss sg13_lv_nmos w=8u l=1u
XNX32 pd cn2 mX3 vss sg13_lv_nmos w=8u l=1u
XNY30 nY3 nb vss vss sg13_lv_nmos w=1u l=40u
XNY31 mY3 cn1 nY3 vss sg13_lv_nmos w=8u l=1u
XNY32 zn cn2 mY3 vss sg13_lv_nmos w=8u l=1u
XNX40 nX4 nb vss vss sg13_lv_nmos w=1u l=40u
XNX41 mX4 cn1 nX4 vss sg13_lv_nmos w=8u l=1u
XNX42 pd cn2 mX4 vss sg13_lv_nmos w=8u l=1u
XNY40 nY4 nb vss vss sg13_lv_nmos w=1u l=40u
XNY41 mY4 cn1 nY4 vss sg13_lv_nmos w=8u l=1u
XNY42 zn cn2 mY4 vss sg13_lv_nmos w=8u l=1u
XNX50 nX5 nb vss vss sg13_lv_nmos w=1u l=40u
XNX51 mX5 cn1 nX5 vss sg13_lv_nmos w=8u l=1u
XNX52 pd cn2 mX5 vss sg13_lv_nmos w=8u l=1u
XNY50 nY5 nb vss vss sg13_lv_nmos w=1u l=40u
XNY51 mY5 cn1 nY5 vss sg13_lv_nmos w=8u l=1u
XNY52 zn cn2 mY5 vss sg13_lv_nmos w=8u l=1u
XNX60 nX6 nb vss vss sg13_lv_nmos w=1u l=40u
XNX61 mX6 cn1 nX6 vss sg13_lv_nmos w=8u l=1u
XNX62 pd cn2 mX6 vss sg13_lv_nmos w=8u l=1u
XNY60 nY6 nb vss vss sg13_lv_nmos w=1u l=40u
XNY61 mY6 cn1 nY6 vss sg13_lv_nmos w=8u l=1u
XNY62 zn cn2 mY6 vss sg13_lv_nmos w=8u l=1u
XNX70 nX7 nb vss vss sg13_lv_nmos w=1u l=40u
XNX71 mX7 cn1 nX7 vss sg13_lv_nmos w=8u l=1u
XNX72 pd cn2 mX7 vss sg13_lv_nmos w=8u l=1u
XNY70 nY7 nb vss vss sg13_lv_nmos w=1u l=40u
XNY71 mY7 cn1 nY7 vss sg13_lv_nmos w=8u l=1u
XNY72 zn cn2 mY7 vss sg13_lv_nmos w=8u l=1u
XNX80 nX8 nb vss vss sg13_lv_nmos w=1u l=40u
XNX81 mX8 cn1 nX8 vss sg13_lv_nmos w=8u l=1u
XNX82 pd cn2 mX8 vss sg13_lv_nmos w=8u l=1u
XNY80 nY8 nb vss vss sg13_lv_nmos w=1u l=40u
XNY81 mY8 cn1 nY8 vss sg13_lv_nmos w=8u l=1u
XNY82 zn cn2 mY8 vss sg13_lv_nmos w=8u l=1u
XNX90 nX9 nb vss vss sg13_lv_nmos w=1u l=40u
XNX91 mX9 cn1 nX9 vss sg13_lv_nmos w=8u l=1u
XNX92 pd cn2 mX9 vss sg13_lv_nmos w=8u l=1u
XNY90 nY9 nb vss vss sg13_lv_nmos w=1u l=40u
XNY91 mY9 cn1 nY9 vss sg13_lv_nmos w=8u l=1u
XNY92 zn cn2 mY9 vss sg13_lv_nmos w=8u l=1u
XNX100 nX10 nb vss vss sg13_lv_nmos w=1u l=40u
XNX101 mX10 cn1 nX10 vss sg13_lv_nmos w=8u l=1u
XNX102 pd cn2 mX10 vss sg13_lv_nmos w=8u l=1u
XNY100 nY10 nb vss vss sg13_lv_nmos w=1u l=40u
XNY101 mY10 cn1 nY10 vss sg13_lv_nmos w=8u l=1u
XNY102 zn cn2 mY10 vss sg13_lv_nmos w=8u l=1u
* No operating-point initial guesses here, unlike the other blocks: guesses at the X-sink stack nodes
* (mx1..mx10) taken at tt left the matrix singular at ss, 1.08 V (code 23) and the filter's
* operating point fell back to a transient one (docs/failures.md); without them it converges.
.ends zneg
