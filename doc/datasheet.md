# MAISA sample-and-amplify stage

MAISA is a fully differential switched-capacitor sample-and-amplify stage with a gain of
two on the SKY130 PDK. It samples a differential input in one clock phase and drives twice
that sample onto the 1 pF capacitor array of a 10-bit, 10 MS/s SAR converter in the next,
from the 1.7 V to 1.9 V supply that it shares with a digital core. The amplifier is a
PMOS-input folded cascode whose NMOS and PMOS cascodes are each regulated by a fully
differential booster (gain boosting). It keeps the output swing of a folded cascode at a
low supply, and its DC gain is above 80 dB at every corner of the sign-off run named below.

Every figure in this document comes from the clean-clone run of commit 14c77ee (`signoff
run signoff/maisa.toml`, as `.ci/run` makes it on 2026-12-26, verdict SIGNOFF OPEN),
called the sign-off run below. In that run ota_core is simulated as extracted from its
layout (capacitance only, fingers joined by `make extracted`), and the bias generator, the
CMFB, the switches, the well filters and the switched-capacitor network as schematics with
estimated wire loads.
Figures of the behavioural model are marked as such, and its parameters come from block
testbenches on the same netlists.

## Features

- Gain of two in flip-around form, on 1 pF MIM capacitors (Cs and Cf) per side
- Bottom-plate sampling, with the summing nodes released by P1E 0.5 ns before P1 opens
- Gain-boosted folded-cascode OTA with a low-threshold PMOS input pair and two fully
  differential boosters, each with its own continuous-time common-mode loop
- Switched-capacitor common-mode feedback that sets the outputs to VCMO
- Cascode bias generator with start-up, fed by a 10 uA reference current
- Drives the converter's array directly, with no reset of the array between samples
- 10 MS/s with a 45 ns amplify phase, settling to 0.1 % of a full-scale sample
- Core amplifier (ota_core) drawn and extracted, 253.0 um by 274.5 um

## Block diagram

![Block diagram](datasheet/block_diagram.png)

The block diagram is drawn by `doc/block_diagram.py` and shows no figure of a run. The
switched-capacitor network (`spice/sc_network.spice`) contains the capacitors Cs and Cf of
both sides and their transmission-gate switches (switch_sample on the input and summing
nodes, switch_loop in the feedback and output paths). The OTA is placed between the summing
nodes SUMP, SUMN and its outputs OTP, OTN. The boosters sense the folding nodes (FN1, FN2
for boost_n, FP1, FP2 for boost_p) and drive the cascode gates (GN1, GN2 and GP1, GP2). The
bias generator sets the current sources (VBN, VBP), the cascode levels (VCN, VCP) and the
boosters' common-mode references (VRN, VRP). Only ota_core, the main OTA with both
boosters, is drawn.

## Pins

The stage is the subcircuit `maisa` in `spice/maisa.spice`.

| pin | direction | level | description |
|---|---|---|---|
| VDD | supply | 1.7 V to 1.9 V | analog supply, shared with the digital core |
| VSS | supply | 0 V | ground |
| INP, INN | analog input | 0.85 V common mode, 0.8 V differential full scale | signal input, sampled in P1 |
| OUTP, OUTN | analog output | 0.85 V common mode, 1.6 V differential full scale | to the bottom plates of the converter's array, connected in P2 |
| VCMI | analog reference input | 0.4 V | level of the summing nodes during P1E |
| VCMO | analog reference input | 0.85 V | output common mode for the CMFB, and the reference of Cs during P2 |
| IREF | current input | 10 uA into the pin | reference current of the bias generator |
| P1 | clock input | 0 V to VDD | sampling phase, input switches closed and OTA outputs shorted while high |
| P1E | clock input | 0 V to VDD | early sampling phase, summing-node switches closed while high |
| P2 | clock input | 0 V to VDD | amplify phase, Cf across the OTA and the outputs connected while high |

