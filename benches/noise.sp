noise: amplify-phase output noise from .noise, plus kT/C of the sampled charge, an estimate

.include benches/amplify_network.inc
bheld held 0 v = v(outp) - v(topp) - v(outn) + v(topn)

.control
set wr_singlescale
set wr_vecnames
op
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = 0.5
alter @vproben[acphase] = 180
ac lin 1 1meg 1meg
let beta = abs((v(sump) - v(sumn)) / (v(otp) - v(otn)))
echo "beta $&beta" > noise_beta.txt
alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @vinp[acmag] = 1
noise v(held) vinp dec 20 1k 10g 1
setplot noise1
wrdata noise_density.dat onoise_spectrum
setplot noise2
print all > noise_totals.txt
.endc
.end
