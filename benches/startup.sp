wallhum-notch start-up bench: power-up from 0 V with vdd ramped in 100 us
.include benches/fixture.inc
.param hold=0 n1h=0 nlh=0 n3h=0 n1o=0 nlo=0 n3o=0

* ladder hold (hold=1): in the decay's transient, n1, nl and n3 are led from the operating point to
* the state the power-up reached by a 40 ms ramp (7 mV/ms at the largest step seen, slower than the
* ladder's own decay: a 2 ms ramp pulled KL's x 150 mV off at ss), held there until 45 ms and then
* let go. An operating point held at that state failed at ss, range 0, code 0 (doc/failures.md 54).
* At the operating point (time 0) and with hold=0 these carry nothing.
Bh1 0 xf.n1 I={hold}*1m*({n1o} + ({n1h} - {n1o})*min(time/40m, 1) - v(xf.n1))*u(time)*(1 - u(time - 45m))
Bhl 0 xf.nl I={hold}*1m*({nlo} + ({nlh} - {nlo})*min(time/40m, 1) - v(xf.nl))*u(time)*(1 - u(time - 45m))
Bh3 0 xf.n3 I={hold}*1m*({n3o} + ({n3h} - {n3o})*min(time/40m, 1) - v(xf.n3))*u(time)*(1 - u(time - 45m))