The converter's phase P2E is not a pin of the stage. It drives the converter's own
top-plate switch (see Interface to the converter).

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply VDD | 1.7 | 1.8 | 1.9 | V | |
| temperature | -40 | 27 | 125 | C | |
| reference current IREF | | 10 | | uA | into the pin |
| input common mode (INP, INN) | | 0.85 | | V | |
| input full scale | | 0.8 | | V | differential peak to peak, +/-0.4 V |
| output common mode (VCMO) | | 0.85 | | V | |
| output full scale | | 1.6 | | V | differential peak to peak, each output 0.45 V to 1.25 V |
| summing-node level (VCMI) | | 0.4 | | V | |
| sample rate | | 10 | | MS/s | 100 ns clock period |
| load | | 1 | | pF | converter's array, per side |

The testbenches drive the inputs from 200 ohm per side, VCMI from 50 ohm, VCMO from 20 ohm
and each clock pin from 100 ohm, and feed IREF from an ideal 10 uA source on VDD. The
figures below hold for these sources only.

The process corners of the sign-off run are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C,
high passives), ss_hot (ss, 1.7 V, 125 C, high passives), ff_cold (ff, 1.9 V, -40 C, low
passives) and ff_hot (ff, 1.7 V, 125 C, low passives).

## Electrical characteristics

Every figure in the table comes from `spec/values.csv` of the sign-off run, on the extracted
core with schematic blocks. The column tt gives the figure at the typical corner. The column
worst gives the worst figure over the five corners and, where the row has a mismatch run,
over all of its samples. signoff's own table marks every row as measured on the schematic,
because the blocks other than ota_core have no layout.

| row | condition | limit | tt | worst | unit | status |
|---|---|---|---|---|---|---|
| gain | OTA open-loop DC differential gain, lowest of the centre and both swing ends | >= 80 | 105.6 | 93.0 (ff_hot) | dB | met |
| gain_typical | the same, stretch row at tt | >= 95 | 105.6 | | dB | met |
| settle | full-scale step, held sample at the end of the amplify phase against its final value | <= 0.1 | 0.0005 | 0.0055 (ss_hot) | % | met |
| function_typical | held sample against twice the input while the CPU switches, offset removed, at tt | <= 0.1 | 0.470 | | % of the full-scale sample | missed |
| function | the same at every corner | <= 0.1 | 0.470 | 0.667 (ff_cold) | % of the full-scale sample | missed at tt, ss_cold (0.388), ss_hot (0.220) and ff_cold |
| phase_margin | main differential loop at the amplify-phase feedback factor | >= 60 | 87.1 | 85.6 (ff_hot) | deg | met |
| phase_margin_cm | main common-mode loop through the CMFB | >= 45 | 93.2 | 92.7 (ff_cold) | deg | met |
| phase_margin_boost_n | NMOS-cascode booster loop | >= 45 | 70.8 | 70.3 (ss_cold) | deg | met |
| phase_margin_boost_p | PMOS-cascode booster loop | >= 45 | 57.7 | 55.4 (ss_cold) | deg | met |
| phase_margin_boost_n_cm | common-mode loop of boost_n | >= 45 | 80.2 | 79.3 (ff_cold) | deg | met |
| phase_margin_boost_p_cm | common-mode loop of boost_p | >= 45 | 100.1 | 98.7 (ss_hot) | deg | met |
| supply | held sample moved by a 100 mV, 1 MHz square wave on VDD with 1 ns edges, worst of 8 mismatch samples | <= 0.6 | 3.354 (sample 3) | 3.354 (tt, sample 3) | mV | missed at every corner |
| offset | input-referred offset before trim, sigma of 30 mismatch samples, tt only | <= 3 | 2.51 | | mV | met |
| noise | differential output noise with kT/C, an estimate from .noise, tt at 27 C and 125 C | <= 300 | 302.2 (27 C) | 369.7 (125 C) | uVrms | missed |
| power | supply power of the running stage, tt only | <= 3.2 | 2.47 | | mW | met |
| startup | from the end of a 1 us supply ramp to the first of the full-scale samples that stay within 0.1 %, from the DC operating point at 0 V supply, with IREF, VCMI, VCMO and the inputs at full value; from discharged nodes, or with IREF and the references rising with the supply, start-up takes longer | <= 3 | 0.90 | 1.10 (ss_cold) | us | met |
| model | settled error of a full-scale step, model against transistors | <= 0.03 | 0.0092 | 0.0194 (ff_cold) | % of full scale | met |
| sfdr | near-full-scale sine on the model, which has no sampling switch, stretch row | >= 66 | 117.6 | 107.1 (ss_hot) | dB | met on the model; on transistors a -0.5 dBFS sine near Nyquist fails 66 dB at ss_cold |

