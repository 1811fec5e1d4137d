Design notes
============

Each entry is a failure met while the stage was designed, with its cause and the fix.
A figure of a row comes from that row's bench, run alone with ``signoff sim
signoff/maisa.toml BENCH --corner CORNER`` at the corner named, on the design as it stood
in that entry. Until the entry "Extracted core in the stage benches" every such figure
comes from the schematic with estimated wire loads; from that entry on, ota_core is
simulated as extracted from its layout (capacitance only) and the other blocks as
schematics, unless an entry says ``--schematic``. A figure of one block (a booster's
margins and levels, the bias levels, a switch's resistance and charge) comes from the
boost bench or from operating-point, AC and transient decks of that block alone at the
corner named, which were run while it was sized and are not kept. Operating-point margins
come from ``make checks``. Figures of the behavioural model come from its own bench,
``signoff sim signoff/maisa.toml model``, and say so.

The entries on the layout of ota_core come from ``signoff extract signoff/ota_core.toml
ota_core``, ``signoff run signoff/ota_core.toml``, and ``signoff sim`` on a copy of
signoff/maisa.toml that names the layout (see doc/layout.rst). Their figures are from the
extracted layout, unless they are named as schematic figures.

Input pair threshold
--------------------

A standard PMOS input pair (W = 70 um, L = 0.5 um, 0.18 mA) needs V_SG = 1.27 V at
ss_cold. With the summing nodes at 0.4 V that puts the tail at 1.67 V, above a 1.65 V
supply. The pair is low-threshold PMOS (V_SG 0.80 V at ss_cold), W = 80 um, L = 0.5 um,
in its own n-well on the tail node. Its matching constant is about twice as poor, so the
offset budget of the pair grows from 1.4 mV to about 1.7 mV.

Gain bench operating point
--------------------------

With the core's outputs held at +/-0.8 V by a behavioural servo around the inputs, the
operating point failed (gmin and source stepping both failed) and the outputs went to the
rails, so the bench read -78 dB at ff_cold. The open-loop transfer itself was monotonic
and steep (0.93 V of output for 5 uV of input at tt). The outputs are now held through
1e11 H inductors and the inputs and VCMFB follow the inductor currents, so the core
carries its own operating point. The largest current left in an inductor is 60 nA.

Output common mode at 0.13 V
----------------------------

The first stage transients started with both outputs at 0.13 V and the folding nodes at
0.09 V, and a full-scale step settled to only 0.42 %. The switched-capacitor CMFB leaves
VCMFB without a DC path in either phase, so the operating point left it at whatever the
solver found (0.83 V). The benches now tie VCMFB through 1 Gohm to the level the CMFB
loop holds (VBN plus the output common mode less VCMO). That path has a 0.5 ms time
constant and does nothing during a transient. A first try with 1 Tohm was weaker than
the leakage at that node and left the fault in place. The settled error at tt fell to
0.004 %.

Held sample taken too late
--------------------------

Reading the array 2 ns after P2E gave a settled error of 0.25 % at tt: when P2 opens,
the output switches kick the bottom plates by up to 0.36 V differential, and the
top-plate parasitics (about 4 % of the array) turn that into 17 mV across the array
while the top-plate charge itself stays put. The held value is now that conserved
charge over the array's capacitance, (OUTP - TOPP - k TOPP) - (OUTN - TOPN - k TOPN),
with the parasitic share k fitted on each record from the kick itself. It is read
0.4 ns after P2E falls, once the converter's switch is open, and the measurement
refuses a reading that still moves by more than 0.2 mV over the 0.1 ns before it.

Converter switch in the bench
-----------------------------

With the converter's fixed-potential switch modelled by the stage's loop switch (24 um
NMOS, 80 um PMOS), its own injection moved the held full-scale sample by 1 mV
differential at tt, 0.06 % of the sample. A second model, the stage's sampling switch,
injected 0.2 mV but opened only after the two buffer stages of its cell, so the
converter's sampling instant trailed P2E by their delay. The converter's switch in the
benches (benches/converter.inc) is now one low-threshold NMOS, W = 10 um, L = 0.15 um,
with P2E on its gate, so the converter samples as P2E falls. An operating-point run of
that device alone at 0.85 V gives 800 ohm at ss_cold, 650 ohm at ss_hot and 247 ohm at
tt, under 1 ns with the array.

Supply edges missing from the benches
-------------------------------------

The first function run at tt showed the same error in all 32 supply-edge cases. After
the first transient, ngspice resolved the name of the supply parameter to the node
voltage vector of the same name, the PWL of the supply source received a whole vector,
and ``alter`` refused it with a message that is not an error line. The corner supply is
now passed as ``nominal_supply``, and the measurement checks that every edge case
carries its 100 mV edge in the direction and at the time that its name gives. The worst
case at tt then moved from 0.058 % to 0.050 %, a falling edge 3 ns before P2E.

Loop gain phase at the start of the sweep
-----------------------------------------

The loop bench refused the differential loop at tt because the loop gain had -70 degrees
of phase at 1 kHz: the OTA's dominant pole lies near 1 kHz. The sweep starts at 1 Hz.

Booster common-mode margin read as 430 degrees
----------------------------------------------

In the amplify-phase network the common-mode loop of boost_n gains phase below 1 MHz,
where it interacts with the main common-mode loop, and crosses unity at 280 MHz with
+250 degrees unwrapped. The margin is read modulo a turn of lag, 70 degrees.

Booster common-mode error
-------------------------

A first boost_n with a 2-unit sense tail held its outputs 25 mV above VCM: the fold
sinks at V_DS = 0.23 V carry 6 % to 9 % less than their diode reference. The sense tails
are 4 units and the reference device has 5 fingers against 6, for at most 7 mV at any
corner. boost_p's first low-threshold sense pair (W = 4 um) sat in strong inversion and
gave 25 dB of common-mode loop gain and up to -32 mV of error. At W = 10 um the loop has
36 dB to 38 dB and the error is at most -10 mV.

boost_p phase margin
--------------------

A first boost_p with an 8-unit tail and no capacitor had 11 to 16 degrees of margin in
its boost loop. The main PMOS cascode's source follows its gate, so most of its 280 fF
gate load vanishes inside the loop and the crossing landed on the booster's own fold
pole near 450 MHz. A 4-unit tail and 34 fF to VDD on each output put the crossing at
170 MHz to 270 MHz with 53 to 59 degrees. More branch current gains almost nothing,
because the cascode's gate capacitance grows with its transconductance.

Bias generator
--------------

- A standard-threshold NMOS follower left its replica node with 35 mV of margin. A
  low-threshold follower fixed it. On the PMOS side a low-threshold follower overshot by
  0.3 V, so a standard follower stays, with its gate lifted by a long diode (MPG).
- The unit PMOS current was 5.7 % high because the NMOS sink feeding the PMOS reference
  sat at 0.6 V instead of the sinks' 0.23 V. A cascode on VCN (MN3C) removed it.
- Once MN3C took its gate from VCN the cell could rest with no current anywhere while
  the ideal IREF source drove its pin to 12 V. MNST steers IREF into VCN only while the
  pin is stranded high. A second start-up device tried on VBP created a stable wrong
  state at ss_cold and was removed.
- VBN stepped by 0.43 % of the unit current on a 100 mV supply step through the
  follower's drain. A low-threshold cascode (MNBC) on VCN keeps the follower's drain
  still.

Switches
--------

The low-threshold NMOS has its highest threshold at the minimum length (0.82 V with body
effect at ss_cold, L = 0.15 um), so every switch uses L = 0.35 um, where the resistance
per width is lowest. The low-threshold PMOS is two to three times weaker, so the NMOS to
PMOS width ratio is 1 to 3.3, which moves the worst point to mid-scale. The loop switch
still injects -15 fC to +13 fC when it opens. That charge is mostly common mode and
lands after P2E, and it is not reduced yet.

Operating-point margins at 1.65 V
---------------------------------

With the first PMOS cascodes (W = 96 um, L = 0.5 um), at 1.65 V the PMOS cascodes had
-6 mV (ss_cold) and -226 mV (ss_hot) of V_DS - V_DSsat with an output at 1.25 V, and
the NMOS cascodes 9 mV at ss_hot with an output at 0.45 V. The low-threshold PMOS
cascode had a V_DSsat of 0.32 V at ss_hot, and the replica places the PMOS drain nodes
V_DSsat + 0.1 V below VDD. After the cascode change of the next entry, ``make checks``
gives 50 mV at ss_cold and -140 mV at ss_hot with 1.65 V, and -88 mV at ss_hot with
1.7 V, for the PMOS cascodes; the NMOS cascodes keep 9 mV at ss_hot, at 1.7 V and at
1.65 V. These cases stand as listed misses in signoff/pending.

PMOS stack at ss_hot
--------------------

The function row missed at ss_hot (0.306 %) while the other corners stayed between
0.031 % and 0.050 %, and supply edges 1 ns to 5 ns before P2E caused the whole miss. At
ss_hot the PMOS cascode on the output at 1.25 V sits in triode even at 1.7 V, so a
supply edge reaches that output through it. Two changes were tried.

1. The main PMOS cascodes went from W = 96 um, L = 0.5 um to W = 192 um, L = 0.35 um, and
   the VRP replica followed to the new density (1.15 uA/um). V_DS - V_DSsat at ss_hot and
   1.65 V rose from -226 mV to -140 mV, the gain at the swing ends at ss_hot from 87 dB
   to 89 dB, boost_p's margin from 58 to 66 degrees at ff_cold, and the function figure at
   ss_hot fell to 0.263 %. Kept.
2. A shorter diode (MPG, L = 3.2 um to 2.4 um) moved the PMOS drain nodes 40 mV closer to
   VDD, which took the ss_hot function figure to 0.194 %. It also took the common-mode
   tails of boost_p to 28 mV and boost_n's sources to 43 mV of V_DS - V_DSsat at ss_cold
   and 1.65 V, because VCP follows the same node. Not kept.

The PMOS sources need 0.22 V of V_DSsat at ss_hot at the unit density (1.25 uA/um) and
the cascode 0.15 V, so the two do not fit in the 0.4 V left at 1.65 V with an output at
1.25 V. The next step is a lower density for the main PMOS sources, which costs noise.

Supply coupling without mismatch
--------------------------------

The supply bench run once with mismatch off (``signoff sim signoff/maisa.toml supply
--samples 0`` at each corner, after the cascode change above) gives 0.526 mV at tt,
0.462 mV at ss_cold, 3.27 mV at ss_hot and 0.509 mV at ff_cold. So at tt, ss_cold and
ff_cold most of the shift does not come from mismatch: the two outputs sit at 0.45 V and
1.25 V at full scale, and the devices on them meet a supply edge at different operating
points. Mismatch adds up to 0.16 mV (ss_cold, 0.620 mV over 8 samples).

Function figure on the wrong base
---------------------------------

The function measurement divided the error by 1.6 V, so every figure it printed was half
the share of the 0.8 V full-scale sample that the rows define (0.030 % at tt stood for
0.060 %). The error is now divided by the 0.8 V full-scale held sample, and a test reads
a 0.8 mV error on a full-scale sample as 0.100 %.

Cases judged before the common-mode loop had settled
----------------------------------------------------

Each function and supply case ran two cycles from an operating point. The
switched-capacitor CMFB corrects only a part of its error each cycle, so the cases were
judged while the output common mode still moved. The benches now run the stage once
through eight warm-up samples of alternating full scale and take their cases one after
another in the same transient. A marker source in each deck, v(cases), is high at the
sampling edge of every judged sample. The measurement prints the common mode of the OTA
outputs at every sampling edge (P1E) with its change over the last cycle, and refuses a
case where that change exceeds 0.5 mV. The input, supply and clock sources of the
function, supply and settle decks are written by ``python3 -m maisa.drive``
(``make drives``).

With the first CMFB (76 fF refresh capacitors) the function bench at ss_hot refused its
first case: the common mode had moved -1.143 mV over the ninth cycle, and each change was
about two thirds of the one before (-23.4, -15.7, -9.2, -5.3 mV over the first cycles). That run used
``signoff sim`` on the function bench at ss_hot with a copy of the netlists that kept the
first CMFB. The refresh capacitors are now 300 fF (12 um by 12 um), twice the sense
capacitors. The same bench at ss_hot (``signoff sim signoff/maisa.toml function --corner
ss_hot``) then gives changes of -45.3, -16.8 and -2.8 mV over the first three cycles and
none larger than 0.21 mV after them. A slower tail of a few tenths of a millivolt a cycle
remains at the hot corners (-0.56 mV and -0.45 mV over the fifth and sixth cycles at
ff_hot), where the bias lines VCN, VBP and VCP drift by up to 10 mV while the switching
recharges their decoupling capacitors. Eight warm-up samples cover it at all five corners.

The refresh capacitors are connected to the outputs only in P1, so the amplify-phase loops
do not see them. ``signoff sim signoff/maisa.toml loop`` gives a common-mode margin of 92.3
degrees at tt and 94.1 at ss_hot (92.0 and 93.9 with the first CMFB), and 97.8, 91.5 and
92.0 degrees at ss_cold, ff_cold and ff_hot. The startup row falls from 1.00 us to 0.60 us
at tt and from 1.10 us to 0.90 us at ss_hot (0.80 us, 0.50 us and 0.60 us at ss_cold,
ff_cold and ff_hot), and the settle row stays at 0.0045 % (tt) and 0.031 % (ss_hot), with
0.0041 %, 0.0028 % and 0.014 % at ss_cold, ff_cold and ff_hot. At tt the noise (335 uV
and 405 uV), power (2.26 mW) and boost benches give the figures of the first CMFB.

Common mode that moves with the signal and the supply
-----------------------------------------------------

The first steady-state check read the output common mode at the converter's sampling
edge (P2E). On a quiet supply it failed the function bench at ss_cold, where the common
mode moved 1.3 mV between the inputs -0.2 V and -0.1 V, because in the amplify phase the
output common mode follows the signal by a few millivolts. Under the square wave the same
reading moved by up to 27 mV a cycle at ss_hot, because each edge moves the outputs while
the sample is held. The check now reads the OTA outputs at the sampling edge (P1E), where
they are shorted and the sample does not move them. The function and supply benches also
run their sequence a second time on a quiet supply, and each case is judged by the
common mode of that quiet run. With the new CMFB the largest change at a case is
0.25 mV in the function bench (ss_cold) and 0.30 mV in the supply bench (tt, mismatch
sample 8). Part of that is the sample before: after a zero-input sample the common mode
at the next sampling edge sits about 0.2 mV higher than after a full-scale one.

Transient time step
-------------------

With a print step of 0.1 ns, ngspice also limits its internal step to 0.1 ns, and a
warm-up deck of 16 cycles (not kept) took 21.6 s at ss_hot. With 0.5 ns it took 7.2 s,
and the held samples of the two runs differ by at most 6.5 uV (0.0008 % of a full-scale
sample). The supply bench at tt with mismatch off gives 0.5182 mV with 0.1 ns (109 s),
0.5255 mV with 0.5 ns (34.9 s) and 0.5245 mV with 1 ns (30.4 s); single cases differ
by up to 10 uV between 0.1 ns and 0.5 ns, and 1 ns saves too little to be worth its
further 12 uV. The function, supply, settle and offset decks use 0.5 ns. The supply and
clock edges are breakpoints of their sources, so the solver still steps finely across
them.

Bench run times
---------------

Wall time of ``signoff sim signoff/maisa.toml BENCH --corner CORNER`` on the schematic,
one thread, with the other benches of the project running beside it:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_hot
     - note
   * - function
     - 45.2 s
     - 41.4 s
     - 51 cycles, run twice; 50.4 s at ff_cold
   * - supply, ``--samples 0``
     - 34.9 s
     - 33.5 s
     - 40 cycles, run twice
   * - supply, 8 samples
     - 286.6 s
     -
     - ``-j 1``, 35.8 s a sample
   * - settle
     - 7.7 s
     - 7.5 s
     - ten cycles, the last 1 us long
   * - offset, 30 samples
     - 146.9 s
     -
     - ``-j 1``, 4.9 s a sample

The supply row with 8 samples took 276.0 s at ss_cold and 292.6 s at ff_hot in the same
way, so at five corners it takes about 24 CPU-minutes, 3 minutes of wall time on 8 cores.

Upper stack at the hot corners
------------------------------

With the supply at 1.65 V and an output at 1.25 V the two PMOS devices of each side
share 0.40 V. In the first build the sources (unit 8/1 at 10 uA) needed a V_DSsat of
0.215 V at ss_hot and sat 0.1 V above it, so the cascode had 78 mV across it at ss_hot
and 74 mV at ff_hot. The listing now runs at the five corners of the rows and at each of
them with 1.65 V, and it listed 26 misses against the first build. The following changes
were made, each checked with ``make checks``:

1. Every PMOS on VBP is at a third of its density (unit 24/1 at 10 uA, so the tail is
   864/1 and each main source 528/1). The main sources' V_DSsat at ss_hot fell from
   0.215 V to 0.137 V.
2. The follower that places SP (and with it VCP and the PMOS drain nodes) had a
   weak-inversion device (MPB, 80/1) and a 3.2 um diode (MPG). VDD - SP then grew by 70 mV
   from -40 C to 125 C while V_DSsat grew by 38 mV. A moderate-inversion follower (16/1)
   with an 8/2.7 diode keeps SP 55 mV (ss_cold) to 79 mV (ff_hot) above V_DSsat at 1.65 V.
   The pairs that were tried (MPG 8/1.5 to 16/6, MPB 4/1 to 24/3) were flat only where SP
   sat at V_DSsat itself, and each pair that kept 50 mV at ss_cold gave 20 mV to 35 mV
   more at the hot corners.
3. The main PMOS cascodes went from 192/0.35 to 288/0.5, and the VRP replica (MPRR 18/0.5,
   0.6 uA/um against 0.76 uA/um in the cascode) puts the drain nodes near SP. Near the edge
   of saturation the low-threshold cascode's threshold falls with its drain voltage, so on
   the 1.25 V output its V_DSsat reaches 0.18 V at ff_hot against 0.15 V on the other side.
4. The main NMOS cascodes went from 24 um to 48 um and the VRN replica from 1.1 um to 2.2 um,
   which took their margin at ss_hot and 0.45 V from 9 mV to 55 mV.
5. boost_p's common-mode sense devices went from 10 um to 15 um (30 um for the reference
   side), because the higher VRP left their tails under 50 mV at ss_cold and 1.65 V.

