Layout of ota_core
==================

ota_core (ota_main with boost_n and boost_p) is the one drawn block of the stage. It is
drawn by ``layout/ota_core.tcl``, a Magic script that places every device from the
kit's generators (``magic::gencell sky130::...``), wires them with explicit metal and
vias, and writes ``build/layout/ota_core.gds``. ``make layout`` runs it, and ``make``
does too. The cell is 253.0 um wide and 274.5 um tall (69,437 um2 in the sign-off figure).

.. image:: ota_core_layout.png

``make layout-plot`` redraws the picture above from the built GDS with
``layout/plot.py`` (KLayout's layout view).

Floorplan
---------

The devices stand in rows, each centred on the vertical axis of the cell. The main
amplifier is in the middle, boost_n below it and boost_p above it. Every row is closed by
its own guard ring: a substrate ring tied to VSS around NMOS, and an n-well ring around
PMOS that is tied to the well's net.

.. list-table::
   :header-rows: 1

   * - row, from the bottom
     - ring
     - units, left to right
   * - boost_n capacitors
     - none
     - XC2 XC1
   * - boost_n NMOS
     - VSS
     - XM15 XM13 XM14 XM12 XM4 XM6, then their mirror XM7 XM5 XM16 XM18 XM17 XM19
   * - boost_n input pair
     - boost_n's TAIL
     - XM2 XM3
   * - boost_n PMOS
     - VDD
     - XM10 XM8 XM1 XM9 XM11
   * - main sinks
     - VSS
     - dummy, XM9 and XM10 alternating (5 units of 6 fingers each), dummy
   * - main CMFB sinks
     - VSS
     - dummy, XM11 and XM12 alternating (5 units of 2 fingers each), dummy
   * - main NMOS cascodes
     - VSS
     - dummy, XM3 XM4 XM4 XM3 twice (units of 2 fingers), dummy
   * - main input pair
     - TAIL
     - dummy, XM1 XM2 XM2 XM1 six times (units of 4 fingers), dummy
   * - main PMOS cascodes
     - VNW, the cascodes' own filtered n-well
     - dummy, XM5 XM6 XM6 XM5 six times (units of 4 fingers), dummy
   * - main PMOS sources
     - VDD
     - dummy, XM7 and XM8 alternating (12 units of 6 fingers each), dummy
   * - main tail
     - VDD
     - dummy, nine units of XMT (12 fingers each), dummy
   * - boost_p PMOS
     - VDD
     - XM12 XM4 XM6, then their mirror XM7 XM5 XM16
   * - boost_p sense pairs
     - CA, and CB
     - XM15 XM13 XM14 in the CA well, XM18 XM17 XM19 in the CB well
   * - boost_p NMOS
     - VSS
     - XM10 XM8 XM2 XM1 XM3 XM9 XM11
   * - boost_p capacitors
     - none
     - XC2 XC1

Side 1 of each booster (its A half, which drives the side 1 cascode of the main
amplifier) is on the left of the axis, and side 2 is its mirror image on the right. The
input pair is a common centroid, and so are the two cascode pairs. The sinks and the
PMOS sources alternate unit by unit. A dummy unit at each end of a matched row has its
gate, source and drain on the ring's net, so LVS drops it as a shorted device. Its gate is
tied straight down to the ring, so that no supply track runs beside the gate tracks of the
row.

Devices and sizes
-----------------

All sizes are in one table at the top of the script, in the schematic's names and with
the schematic's W, L and fingers. Its ``unit`` column gives the fingers of one drawn unit,
which must divide the device's fingers. The rows take their unit counts from the table,
and the placement is computed from the generated cells' bounding boxes, so a change of
size needs no other edit. The table is not read from the netlist, so a change in
``xschem/ota_main.sch``, ``boost_n.sch`` or ``boost_p.sch`` must be copied into it, and
LVS fails until it is.

Each unit is a generated transistor without its own ring. Its sources are strapped by a
metal2 bar across the bottom of the diffusion, its drains by one across the top, and its
gate contacts by metal1 bars on both ends of the fingers.

Wiring
------

Between two rows lies a routing channel of horizontal metal2 tracks, one for each net
and side of the channel.
The source and drain straps of a row and the ties of its ring rise on metal3 to the
channel above it, and its gates descend to the channel below. The
tracks of the nets that leave the row below are placed under those of the row above, so
rising and falling metal3 never meet. A unit's source rises over its own source finger
nearest the centre, so that the stub does not run beside a drain finger across the
diffusion. A net that has more than one track, and every port,
has a vertical metal3 trunk on the right of the cell, where each port is labelled on
metal3. Tracks and trunks are ordered as a mirror image: the side 1 nets first, then the
nets that both sides share, then the side 2 nets in reverse order (the ``pairs`` list of
the script), so that the two nets of a pair have like neighbours. The MIM capacitors
reach their channel by a metal4 strap and a via from the top plate, and by metal3 from
the bottom plate.

Within each half of a channel the supply tracks lie next to the row they leave, so their
stubs cross no signal track. Shield tracks, which have no stubs, keep the main nets (the
main amplifier's pairs and its tail node TAIL) apart from each other and from the wrong
supply:

* a shield closes both ends of the signal tracks of a half where a main net ends them,
* a shield separates a side 1 net from a side 2 net (FN1 from FN2, INP from INN),
* a shield separates the two halves of a channel,
* a shield lies between a supply track and a main net that must not run beside it.

The shield's net is the supply that its neighbour may see. The PMOS cascode gates GP1
and GP2 and the PMOS bias VBP (the ``under`` list of the script) take VDD, and every
other net takes VSS. The tracks and trunks of the ``under`` nets also run over an n-well
on VDD. Where such a track lies next to a row with a VDD ring, the strip of well joins
that ring's well. Otherwise it is tied through the well strip under the net's trunk. The
wiring of these nets then couples to VDD and not to the substrate. A channel whose top
track is one of these nets under a well of another net (the sense pairs of boost_p)
gets 1.6 um more room, so that the two wells keep their spacing. Strips closer than the
well spacing are merged.

Sign-off
--------

``signoff/ota_core.toml`` signs the drawn core off alone. It lists ota_core with its
layout and its LVS netlist (``build/cells_lvs/ota_core.spice``, without the wire-load
estimates), and simulates the gain bench on the extracted netlist at the five corners of
``signoff/ota_core.limits.toml``. The bias generator stays a schematic: it is given as a
``[spice] include`` of ``build/cells/bias.spice`` and is not listed as a cell, because a
listed cell without a layout makes the row count as measured on the schematic.

The figures below come from ``signoff run signoff/ota_core.toml`` in the clean-clone run
of ``.ci/run`` that the README names (DRC, LVS, extraction with capacitance only, the gain
bench and the planted fault). Every gain is from the extracted layout.

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain, lowest of the centre and both swing ends (dB, limit 80)
     - 106.2
     - 108.2
     - 98.6
     - 109.7
     - 92.8

DRC (the kit's KLayout deck and Magic's full rules) finds no error and LVS matches. In
that run signoff printed 5 s for LVS and for the extraction, 7 s for the gain row, 8 s for
DRC and 10 s for the planted fault, its checks running side by side.
``signoff extract signoff/ota_core.toml ota_core`` alone takes 4 s.

The planted fault ``tests/faults/layout_pair_crossed.patch`` types the input pair's row
out by hand with one unit of XM2 written as XM1. LVS catches it (XM1 294.8 um and XM2
249.5 um against 272 um each).

In the stage
------------

``signoff/maisa.toml`` names the layout of ota_core and simulates, in every stage bench,
the extracted netlist with its fingers joined (``build/extracted/ota_core_merged.spice``,
written by ``make extracted``). The README's table gives every row of that run on the
extracted core. Against the schematic, the function row at tt reads 0.057 % extracted and
0.051 % with ``--schematic`` (``signoff sim signoff/maisa.toml function --corner tt``, on
the 160/0.35 pair), the remainder being the capacitance from the PMOS drain nodes to VDD
inside the PMOS units, which the design notes trace.

The function bench takes about 55 s at tt on the joined netlist. The boost bench flattens
the core itself and breaks the booster loops at device terminals, so it runs alike on the
schematic and on this netlist.
