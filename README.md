# MAISA

MAISA is a fully differential switched-capacitor sample-and-amplify stage with a gain of
two, designed on the SKY130 kit. It drives the 10-bit, 10 MS/s SAR converter of a
general-purpose microcontroller from the same 1.7 V to 1.9 V supply as the digital core,
from -40 C to 125 C, and must settle to 0.1 % of a full-scale sample within a 45 ns amplify
phase while the CPU switches. The amplifier is a PMOS-input folded cascode whose NMOS and
PMOS cascodes are each regulated by a fully differential booster (gain boosting), so it
has the swing of a folded cascode at low supply with more than 85 dB of gain.

```
 INP/INN --[TG P1]--+--Cs--+                          +--[TG P2]-- OUTP/OUTN -- converter array
 VCMO    --[TG P2]--+      |                          |
 INP/INN --[TG P1]--+--Cf--+-- summing --[ota_core]---+--[TG P1, outputs shorted]
 OTP/OTN --[TG P2]--+      |     node     | boost_n   |
                 VCMI --[TG P1E]          | boost_p   +--[cmfb, P1/P2]--> VCMFB
                            IREF --> [bias] --> VBN VBP VCN VCP VRN VRP
```

The stage samples in flip-around form on two 1 pF MIM capacitors per side with
bottom-plate switching (P1E opens 0.5 ns before P1). In the amplify phase P2, Cf is
flipped onto the output and the converter's array is connected. The converter samples on
its own early phase P2E, 0.5 ns before P2 falls.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.7 V to 1.9 V | shared with the digital core |
| INP, INN | input | 0.85 V common mode, 0.8 V differential full scale | signal, from a 200 ohm source |
| OUTP, OUTN | output | 0.85 V common mode, 1.6 V differential full scale | to the converter's 1 pF array per side |
| VCMI | input | 0.4 V | summing-node level during P1 |
| VCMO | input | 0.85 V | output common mode and the Cs reference during P2 |
| IREF | input | 10 uA into the pin | reference current |
| P1, P1E, P2 | input | 0 to VDD, 200 ps edges | clock phases, period 100 ns |

The converter's array may hold its previous sample when P2 rises: the benches never
reset it.

## Results

Figures of the whole run `signoff run signoff/maisa.toml` that `.ci/run` made on a clean
clone on 2026-12-25, at commit ea17eca ("Project checks report their counts without
runner words"); the circuits have not changed since. Every figure comes from the
schematic with estimated wire loads: ota_core is drawn now, but signoff/maisa.toml does
not name its layout yet, so nothing in that run is extracted. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C, high passives), ss_hot (1.7 V,
125 C, high passives), ff_cold (1.9 V, -40 C, low passives).

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| gain (dB, lowest of the centre and both swing ends) | >= 80 | 103.1 | 105.5 | 88.9 | 108.0 | met |
| gain_typical, stretch (dB) | >= 95 | 103.1 | | | | met |
| settle (%) | <= 0.1 | 0.0044 | 0.0044 | 0.0315 | 0.0029 | met |
| function_typical (% of the full-scale sample) | <= 0.1 | 0.057 | | | | met |
| function (% of the full-scale sample) | <= 0.1 | 0.057 | 0.080 | 0.394 | 0.070 | missed at ss_hot and ff_hot |
| phase_margin, main differential loop (deg) | >= 60 | 90.7 | 98.4 | 93.0 | 89.8 | met |
| phase_margin_cm, main common-mode loop (deg) | >= 45 | 92.0 | 97.8 | 93.9 | 91.2 | met |
| phase_margin_boost_n (deg) | >= 45 | 72.8 | 72.6 | 73.1 | 72.7 | met |
| phase_margin_boost_p (deg) | >= 45 | 67.7 | 66.5 | 69.6 | 66.0 | met |
| phase_margin_boost_n_cm (deg) | >= 45 | 70.1 | 69.9 | 72.8 | 68.6 | met |
| phase_margin_boost_p_cm (deg) | >= 45 | 88.9 | 89.8 | 88.3 | 89.4 | met |
| supply, worst of 8 mismatch samples (mV) | <= 0.6 | 0.570 | 0.620 | 4.00 | 0.573 | missed at ss_cold and ss_hot |
| offset, sigma of 30 samples (mV) | <= 3 | 3.50 | | | | missed |
| noise at 27 C and 125 C, estimate from .noise and kT/C (uVrms) | <= 300 | 335, 405 | | | | missed |
| power (mW) | <= 3.2 | 2.26 | | | | met |
| startup (us) | <= 3 | 1.00 | 1.10 | 1.10 | 0.90 | met |
| model agreement (% of full scale) | <= 0.03 | | | | | model not built |
| sfdr, stretch (dB) | >= 66 | | | | | model not built |