The misses and their causes are listed in `signoff/pending` and traced in
`doc/design_notes.rst`. The switches' clock drivers and n-wells no longer reach the held
sample. A supply edge still reaches it through the OTA: the tail and the PMOS sources,
which sit on VDD, push a common-mode charge onto the outputs, and the two outputs take it
unequally at full scale. One mismatch sample of the run (sample 3) moves about three times
as far as the others at every corner.

The offset is removed by the converter's offset calibration. Because ngspice has no
periodic noise analysis, the noise row is an estimate. It adds the output noise of the
amplify phase from .noise and the kT/C noise of the charge sampled in P1.

## Clock timing

All four phases repeat every 100 ns and have 200 ps edges. The times below place each edge
within one period as the testbenches do, with P1 high at its start, and are taken at the
start of the edge (`benches/clocks.inc`, and `maisa/drive.py` for the function, supply and
settle testbenches, which use the same edges).

| phase | rises | falls | high | function |
|---|---|---|---|---|
| P1E | 99.8 ns | 49.3 ns | 49.5 ns | summing nodes to VCMI, and the falling edge takes the sample |
| P1 | 99.8 ns | 49.8 ns | 50.0 ns | input on Cs and Cf, OTA outputs shorted, CMFB refresh |
| P2 | 51.8 ns | 97.3 ns | 45.5 ns | amplify phase, with Cs to VCMO, Cf across the OTA and the outputs to the array |
| P2E | 51.8 ns | 96.8 ns | 45.0 ns | converter's top plates to VCMO, and the falling edge takes the held sample |

| interval | value |
|---|---|
| P1E falling before P1 falling | 0.5 ns |
| P1 low to P2 rising (non-overlap) | 1.8 ns |
| amplify phase, P2 rising to P2E falling | 45.0 ns |
| P2E falling before P2 falling | 0.5 ns |
| P2 low to P1 rising (non-overlap) | 2.3 ns |

The input is sampled when P1E falls (49.4 ns at mid-edge), and the converter samples the
output when P2E falls (96.9 ns at mid-edge). Because P2E falls before P2, the output
switches open only after the converter's top plates float, and their charge injection
does not reach the held sample.

## Interface to the converter

The stage drives the bottom plates of the converter's capacitor array. OUTP and OUTN are
connected to the OTA outputs by the P2 switches of the network and float while P2 is low.
During P2E the converter holds its top plates at VCMO through its own switch, and the
charge on the array when P2E falls is the held sample. The testbenches model the array as
one 1 pF kit MIM capacitor per side (`benches/converter.inc`), with 15 fF of wiring on each
top plate and a low-threshold NMOS switch of 10 um by 0.15 um, driven by P2E, from each
top plate to VCMO. An operating-point run of that switch alone gives 800 ohm at ss_cold
(design notes, Converter switch in the bench).

The array is never reset. It keeps the previous sample on its bottom plates through P1, so
when P2 rises the outputs may start from any sample within full scale, and the worst start
is the opposite full scale, 1.6 V differential away from the new sample. The settle row
steps from -FS to +FS in this way, and the function testbench alternates the sign of its
full-scale samples. A converter that resets its array to VCMO before P2 makes the step
smaller, and no testbench runs that case.

The held sample is read as the charge on the array over its capacitance,
(OUTP - TOPP - k TOPP) - (OUTN - TOPN - k TOPN), where TOPP and TOPN are the top plates and
k is the top-plate parasitic over the array. The testbench reads it 0.4 ns after P2E falls,
once the converter's switch is open.

## Layout

