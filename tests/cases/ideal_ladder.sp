wallhum-notch ideal ladder: the ac bench's output measures on the prototype (DR13 test case)
* The prototype's values as ideal gm-C elements (architecture sections 1 and 2), notch at 50.0 Hz,
* gm = 50 nS. A test case only: no block holds an ideal element.
.param gm=50n fn=50
.param f0={fn*sqrt(0.4547*1.4198)}
.param cn={gm/(6.283185307179586*f0)}
Vsig in 0 dc 0 ac 1
* U1 to U6
GU1 0 n1 in 0 {2*gm}
GU2 n1 0 n1 0 {gm}
GU3 0 nl n1 n3 {gm}
GU4 n1 0 nl 0 {3*gm}
GU5 0 n3 nl 0 {3*gm}
GU6 n3 0 n3 0 {gm}
* C1, C2 floating, C3, and C_L three times over at nl
C1 n1 0 {1.4922*cn}
C2 n1 n3 {1.4198*cn}
C3 n3 0 {1.4922*cn}
CL nl 0 {3*0.4547*cn}
Eout out 0 n3 0 1
.control
set rn = 50
set sfx = 50
source benches/acmeas.ngs
.endc
.end
