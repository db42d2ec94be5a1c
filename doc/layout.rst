Sampler layout
==============

The sampler core is drawn in Magic by ``layout/sampler.py``. The script reads the sampler's
netlist from xschem, has the kit's device generators draw every transistor, res_high_po
resistor and cap_mim_m3_1 capacitor, places them and draws all wiring between them. ``make
layout`` writes ``build/layout/sampler.gds`` and the extracted netlist
``build/layout/sampler_extracted.spice``, and ``make picture`` renders the figure below from the
GDS with KLayout. Neither the GDS nor the extracted netlist is committed.

.. image:: sampler_layout.png
   :width: 60 %

The cell measures 160.2 by 292.6 um (46,874 um\ :sup:`2`). It is signed off on its own in
``signoff/sampler.toml``. The converter configuration ``signoff/azurite.toml`` still simulates
the sampler's schematic, because the drawn sampler misses sfdr there (below).

Floorplan
---------

The blocks are stacked in rows, each with a routing channel below and above it. From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Driver nfets
     - the nfets of the bs, bt, br and trim drivers, with a substrate tap bar on vss
   * - Driver pfets
     - the pfets in three n-wells by body net (vdd, vboost, vgh), each with its own tap bar.
       The vdd well also holds the four small pfet halves of the cross gates.
   * - Resistors
     - R_b folded in five, R_iso and R_2, then the r segments of bridge 1 and of bridge 2, each
       array between two dummy resistors on vss
   * - Deep n-well
     - four switch rows in one deep n-well: trim switches of bridge 1, cross gates of bridge 1,
       trim switches of bridge 2, cross gates of bridge 2. The p-well inside is the body net
       bulk, tapped by a bar above each row. The n-well ring is tied to vdd.
   * - C_bulk
     - the 1 pF body capacitor, bulk to vss
   * - Bottom-plate switches
     - Mbs and Mbt of both sides, mirrored about the vdd well that holds the pfet halves
   * - Capacitors
     - the four 300 fF units of Cs under the metal5 shield on vcm

Every device terminal leaves on metal2 to a metal3 track in the channel next to its row. A row
sends its upward terminals to the lower half of the channel above and its downward terminals
to the upper half of the channel below, so no two stubs cross. Tracks whose spans do not
overlap share a height. The tracks of a net in different channels are joined by one metal4
column near the middle of its terminals. Nets that also reach the capacitor block (vdd, vss,
vcm, the switch gates and the bridge outputs b2p and b2n) run on metal4 spines along the right
edge. Ports are labelled on metal3 in the signal order of the schematic.

The capacitor block is kept away from the input side. Its upper channel, which carries b2p and
b2n, is covered by the metal5 shield, and a metal4 strip on vcm runs between those tracks and
the plates. The channel with botp and botn lies 6 um below the plates.

Matching
--------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Structure
     - Arrangement
   * - Cross gates
     - the 27 units of 2/0.15 um of each arm alternate p and n side in one row per bridge
       (interdigitated), with one dummy unit at each end whose terminals are all on bulk
   * - Trim switches
     - each segment (1, 2, 5 and 10 units) alternates p and n units under one gate strap;
       a dummy unit ends each row
   * - Bridge resistors
     - the p and n resistor of each segment stand side by side, from the 8 LSB branch to the
       1 LSB branch with the main segment in the middle, between dummy resistors of 1.41/7.2 um
   * - Cs
     - common centroid in one row, Cs1_p, Cs1_n, Cs2_n, Cs2_p, with metal4 vcm guards between
       and beside the units, all under the metal5 vcm shield
   * - Switch bodies
     - every bridge and trim nfet in one deep n-well, on the body net bulk
   * - Bottom-plate switches
     - mirrored about their pfet well, with the two sides' tracks drawn equally long, so that
       botp and botn carry 106.0 and 105.3 fF and sump and sumn 19.2 and 18.9 fF

Extraction
----------

The script extracts the flattened layout with Magic, capacitance only, and folds the parallel
fingers of each device into one instance with m and mult equal to the finger count. Magic's
593 devices (558 transistors, one a finger) become 142 instances, 107 of them transistors,
against 137 instances and 106 transistors in the schematic (the extra one is the dummies). The
feedthrough bench took about 5 CPU-minutes a corner on the unfolded netlist and 1.5 on the
folded one. ``signoff`` matches this netlist against the schematic
and checks that it holds Magic's own capacitance, then simulates it.

The extracted netlist keeps the schematic's net names for the ports and for the labelled inner
nets (a1p to b2n, the t nodes of both trim arrays, botp and botn), which the benches probe.

Figures
-------

All figures are from the extracted layout in ``signoff run signoff/sampler.toml`` of
2026-12-21, in which DRC (Magic and KLayout), LVS, the planted layout fault and every row
passed.

