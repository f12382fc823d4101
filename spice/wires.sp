* wires: estimated wire and plate loads of the parts not yet drawn (wallhum-notch)
.subckt wires n1 nl n3 x1 x2 x3 vss
* MIM bottom plates (Metal5) to substrate: 211 fF on cmult_l's x for its 22,984 um2 of bottom plate,
* 0.0092 fF/um2 with the plate lines (cmult_l extracted, signoff extract)
Cbx1 x1 vss 225f  ; C1' 17,886 um2 and its x load 6,636 um2
Cbx3 x3 vss 225f  ; as x1
Cbn1 n1 vss 157f  ; C2' bottom plates on n1 (DR3), 17,014 um2
Cbn3 n3 vss 12f  ; Cxy bottom plate, 1,332 um2
* top plates and their TopMetal1 lines: 79 fF on cmult_l's n for 16,348 um2 of top plate, 0.0049 fF/um2
Ctn1 n1 vss 87f  ; C1' top plates
Ctn3 n3 vss 87f  ; C3' top plates
Ctx2 x2 vss 90f  ; C2' and Cxy top plates: 1 pF here moves the notch by -1.7% (DR3)
* routes between blocks, about 500 um of Metal3 at 0.08 fF/um each; nl leaves the drawn core once
Crn1 n1 vss 40f  ; to U1 to U4, K1 and K2
Crn3 n3 vss 40f  ; to U3, U5, U6, K3, zneg and the buffer
Crnl nl vss 30f  ; from cmult_l to U3, U4, U5
Crx2 x2 vss 20f  ; K2's x2 to its capacitors only
.ends wires
