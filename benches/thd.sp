wallhum-notch thd bench: THD at 10 Hz, 100 mVpp, and at 0.8 times the notch, in both ranges
* Rows: thd_50, thd_60 (10 Hz, 100 mVpp into the 10 kOhm source, at the output). In each range the
* deck trims at 27 C at its own process and supply (benches/trim27.ngs) and runs the transient at the
* corner's temperature with that code, after a valid operating point (DR6). The sine starts from the
* operating point; 0.2 s settles the filter (its slowest poles near 40 Hz decay within 30 ms), then two
* whole periods are analysed (benches/thdmeas.ngs). Also at 0.8 fn (DR2), where the 100 mVpp input puts
* the largest swing on nl and n1 - n3: 0.3 s settling (its poles near fn ring longest), four whole periods. Each prints its numerical
* floor (the input node's THD by the same method), which must lie below -60 dB.
.include benches/fixture.inc
.control
op
let tc = v(tcorner)
echo "temp_c = $&tc"
foreach r 0 1
  if $r = 0
    set rn = 50
    set ftarget = 50
  else
    set rn = 60
    set ftarget = 60
  end
  alterparam rng = $r
  source benches/trim27.ngs
  echo "code_$rn = $tcode"
  * ---- 10 Hz, 100 mVpp
  alterparam code = $tcode
  alterparam amp = 0.05
  alterparam fsig = 10
  reset
  op
  source benches/oppoint.ngs
  if opok = 1
    tran 20u 0.4 0.2 20u
    set fsig = 10
    set t1 = 0.2
    set t2 = 0.4
    set name = "thd_{$rn}_db"
    source benches/thdmeas.ngs
  end
  * ---- 0.8 fn, 100 mVpp
  let tmp = 0.8*$tnotch
  set f08 = "$&tmp"
  let tmp = 0.3 + 4/$f08
  set t2 = "$&tmp"
  let tmp = 1/(2000*$f08)
  set dt = "$&tmp"
  alterparam fsig = $f08
  reset
  op
  tran $dt $t2 0.3 $dt
  set fsig = $f08
  set t1 = 0.3
  set name = "thd08_{$rn}_db"
  source benches/thdmeas.ngs
end
.endc
.end
