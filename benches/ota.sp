ota bench: gm, linearity, common mode, r_out, current, headroom, tracking, operating point
* One OTA unit (spice/ota.sp, loaded by signoff). ib is PTAT: k nA at 27 C scaled by (T+273.15)/300.15,
* fed from its own supply so that i(vdd) is the unit's own current. Output held at vcm by vo; i(vo) is
* the current out of `out` into the node. Inputs: inp = vic + vdm/2, inn = vic - vdm/2.
* Headroom: vds - vdss (PSP's saturation voltage) of every transistor that is not diode-connected, at
* ib = 14.4 nA PTAT (code 31, 60 Hz range), with inp, inn and out each at vcm +/- 75 mV (8 cases).
* Diode-connected devices (vds = vgs by construction, MNB MNBC MNFD MPB MD* MPM1 MPM1C MPVD) are excluded
* from headroom_min_mv and printed apart as headroom_diode_min_mv. The OTA's initial guesses are a
* .nodeset inside spice/ota.sp (its first operating point needs no gmin stepping at tt, ss, ff).
vdd vdd 0 {vdd}
vddi vddi 0 {vdd}
vk kk 0 10
bib vddi ib i=v(kk)*1e-9*(temper+273.15)/300.15
vic ic 0 {vdd/2}
vdm dm 0 0
bp inp 0 v=v(ic)+v(dm)/2
bn inn 0 v=v(ic)-v(dm)/2
vo out 0 {vdd/2}
x1 inp inn out ib vdd 0 ota
.control
set nd = ( xmnr xmnrc xmnf1 xmnf2 xmns1 xmns2 xmnfp xmnfn xmncp xmncn )
set pd = ( xmpt1 xmpf xmpt2 xmpt3 xmi1p xmi1n xmi2p xmi2n xmi3p xmi3n xmpv xmpm2 xmpm2c )
set ndd = ( xmnb xmnbc xmnfd )
set pdd = ( xmpb xmd1p xmd1n xmd2p xmd2n xmd3p xmd3n xmpm1 xmpm1c xmpvd )

* ---- operating point at nominal ib (10 nA PTAT), zero input, output held at vcm
* (each analysis opens a new plot: numbers carried across analyses are kept in shell variables)
op
let vcm = v(vdd)/2
set vcm = "$&vcm"
let vout_mv = (v(out) - vcm)*1e3
let iout_na = i(vo)*1e9
let isup_na = -i(vdd)*1e9
let vfold_mv = v(x1.fp)*1e3
echo "vout_mv = $&vout_mv"
echo "iout_na = $&iout_na"
echo "isup_na = $&isup_na"
echo "vfold_mv = $&vfold_mv"
set iout = "$&iout_na"

* ---- gm and its linearity over |vd| <= 100 mV (2 mV steps; the two outer points only feed the derivative)
dc vdm -0.102 0.102 0.002
let g = deriv(i(vo))
let g0 = g[51]
let gm_ns = g0*1e9
let gl = g[1,101]
let gm_lin_err_pct = vecmax(abs(gl/g0 - 1))*100
let gm_at_p100_pct = (g[101]/g0 - 1)*100
let gm_at_m100_pct = (g[1]/g0 - 1)*100
* input offset: the differential input that nulls the output current at vcm, one Newton step from the operating point
let offset_mv = -$iout*1e-9/g0*1e3
echo "gm_ns = $&gm_ns"
echo "gm_lin_err_pct = $&gm_lin_err_pct"
echo "gm_at_p100_pct = $&gm_at_p100_pct"
echo "gm_at_m100_pct = $&gm_at_m100_pct"
echo "offset_mv = $&offset_mv"

* ---- gm against input common mode and output, each at vcm - 75, vcm, vcm + 75 mV
dc vdm -0.002 0.002 0.002
let gg = (i(vo)[2] - i(vo)[0])/0.004
set gc0 = "$&gg"
set ecm = 0
foreach dc1 -0.075 0 0.075
  foreach dc2 -0.075 0 0.075
    alter vic dc = $vcm + $dc1
    alter vo dc = $vcm + $dc2
    dc vdm -0.002 0.002 0.002
    let e = abs((i(vo)[2] - i(vo)[0])/0.004/$gc0 - 1)*100
    let em = $ecm
    if e > em
      set ecm = "$&e"
    end
  end
end
let gm_cm_err_pct = $ecm
echo "gm_cm_err_pct = $&gm_cm_err_pct"
alter vic dc = $vcm

* ---- output resistance at vcm (output moved +/- 10 mV)
alter vo dc = $vcm - 0.01
op
let ia = i(vo)
set ia = "$&ia"
alter vo dc = $vcm + 0.01
op
let rout_gohm = abs(0.02/(i(vo) - $ia))*1e-9
echo "rout_gohm = $&rout_gohm"
alter vo dc = $vcm

* ---- supply current at ib = 12 nA (code 16, 60 Hz range), PTAT
alter vk dc = 12
op
let i_total_na = -i(vdd)*1e9
echo "i_total_na = $&i_total_na"

* ---- gm / ib tracking, ib from 7.84 nA (code 0, 50 Hz) to 14.4 nA (code 31, 60 Hz), PTAT
alter vk dc = 10
dc vdm -0.002 0.002 0.002
let gg = (i(vo)[2] - i(vo)[0])/0.004/10
set gk0 = "$&gg"
set etr = 0
foreach kk1 7.84 9 11 12 13 14.4
  alter vk dc = $kk1
  dc vdm -0.002 0.002 0.002
  let e = abs((i(vo)[2] - i(vo)[0])/0.004/$kk1/$gk0 - 1)*100
  let em = $etr
  if e > em
    set etr = "$&e"
  end
end
let gm_track_err_pct = $etr
echo "gm_track_err_pct = $&gm_track_err_pct"

* ---- headroom at ib = 14.4 nA PTAT, pins at vcm +/- 75 mV
alter vk dc = 14.4
set hmin = 1
set hdmin = 1
foreach s1 -0.075 0.075
  foreach s2 -0.075 0.075
    foreach s3 -0.075 0.075
      alter vic dc = $vcm + ($s1 + $s2)/2
      alter vdm dc = $s1 - $s2
      alter vo dc = $vcm + $s3
      op
      foreach d $nd
        let h = @n.x1.{$d}.nsg13_lv_nmos[vds] - @n.x1.{$d}.nsg13_lv_nmos[vdss]
        let hm = $hmin
        if h < hm
          set hmin = "$&h"
          set hworst = "$d"
        end
      end
      foreach d $pd
        let h = @n.x1.{$d}.nsg13_lv_pmos[vds] - @n.x1.{$d}.nsg13_lv_pmos[vdss]
        let hm = $hmin
        if h < hm
          set hmin = "$&h"
          set hworst = "$d"
        end
      end
      foreach d $ndd
        let h = @n.x1.{$d}.nsg13_lv_nmos[vds] - @n.x1.{$d}.nsg13_lv_nmos[vdss]
        let hm = $hdmin
        if h < hm
          set hdmin = "$&h"
        end
      end
      foreach d $pdd
        let h = @n.x1.{$d}.nsg13_lv_pmos[vds] - @n.x1.{$d}.nsg13_lv_pmos[vdss]
        let hm = $hdmin
        if h < hm
          set hdmin = "$&h"
        end
      end
    end
  end
end
let headroom_min_mv = $hmin*1e3
let headroom_diode_min_mv = $hdmin*1e3
echo "headroom_min_mv = $&headroom_min_mv"
echo "headroom_diode_min_mv = $&headroom_diode_min_mv"
echo "headroom worst device: $hworst"

* ---- stack table at the centre point (all pins at vcm), ib = 14.4 nA PTAT: vds and vdsat per device
alter vic dc = $vcm
alter vdm dc = 0
alter vo dc = $vcm
op
foreach d $nd $ndd
  let v1 = @n.x1.{$d}.nsg13_lv_nmos[vds]*1e3
  let v2 = @n.x1.{$d}.nsg13_lv_nmos[vdss]*1e3
  let v3 = @n.x1.{$d}.nsg13_lv_nmos[ids]*1e9
  echo "stack $d vds_mv $&v1 vdsat_mv $&v2 id_na $&v3"
end
foreach d $pd $pdd
  let v1 = @n.x1.{$d}.nsg13_lv_pmos[vds]*1e3
  let v2 = @n.x1.{$d}.nsg13_lv_pmos[vdss]*1e3
  let v3 = @n.x1.{$d}.nsg13_lv_pmos[ids]*1e9
  echo "stack $d vds_mv $&v1 vdsat_mv $&v2 id_na $&v3"
end
.endc
.end
