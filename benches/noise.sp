wallhum-notch noise bench: input-referred noise from 0.5 to 100 Hz in both ranges (schematic)
* Rows: noise_50, noise_60 (stretch). Code 16, at the corner's temperature, after a valid operating
* point (DR6). ngspice's .noise from v(out) referred to the source (the 10 kOhm source resistor's own
* 13 nV/rtHz is included: 0.13 uV over the band). Input referral divides by |H|^2, which the notch
* makes small: each source weighs by its equivalent bandwidth (DR9). The integrated contributions
* are written to noise_<range>.txt; benches/noise_top.py (the bench's post script) prints the largest
* contributors by block instance. The default sparse solver: KLU breaks .noise.
.include benches/fixture.inc
.control
let tmp = @vdd[dc]
set vddv = "$&tmp"
foreach r 0 1
  if $r = 0
    set rn = 50
    alter @vrng[dc] = 0
  else
    set rn = 60
    alter @vrng[dc] = $vddv
  end
  source benches/oppoint.ngs
  if opok = 1
    noise v(out) vsig dec 50 0.5 100 1
    setplot
    let nin = 1e6*inoise_total
    echo "noise_{$rn}_uvrms = $&nin"
    print all > noise_{$rn}.txt
  end
end
.endc
.end
