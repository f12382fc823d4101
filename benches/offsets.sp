wallhum-notch offsets bench: every ladder node against vcm and every conveyor's x against its y
* One operating point in each range at code 16, checked in time (benches/oppoint.ngs). The figure is
* the largest magnitude, in mV, over n1, nl, n3, out against vcm and x1, x2, x3, xl against their y.
.include benches/fixture.inc
.control
set worst = 0
set ncase = 0
foreach k 0 1
  alterparam rng=$k
  alterparam code=16
  if $k = 0
    set rn = 50
  else
    set rn = 60
  end
  reset
  source benches/oppoint.ngs
  if opok = 1
    let tmp = max(opmax, $worst)
    set worst = "$&tmp"
    let tmp = $ncase + 1
    set ncase = "$&tmp"
  end
end
if $ncase = 2
  echo "offset_max_mv = $worst"
end
* Newton iterations of the deck's operating points and time steps together (DR28)
rusage totiter
.endc
.end
