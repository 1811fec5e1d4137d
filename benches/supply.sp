supply: held sample moved by 100 mV supply edges, against the same sample on a quiet supply

.include benches/stage_load.inc
.csparam nominal_supply={vdd}
vsup vdd 0 pwl(0 {vdd} 1 {vdd})

vp1 p1_drv 0 pulse({vdd} 0 49.8n 0.2n 0.2n 49.8n 100n)
vp1e p1e_drv 0 pulse({vdd} 0 49.3n 0.2n 0.2n 50.3n 100n)
vp2 p2_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 45.3n 100n)
vp2e p2e_drv 0 pulse(0 {vdd} 51.8n 0.2n 0.2n 44.8n 100n)
vinp vinp 0 pwl(0 0.85 1 0.85)
vinn vinn 0 pwl(0 0.85 1 0.85)

* each case is two cycles: the opposite full scale (-FS before zero), then the sample under test,
* whose sampling edge (P1E) falls at 149.4 ns and the converter's (P2E) at 196.9 ns
.control
set wr_singlescale
set wr_vecnames
foreach level 1 0 -1
  let previous = -$level - (1 - abs($level))
  let pfrom = 0.85 + 0.2 * previous
  let pto = 0.85 + 0.2 * $level
  let nfrom = 0.85 - 0.2 * previous
  let nto = 0.85 - 0.2 * $level
  alter @vinp[pwl] = [ 0 $&pfrom 70e-9 $&pfrom 71e-9 $&pto ]
  alter @vinn[pwl] = [ 0 $&nfrom 70e-9 $&nfrom 71e-9 $&nto ]
  alter @vsup[pwl] = [ 0 $&nominal_supply 1 $&nominal_supply ]
  tran 0.1n 200n
  wrdata supply_{$level}_quiet.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)
  foreach instant 149.4 196.9
    foreach lead 0 5
      foreach way 1 -1
        let centre = ($instant - $lead) * 1e-9
        let before = centre - 0.5e-9
        let after = centre + 0.5e-9
        let vfrom = nominal_supply - 0.05 * $way
        let vto = nominal_supply + 0.05 * $way
        alter @vsup[pwl] = [ 0 $&vfrom $&before $&vfrom $&after $&vto ]
        tran 0.1n 200n
        wrdata supply_{$level}_{$instant}_{$lead}_{$way}.dat v(p1e_drv) v(p2_drv) v(p2e_drv) v(outp) v(topp) v(outn) v(topn) v(vin) v(vdd)
      end
    end
  end
end
.endc
.end