``make checks`` now gives six misses, all main PMOS cascodes at the 1.25 V end: 49 mV at
ff_hot (1.7 V), 21 mV at ss_hot with 1.65 V and 1 mV at ff_hot with 1.65 V. They are
listed in signoff/pending. A cascode of 864/0.75 with a replica of 60/0.75 cleared the
listing at every corner (57 mV at ff_hot with 1.65 V). With it an edge 5 ns before P2E
moved the held sample by 1.58 mV at ss_hot, against 0.59 mV with the kept cascode, which
points to boost_p settling slower with 650 um2 of gate on its outputs (next entry), so
it was not kept.

Supply coupling at full scale
-----------------------------

``make supply-nodes`` runs the stage for ten cycles of a +FS sample and puts a 100 mV
rising edge, from 50 mV under the corner's supply, 1 ns before P2E of the eleventh; each
node's move is taken against the same run on a quiet supply. The deck was also run
with the edge 5 ns before P2E and with falling edges, on the schematic, to compare the
changes below (held +FS sample shift, mV):

.. list-table::
   :header-rows: 1

   * - design
     - tt, 1 ns, falling
     - ss_cold, 1 ns, falling
     - ss_hot, 1 ns
     - ss_hot, 5 ns
     - ff_hot, 1 ns
     - ff_hot, 5 ns
   * - cascode 192/0.35 with the new sources
     - 0.002
     -
     -
     - 0.38
     - 2.13
     - 0.30
   * - cascode 864/0.75, n-well on VDD
     - -0.17
     -
     -
     - 1.58
     - 2.96
     -
   * - cascode 864/0.75, n-well on a 20 kohm, 1 pF copy of VDD
     - 1.77
     -
     - -0.26
     - 1.04
     - 0.32
     -
   * - cascode 288/0.5, n-well on VDD (kept)
     - 0.15
     - 0.81
     - 1.20
     - 0.59
     - 2.55
     - 0.46
   * - cascode 288/0.5, n-well on the filtered copy
     - 1.92
     - 2.62
     - -0.47
     - 0.79
     - 0.13
     - 0.90
   * - cascode 288/0.5, boost_p's output capacitors and VRP decoupled to VSS
     - 0.86
     - 1.54
     - 0.60
     - -0.06
     - 1.87
     - -0.07

