* conveyor: ccii, zneg and cmult_l block bench (wallhum-notch)
* Prints gain_err_pct, phase_deg (I_z/I_x against +10 at 75 Hz, x driven by an AC current,
* y and z at vcm), zneg_gain_err_pct, zneg_phase_deg (I_zn/I_x against -11), k2_bw_khz (K2
* follower, C2' from x to an AC ground), loss_deg / loss40_deg (K1 and KL multiplied-capacitor
* loss angle atan(G/B) of node n at 75 / 40 Hz, worse of the two), zrout_gohm (ten Z units),
* z_dc_na (Z current at I_x = 0), x_cap_ff (x-node capacitance not copied, y driven, DR12),
* pm_k1_deg, pm_k2_deg, pm_kl_deg (loops broken at vlb, Middlebrook voltage injection, n held),
* i_k1_na, i_k2_na (supply current incl. the 10 nA ib; K2 with zneg), and the operating point
* it relies on (op_*: x - y, ib, Z DC currents, supply currents).
.include spice/ccii.sp
.include spice/zneg.sp
.include spice/cmult_l.sp
* ---- supplies and references (vcm = vdd/2; PTAT 10 nA conveyor bias lines)
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vib vdd vddb 0
* each DUT's supply goes through its own 0 V ammeter
via vdd vda 0
viza vdd vdza 0
vib1 vdd vdb 0
vil vdd vdl 0
vic vdd vdc 0
vizc vdd vdzc 0
vie vdd vde 0
bia vddb iba i=10n*(temper+273.15)/300.15
bib vddb ibb i=10n*(temper+273.15)/300.15
bil vddb ibl i=10n*(temper+273.15)/300.15
bic vddb ibc i=10n*(temper+273.15)/300.15
bie vddb ibe i=10n*(temper+273.15)/300.15

* ---- A: current gain. y at vcm, x driven by an AC current, z and zn held at vcm
vya ya vcm 0
iax 0 xa dc 0 ac 0
vza za vcm 0
vzna zna vcm 0
XA ya xa xa za gna gpa cn1a cn2a cpa nba iba vda 0 ccii lt=15u
XZA gna gpa zna vdza 0 cn1a cn2a cpa nba zneg

* ---- B: K1, C1' = 4 x 6.72 pF from n (top) to x (bottom), z on n; n driven (loss) or held (loop)
vnb nb vcm 0
vlbb xb xbfb 0
XB vcm xb xbfb nb gnb gpb cn1b cn2b cpb nbb ibb vdb 0 ccii lt=15u
XC1B1 nb xb cap_cmim w=66.93u l=66.93u
XC1B2 nb xb cap_cmim w=66.93u l=66.93u
XC1B3 nb xb cap_cmim w=66.93u l=66.93u
XC1B4 nb xb cap_cmim w=66.93u l=66.93u

* ---- L: KL, the drawn core cmult_l on nl
vnl nl vcm 0
vlbl xl xlfb 0
XL nl vcm xl xlfb ibl vdl 0 cmult_l

* ---- C: K2 follower, y driven, C2' = 4 x 6.39 pF top plate on x, bottom on n1 held; Z+ and Z- held
vyc yc vcm 0
vn1c n1c vcm 0
vzc zc vcm 0
vznc znc vcm 0
vlbc xc xcfb 0
XC yc xc xcfb zc gnc gpc cn1c cn2c cpc nbc ibc vdc 0 ccii lt=15u
XZC gnc gpc znc vdzc 0 cn1c cn2c cpc nbc zneg
XC2C1 xc n1c cap_cmim w=65.27u l=65.27u
XC2C2 xc n1c cap_cmim w=65.27u l=65.27u
XC2C3 xc n1c cap_cmim w=65.27u l=65.27u
XC2C4 xc n1c cap_cmim w=65.27u l=65.27u

* ---- E: x-node capacitance not copied by the Z units (DR12): y driven, x open, z held
vye ye vcm 0
vze ze vcm 0
XE ye xe xe ze gne gpe cn1e cn2e cpe nbe ibe vde 0 ccii lt=15u

