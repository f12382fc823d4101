wallhum-notch loop bench: phase margin of every amplifier loop, broken in place
* Row: phase_margin (least margin over the loops listed below, at every corner). The loops are each
* conveyor's follower at its own load (K1, K2, K3, and KL inside cmult_l) and the output buffer; bias
* has no amplifier loop. The ladder's own loops (n1-nl-n3 through the OTAs) make its poles and are
* judged by the response rows, not here (DR10). Each loop is broken at its probe vlb in the filter as
* it runs (code 16, both ranges: the OTA currents change the conveyors' loads), after a valid
* operating point (DR6).
.include benches/fixture.inc
.control
set pmmin = 1000
set nloop = 0
let tmp = @vdd[dc]
set vddv = "$&tmp"
foreach r 0 1
  if $r = 0
    set rn = 50
    alter @vrng[dc] = 0
  else
    set rn = 60
    alter @vrng[dc] = $vddv
  end
  source benches/oppoint.ngs
  if opok = 1
    set lp = v.xf.xk1.vlb
    set vo = xf.x1
    set vf = xf.xk1.xfb
    set name = k1_r$r
    source benches/loopmeas.ngs
    set lp = v.xf.xk2.vlb
    set vo = xf.x2
    set vf = xf.xk2.xfb
    set name = k2_r$r
    source benches/loopmeas.ngs
    set lp = v.xf.xk3.vlb
    set vo = xf.x3
    set vf = xf.xk3.xfb
    set name = k3_r$r
    source benches/loopmeas.ngs
    set lp = v.xf.xkl.xk.vlb
    set vo = xf.xkl.x
    set vf = xf.xkl.xk.xfb
    set name = kl_r$r
    source benches/loopmeas.ngs
    set lp = v.xf.xbuf.vlb
    set vo = out
    set vf = xf.xbuf.outfb
    set name = buf_r$r
    source benches/loopmeas.ngs
  end
end
* the least margin only when all ten loops (five, in both ranges) were measured
if $nloop = 10
  echo "pm_min_deg = $pmmin"
end
.endc
.end