.. list-table:: feedthrough_27c, hold mode, 200 MHz, 1 Vppd, after trim at 1.8 V and 27 C
   :header-rows: 1

   * - Corner (at 27 C)
     - Trim code
     - Untrimmed
     - Trimmed
     - In phase
     - Quadrature
     - Limit
   * - tt
     - 14
     - -63.31 dB
     - -65.87 dB
     - -66.15 dB
     - -77.88 dB
     - -60 dB
   * - ss (ss_hot, ss_cold)
     - 14
     - -61.22 dB
     - -66.14 dB
     - -66.59 dB
     - -76.23 dB
     - -60 dB
   * - ff_cold
     - 15
     - -64.56 dB
     - -65.89 dB
     - -66.84 dB
     - -72.93 dB
     - -60 dB

The row sets each corner's temperature to 27 C, so ss_hot and ss_cold run the same case.

.. list-table:: Extracted wiring capacitance
   :header-rows: 1

   * - Quantity
     - Value
   * - all wiring capacitance (sampler.wiring_fF)
     - 3,914 fF
   * - largest coupling from an input-side net (inp, inn, a1p to b2n, the t nodes) into botp,
       botn, sump or sumn (coupling bench)
     - no capacitor extracted, 0 fF (limit 0.1 fF)
   * - b2p to botp and b2n to botn, in parallel with Cs
     - 27.45 fF each
   * - total on inp, inn
     - 13.5, 14.0 fF
   * - total on a1p, a1n, b1p, b1n
     - 152.0, 155.1, 128.3, 126.8 fF
   * - total on a2p, a2n, b2p, b2n
     - 150.3, 150.0, 230.0, 236.9 fF

The coupling bench (``benches/coupling.py``) reads the extracted netlist, prints the capacitance
from every input-side net into each bottom-plate and summing net, and fails when one of those
nets is missing from the netlist. Magic extracts no such capacitance. The input side lies
outside its coupling range of the capacitor block, and the vcm guards and strip screen each
bridge output from the other side's plates. The pairs
b2p to botp and b2n to botn are the fringe of Cs itself and are left out of the limit.

In the converter configuration
------------------------------

With the layout key set for the sampler, ``signoff/azurite.toml`` took the sampler from the same
extracted netlist, with bridge_bias and boost as schematics (commit 7c0766e). The feedthrough
bench, run there one point at a time with ``signoff sim signoff/azurite.toml feedthrough
--corner C --at temp=T --at vdd=V``, gave the figures below.
The trim code comes from each process corner's search at 1.8 V and 27 C (14 at tt and ss, 15 at
ff). The ss_hot and ss_cold corners differ only in temperature, which each point sets, so the ss
column stands for both.

.. list-table:: Hold-mode feedthrough of the extracted sampler (limit -60 dB at 27 C, -54 dB elsewhere)
   :header-rows: 1

   * - Point
     - tt
     - ss
     - ff_cold
   * - 27 C, 1.80 V
     - -65.87 dB
     - -66.14 dB
     - -65.89 dB
   * - -40 C, 1.62 V
     - -55.70 dB
     - -59.46 dB
     - -54.47 dB
   * - -40 C, 1.98 V
     - -61.16 dB
     - -60.69 dB
     - -59.96 dB
   * - 125 C, 1.62 V
     - -70.19 dB
     - -68.33 dB
     - -69.54 dB
   * - 125 C, 1.98 V
     - -66.32 dB
     - -64.26 dB
     - -66.14 dB

The 27 C row at ss and ff_cold is from the sampler's own sign-off run above. Every point meets
its limit. The worst, -54.47 dB at ff_cold with -40 C and 1.62 V, has 0.47 dB of margin and
misses the plan's -60 dB share. The schematic gave -56.6 dB at the same corner in the ``.ci/run``
of 2026-12-21.

The sfdr bench at tt gave 26.46 dB on the extracted sampler against 54.9 dB on the schematic
(``signoff sim signoff/azurite.toml sfdr --corner tt``, with the sfdr deck of that commit). With
the deck whose phases follow the sequencer and the rest of the converter as merged, it gave
40.2 dB (HD2 -40.2 dB, held tone 137 mV against 318 mV on the schematic). The same merged
design converted the eight DC levels with a hold-transfer gain of 1.046 and an offset of -14 mV,
from the 27.4 fF of plate fringe beside each Cs and a gate line that couples 6.4 fF into sump
alone. The converter configuration therefore keeps the schematic sampler for now, which
``signoff/pending`` lists, and ``doc/design_failures.rst`` records what is known of the
causes.

Differences from the schematic
------------------------------

R_2 is 0.51 um long instead of 0.50 um, because the generator draws the resistor body 0.16 um
shorter than L and 0.34 um is below the 0.35 um minimum. The schematic follows, and the change
is under 1 ohm. The wire estimates (Cw_*) are gone from the schematic, because LVS
refuses ideal elements, so the converter configuration simulates the sampler without them until
the extracted sampler replaces the schematic there. R_b is folded into five segments of
20.73 um, because Magic extracts a fold 3.64 um shorter than its drawn segments.

The planted layout fault (``tests/faults/swapped_bridge_labels.patch``) exchanges the labels of
a2p and b2p. LVS still passes, and feedthrough_27c catches it at every corner.
