wallhum-notch loop bench: every amplifier loop and every capacitance multiplier's loop, broken in place
* Each conveyor is broken at its probe vlb with the filter around it, so the loop measured runs through
* the follower, the Z copies, C' and the node at its real impedance (DR29). Codes 0 and 31 in both
* ranges set the extremes of the OTA currents around the conveyors (DR21). bias has no amplifier loop.
.include benches/fixture.inc
.control
set pmmin = 1000
set gmmin = 1000
set nloop = 0
set futop = 0
foreach k 0 1 2 3
  if $k = 0
    alterparam rng=0
    alterparam code=0
    set rn = 50
    set case = r0c0
  end
  if $k = 1
    alterparam rng=0
    alterparam code=31
    set rn = 50
    set case = r0c31
  end
  if $k = 2
    alterparam rng=1
    alterparam code=0
    set rn = 60
    set case = r1c0
  end
  if $k = 3
    alterparam rng=1
    alterparam code=31
    set rn = 60
    set case = r1c31
  end
  reset
  source benches/oppoint.ngs
  if opok = 1
    source benches/loops.ngs
  end
end
* the least margins only when all twenty loops were measured
if $nloop = 20
  echo "pm_min_deg = $pmmin"
  echo "gm_min_db = $gmmin"
  * the fastest loop: its highest unity crossing, and the transients' largest step (a twentieth of
  * its period, DR29)
  let tmp = $futop/1e3
  echo "ugf_top_khz = $&tmp"
  let tmp = 1e6/(20*$futop)
  echo "tstep_max_us = $&tmp"
end
* Newton iterations of the deck's operating points and time steps together (DR28)
rusage totiter
.endc
.end
