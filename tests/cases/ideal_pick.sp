wallhum-notch ideal pick: the decks' trim step fed measured codes in every order (DR23 test case)
* No sweep: each order feeds benches/trimpick.ngs the figures below as if the deck had measured them
* (tests/cases/feed.ngs), the first as the seed, until the trim ends. Orders 1 to 6 are the six orders
* of codes 27, 28 and 29 of the prototype's law 43 (58 + code)/74 Hz, target 50 Hz; 7 and 8 an exact
* tie, 49.5 and 50.5 Hz at codes 20 and 21; 9 and 10 a notch that falls from code 10 to code 12.
R1 a 0 1
V1 a 0 dc 1
.control
op
let feed = vector(32)*0
let feed[27] = 43*85/74
let feed[28] = 43*86/74
let feed[29] = 43*87/74
let feed[20] = 49.5
let feed[21] = 50.5
let feed[10] = 50.2
let feed[12] = 49.9
set ftarget = 50
set tmax = 8
foreach order 1 2 3 4 5 6 7 8 9 10
  set rn = order$order
  set tstep = 0
  set tphase = 0
  set tdone = 0
  set tok = 0
  if $order = 1
    foreach m 27 28 29
      source tests/cases/feed.ngs
    end
  end
  if $order = 2
    foreach m 27 29 28
      source tests/cases/feed.ngs
    end
  end
  if $order = 3
    foreach m 28 27 29
      source tests/cases/feed.ngs
    end
  end
  if $order = 4
    foreach m 28 29 27
      source tests/cases/feed.ngs
    end
  end
  if $order = 5
    foreach m 29 27 28
      source tests/cases/feed.ngs
    end
  end
  if $order = 6
    foreach m 29 28 27
      source tests/cases/feed.ngs
    end
  end
  if $order = 7
    foreach m 20 21
      source tests/cases/feed.ngs
    end
  end
  if $order = 8
    foreach m 21 20
      source tests/cases/feed.ngs
    end
  end
  if $order = 9
    set ftarget = 50.1
    foreach m 10 12
      source tests/cases/feed.ngs
    end
  end
  if $order = 10
    set ftarget = 50.1
    foreach m 12 10
      source tests/cases/feed.ngs
    end
  end
  echo "fed_$rn = $tstep"
  if $tok = 1
    echo "code_$rn = $tcode"
  end
end
.endc
.end