``make supply-nodes`` on the kept design gives the moves below (mV, rising edge 1 ns
before P2E). The drain nodes do not yet move alike at the hot corners, and with the
filtered n-well they did (43.1 and 41.8 mV at ss_hot, 44.3 and 42.6 mV at ff_hot).

.. list-table::
   :header-rows: 1

   * - corner
     - held sample
     - FP1
     - FP2
     - GP1
     - GP2
     - FN1
     - FN2
     - OTP
     - OTN
   * - ss_hot
     - +1.20
     - +91.5
     - +83.3
     - +91.0
     - +87.6
     - +5.2
     - +4.7
     - +19.7
     - +17.8
   * - ff_hot
     - +2.55
     - +91.1
     - +80.5
     - +90.6
     - +85.9
     - +5.1
     - +4.5
     - +20.7
     - +18.0

The filtered n-well removes most of the hot-corner shift but adds about 2 mV at tt and
at the cold corners, and a 4 pF filter capacitor made tt worse
(2.47 mV), so no single filter serves both ends of the temperature range.
The well follows the drain nodes through the cascodes' source junctions: with the filter
it moved 31 mV within 0.5 ns of the edge at ss_hot. Capacitors of 1 pF from each drain
node to VDD took ff_hot to 3.85 mV, and each cascode's well on its own source to 3.07 mV.

A wider VRP replica lifts the drain nodes above SP and gives the cascodes more room at
the cost of the sources. With MPRR at 80/0.5 instead of 18/0.5 the deck gave 1.19 mV at
ff_hot and 0.42 mV at ss_hot (1 ns), but 0.95 mV at ss_cold, and 82 transistors fell under
the listing's margin, most of them main sources at 0 mV to 20 mV at every corner (at
40/0.5, 1.59 mV at ff_hot). That step moved the drain nodes up by 57 mV at ss_cold and by
80 mV at the hot corners, so the sources at ss_cold run out of margin long before the
hot cascodes gain enough. The replica stays at 18/0.5.

The hot-corner shift comes from the cascode on the 1.25 V output, which sits at the edge
of saturation when the square wave is at its low level. At ff_hot its output conductance
is 0.29 mS to 0.49 mS against 0.07 mS to 0.11 mS on the other side, so the drain nodes,
which follow the supply by about 90 %, push unequal currents into the two outputs within
the nanosecond before P2E. At the other corners the two outputs move apart within 0.5 ns
of the edge (1.1 mV at ss_cold), so that part reaches them through capacitance. These
runs did not separate the loop switches, whose NMOS gates sit at VDD during P2, from the
cascodes' drain junctions. Closing the hot corners needs more room on the 1.25 V side
than 0.40 V leaves for two PMOS devices at 0.22 mA, or a smaller share of the current in
the upper stack.

Supply coupling of the PMOS wiring
----------------------------------

With the drawn core in every stage bench, the function row read 0.111 % at tt
(``signoff sim signoff/maisa.toml function --corner tt -j 1``, extracted layout) against
0.0514 % on the schematic (the same command with ``--schematic``). The same command gave
0.162 % at ss_cold and 0.148 % at ff_cold. The worst cases were supply edges 1 ns before
P2E at full scale, and the error followed the sign of the sample. The extracted netlist
gave the PMOS drain nodes FP1 and FP2 90 fF and 86 fF to VDD (the schematic's wire
estimate is 10 fF to VSS), and the PMOS cascode gates GP1 and GP2 48 fF to VSS. In edited
copies of the merged netlist, run with the same command at tt, moving the FP capacitors to
VSS gave 0.074 %, moving the GP capacitors to VDD gave 0.074 %, and both 0.060 %.
Making side 1 equal to side 2 gave 0.113 %, and turning every shield among the PMOS rows
to VDD gave 0.208 %, because FP and the outputs then ran beside VDD.

Most of the FP capacitance lies in the devices. A 6-finger unit of XM7, drawn and
extracted alone by a Magic deck that is not kept, has 3.3 fF from drain to source and
1.0 fF from drain to its well, which is 47 fF for the 11 units of a side, and each
cascode unit has 2.0 fF from its source to the VDD well (12 fF a side). About 59 fF a side is therefore out of reach of the wiring. The rest came
from FP tracks beside VDD tracks in both channels of the PMOS rows and from VDD stubs that
crossed the FP tracks. The GP capacitance came from tracks over the substrate and beside
the VSS shields, in the channel under the cascodes and in the boost_p channels.

The script was changed in steps, and each step was extracted with ``make layout
extracted`` and run with the function command above. Capacitances are summed from the
merged netlist and given for side 1 and side 2.

.. list-table::
   :header-rows: 1

   * - layout
     - FP to VDD (fF)
     - GP to VSS (fF)
     - tt (%)
     - ss_cold (%)
     - ff_cold (%)
   * - as drawn before
     - 90, 86
     - 48, 48
     - 0.111
     - 0.162
     - 0.148
   * - shields chosen by their neighbours: VSS beside FP, VDD beside GP
     - 66, 62
     - 23, 31
     - 0.095
     -
     -
   * - and an n-well on VDD under the GP tracks and trunks
     - 67, 63
     - 14, 24
     - 0.096
     -
     -
   * - and supplies at the row side of each half, shields at both ends of the signals
     - 65, 63
     - 6, 8
     - 0.072
     - 0.127
     - 0.111
   * - and a shield between side 1 and side 2 nets, source stubs over a source finger
     - 64, 61
     - 6, 8
     - 0.063
     - 0.121
     -
   * - and VDD shields beside VBP, with an n-well under its trunk
     - 64, 61
     - 6, 8
     - 0.058
     - 0.117
     - 0.093
   * - and VSS shields beside the main tail node
     - 64, 61
     - 6, 8
     - 0.057
     - 0.115
     - 0.089
   * - and the n-well under VBP's tracks too (kept)
     - 64, 61
     - 6, 8
     - 0.057
     - 0.113
     - 0.085

The second step barely moved the figure, although it took 10 fF more off GP. Splitting
the cases showed why: the responses at +FS and -FS had grown unequal (0.43 mV and 1.41 mV
from a rising to a falling edge), so part of the error no longer followed the sample. Each
half of a channel ended with its side 2 net beside the shield and began with its side 1
net beside the row's ring, and the supply track in the middle of a half was crossed by
the side 1 stubs only. The third step put the supplies next to their row and closed both
ends of each half with a shield, and the two sides came within 4 fF of each other.

The later steps came from more edited copies of the netlist, each run at tt and ss_cold.
On the fifth layout of the table, moving the 103 fF from VBP to VSS onto VDD gave 0.057 %
and 0.114 %. On the sixth, moving the 92 fF from the main tail node to VDD onto VSS gave
0.057 % and 0.101 %. VBP sets the PMOS sources, so a VBP that lags a supply edge changes
their current just as FP's capacitance to VDD does. The layout took VBP to VSS from
103 fF to 32 fF and the tail node to VDD from 92 fF to 79 fF, most of which lies in the
tail devices.

Four more copies were run. On the fourth layout, 30 fF more from each GP to VDD gave
0.071 % at tt (from 0.072 %), and cutting FP1 to FP2 from 31 fF to 9.5 fF gave 0.075 %.
The layout still puts a shield between FP1 and FP2, so that no side 1 net runs beside a
side 2 net, and the fifth layout, which has it, reads 0.063 %. On the sixth layout, every
wire capacitance made equal on both sides gave 0.057 % at tt and 0.113 % at ss_cold
against 0.058 % and 0.117 %, so trunks on both sides of the cell would gain little. On
the kept layout, moving the 67 fF from VCP and from boost_p's nodes CA, CB, FA and FB to
VSS onto VDD gave 0.056 % at tt and 0.106 % at ss_cold. Most of it is the capacitance of
the sense pairs' own wells (CA and CB) to the substrate, which the routing cannot move.

The hot corners moved the other way. The same command gave 0.164 % at ss_hot and
0.261 % at ff_hot on the layout as drawn before, and 0.203 % and 0.327 % on the kept
layout. There a rising edge 1 ns before P2E makes the held sample larger, the effect of
the PMOS cascode at the edge of saturation (entry on the upper stack), while at tt and
at the cold corners it makes the sample smaller. The capacitive part that the wiring
removed had cancelled some of the hot-corner part. In copies of the kept netlist run at
ff_hot, putting 42 fF and 40 fF of the GP capacitance back from VDD onto VSS gave
0.297 %, and putting 72 fF of VBP's capacitance back onto VSS gave 0.325 %. The
hot-corner part needs the cascode room that the upper-stack entry asks for, not a
supply coupling chosen to cancel it.

The function row meets its limit at tt and ff_cold on the extracted core and still misses
it at ss_cold (0.113 %). What remains is mostly the capacitance inside the PMOS sources,
the cascodes' wells and the tail devices, which the routing cannot reach.

Noise at 125 C
--------------

The noise row (``signoff sim signoff/maisa.toml noise --corner tt``, schematic, an
estimate from .noise and kT/C) gave 335 uV at 27 C and 405 uV at 125 C on the first
build, against 300 uV at both. The amplify-phase share was 307 uV at 27 C, with 144 uV
from each main NMOS sink (XM9, XM10), 85 uV from each sink on VCMFB and 55 uV from each
input transistor. Per unit of transconductance the NMOS sinks make about twice the
thermal noise of the PMOS devices, and a third of each sink's noise power is flicker
noise (52 uV of its 114 uV). The changes below were tried, each with the row rerun:

1. Input pair from 80/0.5 to 160/0.35 (56 um2 a side instead of 40 um2, so its offset
   share falls; beta stays at 0.450). The row went from 335/401 uV to 312/387 uV with
   the upper stack as it then stood. Kept.
2. A 0.5 pF kit MIM capacitor on each OTA output in sc_network, with the tail, sinks,
   sources and cascodes scaled by 4/3 and the pair at 200/0.35, for about 0.34 mW more.
   The row went to 298/373 uV, and beta fell to 0.440. Not kept: 125 C still missed by
   73 uV, and every loop and booster margin would have had to be taken again.