* ---- M: one grounded multiplier (K1's form, its x load as in the filter) with n at the node's real
* impedance, 10 MOhm to vcm, and a 1 nA, 10 us kick (DR29); the ideal resistor stands for the OTAs
vim vdd vdm 0
bim vddb ibm i=10n*(temper+273.15)/300.15
vlbm xm xmfb 0
XM vcm xm xmfb nm gnm gpm cn1m cn2m cpm nbm ibm vdm 0 ccii lt=15u
XC1M1 nm xm cap_cmim w=66.87u l=66.87u
XC1M2 nm xm cap_cmim w=66.87u l=66.87u
XC1M3 nm xm cap_cmim w=66.87u l=66.87u
XC1M4 nm xm cap_cmim w=66.87u l=66.87u
XCXM1 xm 0 cap_cmim w=57.6u l=57.6u
XCXM2 xm 0 cap_cmim w=57.6u l=57.6u
Rm nm vcm 10meg
ikm 0 nm dc 0 pulse(0 1n 20u 0.1u 0.1u 10u 1)

.nodeset v(xa)={vdd/2} v(xb)={vdd/2} v(xc)={vdd/2} v(xe)={vdd/2} v(xm)={vdd/2} v(nm)={vdd/2}

.control
set wr_singlescale
op
* ---- operating point relied on (DR6)
let vcmv = v(vcm)
let dxa_mv = 1e3*(v(xa) - v(ya))
let dxb_mv = 1e3*(v(xb) - v(vcm))
let dxc_mv = 1e3*(v(xc) - v(yc))
let izdc_na = -1e9*i(vza)
let izndc_na = -1e9*i(vzna)
let ib_na = 1e9*i(vib)/6
let ik1 = 1e9*i(via) + ib_na
let ik2 = 1e9*(i(vic) + i(vizc)) + ib_na
let ikl = 1e9*i(vil) + ib_na
echo "op_vcm_v = $&vcmv"
echo "op_x_minus_y_mv = $&dxa_mv"
echo "op_k1_x_minus_y_mv = $&dxb_mv"
echo "op_k2_x_minus_y_mv = $&dxc_mv"
echo "op_ib_na = $&ib_na"
echo "z_dc_na = $&izdc_na"
echo "zn_dc_na = $&izndc_na"
echo "i_k1_na = $&ik1"
echo "i_kl_na = $&ikl"
echo "i_k2_na = $&ik2"

* ---- 75 Hz: current gain, zneg, loss of K1 and KL, x-node capacitance
alter @iax[acmag] = 1
alter @vnb[acmag] = 1
alter @vnl[acmag] = 1
alter @vye[acmag] = 1
ac lin 1 75 75
let iz = -i(vza)
let g = mag(iz)
let gain_err = 100*abs(g/10 - 1)
let ph = abs(180/pi*cph(iz))
let izn = -i(vzna)
let zg = 100*abs(mag(izn)/11 - 1)
let zp = abs(180 - abs(180/pi*cph(izn)))
let yb = -i(vnb)/v(nb)
let lossb = 180/pi*atan(real(yb)/imag(yb))
let yl = -i(vnl)/v(nl)
let lossl = 180/pi*atan(real(yl)/imag(yl))
let ceffb = imag(yb)/(2*pi*75)*1e12
let ceffl = imag(yl)/(2*pi*75)*1e12
let loss = max(abs(lossb), abs(lossl))
let ize = -i(vze)
let ce = real(ize/(-10*(0+1j)*2*pi*75*v(xe)))*1e15
echo "gain_err_pct = $&gain_err"
echo "phase_deg = $&ph"
echo "zneg_gain_err_pct = $&zg"
echo "zneg_phase_deg = $&zp"
echo "loss_k1_deg = $&lossb"
echo "loss_kl_deg = $&lossl"
echo "loss_deg = $&loss"
echo "ceff_k1_pf = $&ceffb"
echo "ceff_kl_pf = $&ceffl"
echo "x_cap_ff = $&ce"
ac lin 1 40 40
let yb = -i(vnb)/v(nb)
let yl = -i(vnl)/v(nl)
let loss40 = max(abs(180/pi*atan(real(yb)/imag(yb))), abs(180/pi*atan(real(yl)/imag(yl))))
echo "loss40_deg = $&loss40"

* ---- K2 follower bandwidth
alter @iax[acmag] = 0
alter @vnb[acmag] = 0
alter @vnl[acmag] = 0
alter @vye[acmag] = 0
alter @vyc[acmag] = 1
ac dec 40 10 10meg
let hx = mag(v(xc)/v(yc))
meas ac k2bw when hx=0.70710678 fall=1
let k2bw_k = k2bw/1e3
let pk = vecmax(db(hx))
echo "k2_bw_khz = $&k2bw_k"
echo "k2_peak_db = $&pk"

* ---- loops broken at vlb (Middlebrook voltage injection), n held
alter @vyc[acmag] = 0
alter @vlbb[acmag] = 1
alter @vlbc[acmag] = 1
alter @vlbl[acmag] = 1
ac dec 40 1 10meg
let tb = -v(xb)/v(xbfb)
let tc = -v(xc)/v(xcfb)
let tl = -v(xl)/v(xlfb)
let tbm = mag(tb)
let tcm = mag(tc)
let tlm = mag(tl)
let tbp = 180/pi*cph(tb)
let tcp = 180/pi*cph(tc)
let tlp = 180/pi*cph(tl)
meas ac fcb when tbm=1 fall=last
meas ac fcc when tcm=1 fall=last
meas ac fcl when tlm=1 fall=last
meas ac pb find tbp at=fcb
meas ac pc find tcp at=fcc
meas ac pl find tlp at=fcl
let pmb = 180 + pb
let pmc = 180 + pc
let pml = 180 + pl
let fcbk = fcb/1e3
let fcck = fcc/1e3
let fclk = fcl/1e3
echo "pm_k1_deg = $&pmb"
echo "pm_k2_deg = $&pmc"
echo "pm_kl_deg = $&pml"
echo "fc_k1_khz = $&fcbk"
echo "fc_k2_khz = $&fcck"
echo "fc_kl_khz = $&fclk"

* ---- Z output resistance, ten units, x open (I_x = 0), y at vcm
alter @vlbb[acmag] = 0
alter @vlbc[acmag] = 0
alter @vlbl[acmag] = 0
alter @vza[acmag] = 1
alter @vzna[acmag] = 1
ac lin 1 75 75
let zr = -1/real(i(vza))/1e9
let znr = -1/real(i(vzna))/1e9
echo "zrout_gohm = $&zr"
echo "znrout_gohm = $&znr"

* ---- the single multiplier: its whole loop broken at vlb (x to the M2 gate: about 0.1 pF against
* the 10 pF at x, so the voltage injection alone is exact to well under 1%), then in time
alter @vza[acmag] = 0
alter @vzna[acmag] = 0
alter @vlbm[acmag] = 1
ac dec 50 10 10meg
let tm = -v(xm)/v(xmfb)
let tmm = mag(tm)
let tmp = 180/pi*cph(tm)
meas ac fcm when tmm=1 fall=last
meas ac pm1 find tmp at=fcm
let pmm = 180 + pm1
let fcmk = fcm/1e3
echo "mult_pm_deg = $&pmm"
echo "mult_ugf_khz = $&fcmk"
meas ac f180 when tmp=-180 cross=last
meas ac g180 find tmm at=f180
let gmm = -20*log10(g180)
echo "mult_gm_db = $&gmm"
alter @vlbm[acmag] = 0
tran 0.5u 200u 0 0.5u
meas tran om pp v(xm.o1) from=150u to=200u
meas tran nmpp pp v(nm) from=150u to=200u
let omm = 1e3*om
let nmm = 1e3*nmpp
echo "mult_o1_pp_mv = $&omm"
echo "mult_n_pp_mv = $&nmm"
.endc
.end
