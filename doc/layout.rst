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

The cell measures 163.7 by 449.9 um (73,656 um\ :sup:`2`). It is signed off on its own in
``signoff/sampler.toml``. The converter configuration ``signoff/azurite.toml`` still simulates
the sampler's schematic, because in the converter the drawn sampler misses the sfdr row at
ss_cold (below).

Floorplan
---------

The blocks are stacked in rows, each with a routing channel below and above it. From the bottom:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row
     - Contents
   * - Driver nfets
     - the nfets of the br and trim drivers, with a substrate tap bar on vss
   * - Driver pfets
     - the pfets in two n-wells by body net (vdd, vgh), each with its own tap bar.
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
   * - Switch drivers
     - the inverters, level shifters and drivers of bs and bt: the nfets, then a vdd well and a
       vboost well, centred under the bottom-plate switches
   * - Bottom-plate switches
     - Mbs and Mbt of both sides, mirrored about the vdd well that holds the pfet halves
   * - Capacitors
     - the four 300 fF units of Cs under the metal5 shield on vcm

Every device terminal leaves on metal2 to a metal3 track in the channel next to its row. A row
sends its upward terminals to the lower half of the channel above and its downward terminals
to the upper half of the channel below, so no two stubs cross. Tracks whose spans do not
overlap share a height. The tracks of a net in different channels are joined by one metal4
column near the middle of its terminals. Nets that reach both the capacitor block and the rows
below it (vdd, vss and the bridge outputs b2p and b2n) run on metal4 spines along the right
edge. Ports are labelled on metal3 in the signal order of the schematic, and the gate nets of
the bottom-plate switches (gbs, gbs_b, gbt, gbt_b) are labelled for probing.

The bs and bt drivers sit directly under the switches they drive, so gbs, gbt, their inverses
and vboost stay in the capacitor block and are joined by columns of their own. The level
shifters pull their outputs up through 0.5 um pfets, and with the drivers in the bottom rows
those outputs carried 95 to 122 fF of wiring, which put the sampling edge 5.9 ns after bs.

The capacitor block is kept away from the input side. Its upper channel, which carries b2p and
b2n, is covered by the metal5 shield, and a metal4 strip on vcm runs between those tracks and
the plates. The channel with botp and botn lies 6 um below the plates.

Shielding
---------

The signal path is shielded from the switch gates and from the other side wherever it is
routed:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Wiring
     - Shield
   * - channel tracks of a1p to b2n, the t nodes, botp, botn, sump and sumn
     - each track in its own slot between two shield tracks, on vss in the left stack and on
       vcm in the capacitor block, the p and n tracks in neighbouring slots
   * - spines on the right edge
     - a metal4 strip on vss between every two spines, 1.5 um from each, so every spine has
       the same neighbours
   * - jumper columns of the signal path
     - two free columns (2 um) either side over the channels the column spans

The shield tracks run to the vss spine or to the vcm guard on the left of the capacitor block.
The Cs units are generated with 10 % contact cover. Magic extracts the metal4 over the
top-plate contact as capacitance to the bottom plate, 13.6 fF a unit at full cover and 2.9 fF at
10 %, and this capacitance adds to Cs against the schematic capacitors of set A.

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
       botp and botn carry 68.5 and 70.9 fF and sump and sumn 20.1 and 19.5 fF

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
nets (a1p to b2n, the t nodes of both trim arrays, botp, botn and the four switch gate nets),
which the benches probe.

Figures
-------

All figures are from the extracted layout in ``signoff run signoff/sampler.toml`` of
2026-12-21 on commit 376025f, in which DRC (Magic and KLayout), LVS, the planted layout fault
and every row passed. The bench prints the untrimmed, in-phase and quadrature parts beside the
row's figure.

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
     - 3
     - -70.31 dB
     - -72.81 dB
     - -73.75 dB
     - -79.91 dB
     - -60 dB
   * - ss (ss_hot, ss_cold)
     - 15
     - -71.06 dB
     - -68.59 dB
     - -68.87 dB
     - -80.71 dB
     - -60 dB
   * - ff_cold
     - 5
     - -66.70 dB
     - -70.51 dB
     - -71.55 dB
     - -77.24 dB
     - -60 dB

At ss the search ends at the last code and the trimmed figure is 2.5 dB above the untrimmed one,
because the search's own figure at code 15 (-72.28 dB) and the confirming run disagree.

The row sets each corner's temperature to 27 C, so ss_hot and ss_cold run the same case.

