* cmult_l: KL, the drawn core of wallhum-notch: one ccii and C_L' = 24.56 pF (IHP SG13G2)
*
* Ports: n y ib vdd vss
*   n   the gyrator node nl (top plates, ccii z)     y   vcm
*   ib  10 nA PTAT line from bias
* n sees 11 C_L' = 270.2 pF: the cap current into x is copied x10 into n by the Z units.
* x is internal (bottom plates: a virtual ground, DR3); the gate and cascode lines stay
* internal (no zneg here). Current: as ccii (~135 nA at tt).
.subckt cmult_l n y ib vdd vss
Xk y x n gn gp cn1 cn2 cp nb ib vdd vss ccii  ; the conveyor; z on n
XCL1 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF, one of four (MIM.g: <= 5,625 um2 a device); sizing/caps.py
XCL2 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF
XCL3 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF
XCL4 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF; total 24.56 pF
.ends cmult_l