3. boost_n's input pair from 10 um to 20 um, which lowers the booster's own noise at
   the folding nodes. The row went from 308/382 uV to 297/363 uV. Kept.

A fourth change, the sinks at 240/2 and 80/2 instead of 120/1 and 40/1 to cut their
flicker noise, made the longer devices carry 442 uA instead of 300 uA from the same VBN,
turned the VCMFB sinks off in the listing's fixture and took the row to 330/497 uV. Not
kept.

With the cascodes of the upper-stack entry the row reads 306.6 uV at 27 C and 372.9 uV at
125 C (amplify phase 274.9 uV and 338.1 uV), so it still misses and stays in
signoff/pending. The sinks' V_OV cannot rise on its own, because VBN sets every NMOS
source in the stage. Raising the NMOS unit density everywhere (4/2 instead of 4/1, with
the SN follower re-trimmed as SP was) is the remaining lever inside ota_core. A rough
estimate from the sinks' share gives about 236 uV at 27 C for the amplify phase, which
still leaves about 330 uV in all at 125 C unless the load grows as in the second change.

Figures of the first schematic build
------------------------------------

Each figure below comes from ``signoff sim signoff/maisa.toml BENCH --corner CORNER`` on
the schematic with estimated wire loads, on the design as this entry leaves it. The
supply figures were taken with ``--samples 0`` (mismatch off). The function and supply
benches start each case from an operating point, and the function bench divides by
1.6 V.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain (dB)
     - 105.7
     - 107.6
     - 98.1
     - 109.2
     - 92.5
   * - settle (%)
     - 0.0016
     - 0.0014
     - 0.0013
     - 0.0025
     - 0.0002
   * - function (%, bench base 1.6 V)
     - 0.025
     - 0.056
     - 0.124
     - 0.034
     - 0.247
   * - supply, mismatch off (mV)
     - 0.385
     - 0.463
     - 0.956
     - 0.450
     - 1.027
   * - phase margin, differential / common mode (deg)
     - 90.5 / 92.7
     - 99.9 / 98.5
     - 93.3 / 94.5
     - 89.2 / 91.9
     - 89.2 / 92.2
   * - boost_n margin, differential / common mode (deg)
     - 70.4 / 69.3
     - 70.2 / 68.5
     - 69.8 / 71.4
     - 70.7 / 68.0
     - 71.8 / 69.8
   * - boost_p margin, differential / common mode (deg)
     - 66.6 / 93.2
     - 64.7 / 95.8
     - 67.8 / 92.1
     - 65.4 / 94.1
     - 68.3 / 91.8
   * - startup (us)
     - 1.70
     - 1.80
     - 1.60
     - 1.60
     - 1.50

Power at tt is 2.27 mW, and the offset row at tt gives 2.85 mV sigma over 30 samples
(3.50 mV on the first build), with the larger input pair. Noise is in the entry above.
The supply row with its 8 mismatch samples gives 0.454 mV at tt, 0.631 mV at ss_cold and
0.510 mV at ff_cold (0.570 mV, 0.620 mV and 0.573 mV on the first build). It was not
run with mismatch at the hot corners.


Shorts between rising and falling stubs
---------------------------------------

The first extraction of the drawn core joined VDD, VSS, VBP and VCMFB into one net. A net
that leaves both rows of a channel (VSS rises from the ring ties below and descends from
the dummy gates above) has a track in each half of the channel, and every stub of that
net was run to both tracks. The rising stubs then crossed the falling gate stubs, which lie
0.4 um away, and touched them. Each track now takes only the stubs of its own half, and
LVS matches.

First cell generated with no box
--------------------------------

After the sizes were moved into the table, LVS failed with boost_n's gates GN1, GN2 and
VRN joined. The first generated cell had been placed before the edit cell had a box, so
its bounding box read 5 nm wide, and the next unit was placed on top of it. The script
sets a box right after loading the cell.

First DRC of the drawn core
---------------------------

Once LVS matched, DRC found four kinds of error, all of them fixed in the script.

1. Metal1 area (0.083 um2): a lone top gate contact of an L = 0.3 um or 0.35 um finger
   is 0.07 um2. The top contacts are now strapped like the bottom ones.
2. Metal3 spacing (0.3 um): the source stub and the gate stub of one unit are 0.4 um
   apart, and their via pads came within 0.225 um corner to corner. The source and drain
   straps moved from 0.35 um to 0.5 um inside the diffusion.
3. Metal3 area (0.24 um2): a trunk with one track was a 0.4 um square. Short stubs are
   stretched to 0.8 um.
4. MIM spacing (1.2 um from the bottom plate to other metal3, 1.34 um from the top plate):
   the capacitors stood 0.5 um apart and the top plate's via 0.75 um below the plate.
   They are now 2 um apart, with the via 1.7 um below the plate.

Bias generator in the drawn core's configuration
------------------------------------------------

With bias listed as a cell of signoff/ota_core.toml (``layout = ""``), the gain row failed
with "bias has no layout yet; met on the schematic", although ota_core itself was
extracted. A cell without a layout turns the row into a schematic figure. The bias
generator is now a ``[spice] include`` of ``build/cells/bias.spice`` and not a cell, and
the row is judged on the extracted core (85.1 dB at ff_hot, the lowest corner).

Supply edges and the drawn core
-------------------------------

The drawn core was tried in the stage with a copy of signoff/maisa.toml that names its
layout, running ``signoff sim COPY function --corner tt``. The first layout read 0.070 %
against 0.030 % on the schematic, with the quiet samples still within 0.001 %, so the
supply edges caused the rise. Its extracted netlist had the two sides loaded unequally by
the supply: the PMOS cascode gates had 8 fF and 20 fF to VDD, the NMOS cascode gates 2 fF
and 8 fF, and the outputs 3 fF and 8 fF. Two causes were found and fixed.

1. The dummy gates of every matched row had a VDD or VSS track beside the gate tracks of
   the row, along its whole length. The dummy gates are now tied straight to their ring.
2. Tracks and trunks were in alphabetical order, which put side 2 (GP2, OUTP) next to VDD.
   They are now in mirror order (side 1, shared nets, side 2 reversed), and the booster
   capacitors sit beside their own booster, which took the 13 fF between GN2 and GP1 off
   two long trunks.

That layout read 0.099 %, and now the quiet samples were off by 0.067 % at full scale, and
the loop bench found the differential loop gain 47 degrees from negative feedback at 1 Hz.
In the channel under the input pair the mirror order ended the lower half with OUTP and
began the upper half with INP, so the side 2 output ran beside the side 1 summing node
(3.6 fF, against 0.08 fF from OUTN to INN). A summing node has no DC path, so that
coupling acts down to DC. A VSS track now separates the two halves of every channel.
INP to OUTP fell below 0.1 fF, and at tt the function bench reads 0.032 %, settle
0.0052 % (0.0044 % on the schematic) and the loop bench 90.1 degrees (90.7 degrees).


Booster loops in the flat extracted core
----------------------------------------

The boost bench found each booster by its subcircuit and moved the gates on its input and
output ports. The extracted ota_core is one flat subcircuit, so the bench stopped with "no
subcircuit boost_n". The core is now flattened first, in the bench itself, with inner nets
named as the extraction names them (xboostn_fa). The differential loops break at the
gates on the folding nodes, which only the booster input pairs have, and the common-mode
loops at the gates on GN or GP of devices that touch neither a main output nor a folding
node, which leaves the main cascodes alone. On the schematic the flat bench reproduces
the margins of the hierarchical one to the printed digit at tt (72.81, 70.07, 67.67 and
88.85 degrees). A test runs ``signoff extract`` on the built layout and checks that each of
the four breaks moves only devices of its own booster.

Extracted core in the stage benches
-----------------------------------

Magic writes every finger as a transistor of its own, 662 of them for the present core
against 56 in the schematic, and the function bench took 142 s at tt on that netlist
against 45 s on the schematic (supply with mismatch off 114 s against 35 s). The
sign-off run would have taken most of the 30 minutes that CI allows. ``make extracted``
now joins parallel fingers (same model, length, gate and bulk, drain and source on the
same two nets) into one device with the summed width, nf set to the finger count and the
junction areas summed on their own side, and every bench simulates that netlist
(build/extracted/ota_core_merged.spice, named as ``extracted`` in both configurations, so
LVS compares it with the schematic as well). At tt the joined netlist gives the gain
within 0.01 dB, the booster margins within 0.1 degree and the function figure within
0.0001 % of the finger-by-finger netlist, and the function bench takes 52 s.

Planted faults after the core was drawn
---------------------------------------

Both circuit faults patched spice/ota_core.spice, which no bench simulates once the core
has its layout key. Four slips in blocks that stay schematic were tried against the gain
row on the extracted core at the five corners.

1. The two booster references swapped at the bias generator's ports (VRN and VRP): the
   lowest gain was 81.1 dB at ff_hot, so the row did not catch it.
2. The VRN replica MNRR at ten times its width: 82.9 dB at ff_hot, not caught.
3. The VRP replica MPRR at a tenth of its width: 89.9 dB, not caught.
4. MPRR at ten times its width (180 um for 18 um): 76.9 dB at ff_hot, caught, with a
   figure at every corner. This is the planted fault bias_replica_width_slip.

boost_n_inputs_swapped was replaced by a slip of the same kind. The core's two inputs
crossed at its instance in the stage netlist made the stage latch every amplify phase, and
the function measurement refused the record because the output common mode moved 0.85 mV
a cycle, which counts as no figure. The boosters' cascode bias lines crossed at the
core's pins (VCP on VCN and VCN on VCP) gave 3.08 % to 6.77 % in the function row at the
five corners, but that row already misses at the hot corners, so the slip could turn no
passing item into a failing one. The same two lines crossed at the bias generator's own
pins reach the gain bench: 73.9 dB at tt, 65.5 dB at ss_cold, 71.6 dB at ss_hot, 80.9 dB
at ff_cold and 70.5 dB at ff_hot. This is the planted fault bias_cascode_outputs_swapped.

Both bias faults were remade when bias.sch was redrawn with wires. The output pins of the
drawn bias generator stand at its right edge and join their nets by name, so exchanging
the labels of VCN and VCP still crosses the two lines at the ports, and each patched
bias.sch gives exactly the faulty netlists of the earlier patches. In a scratch clone with
the patch applied (``make netlists layout extracted``, then the gain bench on the
extracted core), bias_cascode_outputs_swapped gave 72.1 dB at ss_hot. bias_replica_width_slip
gave 91.2 dB at ss_hot, which the row does not catch, and 78.0 dB at ff_hot, which it
does, as before. The other corners were not run.