.control
* Power-up runs at a maximum step of a twentieth of the fastest loop's period (DR29), found at the
* case's operating point by breaking every amplifier loop in place (benches/loops.ngs, as the loop
* bench does), and at most 1 us: at 2 to 3.5 us ngspice stopped on a step too small, mostly just
* after a resume (doc/failures.md 59). It runs in 2 ms pieces, paused and resumed, until the
* self-biased parts have stayed in their band for 2 ms with every conveyor's o1 still, or until the
* row's 50 ms. Only then does the ladder's own decay, to t_bias + 4 decay times, run at a 100 us
* step. bias_settle_ms is the last time any bias line, vcm, x - y or the supply current is out of
* its band (benches/band.ngs) over both runs.
set tfine = 50m
set keep = ( vdd vdd#branch viref#branch vcm xf.n1 xf.nl xf.n3 out xf.x1 xf.x2 xf.x3 xf.xl )
set keep = ( $keep xf.ibo1 xf.ibo2 xf.ibo3 xf.ibo4 xf.ibo5 xf.ibo6 xf.ibo7 xf.ibo8 xf.ibo9 xf.ibo10 )
set keep = ( $keep xf.ibo11 xf.ibk1 xf.ibk2 xf.ibk3 xf.ibk4 xf.ibb )
set keep = ( $keep xf.xk1.o1 xf.xk2.o1 xf.xk3.o1 xf.xkl.xk_o1 )
* each loop's far side (benches/loops.ngs)
set keep = ( $keep xf.x1fb xf.x2fb xf.x3fb xf.xlfb xf.xbuf.outfb )
save $keep
set lines = ( ibo1 ibo2 ibo3 ibo4 ibo5 ibo6 ibo7 ibo8 ibo9 ibo10 ibo11 ibk1 ibk2 ibk3 ibk4 ibb )
set bias_worst = 0
set ladder_worst = 0
set nbias = 0
set nladder = 0
foreach index 0 1
  if $index = 0
    alterparam rng=0
    alterparam code=0
    set case = r0c0
    set rn = 50
  else
    alterparam rng=1
    alterparam code=31
    set case = r1c31
    set rn = 60
  end

  * operating point of the case: the final values
  alterparam ramp=0
  alterparam hold=0
  reset
  source benches/oppoint.ngs
  if opok = 1
    set opl = ( )
    foreach ln $lines
      let tmp = v(xf.$ln)[0]
      set opl = ( $opl $&tmp )
    end
    let tmp = v(vcm)[0]
    set op_vcm = "$&tmp"
    let tmp = v(xf.x1)[0] - v(vcm)[0]
    set op_d1 = "$&tmp"
    let tmp = v(xf.x2)[0] - v(xf.n3)[0]
    set op_d2 = "$&tmp"
    let tmp = v(xf.x3)[0] - v(vcm)[0]
    set op_d3 = "$&tmp"
    let tmp = v(xf.xl)[0] - v(vcm)[0]
    set op_dl = "$&tmp"
    let tmp = -i(vdd)[0]
    set op_idd = "$&tmp"
    let tmp = v(xf.n1)[0]
    set op_n1 = "$&tmp"
    let tmp = v(xf.nl)[0]
    set op_nl = "$&tmp"
    let tmp = v(xf.n3)[0]
    set op_n3 = "$&tmp"
    let tmp = v(out)[0]
    set op_out = "$&tmp"
    echo "op_vcm_v_$case = $op_vcm"
    let tmp = 1e6*$op_idd
    echo "op_idd_ua_$case = $&tmp"
    echo "op_ibo1_v_$case = $opl[1]"
    echo "op_ibk1_v_$case = $opl[12]"
    echo "op_ibk2_v_$case = $opl[13]"
    echo "op_ibb_v_$case = $opl[16]"

    * ladder decay time 1/(0.1154 w0), w0 from the notch (f0 = notch/1.24458)
    ac lin 301 20 110
    meas ac fnotch MIN_AT vm(out) from=20 to=110
    let tmp = (fnotch le 20.5) + (fnotch ge 109.5)
    set edge = "$&tmp"
    let tmp = 1.24458/(0.1154*2*pi*fnotch)
    set tau = "$&tmp"
    echo "notch_hz_$case = $&fnotch"
    let tmp = 1000*$tau
    echo "tau_ms_$case = $&tmp"

    * the fastest loop at this operating point, and the power-up's step
    set pmmin = 1000
    set gmmin = 1000
    set nloop = 0
    set futop = 0
    set loopquiet
    source benches/loops.ngs
    unset loopquiet

    * power-up from every node at 0 V, once all five loops were measured
    let stepok = ($nloop eq 5)*($futop gt 0)
    if stepok = 0
      echo "startup: $case: not every loop was measured, no step for the power-up"
    else
      let tmp = min(1/(20*$futop), 1u)
      set tmx = "$&tmp"
      let tmp = 1e6*$tmx
      echo "tstep_us_$case = $&tmp"
      * power-up from every node at 0 V, at the run's own Newton tolerances (signoff's reltol 1e-4,
      * vntol 1 uV), as it ran before it took the fixture's sources; the fixture's tighter ones were
      * not tried at the 1 us cap. The next reset brings the fixture's back.
      alterparam ramp=1
      reset
      option reltol=1e-4
      option vntol=1e-6
      stop when time > 2m
      tran $tmx $tfine 0 $tmx uic
      let piece = 1
      while piece <= 25
        source benches/band.ngs
        let tbias = vecmax(time*(bad gt 0))
        let tend = time[length(time) - 1]
        let tmp = tend - 50u
        set tq = "$&tmp"
        set tn = "$&tend"
        meas tran q1 pp v(xf.xk1.o1) from=$tq to=$tn
        meas tran q2 pp v(xf.xk2.o1) from=$tq to=$tn
        meas tran q3 pp v(xf.xk3.o1) from=$tq to=$tn
        meas tran ql pp v(xf.xkl.xk_o1) from=$tq to=$tn
        let o1pp = 1000*max(max(q1, q2), max(q3, ql))
        let done = (tend ge $tfine - 1u) + ((tend - tbias ge 2m)*(o1pp lt 5))
        if done > 0
          break
        end
        let tmp = tend + 2m
        set tq = "$&tmp"
        delete all
        save $keep
        stop when time > $tq
        resume
        let piece = piece + 1
      end
      delete all
      save $keep
      rusage trantime
      let tmp = 1000*tend
      echo "t_fine_ms_$case = $&tmp"
      let tmp = 1000*vecmax(time*(badi gt 0))
      echo "idd_out_ms_$case = $&tmp"
      let tmp = 1000*vecmax(time*(badx gt 0))
      echo "xy_out_ms_$case = $&tmp"
      let tmp = 1000*vecmax(time*((badv + badb) gt 0))
      echo "lines_out_ms_$case = $&tmp"
      echo "o1_pp_mv_$case = $&o1pp"
      let last = length(time) - 1
      let tmp = v(xf.n1)[last]
      set n1h = "$&tmp"
      let tmp = v(xf.nl)[last]
      set nlh = "$&tmp"
      let tmp = v(xf.n3)[last]
      set n3h = "$&tmp"
      let tmp = tbias lt tend - 1m
      set settled = "$&tmp"
      set tbias = "$&tbias"
      set tend = "$&tend"
      if $settled = 1
        let tmp = 1000*$tbias
        echo "bias_fine_ms_$case = $&tmp"
      else
        echo "startup: $case not settled within the power-up run"
      end

      * the ladder's decay from the state at the end of power-up, at the ladder's own step
      if $edge = 0
        if o1pp < 5
          let tl = $tbias + 4*$tau - $tend
          set tl = "$&tl"
          alterparam ramp=0
          alterparam hold=1
          alterparam n1h=$n1h
          alterparam nlh=$nlh
          alterparam n3h=$n3h
          alterparam n1o=$op_n1
          alterparam nlo=$op_nl
          alterparam n3o=$op_n3
          reset
          let tmp = $tl + 45m
          set tlh = "$&tmp"
          tran 100u $tlh 0 100u
          rusage trantime
          let last = length(time) - 1
          let lv = vector(4)
          let lv[0] = abs(v(xf.n1)[last] - $op_n1)
          let lv[1] = abs(v(xf.nl)[last] - $op_nl)
          let lv[2] = abs(v(xf.n3)[last] - $op_n3)
          let lv[3] = abs(v(out)[last] - $op_out)
          let lerr = 1000*vecmax(lv)
          let tmp = 1000*($tend + $tl)
          echo "t_ladder_ms_$case = $&tmp"
          echo "ladder_err_mv_$case = $&lerr"
          let tmp = max(lerr, $ladder_worst)
          set ladder_worst = "$&tmp"
          let tmp = $nladder + 1
          set nladder = "$&tmp"

          * the band, from the ladder's release on (before it the state is being set): the ladder's
          * first swing after power-up slews K2's follower and moves the supply current, so the bias
          * settles when the last of these has passed, on the power-up's time scale
          source benches/band.ngs
          let tout = vecmax(time*(bad gt 0)*(time ge 45m))
          let tlast = time[length(time) - 1]
          if tout > tlast - 1m
            echo "startup: $case still out of the band at the end of the ladder's decay"
          else
            if $settled = 1
              let tset = max($tbias, $tend + tout - 45m)
              let tmp = 1000*tset
              echo "bias_settle_ms_$case = $&tmp"
              let tmp = max(1000*tset, $bias_worst)
              set bias_worst = "$&tmp"
              let tmp = $nbias + 1
              set nbias = "$&tmp"
            end
          end
        end
      end
    end
  end
end
if $nbias = 2
  echo "bias_settle_ms = $bias_worst"
end
if $nladder = 2
  echo "ladder_err_mv = $ladder_worst"
end
rusage totiter
.endc
.end
