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

Figures of the whole run that `.ci/run` made on a clean clone of commit 14c77ee on
2026-12-26 (`signoff run signoff/maisa.toml`, which ended SIGNOFF OPEN, and `signoff run
signoff/ota_core.toml`, which ended SIGNOFF PASS); the commits after 14c77ee change
documents only. In every row ota_core is simulated as extracted from its layout
(capacitance only), and bias, cmfb, the switches, the well filters and the network as
schematics with estimated wire loads; the netlist column of spec/values.csv still reads
schematic for every row. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high
passives), ss_hot (ss, 1.7 V, 125 C, high passives), ff_cold (ff, 1.9 V, -40 C, low
passives), ff_hot (ff, 1.7 V, 125 C, low passives).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| gain (dB, lowest of the centre and both swing ends) | >= 80 | 105.6 | 109.3 | 99.3 | 109.2 | 93.0 | met |
| gain_typical, stretch (dB) | >= 95 | 105.6 | | | | | met |
| settle (%) | <= 0.1 | 0.0005 | 0.0016 | 0.0055 | 0.0032 | 0.0020 | met |
| function_typical (% of the full-scale sample) | <= 0.1 | 0.470 | | | | | missed |
| function (% of the full-scale sample) | <= 0.1 | 0.470 | 0.388 | 0.220 | 0.667 | 0.077 | missed at tt, ss_cold, ss_hot and ff_cold |
| phase_margin, main differential loop (deg) | >= 60 | 87.1 | 93.8 | 89.1 | 86.2 | 85.6 | met |
| phase_margin_cm, main common-mode loop (deg) | >= 45 | 93.2 | 96.8 | 94.3 | 92.7 | 93.0 | met |
| phase_margin_boost_n (deg) | >= 45 | 70.8 | 70.3 | 70.7 | 70.6 | 72.7 | met |
| phase_margin_boost_p (deg) | >= 45 | 57.7 | 55.4 | 60.2 | 55.8 | 62.1 | met |
| phase_margin_boost_n_cm (deg) | >= 45 | 80.2 | 79.9 | 81.7 | 79.3 | 80.7 | met |
| phase_margin_boost_p_cm (deg) | >= 45 | 100.1 | 99.3 | 98.7 | 101.4 | 100.9 | met |
| supply, worst of 8 mismatch samples (mV) | <= 0.6 | 3.354 | 2.549 | 3.227 | 2.302 | 1.811 | missed at every corner, worst in sample 3 |
| offset, sigma of 30 samples (mV) | <= 3 | 2.51 | | | | | met |
| noise at 27 C and 125 C, estimate from .noise and kT/C (uVrms) | <= 300 | 302, 370 | | | | | missed |
| power (mW) | <= 3.2 | 2.47 | | | | | met |
| startup (us), see the note below | <= 3 | 0.90 | 1.10 | 1.00 | 0.90 | 0.80 | met |
| model agreement (% of full scale) | <= 0.03 | 0.0092 | 0.0057 | 0.0010 | 0.0194 | 0.0006 | met |
| sfdr, stretch, on the model (dB) | >= 66 | 117.6 | 115.0 | 107.1 | 129.0 | 108.2 | met on the model; fails 66 dB on transistors at ss_cold near Nyquist, which no bench of the project measures yet (design review, C4) |
| goal: model step at 10 ns (% of the transistors' error) | <= 50 | 2.6 | 2.7 | 5.4 | 7.1 | 8.8 | met |
| goal: model step at 20 ns (%) | <= 50 | 21.8 | 11.2 | 23.7 | 18.2 | 1.5 | met |
| goal: model step at 30 ns (%) | <= 50 | 25.1 | 26.0 | 15.1 | 75.7 | 18.5 | missed at ff_cold |
| goal: model tail, 32 to 44 ns (% rms) | <= 50 | 39.4 | 32.9 | 8.2 | 75.2 | 26.2 | missed at ff_cold |
| goal: model supply edge (% of the largest shift) | <= 50 | 3.2 | 4.9 | 8.8 | 1.7 | 27.8 | met |
| ota_core alone: gain on the extracted layout (dB) | >= 80 | 105.6 | 109.3 | 99.3 | 109.2 | 93.0 | met, with DRC clean and LVS matched |

The startup row starts from the DC operating point at 0 V supply, with IREF, VCMI, VCMO
and the inputs at full value; from discharged nodes, or with IREF and the references
rising with the supply, start-up takes longer.

The planted faults are caught: bias_replica_width_slip and bias_cascode_outputs_swapped by
the gain row, loop_switch_length_slip by the settle row, layout_pair_crossed by LVS. The
operating-point listing judged 1880 device operating points within limits and 10 off, with
no miss, and the switch sweep 8 of 8 within budget at the gate and well levels of a clocked
transient.

That `.ci/run` took 14.1 minutes (845 s) of wall time on 8 cores, clone to verdict. The
stage's rows took 692 s and its planted faults 64 s.

Each miss, with its figure, its cause and the design-notes entries that record the attempts
against it, stands in `signoff/pending`. Every part of the specification is built. The
switch drivers and wells no longer reach the held sample, and what remains of the
function and supply rows is the OTA's own supply path (design notes, Supply paths cut at
their source); the noise row and two model goals at ff_cold stay open too. The
datasheet is `doc/datasheet.md`. The reasons behind the figures
are in `doc/design_notes.rst`, the review of the plan and of the builds in
`doc/design_review.rst`, and the layout in `doc/layout.rst`.