Planted fault in the loop switch
--------------------------------

This circuit fault is aimed at the closed-loop time constant, a term of the behavioural
model, through switch_loop, the transmission gate of the amplify-phase loop and of the
output short. Each figure comes from ``signoff sim signoff/maisa.toml settle --corner
CORNER``, with the extracted core and the other blocks as schematics, on the clean
project and on a copy with the slip applied. The time constant is a fit of one
exponential with a free final value to the differential output (OUTP - OUTN) in the
step's cycle, from 10 ns to 25 ns after P2 rises at 851.8 ns, made on the bench's
settle.dat by a short script that is not kept. Resistances are the worst of ``python3 -m
maisa.switch_sweep`` from 0.4 V to 1.3 V.

1. M5 and M6 at a tenth of their width (W = 8 um with nf = 2, and W = 2.4 um with
   nf = 1): the worst resistance at ss_cold rose from 226 ohm to 2372 ohm, but the settle
   row only went from 0.00124 % to 0.00352 % at ss_cold and from 0.00302 % to 0.00589 %
   at ss_hot. The time constant moved from 2.73 ns to 3.86 ns at ss_cold and from
   3.31 ns to 4.13 ns at ss_hot. Not caught.
2. M5 with L = 3.5 um where 0.35 um belongs, a slipped decimal point: the worst resistance
   at ss_cold rose to 1959 ohm, and the settle row misses at every corner. This is the
   planted fault loop_switch_length_slip.

.. list-table::
   :header-rows: 1

   * - corner
     - settle, clean (%)
     - settle, with the slip (%)
     - time constant, clean (ns)
     - time constant, with the slip (ns)
   * - tt
     - 0.00084
     - 0.899
     - 2.42
     - 4.16
   * - ss_cold
     - 0.00124
     - 0.501
     - 2.73
     - 3.96
   * - ss_hot
     - 0.00302
     - 1.613
     - 3.31
     - 5.63
   * - ff_cold
     - 0.00101
     - 0.515
     - 1.88
     - 3.60
   * - ff_hot
     - 0.00053
     - 1.960
     - 2.87
     - 6.29

The width slip gives the higher resistance and moved the row little, so the difference
lies with the tenfold gate area of the long PMOS half. With it the step no longer follows
one exponential. The fit leaves 0.8 mV to 1.6 mV rms against 27 uV to 77 uV on the clean
stage, and a second fit from 28 ns to 44 ns gives a slow tail of 11.1 ns to 13.4 ns at
the five corners (3.3 ns to 5.5 ns clean), which still holds 4 mV to 16 mV of the sample
when P2E falls. The switch sweep misses for both slips, but it is a project check, not a
row. ``signoff run signoff/maisa.toml --only faults`` caught all three planted circuit
faults, this one with the settle figures of the table at the five corners. The patch was remade on the drawn switch_loop.sch, where M5 is the same device.

The model bench at tt (``signoff sim signoff/maisa.toml model --corner tt``, extracted
core) on a copy with the slip shows how far it moves the model. The time constant read
from the frozen network's step goes from 2.52 ns to 13.1 ns, the loop crossover at +FS from
65.3 MHz to 46.8 MHz, and the slew rate from 0.126 V/ns to 0.061 V/ns. The slow settling
turns from 6.9e-4 of the step with 9.5 ns to -8.2e-3 with 26 ns. The model row itself
misses, at 1.93 % of full scale against 0.0032 % on the clean stage, and the SFDR of the
model falls from 133 dB to 61.6 dB, below the stretch row. Every goal misses: the steps at
10, 20 and 30 ns move from 3.3 %, 12.9 % and 13.7 % to 100 %, 422 % and 475 %, the tail from
16.3 % to 463 %, and the supply edge from 24.1 % to 211 %.


Offset shares
-------------

The offset row gave 3.50 mV sigma over its 30 samples on the first build, against 3 mV.
``make offset-split`` runs the row at tt once with every device's mismatch and then once
for each device group, with every device outside the group at ``mult = 1e12``. The kit
divides each device's threshold draw by sqrt(l w mult) and uses mult nowhere else, so the
other devices still make their draws, in the same order, and move nothing. Every run uses
the row's own seeds and the schematic of the core (``--schematic``), whose devices carry
the group names. Groups whose share printed as 0.000 mV (tail, cascodes, cmfb, bias) are
below 0.5 uV.

.. list-table::
   :header-rows: 1

   * - group
     - first build (mV)
     - pair of 160/0.35 (mV)
   * - all devices
     - 3.501
     - 2.836
   * - input pair XM1, XM2
     - 2.695
     - 2.365
   * - boost_n
     - 1.247
     - 1.017
   * - NMOS sinks XM9, XM10
     - 1.191
     - 0.858
   * - PMOS sources XM7, XM8
     - 0.937
     - 0.552
   * - sinks on VCMFB XM11, XM12
     - 0.599
     - 0.441
   * - boost_p
     - 0.075
     - 0.113
   * - switches
     - 0.051
     - 0.039
   * - network capacitors and the converter's switch
     - not run
     - 0.008

The root sum of squares of the groups is 2.807 mV against 2.836 mV for all devices, so
the groups cover the offset. The input pair is the largest share, 70 % of the variance.
It grew from 80/0.5 to 160/0.35 a side (40 um2 to 56 um2), which took the row from
3.50 mV to 2.84 mV. The second share is boost_n: its input offset moves the folding
nodes, where the sinks sit 0.23 V from their source and conduct about 0.5 mS, and the
wider boost_n pair (20/0.5) took it from 1.25 mV to 1.02 mV. A larger main pair was tried
on the first build: 160/1 a side (four times the area) took the feedback factor from 0.45
to 0.36 and the row only to 3.16 mV, because every share is read through 1/beta, and the
settle row at ss_hot rose from 0.032 % to 0.094 %. 112/0.7 with the boost_n pair at 20/1
gave 2.92 mV with the settle row unchanged; the present sizes came from the noise and
headroom work instead.

With the drawn core in the offset row the figure moved between layouts of the same
circuit: 2.27 mV on one wiring and 3.05 mV on the next (``signoff run
signoff/maisa.toml``, extracted core). The extracted netlist lists its devices in the
order of the layout, so each layout gives every device another of the row's draws, and a
sigma from 30 samples is itself uncertain by about 13 %. The pair therefore grew again,
to 272/0.35 a side (95 um2), which gives 2.44 mV on the schematic (``--schematic``),
2.59 mV on the extracted core with the row's seeds and 2.19 mV with seed 2. Noise stays
at 310 uV and 379 uV. A pair of 160/0.6 with the boost_n pair at 20/1 was tried first:
2.31 mV, but 341 uV and 403 uV of noise, of which the longer boost_n pair caused most
(327 uV and 402 uV with the 272/0.35 pair and boost_n at 20/1), so boost_n stays at 20/0.5.

The second seed set (``make offset-seed2``, seed 2, 30 samples at tt on the schematic with
the 160/0.35 pair) gives 2.574 mV sigma for all devices, with 2.089 mV from the input pair, 0.883 mV
from boost_n, 0.802 mV from the NMOS sinks, 0.543 mV from the PMOS sources and 0.391 mV
from the sinks on VCMFB, in the same order as the row's own seeds.

Crossings
---------

``make crossing`` runs the shortest bench of each block (gain for ota_core, loop for the
main and common-mode loops with cmfb, boost for the boosters, settle for the stage with
its switches, startup for bias) at the crossings that the five corners leave out. The
rows are those of the locked table, unchanged. Every figure below is from the extracted
core.

.. list-table::
   :header-rows: 1

   * - crossing
     - gain (dB)
     - loop, differential / common mode (deg)
     - boosters, lowest (deg)
     - settle (%)
     - startup (us)
   * - ss, -40 C, 1.9 V, high passives
     - 111.0
     - 90.1 / 94.2
     - 65.5
     - 0.00038
     - 1.70
   * - ss, -40 C, 1.7 V, low passives
     - 107.7
     - 94.8 / 97.3
     - 64.8
     - 0.00049
     - 1.60
   * - ff, 125 C, 1.7 V, high passives
     - 92.6
     - 88.6 / 93.2
     - 68.4
     - 0.0024
     - 1.50

Every block works and every row holds at the three crossings. The function and supply
rows, which miss at the hot table corners, were not run at the crossings.

Mismatch samples after the schematics were drawn
------------------------------------------------

The drawn leaf schematics write the same devices and nets as the earlier ones, in another
order. In the clean-clone run of 5eb73f3 every figure without mismatch is the same as in
the run of 36d0a5e, while the offset sigma of 30 samples moved from 2.59 mV to 2.57 mV and
the worst supply sample from 0.917 mV to 0.826 mV at ff_hot (0.803 mV to 0.782 mV at
ss_hot, 0.664 mV to 0.691 mV at ss_cold). The netlists differ only in the order of their
device lines, so each fixed seed now draws its mismatch onto other devices.

Goals of the behavioural model
------------------------------

The model row allows 0.48 mV between the model's and the transistors' settled error, while
the transistors' settled error is a fraction of a millivolt, so the row alone would pass a
model that printed zero. The model bench therefore also compares the model with the
transistor stage where its terms are millivolts. The bounds below were fixed before the
model was first compared with the transistors, and they have not been moved.

.. list-table::
   :header-rows: 1

   * - goal
     - compared
     - bound
   * - step at 10, 20 and 30 ns
     - error of the full-scale step against the final value of the same input, read 10, 20
       and 30 ns after P2 rises, for both signs
     - the model within 50 % of the transistors' error, worst of the two signs
   * - tail
     - the same error from 32 to 44 ns, the model's doublet term with what is left of its
       linear settling
     - rms difference within 50 % of the transistors' rms error
   * - supply edge
     - shift of the held full-scale sample against the position of a 100 mV supply edge in
       the amplify phase
     - largest difference within 50 % of the transistors' largest shift

A 20 % error in the closed-loop time constant moves the error at 20 ns by a factor of about
four, so each step goal catches it.

