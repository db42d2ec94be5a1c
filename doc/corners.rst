Corners and mismatch
====================

The locked corners (tt, ss_hot, ss_cold and ff_cold) are judged in every CI run, and their
figures are in the README. ``signoff/low_passives.toml`` adds ota_loop and noise at ss, tt and
ff with 1.62 V, 125 C and the resistors and capacitors low, where the ota has the least headroom
under its p-side cascodes and the least load capacitance, and is judged in every CI run too. This page records the runs made once outside CI: each block's
shortest bench at crossed corners (``make crossed``, files in ``doc/crossed/``) and five
fixed-seed mismatch samples at tt (``make mismatch``, files in ``doc/mismatch/``). Every figure
comes from the schematic.

Crossed corners
---------------

``mk/crossed.toml`` adds these corners to the converter configuration:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - sf, fs
     - sf, fs
     - 1.8 V
     - 27 C
     - typical
   * - sf_cold, fs_cold
     - sf, fs
     - 1.62 V
     - -40 C
     - typical
   * - ff_hot
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -40 C
     - res and cap low
   * - ff_cold_passives_high
     - ff
     - 1.98 V
     - -40 C
     - res and cap high

.. list-table:: Results (worst over the seven crossed corners)
   :header-rows: 1

   * - Bench
     - Figure
     - Worst
     - Where
   * - ota_loop
     - DC gain, phase margin, CM phase margin
     - 71.48 dB, 66.3 deg, 81.7 deg
     - ff_hot, ff_hot, ss_cold_passives_low
   * - bridge_bias_loop
     - phase margin
     - 80.1 deg
     - fs_cold
   * - sampler_ac
     - track bandwidth, gain at 246.948 MHz
     - 168 MHz, -4.98 dB
     - ff_cold_passives_high
   * - comparator
     - wrong decisions, worst resolve time, trip point
     - none, 1.37 ns, -2.1 to +2.1 mV
     - ss_cold_passives_low, ff_hot and ff_cold_passives_high
   * - feedthrough
     - feedthrough_27c, feedthrough (after each corner's own trim)
     - -57.58 dB, -53.46 dB (both missed)
     - ff_cold_passives_high
   * - switches
     - largest mdac switch resistance
     - 411 ohm
     - ss_cold_passives_low
   * - boost
     - largest device stress, vboost, ripple
     - 1.966 V, 1.788 V (missed), 14.2 mV (missed)
     - ff_cold_passives_high, ff_hot

feedthrough misses both of its rows at ff_cold_passives_high, where the trim search ends at the
lowest conductance code, and three other crossed corners end at the highest one (codes 11, 14
and 7 elsewhere). The replica of bridge_bias does not follow the bridge across the n and p skews and
the passives, so the 16 trim steps do not span the spread. The miss stands in
``signoff/pending``. Nothing failed in the other benches. The ota's DC gain is 71.48 dB at
ff_hot and at least 73.3 dB at the other crossed corners, after its p-side cascode bias was made
to track the current sources' saturation voltage. ota_loop ran at every crossed corner on
commit b21223f, and every bench ran at ff_hot on that commit, with the passives low. The others
ran before: switches on commit bdd5121, bridge_bias_loop and sampler_ac on commit 2512f88,
after the bridge_bias slew assist and the drawn sampler's schematic changes were merged,
sampler_ac and feedthrough again on commit 914ea7f, after the trim centring, the comparator on
commit edaf772 and the boost on commit aedece3. None of these benches contains the ota.
The boost keeps every device under 1.98 V at every crossed corner (1.966 V at
ff_cold_passives_high, the pump pin). At ff_hot, with fast transistors at 1.62 V, 125 C and the
passives low, vboost settles at 1.788 V with 14.2 mV of ripple, so it sits 3.4 % under 1.85 V,
outside its ±3 % band, and misses the 10 mV ripple of the plan. The bridge gate level vgh settles at 1.447 V there, against 1.546 V at ss_hot with vboost
at 1.85 V (bridge_bias_loop, schematic, commit b21223f), so the regulator keeps more headroom
at ff_hot than at ss_hot. The miss stands in ``signoff/pending``.

Mismatch
--------

The dc_mismatch row runs five samples in every CI run. ``make mismatch`` adds feedthrough, each
sample after its own trim search at 1.8 V and 27 C.

.. list-table:: Feedthrough at tt, five mismatch samples (doc/mismatch/feedthrough.txt)
   :header-rows: 1

   * - Figure
     - Range over the samples
   * - trim code chosen
     - 1 to 14
   * - untrimmed, 27 C
     - -66.4 to -54.7 dB
   * - after trim, 27 C
     - -69.3 to -60.7 dB

These figures are from commit 914ea7f, in which the reset code sits at the typical null. Every
sample meets the -60 dB of feedthrough_27c after its own trim, the worst by 0.7 dB, and the
chosen codes spread over 14 of the 16 steps, so the trim range has little to spare under
mismatch. The spread of the ota offset shows in the residue offset that dc_levels prints for
each mismatch sample: -7.5 to +12.3 mV per multiply phase (signoff sim dc_levels at tt with five
samples, commit 914ea7f).

The comparator bench with five mismatch samples at tt (doc/mismatch/comparator.txt) gives trip
points from -5.6 to +7.9 mV (sigma 5.0 mV) about the threshold, against the +-140 mV that the
redundant decisions correct, and no wrong decision in any sample for residues 170 mV or more
from a threshold.
