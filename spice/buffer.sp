* buffer: two-stage Miller-compensated unity-gain output buffer (wallhum-notch)
.subckt buffer inp out ib vdd vss

* bias and tail
XMB ib ib vss vss sg13_lv_nmos w=2u l=4u   $ bias diode, one unit at 10 nA; tail and sink are copies of this unit
XMT tail ib vss vss sg13_lv_nmos w=2u l=4u m=14   $ 14 units, ~190 nA at tt (their vds above MB's vgs adds ~35%, NMOS DIBL)

* first stage
XM1 x outfb tail vss sg13_lv_nmos w=20u l=4u   $ pair, inverting input: 5 nA/um, deep weak inversion (gm/ID 30); 80 um2 for flicker and offset
XM2 y inp tail vss sg13_lv_nmos w=20u l=4u   $ pair, non-inverting input
XM3 x x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror diode, 95 nA at W/L 1: gm/ID ~22, vsg 0.35 V tt
XM4 y x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror output

* second stage
XM6 out y vdd vdd sg13_lv_pmos w=16u l=8u   $ 2x M3 for 2x its current: systematic offset -0.1 mV
XM7 out ib vss vss sg13_lv_nmos w=2u l=4u m=14   $ sink, 14 units at vds ~0.6 V: ~190 nA at tt

* Miller compensation
XRZ y rz vss rhigh w=0.5e-6 l=110e-6   $ Rz 300 kOhm (rhigh, 220 sq), about 1.7/gm6 at tt: zero in the left half plane at every corner
XCC rz out cap_cmim w=73u l=73u   $ Cc 8.0 pF (5,329 um2, one device), top plate on rz

Vlb out outfb 0   $ loop-break probe

* Newton guesses at tt, from sizing/nodesets.py: without them the filter's operating point steps gmin.
.nodeset v(outfb)={vdd/2+0.000} v(rz)={vdd/2+0.251} v(tail)={vdd/2-0.119} v(x)={vdd/2+0.255} v(y)={vdd/2+0.251}
.ends buffer
