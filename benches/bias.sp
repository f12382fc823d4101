wallhum-notch bias bench: trimmed OTA currents, conveyor and buffer currents, vcm, supply
* Each ibo/ibk/ibb pin is loaded by a diode-connected sg13_lv_nmos like the blocks' own (w=2u l=2u),
* its current read through a 0 V source. The reference is the bench's 100 nA PTAT source into iref.
* Prints (DR8): i16_na (ibo1 at code 16, rng 0), ratio_code0 and ratio_code31 (against code 16,
* rng 0), range_err_pct (|I(rng 1)/I(rng 0)/1.2 - 1| at code 16), spread_pct (largest difference
* among the eleven OTA currents over their mean, code 16, rng 0), ik_na (ibk1..4 mean), ib_na,
* vcm_v and vcm_err_mv (against vdd/2), i_total_na (supply current of the block and the
* reference, code 16, rng 0; i_total_max_na at code 31, rng 1), ibo_pin_err_pct (ibo11 moved up by
* 0.3 V), ratio_c<code>_r<rng> for all 32 codes in both ranges (against code 16, rng 0),
* min_step_pct (DR19: the least step between neighbouring codes in either range, in % of code 16,
* rng 0; a monotonic DAC gives > 0, one LSB is about 1.35%), the operating point it relies on
* (op_* node voltages, code 16, rng 0) and, at code 31, rng 1 (the DR5 condition), each device's
* vds - vdsat (hr_*_mv) and their least, headroom_min_mv.
.param code=16 rng=0
vdd vdd 0 {vdd}
vss vss 0 0
Bref vdd iref I=100n*(temper+273.15)/300.15
* trim pins t4..t0 (t0 the LSB) and the range bit: 1 = vdd
Vt0 t0 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vrng rng 0 {vdd*rng}
Xdut iref t0 t1 t2 t3 t4 rng ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11
+ ibk1 ibk2 ibk3 ibk4 ibb vcm vdd vss bias
* loads: a diode-connected sg13_lv_nmos like each block's own, current read through 0 V sources
Vo1 ibo1 lo1 0
XLo1 lo1 lo1 vss vss sg13_lv_nmos w=2u l=2u
Vo2 ibo2 lo2 0
XLo2 lo2 lo2 vss vss sg13_lv_nmos w=2u l=2u
Vo3 ibo3 lo3 0
XLo3 lo3 lo3 vss vss sg13_lv_nmos w=2u l=2u
Vo4 ibo4 lo4 0
XLo4 lo4 lo4 vss vss sg13_lv_nmos w=2u l=2u
Vo5 ibo5 lo5 0
XLo5 lo5 lo5 vss vss sg13_lv_nmos w=2u l=2u
Vo6 ibo6 lo6 0
XLo6 lo6 lo6 vss vss sg13_lv_nmos w=2u l=2u
Vo7 ibo7 lo7 0
XLo7 lo7 lo7 vss vss sg13_lv_nmos w=2u l=2u
Vo8 ibo8 lo8 0
XLo8 lo8 lo8 vss vss sg13_lv_nmos w=2u l=2u
Vo9 ibo9 lo9 0
XLo9 lo9 lo9 vss vss sg13_lv_nmos w=2u l=2u
Vo10 ibo10 lo10 0
XLo10 lo10 lo10 vss vss sg13_lv_nmos w=2u l=2u
Vo11 ibo11 lo11 0
XLo11 lo11 lo11 vss vss sg13_lv_nmos w=2u l=2u
Vk1 ibk1 lk1 0
XLk1 lk1 lk1 vss vss sg13_lv_nmos w=2u l=2u
Vk2 ibk2 lk2 0
XLk2 lk2 lk2 vss vss sg13_lv_nmos w=2u l=2u
Vk3 ibk3 lk3 0
XLk3 lk3 lk3 vss vss sg13_lv_nmos w=2u l=2u
Vk4 ibk4 lk4 0
XLk4 lk4 lk4 vss vss sg13_lv_nmos w=2u l=2u
Vb ibb lb 0
XLb lb lb vss vss sg13_lv_nmos w=2u l=2u
.control
* ---- operating point at code 16, rng 0
op
let vh = v(vdd)/2
let vcmv = v(vcm)
let vcme = 1000*(v(vcm) - vh)
let itot = -1e9*i(vdd)
let io = vector(11)
let io[0] = i(vo1)
let io[1] = i(vo2)
let io[2] = i(vo3)
let io[3] = i(vo4)
let io[4] = i(vo5)
let io[5] = i(vo6)
let io[6] = i(vo7)
let io[7] = i(vo8)
let io[8] = i(vo9)
let io[9] = i(vo10)
let io[10] = i(vo11)
let i16 = 1e9*io[0]
let i16s = io[0]
set i16a = $&i16s
let spread = 100*(vecmax(io) - vecmin(io))/mean(io)
let ik = 1e9*(i(vk1) + i(vk2) + i(vk3) + i(vk4))/4
let ib = 1e9*i(vb)
foreach nd iref xdut.nrc xdut.pd xdut.pdc xdut.nsum xdut.nm xdut.pm xdut.pmc xdut.pk xdut.pkc ibo1 ibk1 ibb
  let vn = v({$nd})
  echo "op_{$nd}_v = $&vn"