The function rows are not from that run. The first build's measurement gave half the
share of the full-scale sample and judged each case two cycles after an operating point;
the figures above come from `signoff sim signoff/maisa.toml function --corner X` with the
benches that run in the periodic steady state, on the schematic. At ff_hot the row reads
0.677 %.

Each miss, with its measured figure and its cause, stands in `signoff/pending`, which also
lists the parts not built yet (the behavioural model and its planted fault). The reasons behind the figures are in `doc/design_notes.rst`, and the review of the
plan in `doc/design_review.rst`.

That `.ci/run` took 9.5 minutes of wall time on 8 cores, clone to verdict: 6.1 minutes
for the rows and 3.3 for the planted faults. The slowest bench is supply (8 mismatch
samples at four corners, 298 s from its first run to its last, up to 65 s a run); the
longest single runs are function and startup (78 s at one corner).

## Drawn core

ota_core is drawn by `layout/ota_core.tcl` and signed off alone by
`signoff run signoff/ota_core.toml` (DRC, LVS, the gain row on the extracted layout at
five corners, and a planted layout fault). Its floorplan, wiring and figures are in
`doc/layout.rst`. On the extracted layout the gain is 105.8 dB at tt and 92.6 dB at its
lowest corner, ff_hot (limit 80 dB). signoff/maisa.toml simulates the extracted core in
every stage bench, and there `signoff sim signoff/maisa.toml function --corner X -j 1`
reads 0.057 % at tt (0.051 % on the schematic), 0.113 % at ss_cold, 0.085 % at ff_cold,
0.203 % at ss_hot and 0.327 % at ff_hot.

## Set-up and use

```
make stage   # builds the netlists, then the stage's main job: a transient at tt, held samples against 2 Vin
make layout  # draws ota_core into build/layout/ota_core.gds (also part of a plain make)
make layout-plot  # redraws doc/ota_core_layout.png from that GDS
make test    # the project's tests, its two checks, and signoff run on every configuration in signoff/
```

Both install what Python needs (`make deps`, pytest); `.ci/run` also installs make,
ngspice or xschem from Debian where the machine lacks them. The project needs these tools on the
machine: ngspice 45, xschem 3.4, Magic 8.3, KLayout with its Python module (`$PYTHON_EXE`,
for the plot only), the sky130A kit under `$PDK_ROOT`, GNU make, Python 3, and
`signoff`, the sign-off command of this machine. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list.

While designing, one bench runs at one corner with
`signoff sim signoff/maisa.toml BENCH --corner tt`.

## Project checks

Two checks stand beside the signoff rows and run in `make test` on the schematic:

| check | what it does | fails on |
|---|---|---|
| `python3 -m maisa.oplist` | V_DS - V_DSsat of every transistor of ota_core and bias at tt, ss_cold, ss_hot, ff_cold and ff_hot (the corners of the rows) and at each of them with 1.65 V, outputs held at 0.85 V and at both swing ends | any transistor under 50 mV that is not listed in signoff/pending |
| `python3 -m maisa.switch_sweep` | resistance of each transmission gate from 0.4 V to 1.3 V at ss_cold (1.7 V and 1.65 V), ss_hot and ff at 125 C and 1.7 V | over 300 ohm for switch_loop, 1.3 kohm for switch_sample |

A miss that is listed under `check:CHECK:ITEM` in signoff/pending is printed and does not
fail; a listed item that passes fails, so the list stays current.

`make supply-nodes` runs outside CI. It takes the stage at ss_hot and ff_hot through ten
cycles of a +FS sample, puts a 100 mV rising supply edge 1 ns before P2E of the eleventh
and prints how far the held sample and the inner nodes (FP1, FP2, GP1, GP2, FN1, FN2, OTP,
OTN) move against the same run on a quiet supply.

## Source tree

| folder | contents |
|---|---|
| xschem/ | leaf schematics, the xschemrc that points at the kit, and typeout.py, which types out bias, boost_n and boost_p from their device tables |
| spice/ | ota_core, sc_network (the flip-around capacitors and their switches) and maisa, written by hand |
| benches/ | one ngspice deck a bench, with the shared stage fixture (stage_load.inc), the amplify-phase fixture that opens the stage at the core's outputs (amplify_network.inc), the sources and converter load they share (sources.inc, converter.inc), and the input, supply and clock sources of the function, supply and settle decks (*_drive.inc, written by `make drives`) |
| maisa/ | Python measurement code of the benches, the generator of the *_drive.inc sources (drive.py) and the two project checks |
| layout/ | ota_core.tcl, the Magic script that draws ota_core, and plot.py, which renders its GDS |
| signoff/ | maisa.toml and ota_core.toml, the copies of their limits files, pending |
| doc/ | design review, design notes, the layout of ota_core and its plot (generated by `make layout-plot`) |
| tests/ | tests of the measurement code; cases/ written here, faults/ with the planted patches |
