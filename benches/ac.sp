wallhum-notch ac bench: dc gain, notch, depth, ripple and node peaks in both ranges
* Each range is trimmed at 27 C at the deck's own process and supply (benches/trim27.ngs), then
* measured at the corner's temperature with the code picked, after a valid operating point (DR6).
* Code and range are parameters set before every operating point, each followed by a reset (DR15):
* the reset also brings back the corner's temperature. Node peaks over 1 to 100 Hz are relative to
* the source (DR2: n1 and nl <= 1.5, n1 - n3 <= 2).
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
        reset
        set nlabel = reset
        source benches/newton.ngs
        option temp=27
        source benches/trim27.ngs
      end
    end
    echo "trim27_sweeps_$rn = $tstep"

    * measures at the corner's temperature
    if $tok = 1
      echo "code_$rn = $tcode"
      echo "notch27_{$rn}_hz = $tnotch"
      set tseed = $tcode
      alterparam code=$tcode
      alterparam rng=$r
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
        set sfx = $rn
        source benches/acmeas.ngs
        setplot $acplot
        meas ac pk_n1 MAX vm(xf.n1) from=1 to=100
        meas ac pk_nl MAX vm(xf.nl) from=1 to=100
        let m13 = mag(v(xf.n1) - v(xf.n3))
        meas ac pk_n13 MAX m13 from=1 to=100
        echo "peak_n1_$rn = $&pk_n1"
        echo "peak_nl_$rn = $&pk_nl"
        echo "peak_n13_$rn = $&pk_n13"
      end
    end
  end
end
.endc
.end
