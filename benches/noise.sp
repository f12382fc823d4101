wallhum-notch noise bench: input-referred and output noise from 0.5 to 100 Hz in both ranges (schematic)
* Rows: noise_50, noise_60 (stretch), noise_out_50, noise_out_60, noise_sum. Code 16, at the corner's
* temperature, after a valid operating point (DR6). ngspice's .noise from v(out) referred to the
* source (the 10 kOhm source resistor's own 13 nV/rtHz is included: 0.13 uV over the band). Input
* referral divides by |H|^2, which the notch makes small: each source weighs by its equivalent
* bandwidth (DR9). The output figure divides the output noise by the DC gain, taken as |H| at the
* sweep's first point, 0.5 Hz (within 0.01 dB of the ac bench's 0.1 Hz figure). The integrated plot
* (every device's partial sources, and gain_dc) is written to noise_<range>.txt, the spectral plot to
* noise_spectrum_<range>.raw; benches/noise_top.py splits both into white and flicker parts and block
* instances. The default sparse solver: KLU breaks .noise. The range is a parameter set before the
* 60 Hz range's operating point, followed by a reset (DR15).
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

    * the DC gain and the output spectrum's own integral (trapezoids, a cross-check of the total)
    * from the spectral plot, carried into the integrated one as numbers
    setplot previous
    let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
    let power = integ(onoise_spectrum*onoise_spectrum)
    let spectrum = 1e6*sqrt(power[length(power)-1])/gain
    set gdc = "$&gain"
    set nspec = "$&spectrum"
    write noise_spectrum_{$rn}.raw
    setplot next
    let gain_dc = $gdc
    let nin = 1e6*inoise_total
    let nout = 1e6*onoise_total/gain_dc
    echo "noise_{$rn}_uvrms = $&nin"
    echo "noise_gain_dc_{$rn} = $&gain_dc"
    echo "noise_out_{$rn}_uvrms = $&nout"
    echo "noise_spectrum_{$rn}_uvrms = $nspec"
    print all > noise_{$rn}.txt
  end
end
.endc
.end
