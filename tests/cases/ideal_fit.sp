wallhum-notch ideal fit: the decks' notch fit on the prototype, grids and refusals (DR23 test case)
* Two prototype ladders as ideal gm-C elements (tests/cases/ideal_ladder.sp) in cascade, with notches
* at fn1 and fn2 and a loss conductance on nl of gl1 and gl2 times their gm (zero is lossless; the
* values are in tests/cases/ideal_twins.ngs). With twin = 0 the output is the first ladder's alone.
* Two stages of gain big drive the output to infinity when big is 1e300.
.param fn1=50 fn2=52 gl1=0 gl2=0 twin=0 big=1
.param gm=50n
.param cn={gm/(6.283185307179586*50*sqrt(0.4547*1.4198))}
.param ga={gm*fn1/50} gb={gm*fn2/50}
Vsig in 0 dc 0 ac 1

* first ladder
GU1 0 n1 in 0 {2*ga}
GU2 n1 0 n1 0 {ga}
GU3 0 nl n1 n3 {ga}
GU4 n1 0 nl 0 {3*ga}
GU5 0 n3 nl 0 {3*ga}
GU6 n3 0 n3 0 {ga}
GL1 nl 0 nl 0 {gl1*ga}
C1 n1 0 {1.4922*cn}
C2 n1 n3 {1.4198*cn}
C3 n3 0 {1.4922*cn}
CL nl 0 {3*0.4547*cn}

* second ladder, driven by the first
Eb b 0 n3 0 1
GV1 0 m1 b 0 {2*gb}
GV2 m1 0 m1 0 {gb}
GV3 0 ml m1 m3 {gb}
GV4 m1 0 ml 0 {3*gb}
GV5 0 m3 ml 0 {3*gb}
GV6 m3 0 m3 0 {gb}
GL2 ml 0 ml 0 {gl2*gb}
CM1 m1 0 {1.4922*cn}
CM2 m1 m3 {1.4198*cn}
CM3 m3 0 {1.4922*cn}
CML ml 0 {3*0.4547*cn}

* output
Eo1 o1 0 n3 0 {1-twin}
Eo2 o2 o1 m3 0 {twin}
Ebig1 o3 0 o2 0 {big}
Eout out 0 o3 0 {big}
.control
option numdgt=15
set wr_singlescale
set wr_vecnames
source tests/cases/ideal_twins.ngs
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  set fn1 = 50
  set fn2 = 52
  set gl1 = 0
  set gl2 = 0
  set twin = 0
  set big = 1
  let tmp = 0.97*50.013
  set fa = "$&tmp"
  let tmp = 1.03*50.013
  set fb = "$&tmp"
  set npt = 121
  if $k = 1
    set case = narrow
  end

  * the decks' grids: narrow (notch27.ngs), the ac bench's notch (acmeas.ngs), wide (notch27.ngs)
  if $k = 2
    set case = narrow_q150
    set gl1 = $gl_q150
  end
  if $k = 3
    set case = acmeas_q150
    set gl1 = $gl_q150
    let tmp = 0.97*50.05
    set fa = "$&tmp"
    let tmp = 1.03*50.05
    set fb = "$&tmp"
    set npt = 301
  end
  if $k = 4
    set case = wide_low
    set fn1 = 30.93
    set fa = 30
    set fb = 75
    set npt = 451
  end
  if $k = 5
    set case = wide_high
    set fn1 = 74.07
    set fa = 30
    set fb = 75
    set npt = 451
  end
  if $k = 6
    set case = wide_q150
    set gl1 = $gl_q150
    set fa = 30
    set fb = 75
    set npt = 451
  end

  * coarse grids: the wide grid at half its points, and 1 Hz steps
  if $k = 7
    set case = wide_half
    set fn1 = 50.03
    set fa = 30
    set fb = 75
    set npt = 226
  end
  if $k = 8
    set case = coarse_1hz
    set fn1 = 48.7
    set gl1 = $gl_q150
    set fa = 20
    set fb = 100
    set npt = 81
  end

  * the edge rule: the nearest point to the notch third and fourth from the start (0.025 Hz steps)
  if $k = 9
    set case = edge_3
    set fa = 49.9275
    set fb = 52.9275
    set npt = 121
  end
  if $k = 10
    set case = edge_2
    set fa = 49.9475
    set fb = 52.9475
    set npt = 121
  end
  if $k = 11
    set case = truncated
    set npt = 20
  end
  if $k = 12
    set case = nonfinite
    set big = 1e300
  end

  * twins: lossless pair, then the 48 Hz ladder at Q = 150 and the 52 Hz one's loss set for a depth ratio
  if $k = 13
    set case = twin_equal
    set twin = 1
  end
  if $k = 14
    set case = twin_52_deeper_1pct
    set twin = 1
    set gl1 = $gl_q150
    set gl2 = $gl_twin_52_deeper_1pct
  end
  if $k = 15
    set case = twin_52_deeper_2p5pct
    set twin = 1
    set gl1 = $gl_q150
    set gl2 = $gl_twin_52_deeper_2p5pct
  end
  if $k = 16
    set case = twin_48_deeper_2p5pct
    set twin = 1
    set gl1 = $gl_q150
    set gl2 = $gl_twin_48_deeper_2p5pct
  end
  if $twin = 1
    set fn1 = 48
    set fa = 30
    set fb = 75
    set npt = 901
  end

  alterparam fn1=$fn1
  alterparam fn2=$fn2
  alterparam gl1=$gl1
  alterparam gl2=$gl2
  alterparam twin=$twin
  alterparam big=$big
  reset
  set nlabel = $case
  source benches/notchfit.ngs
  echo "fit_$case: nok $nok, $nmsg"
  if $nok = 1
    let fit_{$case}_hz = fitnotch
    let fit_{$case}_bound_hz = fitbound
    print fit_{$case}_hz fit_{$case}_bound_hz
  end
  if $npt >= 21
    wrdata sweep_{$case}.txt vm(out)
  end
end
.endc
.end