.. list-table:: Extracted wiring capacitance
   :header-rows: 1

   * - Quantity
     - Value
   * - all wiring capacitance (sampler.wiring_fF)
     - 6,029 fF
   * - largest coupling from an input-side net (inp, inn, a1p to b2n, the t nodes) into botp,
       botn, sump or sumn (coupling bench)
     - no capacitor extracted, 0 fF (limit 0.1 fF)
   * - b2p to botp and b2n to botn, in parallel with Cs
     - 6.02 fF each
   * - b2p to b2n
     - 17.1 fF
   * - total on inp, inn
     - 15.0, 15.1 fF
   * - total on a1p, a1n, b1p, b1n
     - 161.2, 166.0, 144.8, 145.9 fF
   * - total on a2p, a2n, b2p, b2n
     - 167.2, 175.1, 280.2, 278.8 fF
   * - total on gbs, gbs_b, gbt, gbt_b
     - 56.1, 20.3, 28.9, 19.6 fF
   * - total on the bs level shifter's outputs (driver gate, other side)
     - 15.1, 12.1 fF
   * - largest difference between the two sides' capacitance to one gate net (gtr0 to gtr3,
       gbr, gbs, gbt)
     - 2.4 fF (gtr0)

The gate nets of the bottom-plate switches carried 156 to 202 fF and the bs level shifter's
outputs 122 and 95 fF while the drivers stood in the bottom rows (commit 854b924). The largest
side difference moved from gbr to gtr0 with the jumper columns, because the column next to the
last signal-path column (t2p3) now carries gtr0.

The coupling bench (``benches/coupling.py``) reads the extracted netlist, prints the capacitance
from every input-side net into each bottom-plate and summing net, and fails when one of those
nets is missing from the netlist. Magic extracts no such capacitance. The input side lies
outside its coupling range of the capacitor block, and the vcm guards and strip screen each
bridge output from the other side's plates. The pairs
b2p to botp and b2n to botn are the fringe of Cs itself and are left out of the limit.

.. list-table:: Sampling edge at tt, from bs or bt crossing vdd/2 to the switch gate crossing 1.35 V
   :header-rows: 1

   * - Edge
     - Schematic
     - Drivers in the bottom rows (commit 854b924)
     - Drivers under the switches (commit 376025f)
   * - bs falls, gbs falls (sampling instant)
     - 0.69 ns
     - 5.93 ns
     - 1.30 ns
   * - bs rises, gbs rises
     - 0.20 ns
     - 0.72 ns
     - 0.31 ns
   * - bt rises, gbt rises
     - 0.13 ns
     - 0.77 ns
     - 0.25 ns
   * - bt falls, gbt falls
     - 0.43 ns
     - 5.22 ns
     - 1.23 ns
   * - gbs falls from 1.6 to 0.4 V
     - 0.19 ns
     - 1.14 ns
     - 0.37 ns

The delays are from ``signoff sim signoff/sampler.toml sampling_edge --corner tt`` (extracted,
and with ``--schematic``), with vboost from a 1.85 V source and bs and bt driven through 1 kohm.
The lvt switches open near vcm plus a threshold, so each gate is timed at 1.35 V.

In the converter configuration
------------------------------

The figures below are from the converter configuration with the sampler's layout key set
(``signoff sim signoff/dev_layout.toml BENCH --corner C``, a copy of ``signoff/azurite.toml``
with the key), so the sampler is the extracted layout and every other block a schematic. On
commit 376025f sfdr ran at all four corners and dc_levels at tt.

.. list-table:: sfdr and dc_levels at tt
   :header-rows: 1

   * - Layout
     - sfdr
     - HD2
     - HD3
     - held sfdr
     - held tone
     - endpoint error
     - residue gain error
   * - schematic sampler (commit 914ea7f)
     - 65.39 dB
     - -80.7 dB
     - -65.4 dB
     - 71.2 dB
     - 322.7 mV
     - 1.00 LSB
     - -0.12 %
   * - before the shielding (commit caefdfa)
     - 40.43 dB
     - -40.4 dB
     - -54.3 dB
     - 38.7 dB
     - 135.4 mV
     - not run
     - not run
   * - shielded tracks and spines, narrow Cs contact
     - 40.28 dB
     - -40.3 dB
     - -53.7 dB
     - 38.9 dB
     - 151.1 mV
     - 1.08 LSB
     - -0.13 %
   * - as above, with spaced jumpers and shielded t nodes (commit 30cfd8d)
     - 52.59 dB
     - -60.1 dB
     - -56.8 dB
     - 51.1 dB
     - 133.3 mV
     - 2.08 LSB
     - -0.13 %
   * - as above, with the bs and bt drivers under the switches (commit 376025f)
     - 54.08 dB
     - -78.8 dB
     - -54.1 dB
     - 54.7 dB
     - 161.4 mV
     - 2.08 LSB
     - -0.13 %