A first look at the frozen amplify network (benches/amplify_step.sp at tt, extracted core)
showed two things that shaped the model before any comparison. The 1 Gohm paths that set
the summing nodes' operating point let the full-scale output drift by 0.8 uV/ns, which
looks like a settling tail. The held output settles 0.12 mV short of full scale, a gain
error of 1.5e-4, although the gain bench reads 106 dB at full scale (clean-clone run of
36d0a5e, tt). The gain bench reads at 1 Hz, and the main loop gain of the loop bench in the
same run falls from 103 dB at 1 Hz to a shelf of 76 dB between 300 Hz and 3 kHz, so the
amplify phase sees about 84 dB. The model therefore takes its DC gain from
the settled output of the frozen network at two levels of each sign, not from the gain bench.

Model against the transistors
-----------------------------

The figures below come from the model bench at tt (``signoff sim signoff/maisa.toml model
--corner tt``, extracted core), in the order in which the model was mended. Each column is
the goal's figure, worst of the two signs.

.. list-table::
   :header-rows: 1

   * - model
     - 10 ns
     - 20 ns
     - 30 ns
     - tail
     - supply edge
   * - output node of Cf, the array and 30 fF of wire
     - 36 %
     - 85 %
     - 128 %
     - (not printed)
     - (bench failed)
   * - output node with the core and the CMFB capacitors
     - 9.9 %
     - 11.9 %
     - 36.4 %
     - 48.1 %
     - 97.8 %
   * - supply response read across the array
     - 9.9 %
     - 11.9 %
     - 36.4 %
     - 48.1 %
     - 71.4 %
   * - frozen network at the stage's common mode
     - 5.9 %
     - 17.1 %
     - 34.6 %
     - 50.6 %
     - 24.1 %
   * - odd part of the transistors' error
     - 5.7 %
     - 16.2 %
     - 27.0 %
     - 37.5 %
     - 24.1 %
   * - time constant from the step, sensing capacitor only
     - 3.3 %
     - 12.9 %
     - 13.7 %
     - 16.3 %
     - 24.1 %

The step started 0.3 V short of where the first model put it. When P2 closes, the array's
charge is shared with the whole output node, and the core's own output (242 fF at tt, from
benches/output_capacitance.sp) and the CMFB's sensing capacitor (145 fF) are a large part
of it. For a while the refresh capacitors were counted as well, but they join the outputs
in P1 only. The output share is 0.42 of Cf at tt.

The frozen network's response to a supply edge was half the stage's in its first 2 ns. The
CMFB never refreshes in that network, so its capacitors kept the charge of the operating
point at zero output, and at full scale the output common mode sagged from 0.85 V to
0.79 V, which squeezed the NMOS side. The network now takes its operating point at +FS
through references that follow the bottom-plate drives, and the common mode stays at
0.8505 V at every level.

The transistors' errors of the two signs share a part of one sign, 8.8 uV at 30 ns and
6.3 uV at 44 ns at tt, which reads as an offset that moves between a 45 ns and a 999 ns
amplify phase; the drawn core is not exactly symmetric. The model is odd in its input, so
the comparison takes the odd part of the transistors' error and prints the even part. This
was changed after the first comparison, with the bounds left as they were.

The time constant was first taken as 1 / (2 pi f_c) from the crossover of the main loop
gain. At ss_cold that gave 1.89 ns while the step settled at about 2.8 ns, because the loop
has a phase margin of 96 to 97 degrees there, and the slow-settling fit then took half of
the step for a 3.8 ns doublet (step at 30 ns 62 %). The bench now reads the time constant
from the linear part of the frozen network's full-scale steps, while the error left is
between 20 mV and 0.5 mV, and prints the crossover beside it. At +FS the crossover and the
time constant read from the step are:

.. list-table::
   :header-rows: 1

   * - corner
     - crossover (MHz)
     - 1 / (2 pi f_c) (ns)
     - phase margin (deg)
     - time constant from the step (ns)
   * - tt
     - 65.3
     - 2.44
     - 88.2
     - 2.52
   * - ss_cold
     - 82.1
     - 1.94
     - 96.0
     - 2.76
   * - ss_hot
     - 51.1
     - 3.12
     - 90.4
     - 3.36
   * - ff_cold
     - 82.9
     - 1.92
     - 87.0
     - 1.99
   * - ff_hot
     - 48.8
     - 3.26
     - 85.9
     - 2.81

The slow settling is fitted to what the frozen network leaves beyond the model's own
slewing and linear settling, from eight time constants after slewing ends, with its time
constant at least twice the main one. From six, the fit took the last few percent of the
linear settling for a fast negative doublet. At ff_hot the fit still ends on that lower
limit (5.6 ns), so there the slow term stands for a second linear time constant rather
than a booster doublet.

With these, the model bench at each corner (``signoff sim signoff/maisa.toml model
--corner CORNER``, extracted core) gives:

.. list-table::
   :header-rows: 1

   * - corner
     - 10 ns
     - 20 ns
     - 30 ns
     - tail
     - supply edge
     - model row (% of full scale)
     - SFDR (dB)
   * - tt
     - 3.3 %
     - 12.9 %
     - 13.7 %
     - 16.3 %
     - 24.1 %
     - 0.0032
     - 133.4
   * - ss_cold
     - 24.0 %
     - 22.5 %
     - 21.2 %
     - 33.0 %
     - 7.2 %
     - 0.0017
     - 125.1
   * - ss_hot
     - 4.5 %
     - 10.8 %
     - 13.8 %
     - 11.1 %
     - 4.5 %
     - 0.00055
     - 114.6
   * - ff_cold
     - 5.6 %
     - 5.9 %
     - 40.6 %
     - 46.4 %
     - 26.2 %
     - 0.0074
     - 141.4
   * - ff_hot
     - 10.3 %
     - 7.6 %
     - 11.3 %
     - 17.2 %
     - 5.6 %
     - 0.0016
     - 106.8

The tail at ff_cold comes closest to its bound. There the stage's tail decays with about
16 ns against the model's 9.1 ns, and at 44 ns it is 13 uV against 4.8 uV.

Supply paths of a held full-scale sample
----------------------------------------

``make supply-split`` (maisa/supply_split.py, outside CI) takes the function row's worst
case: a full-scale sample held after ten cycles, with a 100 mV, 1 ns supply edge centred
1 ns before P2E of the eleventh. A copy of the stage in the run folder puts each path on its
own supply: the switches' gate drivers (the switch cells' VDD pin), the switches' n-wells
(the transmission-gate PMOS bodies, or the VDD pin of their own well filter once the stage
has one), the CMFB, and ota_core with the bias generator and the cascode-well filter. One
path moves at a time while the rest stay at the level before the edge, and then the whole
stage moves. Each shift is taken against the same deck on a quiet supply. The run makes
120 transients (20 decks of six), takes 685 s of wall time with ``-j 3``, and fails on
any run that does not give a steady held sample.