## Drawn core

ota_core (ota_main with both boosters) is drawn by `layout/ota_core.tcl`, a Magic script
with a common-centroid input pair, interdigitated sinks and sources with dummies, boosters
mirrored about the main axis and guard rings around every row. It is 253.0 um by 274.5 um
(69,437 um2 in signoff's figure). `signoff run signoff/ota_core.toml` signs it off alone: DRC, LVS, the gain
row on the extracted layout at five corners, and a planted layout fault. Every stage bench
of `signoff/maisa.toml` simulates the extracted core (capacitance only) with its fingers
joined again by `make extracted`. The other blocks (bias, cmfb, the switches and the
network) stay schematics with estimated wire loads.

## Leaf schematics

The eight leaf cells are drawn and wired in xschem: VDD at the top and VSS at the bottom,
the two differential halves mirrored about a vertical axis, ports at the edges and a
sizing note beside each device. Net labels join the bias lines, the ports that are not
drawn to the edge and the estimated wire loads. The figures in doc/schematics are
generated from the .sch files by `make schematic-plots`.

| cell | figure |
|---|---|
| ota_main | doc/schematics/ota_main.png |
| boost_n | doc/schematics/boost_n.png |
| boost_p | doc/schematics/boost_p.png |
| bias | doc/schematics/bias.png |
| cmfb | doc/schematics/cmfb.png |
| switch_sample | doc/schematics/switch_sample.png |
| switch_loop | doc/schematics/switch_loop.png |

![ota_main](doc/schematics/ota_main.png)

![ota_core](doc/ota_core_layout.png)

## Behavioural model

`model/maisa_model.py` computes the held sample of one amplify phase as G vin plus a static
gain error, slewing, linear settling, the gain-boost doublet and the shift from a supply
edge, for any input and previous sample. Its parameters come at every corner from block
benches that the model bench (`python3 -m maisa.modelbench`, the bench `model` of
signoff/maisa.toml) runs on the same netlists as the stage: the core's output capacitance
(benches/output_capacitance.sp) and the stage's network frozen in its amplify phase
(benches/amplify_step.sp), which gives the loop at +FS, the DC gain at four levels, the slew
rate, the closed-loop time constant, the slow settling and the response to a supply step.
The same bench runs the transistor stage (benches/model_step.sp, benches/model_supply.sp)
and prints the model row, the SFDR of a near-Nyquist sine on the model, and five goals that
hold the model to the transistors where its terms are millivolts (doc/design_notes.rst,
Goals of the behavioural model). Each corner folder of the bench keeps parameters.json.

```
make model RUN=build/signoff/maisa                          # the model's terms at every corner of a run
python3 model/maisa_model.py build/signoff/maisa/spec/model/tt/parameters.json \
    --previous -0.8 --inputs 0.4 -0.4 0.1 0.0               # held samples of a sequence of inputs
```

## Set-up and use

```
make stage   # builds the netlists, then the stage's main job: a transient at tt, held samples against 2 Vin
make test    # the project's tests, its two checks, and signoff run on every configuration in signoff/
```

Both install what Python needs (`make deps`, pytest); `.ci/run` also installs make,
ngspice, xschem or Magic from Debian where the machine lacks them. The project needs these tools on the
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
| `python3 -m maisa.switch_sweep` | resistance of each transmission gate from 0.4 V to 1.3 V at ss_cold (1.7 V and 1.65 V), ss_hot and ff at 125 C and 1.7 V, with its gate and well levels held where a clocked transient of the cell leaves them late in a 50 ns on-phase | over 300 ohm for switch_loop, 1.3 kohm for switch_sample |

A miss that is listed under `check:CHECK:ITEM` in signoff/pending is printed and does not
fail; a listed item that passes fails, so the list stays current.

## Design runs

These targets run outside CI, and their figures are recorded in `doc/design_notes.rst`:

| target | what it runs |
|---|---|
| `make layout`, `make extracted` | draws ota_core into build/layout, extracts it with `signoff extract` and joins its fingers into build/extracted/ota_core_merged.spice (both are also steps of `make test`) |
| `make pins` | prints the cell's size and the position of every port label and its metal3 trunk, read from the built GDS by layout/pins.py, for the datasheet's pin table |
| `make layout-plot` | redraws doc/ota_core_layout.png from the built GDS |
| `make schematic-plots` | exports the eight leaf schematics from xschem as SVG and converts them with ImageMagick into doc/schematics/*.png |
| `make datasheet RUN=FOLDER` | redraws the datasheet's curves in doc/datasheet/ from a run folder of signoff/maisa.toml (build/signoff/maisa by default, `NOISE_RUN=FOLDER` for the noise curve) with doc/plots.py, and its block diagram with doc/block_diagram.py |
| `make drives` | rewrites the generated benches/*_drive.inc sources |
| `make model RUN=FOLDER` | prints the model's terms for the full-scale steps and its SFDR at every corner, from the parameters that a run of the model bench left in FOLDER |
| `make offset-split` | the offset row once for every device group, with the mismatch of the other devices quietened |
| `make offset-seed2` | the same for the largest groups with a second seed set |
| `make crossing` | gain, loop, boost, settle and startup at ss with -40 C and 1.9 V, and at each process corner with the other passives |
| `make supply-split` | the function row's worst case (a full-scale sample held after ten cycles, a 100 mV supply edge 1 ns before P2E) with one separable supply path moving at a time (switch drivers, switch wells, CMFB, ota_core with bias) at five corners, both signs and both edges; `--split groups` or `--split devices` moves one group or device of ota_core with its own tracking copies of VBP, VBS, VCP and VRP |
| `make supply-nodes` | ten cycles of a +FS sample at ss_hot and ff_hot, then a 100 mV rising supply edge 1 ns before P2E, with the moves of the held sample and of FP1, FP2, GP1, GP2, FN1, FN2, OTP and OTN against a quiet run |

## Source tree

| folder | contents |
|---|---|
| xschem/ | the eight leaf schematics, drawn and wired in xschem, the xschemrc that points at the kit, and plot.py, which exports them for doc/schematics |
| spice/ | ota_core, sc_network (the flip-around capacitors and their switches) and maisa, written by hand |
| benches/ | one ngspice deck a bench, with the shared stage fixture (stage_load.inc), the amplify-phase fixture that opens the stage at the core's outputs (amplify_network.inc), the sources, clocks and converter load they share (sources.inc, clocks.inc, converter.inc), the frozen amplify network of the model bench (amplify_step.inc), and the input, supply and clock sources of the function, supply, settle and model decks (*_drive.inc, written by `make drives`) |
| maisa/ | Python measurement code of the benches, the boost bench that breaks the booster loops in the flattened core, the model bench (modelbench.py), the generator of the *_drive.inc sources (drive.py), the finger join of the extracted core (merge_fingers.py), the design runs (offset_split.py, crossing.py, supply_nodes.py, supply_split.py) and the two project checks |
| layout/ | ota_core.tcl, the Magic script that draws ota_core, and plot.py, which renders its GDS |
| model/ | maisa_model.py, the behavioural model |
| signoff/ | maisa.toml and ota_core.toml, the copies of their limits files, pending |
| doc/ | datasheet, design review, design notes, the layout of ota_core and its plot (generated by `make layout-plot`), the schematic figures in schematics/ (generated by `make schematic-plots`), the scripts of the datasheet's curves and block diagram, and their PNG files in datasheet/ (generated by `make datasheet`) |
| tests/ | tests of the measurement code; cases/ written here, faults/ with the planted patches |
