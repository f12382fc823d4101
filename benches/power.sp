wallhum-notch power bench: supply power in the 60 Hz range, the 100 nA reference included
* Row: power (typical corner only). Code 16 (the nominal code; at tt the 27 C trim picks a code near
* it), 60 Hz range, input at vcm. The figure is the mean supply current of a 50 ms transient after a
* valid operating point (DR6) times vdd: the PTAT reference is fed from vdd, so it is counted.
.include benches/fixture.inc
.control
let tmp = @vdd[dc]
set vddv = "$&tmp"
alter @vrng[dc] = $vddv
set rn = 60
source benches/oppoint.ngs
if opok = 1
  tran 500u 50m 0 500u
  let idd = -i(vdd)
  meas tran imean AVG idd from=0 to=50m
  let pw = 1e6*imean*$vddv
  let iu = 1e6*imean
  echo "idd_ua = $&iu"
  echo "power_uw = $&pw"
end
.endc
.end
