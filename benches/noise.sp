wallhum-notch noise bench: input-referred noise from 0.5 to 100 Hz in both ranges (schematic)
* Rows: noise_50, noise_60 (stretch). Code 16, at the corner's temperature, after a valid operating
* point (DR6). ngspice's .noise from v(out) referred to the source (the 10 kOhm source resistor's own
* 13 nV/rtHz is included: 0.13 uV over the band). Input referral divides by |H|^2, which the notch
* makes small: each source weighs by its equivalent bandwidth (DR9). The integrated contributions
* are written to noise_<range>.txt; benches/noise_top.py (the bench's post script) prints the largest
* contributors by block instance. The default sparse solver: KLU breaks .noise. The range is a
* parameter set before the 60 Hz range's operating point, followed by a reset (DR15).
.include benches/fixture.inc
.control
foreach r 0 1
  if $r = 0
    set rn = 50
  else
    set rn = 60
    alterparam rng=1
    reset
    set nlabel = reset
    source benches/newton.ngs
  end
  source benches/oppoint.ngs
  set nlabel = op_$rn
  source benches/newton.ngs
  if opok = 1
    noise v(out) vsig dec 50 0.5 100 1
    set nlabel = noise_$rn
    source benches/newton.ngs
    setplot
    let nin = 1e6*inoise_total
    echo "noise_{$rn}_uvrms = $&nin"
    print all > noise_{$rn}.txt
  end
end
.endc
.end
