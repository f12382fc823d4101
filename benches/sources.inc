* wallhum-notch bench sources: supply, PTAT reference and trim pins (benches/fixture.inc, model/bench.py)
.param code=16 rng=0 ramp=0
vdd vdd 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 100u {vdd})
vss vss 0 0
* the reference follows the supply while it rises (ramp = 1); with ramp = 0 it is a constant
Bref vdd irefm I=100n*(temper+273.15)/300.15*(1 - {ramp} + {ramp}*min(max(v(vdd)/{vdd}, 0), 1))
Viref irefm iref 0
* trim pins t4..t0 (t0 the LSB) and the range bit: 1 = vdd, static CMOS levels from the same supply
Vt0 t0 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 {(1-ramp)*vdd*(floor(code/1)-2*floor(code/2))} 100u {vdd*(floor(code/1)-2*floor(code/2))})
Vt1 t1 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 {(1-ramp)*vdd*(floor(code/2)-2*floor(code/4))} 100u {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 t2 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 {(1-ramp)*vdd*(floor(code/4)-2*floor(code/8))} 100u {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 t3 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 {(1-ramp)*vdd*(floor(code/8)-2*floor(code/16))} 100u {vdd*(floor(code/8)-2*floor(code/16))})
Vt4 t4 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 {(1-ramp)*vdd*(floor(code/16)-2*floor(code/32))} 100u {vdd*(floor(code/16)-2*floor(code/32))})
Vrng rng 0 dc {vdd*rng} pwl(0 {(1-ramp)*vdd*rng} 100u {vdd*rng})
