wallhum-notch ac bench: dc gain, notch, depth, ripple and node peaks in both ranges
* Rows: depth_50, depth_60 (and their 50-sample mismatch runs), ripple_50, ripple_60.
* The operating point is found and checked first at code 16 (benches/oppoint.ngs, DR6). In each range
* the deck then trims at 27 C at its own process and supply (benches/trim27.ngs, the trim procedure's
* rule) and measures at the corner's temperature with the code picked (benches/acmeas.ngs): the rows
* are judged at the code the trimmed part uses (second review, case 2). Depth is the DC gain (0.1 Hz)
* less the least gain at the notch; ripple is the spread of the gain from 0.1 Hz to 0.8 times the
* measured notch. Node peaks over 1 to 100 Hz are relative to the source (DR2: n1 and nl <= 1.5,
* n1 - n3 <= 2). The code and range pins are altered in place (benches/setcode.ngs), never by
* re-reading the circuit: each operating point of the whole filter costs about ten seconds.
.include benches/fixture.inc
.control
let tmp = @vdd[dc]
set vddv = "$&tmp"
set rn = 50
source benches/oppoint.ngs
let tmp = v(tcorner)[0]
set tcorner = "$&tmp"
echo "temp_c = $tcorner"
if $opvalid = 1
  foreach r 0 1
    if $r = 0
      set rn = 50
      set ftarget = 50
      alter @vrng[dc] = 0
    else
      set rn = 60
      set ftarget = 60
      alter @vrng[dc] = $vddv
    end
    option temp=27
    source benches/trim27.ngs
    echo "code_$rn = $tcode"
    set tseed = $tcode
    echo "notch27_{$rn}_hz = $tnotch"
    set c = $tcode
    source benches/setcode.ngs
    option temp=$tcorner
    set sfx = $rn
    source benches/acmeas.ngs
  end
end
.endc
.end