end
echo "i16_na = $&i16"
echo "spread_pct = $&spread"
echo "ik_na = $&ik"
echo "ib_na = $&ib"
echo "vcm_v = $&vcmv"
echo "vcm_err_mv = $&vcme"
echo "i_total_na = $&itot"
* ---- ibo11 pin moved up by 0.3 V (the OTA diode's range): the output is cascoded
dc vo11 0 0.3 0.3
let ip = i(vo11)
let ipe = 100*abs(ip[1]/ip[0] - 1)
echo "ibo_pin_err_pct = $&ipe"
* ---- all 32 codes in both ranges: ibo1 against code 16, rng 0
* The previous ratio and the least step are shell variables, because each op makes a new plot.
set smin = 1000
set smincode = none
foreach rs 0 1
  foreach cs 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    alterparam code = $cs
    alterparam rng = $rs
    reset
    op
    let rv = i(vo1)/$i16a
    echo "ratio_c{$cs}_r{$rs} = $&rv"
    if $cs > 0
      let st = 100*(rv - $rprev)
      if st < $smin
        set smin = $&st
        set smincode = "c{$cs}_r{$rs}"
      end
    end
    set rprev = $&rv
    if $cs = 0
      if $rs = 0
        set r0 = $&rv
      end
    end
    if $cs = 31
      if $rs = 0
        set r31 = $&rv
      end
    end
    if $cs = 16
      if $rs = 1
        set r16h = $&rv
      end
    end
  end
end
let rerr = 100*abs($r16h/1.2 - 1)
echo "ratio_code0 = $r0"
echo "ratio_code31 = $r31"
echo "range_err_pct = $&rerr"
echo "least step: into $smincode"
echo "min_step_pct = $smin"
* ---- DR5 condition, code 31, rng 1: each device's vds - vdsat in mV, and the stack table
alterparam code = 31
alterparam rng = 1
reset
op
let itmax = -1e9*i(vdd)
echo "i_total_max_na = $&itmax"
let hmin = 1000
foreach d xmr xmrc xmnd xmndc xmnk xmnkc xmnm xmnmc xmno xmnoc xmno6 xmno6c
  let vds = @n.xdut.{$d}.nsg13_lv_nmos[vds]
  let vdsat = @n.xdut.{$d}.nsg13_lv_nmos[vdss]
  let h = 1000*(vds - vdsat)
  let vdsm = 1000*vds
  let vdsatm = 1000*vdsat
  echo "stack {$d} vds_mv $&vdsm vdsat_mv $&vdsatm"
  echo "hr_{$d}_mv = $&h"
  if h < hmin
    let hmin = h
  end
end
foreach d xmpd xmpdc xmdf xmdfc xmd0 xmd0c xmd4 xmd4c xmpm xmpmc xmo1 xmo1c xmpk xmpkc xmk1 xmk1c xmb xmbc xv1 xv2 xv3 xv4
  let vds = abs(@n.xdut.{$d}.nsg13_lv_pmos[vds])
  let vdsat = abs(@n.xdut.{$d}.nsg13_lv_pmos[vdss])
  let h = 1000*(vds - vdsat)
  let vdsm = 1000*vds
  let vdsatm = 1000*vdsat
  echo "stack {$d} vds_mv $&vdsm vdsat_mv $&vdsatm"
  echo "hr_{$d}_mv = $&h"
  if h < hmin
    let hmin = h
  end
end
echo "headroom_min_mv = $&hmin"
.endc
.end
