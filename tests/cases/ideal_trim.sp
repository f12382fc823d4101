wallhum-notch ideal trim: the decks' 27 C trim on the prototype with a code law (DR14 test case)
* The prototype as ideal gm-C elements (tests/cases/ideal_ladder.sp) with every gm following the OTA
* current law, gm = g16 (58 + code)/74, so the notch is fbase (58 + code)/74. With fall = 1 the law runs
* backwards (58 + 32 - code), a notch that falls with code. Above code fold the current falls back by
* 2 units a code, code dip runs 12 units short, and code kill loses C2, and with it the notch. Each
* case starts its search from code seed.
.param code=16 fbase=43 fall=0 kill=-1 fold=99 dip=-1
.param cbase={min(code,fold)-2*max(code-fold,0)-12*((code == dip) ? 1 : 0)}
.param ceff={cbase+fall*(32-2*cbase)}
.param gm={50n*fbase/50*(58+ceff)/74}
.param cn={50n/(6.283185307179586*50*sqrt(0.4547*1.4198))}
Vsig in 0 dc 0 ac 1
GU1 0 n1 in 0 {2*gm}
GU2 n1 0 n1 0 {gm}
GU3 0 nl n1 n3 {gm}
GU4 n1 0 nl 0 {3*gm}
GU5 0 n3 nl 0 {3*gm}
GU6 n3 0 n3 0 {gm}
C1 n1 0 {1.4922*cn}
C2 n1 n3 {1.4198*cn*((code == kill) ? 1e-3 : 1)}
C3 n3 0 {1.4922*cn}
CL nl 0 {3*0.4547*cn}
Eout out 0 n3 0 1
.control
foreach case 1 2 3 4 5 6 7 8 9 10 11 12
  set tmax = 8
  set kill = -1
  set fold = 99
  set dip = -1
  set seed = 16
  if $case = 1
    set fbase = 43
    set fall = 0
    set ftarget = 50
  end
  if $case = 2
    set fbase = 69
    set fall = 0
    set ftarget = 60
  end
  if $case = 3
    set fbase = 39.0786516854
    set fall = 0
    set ftarget = 50
  end
  if $case = 4
    set fbase = 47
    set fall = 1
    set ftarget = 50
  end
  if $case = 5
    set fbase = 43
    set fall = 0
    set ftarget = 50
    set kill = 28
  end
  if $case = 6
    set fbase = 43
    set fall = 0
    set ftarget = 50
    set tmax = 2
  end

  * laws that fold back, or dip at one code, on the search's path
  if $case = 7
    set fbase = 45
    set fall = 0
    set ftarget = 50
    set fold = 24
  end
  if $case = 8
    set fbase = 43
    set fall = 0
    set ftarget = 49.8
    set dip = 27
  end

  * cases 1, 2 and 5 from other seeds
  if $case = 9
    set fbase = 43
    set fall = 0
    set ftarget = 50
    set seed = 31
  end
  if $case = 10
    set fbase = 43
    set fall = 0
    set ftarget = 50
    set seed = 0
  end
  if $case = 11
    set fbase = 69
    set fall = 0
    set ftarget = 60
    set seed = 31
  end
  if $case = 12
    set fbase = 43
    set fall = 0
    set ftarget = 50
    set kill = 28
    set seed = 31
  end
  set rn = case$case
  set c = $seed
  set tstep = 0
  set tphase = 0
  set tdone = 0
  set tok = 0
  repeat 8
    if $tdone = 0
      alterparam code=$c
      alterparam fbase=$fbase
      alterparam fall=$fall
      alterparam kill=$kill
      alterparam fold=$fold
      alterparam dip=$dip
      reset
      set nlabel = reset
      source benches/newton.ngs
      option temp=27
      source benches/trim27.ngs
    end
  end
  echo "sweeps_$rn = $tstep"
  if $tok = 1
    echo "code_$rn = $tcode"
    echo "notch27_{$rn}_hz = $tnotch"
  end
end
.endc
.end
