wallhum-notch buffer bench: unity-gain output buffer, 5 pF load, 10 nA PTAT bias
* Prints: op_* (operating point it relies on, input at vcm), i_total_na (supply current, the 10 nA
* bias included), offset_mv (input offset, out - inp at vcm: systematic in a nominal run, its spread
* under mismatch), offset_lo_mv / offset_hi_mv (at vcm -/+ 75 mV), gain_err_pct (1 - |out/inp| at
* 10 Hz), pm_deg and ugf_khz (loop broken at the probe Vlb by voltage injection,
* T = -v(out)/v(outfb)), noise_nv_rthz_10 and noise_nv_rthz_1k (input-referred noise density at
* 10 Hz and 1 kHz).
vdd vdd 0 {vdd}
vss vss 0 0
Bib vdd ib I=10n*(temper+273.15)/300.15
Vin inp 0 dc {vdd/2} ac 1
Xdut inp out ib vdd vss buffer
Cload out 0 5p
.nodeset v(out)={vdd/2}
.control
op
let vh = v(vdd)/2
let off = 1000*(v(out) - v(inp))
let itot = -1e9*i(vdd)
let opy = v(xdut.y)
let opx = v(xdut.x)
let optail = v(xdut.tail)
let opib = v(ib)
let opout = v(out)
echo "op_out_v = $&opout"
echo "op_x_v = $&opx"
echo "op_y_v = $&opy"
echo "op_tail_v = $&optail"
echo "op_ib_v = $&opib"
echo "i_total_na = $&itot"
echo "offset_mv = $&off"
* ---- offset at vcm -/+ 75 mV
let vl = v(vdd)/2 - 0.075
let vu = v(vdd)/2 + 0.075
set vls = $&vl
set vus = $&vu
alter vin dc = $vls
op
let offl = 1000*(v(out) - v(inp))
echo "offset_lo_mv = $&offl"
alter vin dc = $vus
op
let offu = 1000*(v(out) - v(inp))
echo "offset_hi_mv = $&offu"
let vm = v(vdd)/2
set vms = $&vm
alter vin dc = $vms
* ---- closed-loop gain at 10 Hz
op
ac dec 20 1 1Meg
meas ac gcl FIND vm(out) AT=10
let gerr = 100*(1 - gcl)
echo "gain_err_pct = $&gerr"
* ---- loop gain: inject at Vlb, inp held at vcm
alter vin ac = 0
alter @v.xdut.vlb[acmag] = 1
ac dec 50 10 10Meg
let tl = -v(out)/v(xdut.outfb)
let tmag = abs(tl)
let tph = 180*cph(tl)/pi
meas ac ugf WHEN tmag=1 FALL=1
meas ac phu FIND tph AT=ugf
let pm = 180 + phu
let ugfk = ugf/1000
echo "pm_deg = $&pm"
echo "ugf_khz = $&ugfk"
* ---- input-referred noise
alter @v.xdut.vlb[acmag] = 0
alter vin ac = 1
noise v(out) vin dec 20 1 100k
setplot previous
* dec 20 from 1 Hz: index 20 is 10 Hz, index 60 is 1 kHz
let fz = frequency
let inz = inoise_spectrum
let n10n = 1e9*inz[20]
let n1kn = 1e9*inz[60]
let f10 = fz[20]
let f1k = fz[60]
echo "noise_at_hz $&f10 and $&f1k"
echo "noise_nv_rthz_10 = $&n10n"
echo "noise_nv_rthz_1k = $&n1kn"
.endc
.end