The narrow top-plate contact brought the hold-transfer gain from 1.046 to 1.009 (slope ratio of
dc_levels) and the shielded summing tracks removed the offset from the gbt line. The HD2 came
from the trim gate lines (gtr0 to gtr2), whose jumper columns ran next to those of the signal
path with up to 5.9 fF more on one side than on the other. With the jumpers spaced, the largest
spur of the sfdr record lay next to the tone (bins 24 and 26 at -54.6 and -52.6 dB), from a
phase of the held samples that drifted by about 0.2 degrees every 17 samples. The sampling edge
then arrived 5.9 ns after bs, and a delay that long turns the slow settling of vboost into a
drifting sampling instant. Pull-ups of 2/0.3 um in the bs level shifter halved the delay but
raised HD3 to -50.5 dB (sfdr 50.46 dB, HD2 -64.6 dB, held sfdr 51.4 dB), so the level shifter
keeps its 0.5 um pull-ups, and the drivers moved under the switches instead (1.30 ns).

With the drivers under the switches the spurs next to the tone are gone at tt, and the largest
spur at tt, ss_cold and ff_cold is HD3 (bin 11). The held HD3 is as large as at the ota output,
so it arises before the hold transfer. At ss_hot the largest spur still lies next to the tone
(bin 24).

.. list-table:: sfdr of the drawn sampler (commit 376025f) in the converter
   :header-rows: 1

   * - Corner
     - sfdr
     - HD2
     - HD3
     - held sfdr
     - held tone
     - sampling edge
   * - tt
     - 54.08 dB
     - -78.8 dB
     - -54.1 dB
     - 54.7 dB
     - 161.4 mV
     - 1.30 ns
   * - ss_hot
     - 54.24 dB
     - -71.4 dB
     - -55.2 dB
     - 52.7 dB
     - 125.3 mV
     - 1.46 ns
   * - ss_cold
     - 49.12 dB
     - -71.6 dB
     - -49.1 dB
     - 46.9 dB
     - 125.3 mV
     - 1.66 ns
   * - ff_cold
     - 52.39 dB
     - -72.1 dB
     - -52.4 dB
     - 52.9 dB
     - 200.3 mV
     - 1.16 ns

The schematic sampler gave 65.4, 71.8, 65.1 and 67.5 dB at the four corners in the .ci/run of
commit 313edad (65.9 dB at tt on commit d5f207e), with the sampling edge 0.69, 0.77, 0.83 and
0.62 ns after bs (sampling_edge, schematic). At ss_cold the drawn sampler misses
the 50 dB row, so the converter configuration keeps the schematic sampler.

A copy of the extracted netlist without the 538 wiring capacitors of the input side (inp, inn,
a1p to b2n and the t nodes, with the Cs fringe kept) gave 50.61 dB at ss_cold, with HD3 at
-50.6 dB, HD2 at -80.4 dB and the held tone at 211.2 mV. The input-side wiring thus sets most
of the tone loss against the schematic but only 1.5 dB of the HD3.

On commit 30cfd8d the endpoint error of 2.08 LSB came from level 5 (286 against 288.1 on the
endpoint line). With the drivers under the switches the codes are 52, 974, 130, 863, 289, 748,
478 and 556, and the error of 2.08 LSB again comes from level 5 (289 against 291.1), so the
sampling edge does not set it. It meets the 3 LSB row but not the 1.5 LSB the project aims at.
The five mismatch samples of the same run give 1.33 to 2.52 LSB.

.. list-table:: Hold-mode feedthrough of the extracted sampler after trim (limit -60 dB at 27 C, -54 dB elsewhere)
   :header-rows: 1

   * - Point
     - tt
     - ss
     - ff_cold
   * - trim code
     - 3
     - 15
     - 5
   * - 27 C, corner supply
     - -72.97 dB
     - -68.64 dB
     - -70.69 dB
   * - -40 C, 1.62 V
     - -63.52 dB
     - -60.05 dB
     - -64.18 dB
   * - -40 C, 1.98 V
     - -67.35 dB
     - -65.95 dB
     - -68.99 dB
   * - 125 C, 1.62 V
     - -77.13 dB
     - -81.30 dB
     - -72.50 dB
   * - 125 C, 1.98 V
     - -66.59 dB
     - -72.72 dB
     - -63.64 dB

The ss_hot and ss_cold runs gave the same figures, because each point sets its temperature.
The feedthrough away from 27 C is from commit 30cfd8d and was not run again on commit 376025f,
whose 27 C figures (first table) lie within 0.2 dB of these.

Differences from the schematic
------------------------------

R_2 is 0.51 um long instead of 0.50 um, because the generator draws the resistor body 0.16 um
shorter than L and 0.34 um is below the 0.35 um minimum. The schematic follows, and the change
is under 1 ohm. The wire estimates (Cw_*) are gone from the schematic, because LVS
refuses ideal elements, so the converter configuration simulates the sampler without them until
the extracted sampler replaces the schematic there. R_b is folded into five segments of
20.73 um, because Magic extracts a fold 3.64 um shorter than its drawn segments.

The planted layout fault (``tests/faults/swapped_bridge_labels.patch``) exchanges the labels of
a2p and b2p. LVS still passes, and feedthrough_27c catches it at three of the four corners
(-56.26 dB at ff_cold, -63.82 dB at the fourth).
