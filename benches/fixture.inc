* wallhum-notch bench fixture (architecture section 5), included by every filter deck and by the
* command benches' decks. The filter is driven from 10 kOhm by a source whose DC follows vcm, fed a
* 100 nA PTAT reference from vdd (a B source on temper), loaded by 5 pF; the trim code and range are
* params set as static CMOS levels; every high-impedance node starts from a nodeset at vdd/2 (vcm).
* Params: code (0..31), rng (0: 50 Hz, 1: 60 Hz), amp and fsig (the transient sine; 0 elsewhere).
.include spice/filter.sp
.param code=16 rng=0 amp=0 fsig=10
vdd vdd 0 {vdd}
vss vss 0 0
Bref vdd irefm I=100n*(temper+273.15)/300.15
Viref irefm iref 0
* trim pins t4..t0 (t0 the LSB) and the range bit: 1 = vdd
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vrng rng 0 {vdd*rng}
* the source: DC at vcm, AC 1 for ac and noise, a sine for thd
Esrc srcdc 0 vcm 0 1
Vsig src srcdc dc 0 ac 1 sin(0 {amp} {fsig})
Rsrc src in 10k
Xf in out vcm iref t0 t1 t2 t3 t4 rng vdd vss filter
Cload out 0 5p
* the corner's temperature, readable in .control (reset restores .temp; trim searches change it)
Btemp tcorner 0 V=temper
Rtemp tcorner 0 1Meg
.nodeset v(xf.n1)={vdd/2} v(xf.nl)={vdd/2} v(xf.n3)={vdd/2} v(out)={vdd/2} v(vcm)={vdd/2}
.nodeset v(xf.x1)={vdd/2} v(xf.x2)={vdd/2} v(xf.x3)={vdd/2} v(in)={vdd/2}
