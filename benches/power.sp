wallhum-notch power bench: supply power in the 60 Hz range, the 100 nA reference included
* At the code the 27 C trim picks at the deck's own process and supply (benches/trim27.ngs), 60 Hz
* range, input at vcm. The figure is the mean supply current of a 50 ms transient after a valid
* operating point (DR6) times vdd: the PTAT reference is fed from vdd, so it is counted.
.include benches/fixture.inc
.control
let tmp = @vdd[dc]
set vddv = "$&tmp"
set tmax = 8
set rn = 60
set ftarget = 60

* 27 C trim
set c = 16
set tstep = 0
set tphase = 0
set tdone = 0
set tok = 0
repeat 8
  if $tdone = 0
    alterparam code=$c
    alterparam rng=1
    reset
    set nlabel = reset
    source benches/newton.ngs
    option temp=27
    source benches/trim27.ngs
  end
end
echo "trim27_sweeps_$rn = $tstep"

if $tok = 1
  echo "code_$rn = $tcode"
  echo "notch27_{$rn}_hz = $tnotch"
  alterparam code=$tcode
  alterparam rng=1
  reset
  set nlabel = reset
  source benches/newton.ngs
  source benches/oppoint.ngs
  set nlabel = op_$rn
  source benches/newton.ngs
  if opok = 1
    tran 500u 50m 0 500u
    set nlabel = power_$rn
    source benches/newton.ngs
    let idd = -i(vdd)
    meas tran imean AVG idd from=0 to=50m
    let pw = 1e6*imean*$vddv
    let iu = 1e6*imean
    echo "idd_ua = $&iu"
    echo "power_uw = $&pw"
  end
end
.endc
.end