The table below is the extracted core at the design of f511183, in mV on the held
differential sample. The edge rises from 50 mV under the corner's supply or falls from
50 mV over it. A star marks a figure over its target (drivers, wells and CMFB 0.05 mV
each, OTA with bias 0.15 mV, sum of the paths' magnitudes 0.30 mV).

========  ======  ====  ========  ========  =======  ========  =======  ======
corner    sample  edge  drivers   wells     CMFB     OTA       sum      whole
========  ======  ====  ========  ========  =======  ========  =======  ======
tt        +FS     rise  -2.448 *  +2.343 *  +0.023   -1.576 *  6.390 *  -1.764
tt        +FS     fall  +2.452 *  -2.325 *  -0.026   +2.143 *  6.945 *  +2.106
tt        -FS     rise  +2.444 *  -2.256 *  -0.025   +1.350 *  6.074 *  +1.627
tt        -FS     fall  -2.450 *  +2.234 *  +0.026   -1.887 *  6.597 *  -1.941
ss_cold   +FS     rise  -2.279 *  +1.620 *  +0.016   -1.325 *  5.239 *  -1.917
ss_cold   +FS     fall  +2.322 *  -1.683 *  -0.018   +2.014 *  6.036 *  +2.679
ss_cold   -FS     rise  +2.278 *  -1.556 *  -0.016   +1.186 *  5.036 *  +1.840
ss_cold   -FS     fall  -2.322 *  +1.617 *  +0.017   -1.826 *  5.782 *  -2.560
ss_hot    +FS     rise  -2.016 *  +1.895 *  +0.013   -0.306 *  4.230 *  -0.428
ss_hot    +FS     fall  +1.970 *  -2.045 *  -0.013   +0.904 *  4.932 *  +0.738
ss_hot    -FS     rise  +2.011 *  -1.819 *  -0.012   +0.184 *  4.025 *  +0.378
ss_hot    -FS     fall  -1.965 *  +1.967 *  +0.012   -0.766 *  4.711 *  -0.674
ff_cold   +FS     rise  -2.071 *  +2.102 *  +0.036   -2.058 *  6.267 *  -2.123
ff_cold   +FS     fall  +2.114 *  -2.070 *  -0.038   +2.846 *  7.068 *  +2.700
ff_cold   -FS     rise  +2.071 *  -2.020 *  -0.036   +1.776 *  5.902 *  +1.921
ff_cold   -FS     fall  -2.114 *  +1.988 *  +0.038   -2.507 *  6.647 *  -2.446
ff_hot    +FS     rise  -2.315 *  +1.740 *  +0.013   +0.790 *  4.858 *  +0.248
ff_hot    +FS     fall  +2.244 *  -1.975 *  -0.013   +0.088    4.319 *  +0.271
ff_hot    -FS     rise  +2.308 *  -1.652 *  -0.012   -0.969 *  4.942 *  -0.345
ff_hot    -FS     fall  -2.237 *  +1.886 *  +0.012   +0.111    4.246 *  -0.156
========  ======  ====  ========  ========  =======  ========  =======  ======

The worst sum is 6.95 mV at tt, 6.04 mV at ss_cold, 4.93 mV at ss_hot, 7.07 mV at ff_cold
and 4.94 mV at ff_hot, so no corner meets the 0.30 mV target. Only the CMFB meets its own.
The drivers and the wells are as before the cascode-well filter. The OTA term changes sign
with the edge and the sample except at ff_hot, where the rising edge starts from 1.65 V.

Split of ota_core
~~~~~~~~~~~~~~~~~

``python3 -m maisa.supply_split --split groups`` keeps the switches, the CMFB and the rest
of the stage quiet and moves one group of ota_core at a time. Each group gets its own copy
of VBP, VCP and VRP that follows its supply, and its own copy of the cascode-well filter.
Every copy is a series source that is zero in the quiet run, so the quiet run is the stage
itself. The bias group moves the bias generator alone, and ota_core then sees its outputs
less the supply move, which leaves only the generator's own tracking error. ``--split
devices`` moves one transistor or MIM capacitor at a time. The figures are for a +FS sample
and a rising edge, extracted core.

=========================================  ======  =======  ======
moved                                      tt      ss_cold  ff_hot
=========================================  ======  =======  ======
whole OTA path with its bias               -1.576  -1.325   +0.790
tail XMT                                   -0.576  -0.469   -0.316
sources XM7 and XM8                        -1.558  -1.396   -0.588
cascodes XM5, XM6 and their well on VNWO   +0.006  +0.003   +0.014
boost_p                                    +0.752  +0.743   +1.015
boost_n                                    -0.049  -0.012   -0.026
bias generator, tracking error only        -0.011  -0.006   -0.014
extracted capacitors to VDD                +0.150  +0.206   +0.884
XM7 alone (folding node fp1, OUTN side)    -8.994  -7.305   -7.287
XM8 alone (folding node fp2, OUTP side)    +7.454  +5.932   +6.708
XM7 alone without its junctions            -7.510  -6.348   -6.057
XM8 alone without its junctions            +6.217  +5.151   +5.574
XMT alone without its junctions            -0.442  -0.365   -0.238
100 fF from fp1 to the supply              -2.800  -1.827   -2.384
100 fF from fp2 to the supply              +2.347  +1.502   +2.203
100 fF from OUTN to the supply             -2.967  -2.031   -3.039
100 fF from OUTP to the supply             +2.573  +1.729   +2.745
100 fF from TAIL to the supply             -0.196  -0.145   -0.121
=========================================  ======  =======  ======

The groups add to -1.29 mV at tt, -0.93 mV at ss_cold and +0.97 mV at ff_hot, against
the path's own figures above, so the split covers most of the path but is not exactly
additive. The filtered cascode well has removed the +2.4 mV to +3.7 mV term of the second build.
The tail-and-sources term is a common-mode charge. The source and gate of each main PMOS
source (XM7, XM8) follow the edge, because VBP is decoupled to VDD, so its gate-drain
overlap, its drain junction to the n-well on VDD and its output conductance push a charge
into its folding node, which the boosted cascode passes to the output. Against the
test capacitors, each source acts as about 320 fF at tt (400 fF at ss_cold, 305 fF at
ff_hot), of which its drain junction is 52 fF at every corner. The tail acts the same way
through the pair and the NMOS cascodes, as about 290 fF. The two outputs take the same
charge unequally at full scale: 100 fF on OUTP moves the sample 13 % less than on OUTN at
tt (15 % at ss_cold, 10 % at ff_hot). The folding nodes show nearly the same ratio (16 %
at tt), so the imbalance lies mostly at the outputs and little in the cascodes. That imbalance of two near-equal
charges (XM7 and XM8 alone give -9.0 mV and +7.5 mV at tt) is the -1.6 mV term.

The term is cut at its source by fewer femtofarads from VDD-tracking terminals into the
nodes that feed the outputs. For the sources and the tail that is mainly the gate-drain
overlap, which scales with W, so a lower current density at the same length will raise
this term in proportion to W, and a shorter channel at the same W/L lowers it. A drain
layout that shares each source's drain diffusion removes part of the other 52 fF. The
ratio of the output imbalance sets how much of the remaining charge is seen, and the
target of 0.15 mV for the whole OTA path needs both.

boost_p (+0.75 mV to +1.0 mV) is the same kind of residue. At tt each of its devices
alone gives 0.2 mV to 1.5 mV, and its pairs add to +0.26 mV for the output capacitors
to VDD (XC1, XC2 on GP2 and GP1), +0.29 mV for the current sources XM4 and XM5, -0.40 mV
for the cascodes XM6 and XM7, +0.40 mV for the common-mode sense devices XM15 and XM19
on VRP, and +0.11 mV for XM12 and XM16. The extracted capacitors to VDD at ff_hot
(+0.88 mV) and the device split at corners other than tt are not yet run.

Supply paths cut at their source
--------------------------------

The separable paths were cut one at a time, each checked with ``make supply-split`` or
the same deck at one corner. Every figure in this section comes from the extracted core
with schematic netlists of the other cells, unless it says otherwise.

Switch drive and wells
~~~~~~~~~~~~~~~~~~~~~~

Each switch cell now drives both gates of its transmission gate from local reservoirs,
and the PMOS bodies sit on the port VNW, fed in the stage by its own well filter
(``xwells``, 100 kohm and 2 pF with no DC load). The NMOS gate's driver runs from
``reservoir_n``, a MOS capacitor (4 pF in switch_loop, 1 pF in switch_sample) that M9
refills from VDD only while the phase is off. While the switch conducts, its NMOS gate
therefore sees no path from VDD, and it sits 20 mV to 26 mV under VDD after the charge is
shared with the gate.

The plan kept the PMOS-gate drivers on VDD, because a PMOS gate sits at VSS while its
switch is on. That is true of the switches that are on, but the switches that are off in
P2 hold their PMOS gates at VDD, and a throwaway deck that moved those drivers alone
still gave +0.18 mV and -0.19 mV at ff_hot through the gate overlap into OTP, OTN, the
bottom plates and the summing nodes. The PMOS gate's high level therefore comes from a
second reservoir, ``reservoir_p`` (3.2 pF and 0.8 pF), which M13 refills only while the
phase is on, and sits 51 mV to 64 mV under VDD. The PMOS halves are 1.5 times wider, so
that both cells stay within their resistance budgets with the drooped NMOS gate. The
switch sweep (``make checks``) now runs a 15-cycle clocked transient of each cell on a
well filter, reads gate_n, gate_p and VNW 0.5 ns before the phase ends, and holds those
levels in its DC sweep.

.. list-table:: Worst switch resistance, schematic, gates at VDD before and at their transient levels after
   :header-rows: 1

   * - corner
     - switch_loop (300 ohm)
     - switch_sample (1300 ohm)
   * - ss_cold, 1.65 V
     - 278 to 245 ohm
     - 1154 to 1036 ohm
   * - ss_cold
     - 226 to 198 ohm
     - 932 to 832 ohm
   * - ss_hot
     - 159 to 150 ohm
     - 640 to 608 ohm
   * - ff_hot
     - 111 to 104 ohm
     - 446 to 419 ohm

The gate edges and delays stay within 10 ps of the old cells. Note that every PMOS switch
gate couples into its well, so VNWS carries a square ripple of about +40 mV in P1 and
-65 mV in P2 around VDD, with spikes to 1.95 V at tt. Its mean does not move, but the
sweep's single-cell VNW (about 25 mV under VDD) is somewhat optimistic for the P1
switches. The planted fault loop_switch_length_slip was remade on the new switch_loop and
gives 2.07 % in the settle row at tt.

The floating reservoirs made the benches' operating points fragile; the cure is under
"Operating points of the frozen benches" below.

Upper stack at 1.65 V
~~~~~~~~~~~~~~~~~~~~~

At 1.65 V the two PMOS devices on the 1.25 V output share 0.40 V. The budget is
V_DSsat,src + 50 mV + V_DSsat,casc + m_c + 3 sigma of the output common mode = 0.40 V with
the cascode margin m_c at 70 mV or more. The second build needed 0.30 V to 0.32 V for
the two saturation voltages alone. The main sources are now 864/1 at 0.25 uA/um on their
own gate line VBS (a diode of 80/1 fed by 20 uA in the bias generator), and the
cascodes 576/0.5 low-threshold at 0.38 uA/um. The listing gives, at the 1.25 V end and
1.65 V (``python3 -m maisa.oplist`` deck, schematic):

.. list-table::
   :header-rows: 1

   * - corner
     - V_DSsat,src
     - source margin
     - V_DSsat,casc
     - cascode margin
     - sum
   * - ss_hot, 1.65 V
     - 115 mV
     - 53 mV
     - 123 mV
     - 109 mV
     - 400 mV
   * - ff_hot, 1.65 V
     - 113 mV
     - 53 mV
     - 132 mV
     - 101 mV
     - 399 mV

The 3-sigma output common-mode error comes out of the cascode margin, so 70 mV or more
remains while that error stays under 31 mV. The supply bench prints the output common
mode of every mismatch sample, and the run that the README names gives their spread.

VRP now comes from its own replica branch. The drain-node level SR is the difference of
two PMOS V_SG at L = 4 um (MPGR 13.7/4 as a diode, MPBR 40/4 as a follower in its own
well), which tracks the V_DSsat of a source at the main density plus about 40 mV, and the
replica cascode MPRR (26/0.5, the main cascode's density) sits on an NMOS diode near the
output level, so that its DIBL matches the main cascodes. The main sources keep 53 mV to
59 mV of margin over the thirty cases of the listing, against 52 mV to 79 mV with the
second build's follower, which drifted by 25 mV from -40 C to 125 C. The branch raises the
bias generator's current from 103 uA to 157 uA at tt.

boost_p's output stage had no room left: VDD - GP is about 0.39 V at ff_hot, and its
PMOS source on VBP and cascode at 1.25 uA/um needed 137 mV and 161 mV of V_DSsat, so the
cascodes sat at -8 mV. Its sources are now 200/1 on VBS and its cascodes high-threshold
100/0.8 at 0.25 uA/um, whose threshold lifts its folding node clear of the sources'
edge. Shorter high-threshold cascodes did not hold both margins, and longer ones pulled
its folding pole down to 42 to 48 degrees of phase margin at ff_hot. Its branches carry
50 uA instead of 40 uA, a quarter more for a load that doubled, which is the least that
keeps its unity-gain frequency at its old value at tt, ss_cold and ff_hot. Its
common-mode pair (30/0.5 against 50/0.5) centres GP within -12 mV and +6 mV of VRP.

The NMOS cascode at the 0.45 V end had 50 mV at ff_hot. The VRN replica MNRR is 3.0/0.3
(3.3 uA/um against the main cascode's 4.6 uA/um), which moves the folding nodes about
20 mV lower: the cascode keeps 67 mV and the sinks 63 mV at ss_hot and 1.65 V. At 2.6 um
and 3.3 um the listing's operating point at ff_cold fell into a state with the VCMFB sinks
in deep triode, and at 2.8 um the gain bench's did at tt. Both fixtures now start the PMOS
drain nodes at VDD - 0.17 V with a nodeset, and every case converges.

OTA path
~~~~~~~~

Split on the new upper stack (``--split groups``, +FS, rising edge), the sources gave
-3.04 mV at tt, -2.46 mV at ss_cold and -1.00 mV at ff_hot, twice the second build's,
because the gate-drain overlap and drain junction of a source grow with its width. The
path is a common-mode charge from the VDD-referenced tail and sources, and the held
sample sees the part of it that the two outputs take unequally at full scale. Three
changes were tried against it (OTA path of ``make supply-split``, +FS, rising edge):

.. list-table::
   :header-rows: 1

   * - design
     - tt
     - ss_cold
     - ff_hot
     - kept
   * - second build, f511183
     - -1.576
     - -1.325
     - +0.790
     -
   * - sources 864/1 on VBS, cascodes 576/0.5, new VRP and boost_p
     - -3.133
     - -2.467
     - -0.496
     - yes
   * - sources 432/0.5 at the same W/L, half the overlap
     - -2.365
     - -1.821
     - -0.432
     - no
   * - 1 pF from GP1 and GP2 to VDD
     - -1.363
     - -1.118
     - +0.505
     - no
   * - 1.9 pF from GP1 and GP2 to VDD (boost_p's C1, C2 at 30 x 30 um)
     - -0.990
     - -0.787
     - +0.668
     - no

The shorter sources cut a quarter of the term, moved their V_DSsat off the VRP replica's
and left the operating point at tt and ff_cold without convergence, so they were not
kept. With GP tied to VDD through 1.9 pF, the main cascode gates and, through them, the
drain nodes follow an edge, so the sources see less change across their overlap and
junction. The whole supply split with those capacitors gave a worst sum of the paths of
1.40 mV at tt, 1.12 mV at ss_cold, 0.43 mV at ss_hot, 2.19 mV at ff_cold and 0.79 mV at
ff_hot, and the function row 0.165 %, 0.132 %, 0.039 %, 0.276 % and 0.087 % at the same
corners (``signoff sim``, without mismatch). They were not kept, because the capacitors
load boost_p 2.3 times and put its unity-gain frequency under the main loop's. The
settling then carries a slow doublet that the model's single term does not follow: the
model bench's goals at tt read 466 % at 30 ns and 169 % over the tail against their 50 %,
against 25 % and 39 % without them. Keeping both needs boost_p at about 2.3 times its
current, near 0.3 mW more, which the noise work needs. Note also that the group split with
those capacitors gave large opposite terms (sources +5.69 mV, boost_p -4.10 mV at tt,
falling edge), because it holds the drain nodes still whenever boost_p is quiet; in the
stage the drain nodes followed the edge by 76 mV and the cascode gates by 85 mV
(``make supply-nodes``, tt).

The supply split of the kept design (``make supply-split``, extracted core, with ``-j 6``)
gives, in mV on the held differential sample:

========  ======  ====  =======  =======  =======  ========  ========  ======
corner    sample  edge  drivers  wells    CMFB     OTA       sum       whole
========  ======  ====  =======  =======  =======  ========  ========  ======
tt        +FS     rise  +0.001   +0.009   +0.029   -2.844 *  2.883 *   -2.810
tt        +FS     fall  -0.004   -0.012   -0.033   +3.893 *  3.942 *   +3.858
tt        -FS     rise  -0.001   -0.009   -0.028   +2.648 *  2.686 *   +2.615
tt        -FS     fall  -0.000   +0.007   +0.027   -3.694 *  3.728 *   -3.659
ss_cold   +FS     rise  +0.001   +0.003   +0.019   -2.183 *  2.206 *   -2.160
ss_cold   +FS     fall  -0.002   -0.004   -0.019   +3.225 *  3.250 *   +3.199
ss_cold   -FS     rise  -0.001   -0.004   -0.019   +2.062 *  2.085 *   +2.040
ss_cold   -FS     fall  +0.001   +0.004   +0.019   -3.074 *  3.098 *   -3.049
ss_hot    +FS     rise  +0.002   +0.004   +0.012   -1.310 *  1.329 *   -1.292
ss_hot    +FS     fall  -0.002   -0.004   -0.012   +1.916 *  1.934 *   +1.896
ss_hot    -FS     rise  -0.002   -0.004   -0.011   +1.217 *  1.234 *   +1.200
ss_hot    -FS     fall  +0.002   +0.004   +0.012   -1.823 *  1.840 *   -1.804
ff_cold   +FS     rise  -0.001   +0.011   +0.042   -3.785 *  3.838 *   -3.733
ff_cold   +FS     fall  +0.001   -0.010   -0.043   +5.349 *  5.403 *   +5.299
ff_cold   -FS     rise  +0.001   -0.010   -0.042   +3.515 *  3.568 *   +3.464
ff_cold   -FS     fall  -0.001   +0.009   +0.042   -5.048 *  5.101 *   -4.999
ff_hot    +FS     rise  +0.002   +0.007   +0.011   -0.281 *  0.301 *   -0.262
ff_hot    +FS     fall  -0.004   -0.005   -0.010   +0.732 *  0.752 *   +0.706
ff_hot    -FS     rise  -0.002   -0.007   -0.009   +0.144    0.163     +0.126
ff_hot    -FS     fall  +0.004   +0.005   +0.009   -0.602 *  0.621 *   -0.578
========  ======  ====  =======  =======  =======  ========  ========  ======

The run took 672 s of wall time. The worst sum of the paths' magnitudes is 3.94 mV at tt,
3.25 mV at ss_cold, 1.93 mV at ss_hot, 5.40 mV at ff_cold and 0.75 mV at ff_hot, against
6.95, 6.04, 4.93, 7.07 and 4.94 mV before this work. The drivers and the wells are within
0.012 mV everywhere and the CMFB within 0.043 mV, so those three paths meet their shares,
and the whole stage equals the OTA path within 0.06 mV, so no row rests on opposite paths.
The OTA path is 0.14 mV to 5.35 mV against its 0.15 mV share. It is larger than the second
build's at tt and the cold corners, because the wider sources carry more overlap onto the
drain nodes, and smaller at the hot corners, where the cascode now has its margin.

The OTA path is out of reach of this topology. The charge comes from the tail and the
PMOS sources, whose sources sit on VDD and whose gates must follow it, and the outputs
take it unequally because the loop's response at the 0.45 V and the 1.25 V output
differs by 10 % to 15 % at full scale (100 fF on either output, above). Cutting it needs
those devices on a supply that the edge does not reach. A series filter cannot be that
supply: the tail and sources draw about 0.8 mA, and a filter slow enough for a 1 ns edge
(10 ns with 100 pF) drops 80 mV, which the 0.40 V upper stack at 1.65 V does not have.

Operating points of the frozen benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the reservoirs floating, the operating point of the stage and of the frozen
amplify-phase benches failed its gmin and source stepping at some corners, and ngspice's
transient fallback then left a wrong state: the noise bench read 673 uV at tt in one clean
clone run, and the model bench stopped at ss_cold with a loop gain under one at 1 Hz.
1e12 ohm from every node to ground (``.option rshunt``) or a lower gmin each cured some
corners and broke others, and a node shunt moved the levels that the 1 Gohm paths of the
frozen benches set. The benches now hold each reservoir to VDD: 1e12 ohm in the stage
benches (benches/stage_load.inc), where the phases run and the reservoirs refill, and
1 Mohm in the frozen benches (amplify_network.inc, amplify_step.inc), where the phases
stand still. The keepers are noiseless (noisy=0), and a reservoir sits at AC ground through
its keeper below about 40 kHz and through its own capacitance above, so neither the loop
gain nor the noise sees them.
All three also start the PMOS drain nodes at VDD - 0.17 V. The stage benches warm up for
twelve samples instead of eight, because the outputs still start far from their level at
the cold corners. ngspice can also write a breakpoint twice, which the waveform reader now
takes as one point with the later values, and a time that goes back still fails.

Supply row over the mismatch run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the clean-clone run of 14c77ee the supply row's worst mismatch sample gave 3.354 mV at
tt, 2.549 mV at ss_cold, 3.227 mV at ss_hot, 2.302 mV at ff_cold and 1.811 mV at ff_hot,
and it was sample 3 at every corner; the other samples lay between 0.14 mV and 1.67 mV, and
the output common mode of the eight samples between 845.7 mV and 854.2 mV at tt (3 sigma
of about 12 mV, inside the upper stack's budget). The second build's worst sample was
0.826 mV. The device whose mismatch turns the OTA's common-mode charge into this much
differential shift was not pinned in this work; an offset-split style run of the supply
bench, one group's mismatch at a time, is the next step.

Model goals at ff_cold
~~~~~~~~~~~~~~~~~~~~~~

On the kept design the model bench's goals at 30 ns and over the tail read 75.7 % and
75.2 % at ff_cold against their 50 % (``signoff sim signoff/maisa.toml model``, extracted
core), and 25 % to 32 % and 33 % to 41 % at tt and ss_cold. The second build gave 40.6 %
and 46.4 % at ff_cold. The transistors' error at 30 ns is about 0.02 mV there, and the
model's doublet term, a single exponential fitted to the frozen network's tail, no longer
follows a tail that the boosters of the new upper stack shape at the fast, cold corner.
The goals stay as written and the two misses are listed in signoff/pending. A doublet
term with the booster's own time constant from the boost bench is the model change that
would address it, and it was not made here.

Power
~~~~~

.. list-table:: Stage power at tt (power row, limit 3.2 mW)
   :header-rows: 1

   * - change
     - power
     - run
   * - before this work (f511183)
     - 2.279 mW
     - ``signoff sim signoff/maisa.toml power --corner tt``, extracted core
   * - switch reservoirs
     - +0.012 mW
     - the same, schematic core, switch cells alone changed
   * - VRP replica branch, 54 uA more in the bias generator
     - +0.08 mW
     - the same, schematic core
   * - boost_p at 50 uA a branch
     - +0.075 mW
     - the same, schematic core
   * - kept design
     - 2.464 mW
     - ``signoff sim signoff/maisa.toml power --corner tt``, extracted core

That leaves 0.74 mW under the row for the noise work.
