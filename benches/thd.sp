wallhum-notch thd bench: THD at 10 Hz, 100 mVpp, and at 0.8 times the notch, in both ranges
* Each range is trimmed at 27 C at the deck's own process and supply (benches/trim27.ngs); the
* transients run at the corner's temperature with the code picked, after a valid operating point with
* the source at rest (DR6). Code, range and the sine are parameters set before each operating point,
* each followed by a reset (DR15). 0.15 s settles the filter (its start-up ringing, at the high-Q pole
* pair near the band edge, has decayed below -65 dB by then in an ideal-block run), then two whole
* periods are analysed on a grid of 100 points a period (benches/thdmeas.ngs). At the cold corner (ss,
* 0 C, as DR2 asks), in the 50 Hz range, also at 0.8 times the 27 C notch, the largest swing on nl
* and n1 - n3: 0.4 s settling, four whole periods, 64 points a period. Each prints its numerical floor
* (the input node's THD by the same method), which must lie below -60 dB. For the datasheet, at the
* typical corner only, THD at 10 Hz is also taken at 200 to 600 mVpp until it first passes 1%, finer
* near the knee, where a clipped transient costs 15 to 25 times the Newton iterations of a clean one.
* The level of 1% is interpolated in dB against log level between the two levels around it.
.include benches/fixture.inc
.control
set tmax = 8
set tseed = 16

* the operating point the trims start from: code 16, 50 Hz range, 27 C (DR6)
set rn = t27
option temp=27
source benches/oppoint.ngs
set nlabel = op_t27
source benches/newton.ngs
if $opvalid = 0
  echo "no valid operating point at code 16 and 27 C, so no trim and no figure"
end
if $opvalid = 1
  foreach r 0 1
    if $r = 0
      set rn = 50
      set ftarget = 50
    else
      set rn = 60
      set ftarget = 60
    end

    * 27 C trim
    set c = $tseed
    set tstep = 0
    set tphase = 0
    set tdone = 0
    set tok = 0
    repeat 8
      if $tdone = 0
        alterparam code=$c
        alterparam rng=$r
        alterparam amp=0
        reset
        set nlabel = reset
        source benches/newton.ngs
        option temp=27
        source benches/trim27.ngs
      end
    end
    echo "trim27_sweeps_$rn = $tstep"

    * 10 Hz, 100 mVpp, from the operating point checked with the source at rest
    if $tok = 1
      echo "code_$rn = $tcode"
      echo "notch27_{$rn}_hz = $tnotch"
      set tseed = $tcode
      alterparam code=$tcode
      alterparam rng=$r
      alterparam amp=0
      reset
      set nlabel = reset
      source benches/newton.ngs
      source benches/oppoint.ngs
      set nlabel = op_$rn
      source benches/newton.ngs
      let tmp = v(tcorner)[0]
      set tcorner = "$&tmp"
      echo "temp_c = $tcorner"
      if opok = 1
        alterparam amp=0.05
        alterparam fsig=10
        reset
        set nlabel = reset
        source benches/newton.ngs
        tran 1m 0.35 0.15 1m
        set nlabel = thd_$rn
        source benches/newton.ngs
        set fsig = 10
        set t1 = 0.15
        set t2 = 0.35
        set name = "thd_{$rn}_db"
        source benches/thdmeas.ngs

        * THD against input level at the typical corner (27 C) only, up to the first level past 1%
        * (-40 dB), for the datasheet: at ff a clipped transient ran past 30 minutes
        let dolevel = abs($tcorner - 27) lt 1
        if dolevel = 1
          set thdprev = "$&thdout"
          set levelprev = 100
          set found = 0
          foreach level 200 300 400 450 500 550 600
            if $found = 0
              let tmp = $level/2000
              alterparam amp=$&tmp
              reset
              set nlabel = reset
              source benches/newton.ngs
              tran 1m 0.35 0.15 1m
              set nlabel = thdlevel_{$rn}_$level
              source benches/newton.ngs
              set name = "thd_{$rn}_{$level}mv_db"
              source benches/thdmeas.ngs
              if thdout > -40
                let tmp = $levelprev*exp(ln($level/$levelprev)*(-40 - ($thdprev))/(thdout - ($thdprev)))
                echo "thd_1pct_{$rn}_mvpp = $&tmp"
                set found = 1
              end
              set thdprev = "$&thdout"
              set levelprev = $level
            end
          end
          if $found = 0
            echo "# thd_{$rn}: below 1% up to 600 mVpp"
          end
          alterparam amp=0.05
        end

        * 0.8 fn at the cold corner only, in the 50 Hz range (each transient of the whole filter costs
        * minutes; the 60 Hz range's swings scale with it)
        let do08 = ($tcorner lt 1)*($r eq 0)
        if do08 = 1
          let tmp = 0.8*$tnotch
          set f08 = "$&tmp"
          let tmp = 0.4 + 4/$f08
          set t2 = "$&tmp"
          let tmp = 1/(64*$f08)
          set dt = "$&tmp"
          alterparam fsig=$f08
          reset
          set nlabel = reset
          source benches/newton.ngs
          tran $dt $t2 0.4 $dt
          set nlabel = thd08_$rn
          source benches/newton.ngs
          set fsig = $f08
          set t1 = 0.4
          set name = "thd08_{$rn}_db"
          source benches/thdmeas.ngs
        end
      end
    end
  end
end
.endc
.end
