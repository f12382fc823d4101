wallhum-notch thd bench: THD at 10 Hz, 100 mVpp, and at 0.8 times the notch, in both ranges
* Rows: thd_50, thd_60 (10 Hz, 100 mVpp from the source, at the output). In each range the deck trims
* at 27 C at its own process and supply (benches/trim27.ngs) and runs the transients at the corner's
* temperature with that code (second review, case 2), after a valid operating point (DR6). The sine
* starts from the operating point; 0.15 s settles the filter (its start-up ringing, at the high-Q pole
* pair near the band edge, has decayed below -65 dB by then in an ideal-block run), then two whole
* periods are analysed on a grid of 100 points a period (benches/thdmeas.ngs). At the cold corner (ss,
* 0 C, as DR2 asks), in the 50 Hz range, also at 0.8 fn, the largest swing on nl and n1 - n3: 0.4 s
* settling, four whole periods, 64 points a period. Each prints its numerical floor (the input node's
* THD by the same method), which must lie below -60 dB.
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
  alter @vsig[sin] = [ 0 0 10 ]
  option temp=27
  source benches/trim27.ngs
  echo "code_$rn = $tcode"
  set tseed = $tcode
  set c = $tcode
  source benches/setcode.ngs
  option temp=$tcorner
  * ---- 10 Hz, 100 mVpp (the operating point checked with the source at rest)
  source benches/oppoint.ngs
  alter @vsig[sin] = [ 0 0.05 10 ]
  if opok = 1
    tran 1m 0.35 0.15 1m
    set fsig = 10
    set t1 = 0.15
    set t2 = 0.35
    set name = "thd_{$rn}_db"
    source benches/thdmeas.ngs
    * ---- 0.8 fn, 100 mVpp: at the cold corner only (ss, 0 C), where DR2 asks for it, in the 50 Hz range
    * (each transient of the whole filter costs minutes; the 60 Hz range's swings scale with it)
    let do08 = ($tcorner lt 1)*($r eq 0)
    if do08 = 1
    let tmp = 0.8*$tnotch
    set f08 = "$&tmp"
    let tmp = 0.4 + 4/$f08
    set t2 = "$&tmp"
    let tmp = 1/(64*$f08)
    set dt = "$&tmp"
    alter @vsig[sin] = [ 0 0.05 $f08 ]
    tran $dt $t2 0.4 $dt
    set fsig = $f08
    set t1 = 0.4
    set name = "thd08_{$rn}_db"
    source benches/thdmeas.ngs
    end
  end
  alter @vsig[sin] = [ 0 0 10 ]
end
end
.endc
.end
