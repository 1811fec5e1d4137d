function: nine inputs across full scale on a quiet supply, then full-scale samples under supply edges

.include benches/stage_load.inc
.csparam nominal_supply={vdd}
vsup vdd 0 pwl(0 {vdd} 1 {vdd})

vp1 p1_drv 0 pulse({vdd} 0 49.8n 0.2n 0.2n 49.8n 100n)
vp1e p1e_drv 0 pulse({vdd} 0 49.3n 0.2n 0.2n 50.3n 100n)
vp2 p2_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 45.3n 100n)
vp2e p2e_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 44.8n 100n)

* inputs move in mid-P2, so each large step lands while the previous sample is amplified
vinp vinp 0 pwl(0 0.85 70n 0.85 71n 0.65 170n 0.65 171n 1.05 270n 1.05 271n 0.7 370n 0.7 371n 1.0
+ 470n 1.0 471n 0.75 570n 0.75 571n 0.95 670n 0.95 671n 0.8 770n 0.8 771n 0.9 870n 0.9 871n 0.85)
vinn vinn 0 pwl(0 0.85 70n 0.85 71n 1.05 170n 1.05 171n 0.65 270n 0.65 271n 1.0 370n 1.0 371n 0.7
+ 470n 0.7 471n 0.95 570n 0.95 571n 0.75 670n 0.75 671n 0.9 770n 0.9 771n 0.8 870n 0.8 871n 0.85)

.control
set wr_singlescale
set wr_vecnames
tran 0.1n 1000n
wrdata function_quiet.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)

* 100 mV, 1 ns supply edges centred on the corner supply, at or before the sampling edge (P1E, 149.4 ns)
* and the converter's sampling edge (P2E, 196.9 ns) of a full-scale sample that follows the opposite one
foreach sign 1 -1
  foreach instant 149.4 196.9
    foreach lead 0 1 3 10
      foreach way 1 -1
        let centre = ($instant - $lead) * 1e-9
        let before = centre - 0.5e-9
        let after = centre + 0.5e-9
        let vfrom = nominal_supply - 0.05 * $way
        let vto = nominal_supply + 0.05 * $way
        let pfrom = 0.85 - 0.2 * $sign
        let pto = 0.85 + 0.2 * $sign
        let nfrom = 0.85 + 0.2 * $sign
        let nto = 0.85 - 0.2 * $sign
        alter @vsup[pwl] = [ 0 $&vfrom $&before $&vfrom $&after $&vto ]
        alter @vinp[pwl] = [ 0 $&pfrom 70e-9 $&pfrom 71e-9 $&pto ]
        alter @vinn[pwl] = [ 0 $&nfrom 70e-9 $&nfrom 71e-9 $&nto ]
        tran 0.1n 200n
        wrdata function_edge_{$sign}_{$instant}_{$lead}_{$way}.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)
      end
    end
  end
end
.endc
.end
