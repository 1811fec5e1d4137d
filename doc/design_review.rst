Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation, in
passes that each hunted one kind of fault. A second review of the plan added the cases
R1 to R3, a review of the second build the cases C1 to C5, a check of the revised
plan the cases D1 to D5, and a reading of the datasheet the case E1. Every finding below
is covered by a row, bench or project check that runs in CI unless its last column says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - At +FS the P2 switches release about 10 fC of opposite sign on the two sides when
       P2 falls, 3 mV to 7 mV on the array, which a reading of OUTP - OUTN at the edge
       never sees.
     - serious
     - The converter samples on its own phase P2E, 0.5 ns before P2 falls. Every held
       figure is the charge on the array's floating top plates over its capacitance, read
       0.4 ns after P2E falls, once the converter's switch is open; that charge is
       conserved from then on, through the kick of the P2 switches.
     - function bench prints held minus v(OUTP, OUTN) at the P2E edge for its nine
       inputs; supply and function benches run both full-scale signs.
   * - DR2
     - The error budget was written in shares of 1.6 V while the main figure is 0.1 %
       of the 0.8 V full-scale sample.
     - serious
     - Budget in millivolts: 0.18 mV static, 0.30 mV settling, 0.30 mV supply.
     - function and function_typical rows, error as a share of the full-scale sample.
       ``make model`` prints the model's static, settling and doublet terms at every
       corner of a run.
   * - DR3
     - No row measured the main figure while the CPU switches.
     - serious
     - function bench runs nine inputs quiet and full-scale samples of both signs under
       rising and falling supply edges at and before P1E and P2E.
     - function_typical and function rows.
   * - DR4
     - A 1 mHz servo made the gain bench read 60 dB whatever the core.
     - serious
     - gain.dc_db is v(OUTP, OUTN) / v(INP, INN) at the core's own pins at 1 Hz. The
       outputs are held through 1e11 H and the servo acts through the inductor currents.
     - tests/test_gain_bench.py runs the bench on single-pole stand-ins of 90.0 dB and
       60.0 dB and needs each within 0.1 dB.
   * - DR5
     - Standard PMOS thresholds leave no room at ss_cold for the cascode gates and a
       tail.
     - serious
     - Low-threshold PMOS cascodes and boost_n input. A standard input pair needs
       V_SG = 1.27 V at ss_cold and 0.18 mA, which leaves its tail no room at 1.65 V, so
       the pair is low-threshold too, in its own n-well on the tail, W L = 95 um2 a device.
     - project check oplist at the five corners of the rows and at each of them with
       1.65 V; gain row at ss_cold; offset
       row with the low-threshold pair.
   * - DR6
     - With fixed bias currents V_OV is 1.5 times larger at ss_hot, so the cascodes leave
       saturation at the ends of the swing.
     - serious
     - Stacks checked at every corner and at 1.65 V, replica levels tracking V_DSsat plus
       0.1 V.
     - oplist with the outputs held at 0.45 V, 0.85 V and 1.25 V; gain bench prints the
       gain at all three and reports the lowest; function row at ss_hot. The listing
       still misses at ff_hot (1.7 V and 1.65 V) and at ss_hot with 1.65 V, at the PMOS
       cascodes on the 1.25 V output (see signoff/pending).
   * - DR7
     - Transmission gates near 0.85 V do not conduct at ss_cold, 2 kohm to 3 kohm.
     - serious
     - Low-threshold devices at L = 0.35 um, bodies on the rails, widths for the budget.
     - project check switch_sweep at ss_cold (1.7 V and 1.65 V), ss_hot and ff at 125 C
       and 1.7 V, against 300 ohm in the loop and 1.3 kohm for sampling; phase-margin
       rows at ss_cold.
   * - DR8
     - Full scale breaks the symmetry that supply rejection relied on.
     - serious
     - 100 mV square-wave edges centred on the corner supply, inputs at -FS, 0 and +FS,
       bias lines decoupled to their own rail.
     - supply row over 8 mismatch samples. The run with mismatch off, made once outside CI
       with --samples 0, is reported in the design notes.
   * - DR9
     - High passives raise the load to 2.13 pF at ss_hot.
     - eats margin
     - Load budgeted at 2.2 pF, converter array modelled with kit MIM capacitors at the
       corner's passives.
     - settle row at every corner; loop bench prints the feedback factor and the
       unity-gain frequency.
   * - DR10
     - The input pair's offset share fought the feedback factor.
     - eats margin
     - Shares of 1.4 mV pair, 0.7 mV sinks and sources, 0.3 mV P1E injection, 0.5 mV
       boosters and CMFB.
     - offset row with 30 seeds; loop bench prints the feedback factor; the second seed
       set (``make offset-seed2``) is recorded in the design notes.
   * - DR11
     - Noise at 125 C was budgeted low.
     - eats margin
     - I_B1 at 1.1 times the tail, kT/C from Cs + Cf + Cp (Cf over beta), converter switch
       in the netlist.
     - noise row at 27 C and 125 C; the bench prints each device's contribution.
   * - R1
     - A sample is taken twice, at P1E and at P2E, and a supply edge placed at only one
       of them leaves the other untested.
     - serious
     - Supply edges at P1E and P2E and 5 ns before each in the supply bench, and at 0, 1,
       3 and 10 ns before each in the function bench, rising and falling.
     - supply and function rows.
   * - R2
     - An input switch with its body tied to the source forward-biases when the input
       moves to the other full scale during P2.
     - serious
     - Switch bodies are tied to the rails, never to a terminal.
     - settle and function move the input to the opposite full scale in mid-P2.
   * - R3
     - A finished conversion leaves the previous sample on the array, not VCMO, so the
       reset in the bench shortens the slew.
     - serious
     - The bench's array is never reset: its plates float through P1 with the previous
       sample, as a bottom-plate SAR leaves them.
     - settle (-FS then +FS) and function (alternating signs) rows.
   * - B1
     - The function measurement divided the error by 1.6 V, so it reported half the share
       of the 0.8 V full-scale sample and a stage 1.5 mV off would pass.
     - serious
     - The error is divided by the 0.8 V full-scale held sample.
     - test of the function measurement: 0.8 mV on a full-scale sample reads 0.100 %.
   * - B2
     - Each function and supply case started two cycles after an operating point, while
       the switched-capacitor CMFB still moved the output common mode by millivolts a
       cycle.
     - serious
     - One transient a run: eight warm-up samples, then the cases one after another, with
       the sequence run again on a quiet supply. CMFB refresh capacitors of 300 fF.
     - function, supply, settle and offset benches print the common mode of the OTA
       outputs at every sampling edge and refuse a case where it moved more than 0.5 mV
       over the cycle before, in the quiet run.
   * - B3
     - At 1.65 V on the hot corners the PMOS cascode on the 1.25 V output leaves
       saturation, and a supply edge 1 ns before P2E moves the held full-scale sample by
       millivolts.
     - serious
     - Every PMOS on VBP at a third of its density, wider NMOS cascodes, PMOS cascodes of
       288/0.5, the VRP replica and boost_p levels re-placed. Not closed: the two PMOS
       devices need more than the 0.40 V that 1.65 V leaves them at 125 C (design notes,
       Upper stack at the hot corners and Supply coupling at full scale).
     - oplist at the five corners and at 1.65 V on each (its misses at ss_hot and ff_hot
       are listed in signoff/pending); function and supply rows at the five corners;
       ``make supply-nodes`` with inner nodes at ss_hot and ff_hot, outside CI.
   * - B4
     - The folded devices dominate the noise, and 125 C sets the budget.
     - serious
     - Sinks and pair resized within the headroom of B3; four attempts in the design
       notes (Noise at 125 C). Not closed.
     - noise row at 27 C and 125 C with each device's contribution.
   * - B5
     - The 3.5 mV offset sigma was not split into its shares.
     - eats margin
     - ``make offset-split`` runs the offset row with the mismatch of one device group at a
       time (the kit's per-device mult quietens the others). The input pair was the
       largest share and grew to 272/0.35 a side (95 um2).
     - offset row with 30 samples; the split and the second seed set (``make
       offset-seed2``) run outside CI and are recorded in the design notes.
   * - B6
     - Planted circuit faults patched spice/ota_core.spice, which no bench simulates once
       the core is drawn, and one ended in an error.
     - serious
     - bias_replica_width_slip and bias_cascode_outputs_swapped, both in bias.sch and
       both against the gain row, with a figure at every corner on the extracted core.
     - faults check of signoff/maisa.toml; layout_pair_crossed in signoff/ota_core.toml.
   * - B7
     - The boost bench found the boosters by subcircuit, which the flat extracted core
       does not have.
     - serious
     - The bench flattens the core and breaks each loop at device terminals: booster input
       gates on the folding nodes, common-mode sense gates on GN or GP of devices that
       touch no main output or folding node.
     - the four booster rows on the extracted core at every corner; a test of the breaker
       on the netlist that ``signoff extract`` writes.
   * - B8
     - The model row cannot tell a right model from a wrong one.
     - eats margin
     - The model bench also compares the model with the transistor stage at 10, 20 and
       30 ns into the amplify phase, over the tail from 32 to 44 ns, and for a supply edge
       at seven positions, each as a goal with a bound fixed before the first comparison.
     - goals of signoff/maisa.toml at every corner; the model-moving planted fault.
   * - B9
     - Leaf schematics have no wires.
     - style
     - All seven leaf schematics are xschem drawings with wires, written by hand. The netlists that
       ``make netlists`` writes (build/xschem and build/lvs) were saved before the redraw and
       compared with those after it: the device lines of every cell, sorted and with their
       continuation lines joined, are identical, and ``netgen -batch lvs`` of old against
       new matches every cell uniquely with no property errors.
     - the figures in doc/schematics (``make schematic-plots``); both bias faults, remade on
       the drawn bias.sch, give the same faulty netlists as before.
   * - C1
     - At every corner the switches' clock drivers alone moved a +FS sample by -2.0 mV to
       -2.5 mV for an edge 1 ns before P2E, and their n-wells alone by +1.6 mV to +2.3 mV.
       The function row was met at tt only because the two cancelled.
     - serious
     - Each path is cut at its source: the NMOS gate of every switch is driven from a
       reservoir that is refilled only while its phase is off, the PMOS gate's high level
       from a second reservoir refilled only while its phase is on, and the PMOS bodies
       sit on their own unloaded well filter. The drivers now give 0.004 mV or less and
       the wells 0.012 mV or less at five corners. The OTA path remains (C2).
     - ``make supply-split``, outside CI, with its table in the design notes; the function
       and supply rows at five corners.
   * - C2
     - The PMOS cascode on the 1.25 V output kept 1 mV of margin at ff_hot and 1.65 V, and
       the OTA gave +1.4 mV to +3.0 mV at the hot corners even with the bias tracking
       ideally, from the cascodes' n-well and from the tail and sources.
     - serious
     - The cascodes' n-well is on its own well filter. The sources are 864/1 on their own
       gate line VBS, the cascodes 576/0.5, VRP comes from a replica that holds the sources
       at 53 mV to 59 mV, and boost_p has room and a quarter more current. The cascode
       keeps 101 mV at ff_hot and 1.65 V. The OTA path is
       still 0.14 mV to 5.35 mV: a common-mode charge of the VDD-referenced tail and sources
       that the two outputs take unequally at full scale. Its 0.15 mV target is not met.
     - the operating-point listing with each stack's margin at the swing ends (CI); the
       group split of ``make supply-split``; the function and supply rows.
   * - C3
     - The input pair makes a small part of the amplify-phase noise.
     - serious
     - Not built yet: the noise work follows on the OTA that the supply-path work left.
     - the noise row, pending.
   * - C4
     - The model's SFDR leaves out the input network's tracking.
     - serious
     - Not built yet.
     - none yet.
   * - C5
     - The values table and the datasheet's pin table do not say where their figures come
       from.
     - moderate
     - The pin table is printed by ``make pins`` (layout/pins.py) from the built GDS, and the
       datasheet names the commit. The values table's netlist labels are not built yet.
     - tests/test_pins.py on a drawn test cell; reading the datasheet against its run.
   * - D1
     - An RC-filtered supply for the switch drivers carries their own charge, drops the
       rail and steps it at each phase edge.
     - serious
     - Reservoirs refilled only while isolated from the switch they drive, as in C1, and
       wells on an RC node with no DC load. The switch sweep holds the gate and well levels
       that a clocked transient of each cell gives.
     - ``make checks`` (switch sweep) in CI; ``make supply-split``.
   * - D2
     - Four paths at 0.15 mV each would meet a per-path bar and still sum to 0.6 mV.
     - serious
     - ``make supply-split`` prints the sum of the paths' magnitudes against 0.30 mV with
       the shares of 0.15 mV and 0.05 mV. The worst sum is 0.75 mV to 5.40 mV over the
       corners, set by the OTA path.
     - ``make supply-split``, outside CI.
   * - D3
     - A VRP margin of 30 mV would put the main sources under the listing's 50 mV floor.
     - serious
     - The upper stack is written as a budget at 1.65 V in the design notes, and VRP holds
       the sources within 10 mV of the floor over all thirty cases of the listing.
     - the operating-point listing in CI, which prints each stack's least margin at the
       swing ends.
   * - D4
     - Moving current between the fixed and the VCMFB sinks changes no noise, and a smaller
       VCMFB share raises the output common-mode error.
     - serious
     - That lever is struck. The supply bench prints the output common mode of every
       mismatch sample. Sizing the VCMFB share from a common-mode budget belongs to the
       noise work.
     - the supply row's printed levels.
   * - D5
     - The noise levers named first reach about 0.8 of the noise power.
     - serious
     - Not built yet: tables of each lever's ceiling and of power come with the noise work.
     - the noise row, pending.
   * - E1
     - The start-up figures hold from one starting state only: the operating point at 0 V
       supply with IREF, the references and the inputs at full value.
     - moderate
     - The startup rows of the datasheet and README name that state.
     - reading benches/startup.sp, stage_load.inc and sources.inc, outside CI.

The sampling-linearity work names the input switches only. switch_sample is also the P1E
switch on the summing node, which sets the sampling instant and keeps its design. Not built
yet.
