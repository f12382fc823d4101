* cmult_l: capacitance multiplied at n against a reference C_L' (wallhum-notch)
.include spice/ccii.sp
.include spice/cmult_l.sp

* ---- supplies, vcm and the PTAT 10 nA conveyor bias
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
bib vdd ib i=10n*(temper+273.15)/300.15

* ---- the block: n held at vcm, AC 1 V on the hold source
vn n vcm 0
XL n vcm x x ib vdd 0 cmult_l

* ---- reference: C_L' as drawn, four 63.93 um squares (MIM.g allows at most 5,625 um2 a device)
vr r vcm 0
XCR1 r 0 cap_cmim w=63.93u l=63.93u
XCR2 r 0 cap_cmim w=63.93u l=63.93u
XCR3 r 0 cap_cmim w=63.93u l=63.93u
XCR4 r 0 cap_cmim w=63.93u l=63.93u

.control
op
let z_dc = -1e9*i(vn)
let i_total = -1e9*i(vdd)
echo "z_dc_na = $&z_dc"
echo "i_total_na = $&i_total"

alter @vn[acmag] = 1
alter @vr[acmag] = 1
ac lin 1 75 75
let yn = -i(vn)/v(n)
let yr = -i(vr)/v(r)
let cn = imag(yn)/(2*pi*75)*1e12
let cr = imag(yr)/(2*pi*75)*1e12
let ratio = cn/cr
let loss = 180/pi*atan(real(yn)/imag(yn))
echo "c_n_pf = $&cn"
echo "c_ref_pf = $&cr"
echo "cap_ratio = $&ratio"
echo "loss_deg = $&loss"
.endc
.end