![ota_core layout](ota_core_layout.png)

ota_core is drawn by `layout/ota_core.tcl` (`make layout`) and the plot is redrawn from
the built GDS by `make layout-plot`. The cell is 253.0 um wide and 274.5 um tall
(69,437 um2 in signoff's figure), as drawn at commit 14c77ee. DRC is clean and LVS matches in the sign-off run
of `signoff/ota_core.toml` on the same clean clone. The bias generator, the CMFB and the
switched-capacitor network are not drawn yet, so the area of the whole stage is not known.

Every port of ota_core is labelled on metal3 at the lower end of a vertical metal3 trunk on
the right side of the cell, and can be reached along the whole trunk. The trunks are placed
in mirror order (side 1 nets, shared nets, side 2 nets reversed), so that the two nets of a
pair have like neighbours. The table below is printed by `make pins` (layout/pins.py) from
`build/layout/ota_core.gds` as `make layout` draws it at commit 14c77ee, in um from the
lower left corner of the cell.

| port | x (um) | label y (um) | trunk, y from (um) | trunk, y to (um) |
|---|---|---|---|---|
| INP | 225.6 | 116.4 | 116.0 | 116.8 |
| OUTN | 226.4 | 111.6 | 111.4 | 156.7 |
| VBN | 235.2 | 13.1 | 12.9 | 245.3 |
| VBP | 236.0 | 50.8 | 50.6 | 202.3 |
| VBS | 236.8 | 162.1 | 161.9 | 203.1 |
| VCMFB | 237.6 | 84.3 | 83.9 | 84.7 |
| VCN | 238.4 | 13.9 | 13.7 | 246.1 |
| VCP | 239.2 | 51.6 | 51.4 | 203.9 |
| VDD | 240.0 | 25.4 | 25.2 | 268.2 |
| VNW | 240.8 | 158.1 | 157.7 | 158.5 |
| VRN | 241.6 | 14.7 | 14.3 | 15.1 |
| VRP | 242.4 | 226.1 | 225.7 | 226.5 |
| VSS | 243.2 | 0.2 | 0.0 | 257.8 |
| OUTP | 252.0 | 114.8 | 114.6 | 159.9 |
| INN | 252.8 | 118.0 | 117.6 | 118.4 |

## Curves

![Held-sample error](datasheet/held_error.png)

Held-sample error against the differential input on a quiet supply at the five corners,
the held sample less twice the input and less the zero-input sample. Sign-off run, function
testbench (`spec/function/CORNER/post.log`), extracted core with schematic blocks.

![Loop gain](datasheet/loop_gain.png)

Magnitude and phase of the main differential loop gain in the amplify phase at the five
corners, with the phase margin of each. Sign-off run, loop testbench
(`spec/loop/CORNER/loop_dm_v.dat` and `loop_dm_i.dat`, Tian's method), extracted core with
schematic blocks.

![Output noise density](datasheet/noise_density.png)

Differential output noise density of the amplify phase at tt, 27 C and 125 C, with the
integrated amplify-phase noise and the total with kT/C. Sign-off run, noise testbench
(`spec/noise/tt_temp_*/noise_density.dat`), extracted core with schematic blocks, an
estimate from .noise.

![Settling](datasheet/settling.png)

Error left by a full-scale step from -FS to +FS against the time after P2 rises, at the
five corners, transistors (solid, the odd part of the error of the two signs, against the
final value of a 999 ns amplify phase) and the behavioural model (dashed). The grey line is
0.1 % of the 0.8 V full-scale sample. Sign-off run, model testbench
(`spec/model/CORNER/comparison.json`), extracted core with schematic blocks; the rise at
the end is P2E falling.

![Supply edge](datasheet/supply_position.png)

Shift of the held +FS sample by a rising 100 mV supply edge against the position of the
edge in the amplify phase, at the five corners: transistors (dots, against the same
sequence on a quiet supply) and the behavioural model (lines). Sign-off run, model
testbench, extracted core with schematic blocks. An edge within 2 ns of P2E moves the
sample most.

![Model spectrum](datasheet/model_spectrum.png)

Spectrum of the held samples of the behavioural model at tt for a -0.5 dBFS sine of 509
cycles in 1024 samples at 10 MS/s (4.97 MHz). Model, parameters of the sign-off run.

`make datasheet RUN=FOLDER` redraws the curves with `doc/plots.py` from a run folder of
`signoff/maisa.toml` (build/signoff/maisa by default), and the block diagram with
`doc/block_diagram.py`. The curves above were drawn with `RUN` set to the sign-off run's
folder.

## Behavioural model

`model/maisa_model.py` computes the held sample of one amplify phase of length T (45 ns) as
G vin plus the terms below, for any input vin and previous held sample v_prev. The error
left at a time t into the phase is the slewing or linear-settling term plus the doublet
term, and the supply term is added for an edge at t_e before the sample.

| term | equation | parameters, and the block bench that measures them |
|---|---|---|
| static gain error | -G vin / (1 + A(G vin) beta), G = 1 + Cs / Cf | A at +-0.4 V and +-0.8 V from the settled output of the stage's network frozen in its amplify phase (amplify_step), beta at 1 MHz from its loop at +FS, Cs / Cf from the network's netlist |
| start of the phase | v_0 = (vin (1 - beta G) + c_a v_prev) / (1 - beta + c_a + c_o) | c_a, the array over Cf; c_o, the core's output capacitance (output_capacitance), the CMFB's sensing capacitor and the wire estimate over Cf |
| slewing | t_s = (\|e_0\| - SR tau) / SR, with e_0 the final value less v_0 | SR, the slope of the frozen network's full-scale steps while 25 % to 60 % of the step is left |
| linear settling | e_s exp(-(t - t_s) / tau), e_s = SR tau | tau, read from the same steps while 20 mV to 0.5 mV is left |
| gain-boost doublet | k e_0 exp(-t / tau_d) | k and tau_d, fitted to what the steps leave beyond slewing and linear settling |
| supply coupling | h(T - t_e) for a 100 mV edge at t_e | h, the array's response to a 100 mV supply step at +FS in the frozen network |

The model bench (`python3 -m maisa.modelbench`, bench `model` of `signoff/maisa.toml`)
runs these block benches at every corner on the netlists of the stage, writes the
parameters to `parameters.json` in its corner folder, and runs the transistor stage beside
the model: full-scale steps of both signs in the periodic steady state, and a rising
100 mV supply edge at seven positions in the amplify phase against a quiet run. It prints
the model row, the SFDR of the model for a -0.5 dBFS sine of 509 cycles in 1024 samples
(4.97 MHz), and five goals, each with its bound fixed before the model was first compared
with the transistors. The goals compare the error of the full-scale step at 10, 20 and
30 ns and from 32 to 44 ns, against the odd part of the transistors' error, and the shift
against the position of the supply edge.

Parameters of the sign-off run (block testbenches, extracted core with schematic blocks):

| corner | tau (ns) | SR (V/ns) | A at +-0.4 V / +-0.8 V (dB) | beta | c_o (Cf) | k | tau_d (ns) |
|---|---|---|---|---|---|---|---|
| tt | 2.90 | 0.116 | 84.2 / 83.9 | 0.418 | 0.611 | 1.1e-03 | 8.9 |
| ss_cold | 3.00 | 0.120 | 85.2 / 84.8 | 0.432 | 0.607 | 1.4e-03 | 9.1 |
| ss_hot | 3.72 | 0.101 | 84.7 / 84.4 | 0.420 | 0.640 | 3.0e-03 | 8.7 |
| ff_cold | 2.27 | 0.132 | 83.4 / 83.3 | 0.413 | 0.568 | 2.6e-04 | 9.3 |
| ff_hot | 3.15 | 0.116 | 82.4 / 81.9 | 0.398 | 0.622 | 9.2e-03 | 6.3 |

The DC gain that the amplify phase sees is near 84 dB, below the 1 Hz figure of the gain
row, because the main loop gain of the loop testbench has a shelf between 300 Hz and 3 kHz
(76 dB at tt in the run of 5eb73f3; the shelf was not read again in this run). At ff_hot the slow term sits at its lower limit of twice tau and stands for a
second linear time constant more than for a booster doublet.

Model against transistors in the sign-off run (the goals, each bounded at 50 %, are the
worst of the two signs; the transistors are the extracted core with schematic blocks):

| corner | model row (% of full scale) | step at 10 ns | step at 20 ns | step at 30 ns | tail, 32 to 44 ns | supply edge | SFDR, model (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.0092 | 2.6 % | 21.8 % | 25.1 % | 39.4 % | 3.2 % | 117.6 |
| ss_cold | 0.0057 | 2.7 % | 11.2 % | 26.0 % | 32.9 % | 4.9 % | 115.0 |
| ss_hot | 0.0010 | 5.4 % | 23.7 % | 15.1 % | 8.2 % | 8.8 % | 107.1 |
| ff_cold | 0.0194 | 7.1 % | 18.2 % | 75.7 % | 75.2 % | 1.7 % | 129.0 |
| ff_hot | 0.0006 | 8.8 % | 1.5 % | 18.5 % | 26.2 % | 27.8 % | 108.2 |

The goals at 30 ns and over the tail miss at ff_cold, where the transistors' error at
30 ns is about 0.02 mV (design notes, Model goals at ff_cold).

The model is linear apart from the gain's small change with level and the slewing, which
has ended long before the sample, so its SFDR is far above the stretch row. It has no
sampling switch, so this SFDR leaves out the distortion of the input switches while they
track, which keeps a -0.5 dBFS sine near Nyquist below 66 dB on transistors at ss_cold. No
bench of the project measures the stage's SFDR on transistors yet (design review, C4). It
also leaves out the offset and the mismatch of the stage, and the even part of the
transistors' error that the drawn core's asymmetry leaves (design notes).

`make model RUN=FOLDER` prints the terms of the full-scale steps and the SFDR at every
corner of a run, and `python3 model/maisa_model.py PARAMETERS.json --previous V --inputs V
...` prints the held samples of a sequence of inputs.

## Schematics

The leaf cells are xschem schematics, and the levels above them are SPICE
(`spice/ota_core.spice`, `spice/sc_network.spice`, `spice/maisa.spice`). The figures are
exported from the .sch files by `make schematic-plots`. ota_core joins ota_main with the
two boosters and is the drawn cell.

![ota_main](schematics/ota_main.png)

ota_main, the folded cascode: the PMOS input pair on TAIL, the PMOS sources and cascodes
above the outputs, the NMOS cascodes and sinks below them, and the sinks on VCMFB.

![boost_n](schematics/boost_n.png)

boost_n, the PMOS-input booster of the NMOS cascodes (inputs FN1 and FN2, outputs GN1 and
GN2), with its own common-mode loop to VRN.

![boost_p](schematics/boost_p.png)

boost_p, the NMOS-input booster of the PMOS cascodes (inputs FP1 and FP2, outputs GP1 and
GP2), with its own common-mode loop to VRP.

![cmfb](schematics/cmfb.png)

cmfb, the switched-capacitor common-mode feedback: sensing capacitors from each output to
VCMFB, and refresh capacitors that are charged between VCMO and VBN in P2 and joined
across the sensing capacitors in P1.

![bias](schematics/bias.png)

bias, the cascode bias generator with its start-up, fed by IREF.

![switch_sample](schematics/switch_sample.png)

switch_sample, the transmission gate of the input and summing-node switches, with its gate
drivers. The PMOS n-well is on VNW, which the stage feeds from its own well_filter (VNWS).
Each gate driver takes its high level from a local MOS reservoir that is refilled from VDD
only while that gate is low, so that no gate follows VDD while it is high. The NMOS gate
reservoir is 1 pF and the PMOS gate reservoir 0.8 pF.

![switch_loop](schematics/switch_loop.png)

switch_loop, the transmission gate of the feedback, output-short and output switches, with
its gate drivers, drawn as switch_sample with a 4 pF NMOS gate reservoir and a 3.2 pF PMOS
gate reservoir.
