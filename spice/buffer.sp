* buffer: two-stage Miller-compensated unity-gain output buffer (wallhum-notch)
.subckt buffer inp out ib vdd vss

* bias and tail
XMB ib ib vss vss sg13_lv_nmos w=2u l=4u   $ bias diode, one unit at 10 nA; tail and sink are copies of this unit
XMT tail ib vss vss sg13_lv_nmos w=2u l=4u m=4   $ 4 units, ~55 nA at tt (vds above MB's vgs adds ~35%, NMOS DIBL): gm1 puts the loop near 20 kHz, under the transients' step (DR29)

* first stage
XM1 x outfb tail vss sg13_lv_nmos w=20u l=4u   $ pair, inverting input: 1.4 nA/um, deep weak inversion (gm/ID 30); 80 um2 for flicker and offset
XM2 y inp tail vss sg13_lv_nmos w=20u l=4u   $ pair, non-inverting input
XM3 x x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror diode, 27 nA at W/L 1: lower gm/ID than the pair, so its current noise adds less
XM4 y x vdd vdd sg13_lv_pmos w=8u l=8u   $ mirror output

* second stage
XM6 out y vdd vdd sg13_lv_pmos w=8u l=8u m=4   $ 4 units of M3 for 4x its current (8 sink units against 2 a side); units, since a wider single PMOS has a higher VT here
XM7 out ib vss vss sg13_lv_nmos w=2u l=4u m=8   $ sink, 8 units at vds ~0.6 V: ~110 nA at tt; gm6 keeps the output pole ~5x the crossing

* Miller compensation
XRZ y rz vss rhigh w=0.5e-6 l=110e-6   $ Rz 300 kOhm (rhigh, 220 sq), about 1/gm6 at tt: the zero stays over 20x the crossing at every corner (right half plane at ss)
XCC rz out cap_cmim w=73u l=73u   $ Cc 8.0 pF (5,329 um2, one device), top plate on rz

Vlb out outfb 0   $ loop-break probe

* Newton guesses at tt, from sizing/nodesets.py: without them the filter's operating point steps gmin.
.nodeset v(outfb)={vdd/2+0.000} v(rz)={vdd/2+0.300} v(tail)={vdd/2-0.085} v(x)={vdd/2+0.301} v(y)={vdd/2+0.300}
.ends buffer
