* cmult_l: KL, the conveyor with C_L' at the gyrator node (wallhum-notch)
.subckt cmult_l n y x xfb ib vdd vss
Xk y x xfb n gn gp cn1 cn2 cp nb ib vdd vss ccii  ; the conveyor; z on n
XCL1 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF, one of four (MIM.g: <= 5,625 um2 a device); sizing/caps.py
XCL2 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF
XCL3 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF
XCL4 n x cap_cmim w=63.93u l=63.93u  ; 6.141 pF; total 24.56 pF
XCXa x vss cap_cmim w=57.6u l=57.6u  ; x load 10 pF: bounds the multiplier's loop gain when n floats (DR29)
XCXb x vss cap_cmim w=57.6u l=57.6u
.ends cmult_l
