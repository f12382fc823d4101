wallhum-notch stability bench: the filter held still in time from its operating point
* From the operating point, 0.25 ms at a 0.5 us step (a twentieth of the fastest loop's period, so that
* Gear cannot damp a growing mode, DR29), with a 1 nA, 10 us kick into n1, nl and n3 in turn. The figure
* is the largest peak-to-peak of any conveyor's first-stage output o1 over the last 50 us, in mV.
* The kicks start after the 50 us of the operating-point check (benches/oppoint.ngs).
.include benches/fixture.inc
Ikn1 0 xf.n1 dc 0 pulse(0 1n 60u 0.1u 0.1u 10u 1)
Iknl 0 xf.nl dc 0 pulse(0 1n 100u 0.1u 0.1u 10u 1)
Ikn3 0 xf.n3 dc 0 pulse(0 1n 140u 0.1u 0.1u 10u 1)
.control
save xf.xk1.o1 xf.xk2.o1 xf.xk3.o1 xf.xkl.xk_o1 xf.n1 xf.nl xf.n3 xf.x1 xf.x2 xf.x3 xf.xl out vcm vdd
set worst = 0
set ncase = 0
foreach k 0 1
  if $k = 0
    alterparam rng=0
    alterparam code=0
    set rn = 50
    set case = r0c0
  else
    alterparam rng=1
    alterparam code=31
    set rn = 60
    set case = r1c31
  end
  reset
  source benches/oppoint.ngs
  if opok = 1
    tran 0.5u 250u 0 0.5u
    meas tran pk1 pp v(xf.xk1.o1) from=200u to=250u
    meas tran pk2 pp v(xf.xk2.o1) from=200u to=250u
    meas tran pk3 pp v(xf.xk3.o1) from=200u to=250u
    meas tran pkl pp v(xf.xkl.xk_o1) from=200u to=250u
    let o1pp = 1000*max(max(pk1, pk2), max(pk3, pkl))
    echo "o1_pp_mv_$case = $&o1pp"
    let tmp = max(o1pp, $worst)
    set worst = "$&tmp"
    let tmp = $ncase + 1
    set ncase = "$&tmp"
  end
end
if $ncase = 2
  echo "o1_pp_mv = $worst"
end
rusage totiter
.endc
.end
