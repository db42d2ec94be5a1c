Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic at tt
unless the entry names another corner.

Kit models
----------

Broken nfet_01v8_lvt bins
   An nfet_01v8_lvt of W = 4 um with nf = 4 (and W = 4, nf = 2, L = 1) stops ngspice with
   "Pclm not positive" or a negative Vsat, and W = 6, nf = 6 conducts almost nothing. The kit bins
   by total width and the 3 to 6 um bins at these lengths are broken. Every switch, mirror and
   replica is built from units of one tested size (2 um switches, 1 um replica), and mirrors
   balance finger widths, because equal widths with nf = 2 against nf = 4 mirrored 16 % apart.

Wider switch units do not track the replica
   Units of 8 and 10 um (the next working bin) conduct 1.30, 1.60 and 1.12 times the 1 um
   replica per um at 27, -40 and 125 C, where 2 um units track it at 1.00. The bridge switches
   stay in 2 um units, and each arm's or trim segment's units are one instance with m and mult.

Sampler and bridge_bias
-----------------------

Replica read low
   With 0.2 V of overdrive, the replica's 160 mV drop reads about 30 % below the small-signal gate
   resistance, and an AC trim search picked the wrong code. The search now runs transients at
   the hold swing, and r at code 0 is centred 11 % above the replica.

Error amplifier offset
   A five-transistor amplifier with its output near vboost put the replica 8 to 16 % off r. A
   cascoded input pair, a wide long lvt load and a 160 mV replica drop bring it within about 1 %.

Track bandwidth
   With r = 400 ohm the track bandwidth was 106 MHz at ss_hot. A 296 ohm gate, R_iso = 130 ohm
   and an 80 um vcm switch give 151 MHz.

Switch body on vss
   With the bridge NMOS bodies on vss the switch measured 4 kohm at ss_cold and 1.0 V input
   common mode, so the bridge could not balance. The bodies sit on the sensed input common mode,
   which needs a deep n-well under these switches in the layout.

Slow vgh start-up
   The error amplifier slews 60 pF with 5 uA, about 20 us. A kick device pulls vgh up while the
   replica is off, which cuts this to 5.6 us.

vgh still rising at the end of the startup run
   The kick device lifts vgh only to about nb - vt, near 1 V, and the amplifier can slew the rest
   only once the pump has lifted vboost after reset. In the whole circuit vgh was therefore still
   rising 7 us after the start of the supply ramp, at 1.42 V against 1.54 V at tt and at 0.99 V
   against 1.62 V at ss_cold (startup in the .ci/run of 2026-12-21). A larger tail, switched in
   while the replica gate was off, was tried first on a deck of bias, boost and bridge_bias. It
   draws the slewing current from vboost twice, in the mirror diode and in the output, and at
   ss_cold the run capacitor of the boost (about 40 uA) could not carry it once the start
   capacitor had stopped, so vboost sagged to 1.77 V and vgh reached 1.32 V at 9 us. A comparator
   now turns on a 4/0.5 um PMOS (Mpu) from vboost into vgh while nb stands more than about 50 mV
   above na, which happens only while the replica gate is far below its level. vgh then follows
   vboost up, and the amplifier settles only the last few millivolts. Mpu is driven by an inverter
   on vboost, so it is fully off in regulation even at ss, where vboost is above vdd. Without bias
   the comparator output floats, and in the unbiased copy of the loop bench it turned Mpu on with
   103 uA into the forced node, so the bench printed a phase margin of 371 degrees at ss_cold.
   Mon, in series with the inverter's pull-down and biased from nref, keeps Mpu off until the bias
   is up.

Boost start waits for vcm
   The boost comparator cannot decide before vcm is above the threshold of its input pair, about
   0.73 V at ss_cold, which the startup bench's board vcm (10 ohm into 100 nF) reaches about
   2.2 us after the start of the ramp, so the pump idles until then. An lvt input pair let the
   pump start at once, but at ff_cold it then skipped a pulse against the still rising vcm at
   vboost = 1.70 V, even with the start latch held until vcm passed a standard threshold. The skip
   released the start capacitor for good, and the run capacitor brought vboost into its band only
   at 5.4 us instead of 4.1 us (deck of bias, boost and bridge_bias). The pair stays as it was.

Boost
-----

Start-up deadlock
   Level shifters on vboost could not start from vboost = 0.85 V at ss_cold. The pump switch
   gates are driven from vdd.

Reference followed the corner
   A reference of ib times 185 kohm moved with the resistor corner and temperature and put vboost
   at 2.12 V at ss_hot (2.22 V on the flying node) and 1.48 V at ff_cold. The comparator now
   weighs a matched res_high_po divider of vboost against vcm, so the level is a resistor ratio
   times a board voltage.

Offset from unequal comparator loads
   The StrongARM fed a NOR gate from one output and an inverter from the other, which moved the
   regulated level by -55 mV and then +25 mV. Identical inverters on both outputs bring it within
   10 mV at every corner.

Flying node below ground
   The plate fell before the flying node was clamped, so the node went below ground and one
   device saw 2.25 V. The charge switch now closes before the plate falls, sized for the plate
   current. At ff_cold the charge switch's channel charge still lifts the node to 2.018 V, which
   stays open (see signoff/pending).

Stress on every boost device
   The boost bench first checked 18 node pairs around the pump and found 2.018 V at ff_cold. It
   now checks every terminal pair of every boost device over the whole run, prints max_stress_v
   and voids the run above 1.98 V, and every corner fails. During the first pump pulses, while
   vboost is still far below vdd, the transfer switch pulls the flying node of a pump capacitor
   down to vboost while its plate is held low by a weak pull-down, and the charge switch pulls it
   back to vdd while the plate is held high. The plate is kicked past the rails until the driver's
   junctions clamp it, so bot_b reaches 2.41 V at tt and 2.75 V at ff_cold. At the clock edge the
   comparator's inner nodes (k_x1, k_x2) overshoot vdd by 0.32 V at tt (2.12 V) and 0.34 V at
   ff_cold (2.32 V), and at ff_cold, where vdd is 1.98 V, several logic outputs overshoot vdd by a
   few tens of millivolts as well. A larger start capacitor (72 um instead of 60 um a side)
   shortened the boost settling at ss_cold only from 3.53 to 3.14 us and left the stress as it
   was. The fix: a comparator holds vboost on the boost's rail through a precharge switch and
   blocks every transfer while vboost is more than about 50 mV below it, the comparator's
   inner-node reset devices (whose channel charge made the overshoot) are removed, and keepers hold
   the floating stack nodes of two gates. The largest stress is now 1.898, 1.902, 1.896 and
   1.961 V at tt, ss_hot, ss_cold and ff_cold (boost bench, schematic, 253 pairs).

No room at ff_cold
   At ff_cold vdd equals the 1.98 V rating, so any switching overshoot above vdd breaks it,
   and even the pump pin reached 1.98004 V. The boost now runs from its own rail vddb, held at
   about 1.75 V by a regulator referenced to vcm (or at vdd where vdd is lower), so every plate
   kick goes into a rail below vboost. The pump pin sees only a 10k/100k divider. At ff_cold the
   worst pair is the pump pin at 1.961 V, which stays below 1.98 V only through the bench's 1 kohm
   driver and the divider's 18 uA; inside the boost the worst pair is 1.940 V.

Regulator for the boost rail
   The first regulator had a PMOS input pair, whose bias diode needs 1.58 V at ff_cold, so it
   never worked; its standard-threshold mirror load woke only near vdd = 1.5 V, so vddb followed
   vdd to 1.907 V; a 60 um pass device could not carry the precharge current in the ramp, so the
   first pulses reached 2.07 to 2.13 V; a 200 pF decoupling capacitor let the start capacitor's
   droop take vddb to 1.89 V; and a leaker gated by vcm left the pass gate floating high during
   the ramp. The regulator now has an NMOS pair with an lvt load, a 300 um pass device, 400 pF
   of MOS decoupling and a 1 uA leaker mirrored from the bias.

Ready signal of the precharge
   A precharge latch cleared at the first comparator decision let vddb jump from 0 to 1.6 V just
   before it with the board's slow vcm, and the plates reached 2.11 V at ss_cold. A comparator on
   vboost and vddb directly had no headroom at ss_cold and read 0.9 V as ready. Unlatched, the
   ready signal fell during a pulse and cut a transfer short (fly_b at 2.16 V at tt). The ready
   comparator now compares the feedback tap with a tap of the rail divider, with about 50 mV of
   margin because the feedback tap trails during the ramp, and its output is sampled only while
   the pump input is low. An lvt precharge switch leaked enough at ss_hot to sag vboost to
   1.784 V, so the switch is standard threshold.

Power frame during the boost's start-up
   The power deck started from the operating point alone, where the boost's start latch may
   come up either way. After the ota change of commit b21223f it came up cleared at ss, so
   vboost rose from 1.68 V on the run capacitor alone and was still 3 % low at the start of the
   measured frame. The boost then drew 90 uA against 44 uA, and power read 0.817 mW at ss
   against 0.734 mW before; at ff_cold the latch had come up cleared before too (0.851 mW).
   The deck now starts, as the other whole-circuit decks do, from vboost = 1.85 V with the
   start latch cleared, and gives 0.734, 0.725 and 0.746 mW at tt, ss and ff_cold. The power,
   dc_levels, sfdr and ota_settle decks and the model bench's transistor run now measure vboost
   over their windows, and benches/rails.py fails a run where it leaves 1.85 V ± 3 %; the power
   deck without its initial state fails it at ss_hot (1.793 V).

NaN operating point at long L
   nfet_01v8 with W = 0.42 um and L = 19.5 or 20 um gives a NaN operating point at ss_cold,
   which voids the whole run, so no device of that size is used.

Simulation cost of the whole circuit
   The first boost clocked two StrongARM comparators and its pump logic at every clk edge, and
   took about 90 % of a whole-circuit run: 300 ns of the whole circuit took 255 s. The pump is
   now clocked by the sequencer's pump pulse, once a phase in the gap after each strobe, where
   no capacitor set is settling, and nothing in the boost switches between pulses.

   Eight conversions at tt then still took 17.5 CPU-minutes at reltol = 1e-3. Counting time
   points and Newton iterations over two conversions found three more causes. The pulse clock
   set four breakpoints a period, and after each ngspice restarts at a tenth of its last step, so
   a quiet 8 ns period took 26 time points, about 80 % of all points. With any XSPICE code model
   in the circuit ngspice lowers trtol from 7 to 1 for the whole circuit. The sampler's 180 bridge
   and trim switch units were separate instances. The bench clock (benches/clock.spice) is now a
   smooth source with a marker that puts one time point 30 ps after each rising crossing, and the
   decks take a 3 ns maximum step, so a quiet period takes 6 points. The configuration sets
   xtrtol = 7, the sampler's parallel units are single instances with m and mult (147 devices
   instead of 307, the same netlist otherwise), and the whole-circuit decks use KLU.

   The longer steps showed that the old tolerances were too loose. Against reltol = 1e-5, the
   eight codes moved by up to 23 at reltol = 1e-3, and at reltol = 1e-4 with chgtol = 1e-12 one
   hold transfer was 27 mV off and its code 23 low. The whole-circuit decks now run at
   reltol = 1e-4 and chgtol = 1e-13, where the eight codes at tt are within 1 of those at
   reltol = 1e-5 (endpoint error 2.54 against 2.93 LSB). Eight conversions at tt take
   12.6 CPU-minutes, still over the 5 planned: about 3,600 accepted time points a frame at about
   five Newton iterations each remain, at 3 to 4 ms an iteration for 579 transistors. Device
   bypass cut the iterations by 3 % and gave wrong codes at looser tolerances, and Gear
   integration took 15 % more iterations. The row stays open in signoff/pending.

   Three further attempts followed. Device bypass (.options bypass=1) ran a conversion 35 %
   faster but converted -0.5 V to code 380 and +0.5 V to 770, so it stays off. The mdac's
   sixteen drivers lost their level shifters, because vboost is regulated to about 1.85 V and so
   never exceeds vdd by more than 0.23 V, which an inverter on vboost driven from vdd logic
   tolerates (64 transistors fewer, with the eight codes within 1 of the old design). The code
   and valid outputs leave the macro from the logic bridge without a kit inverter each (22
   transistors fewer). Eight conversions at tt then took 716 CPU-seconds on a loaded machine,
   against 756 alone before.
Sampler layout
--------------

R_2 below the shortest resistor
   The schematic's R_2 of 5.73/0.50 um failed DRC (P+ poly.1a) because the generator draws the
   resistor body 0.16 um shorter than L, and 0.34 um is under the 0.35 um minimum. R_2 is now
   0.51 um long in the schematic and the layout.

Folded R_b extracted short
   R_b folded into five 20 um segments extracted as 96.36 um and failed LVS against 100 um. Each
   segment is drawn 20.73 um long.

Floating vcm strip
   The vcm strip above the capacitors stopped 0.6 um short of the guards and floated. Its node
   reached only capacitors, the operating point was singular, and feedthrough_27c read -5.6 to
   -10.5 dB in the first sign-off run of the sampler. The guards now run into the strip, and the
   layout script stops on any node that only capacitors reach.

Bottom-plate tracks beside the capacitors
   With botp and botn 1 um below the capacitor row, Magic extracted 0.23 fF from b2p into botn
   (0.15 fF with a vcm strip above the row), against 0.1 fF. The channel now sits 6 um below the
   plates and no such capacitance is extracted.

One transistor per finger
   Magic's extraction holds one transistor a finger, 558 against 106 in the schematic, and the
   feedthrough bench took about 5 CPU-minutes a corner on it. The layout script
   folds parallel fingers into one instance with m and mult, 107 transistors, and the bench takes
   1.5 minutes.

sfdr on the extracted sampler
   With the extracted sampler the sfdr bench at tt fell from 54.9 to 26.46 dB, with a spur
   beside the tone and an error that decays over the first 20 samples. A start from the summing
   nodes at vcm changed nothing (26.46 dB). With vgh from a source, in a diagnostic copy of the
   bench, it rose to 40.65 dB: the bench closes the bridges every 128 ns, and the layout's wiring
   on gbr (149 fF) and on the level shifters adds charge that bridge_bias does not resupply at
   that rate. The remaining HD2 of -40.65 dB is not explained. With the sfdr deck whose phases
   follow the sequencer and the rest of the converter as merged, the extracted sampler gave
   40.2 dB at tt, with HD2 at -40.2 dB and the held tone at 137 mV against 318 mV on the
   schematic. The extraction also loads b2p with 36 fF to vss against 25 fF on b2n, which the
   schematic does not have, and puts 27.4 fF of fringe beside each Cs and 6.4 fF from a gate
   line onto sump alone. The eight DC levels then converted with a hold-transfer gain of 1.046
   and an offset of -14 mV, which also put the -0.55 V input of ota_settle outside the multiply
   range (the residues grew to -1.7 V and the bench read 40.6 ns). The converter configuration
   kept the schematic sampler until the entries below were mended.

Resistor fault not simulated
   The first planted layout fault drew a bridge segment from the dummy resistor's cell. LVS
   compares resistor sizes, so signoff refused the extracted netlist and simulated nothing, which
   is no catch. The fault now exchanges two net labels, which LVS cannot see.

Hold-transfer gain from the Cs contact
   With the extracted sampler in the converter the hold transfer had a gain of 1.046. Magic
   extracts the metal4 over each Cs top-plate contact as 13.6 fF to the bottom plate, in
   parallel with Cs, while the mdac's capacitors stay schematic. The Cs units are now drawn with
   10 % contact cover (2.9 fF a unit), and the gain is 1.009 with a residue gain error of -0.13 %
   (signoff sim dc_levels at tt on a copy of the converter configuration with the sampler's
   layout key, extracted sampler).

Offset from the transfer gate line
   The gbt track ran beside sump only, 6.4 fF on one side, and the hold transfer had an offset of
   -14 mV. The summing and bottom-plate tracks now run between shield tracks, and gbt couples
   1.19 fF into sump and 1.12 fF into sumn.

HD2 from the trim gate jumpers
   With the extracted sampler, sfdr at tt was 40.4 dB with HD2 at -40.4 dB. Dropping groups of
   extracted capacitors in a 16-sample copy of the sfdr deck found the cause: the gtr0 to gtr2
   jumpers ran beside the signal-path jumpers with up to 5.9 fF more on one side. Two free jumper
   columns now flank every signal-path jumper, and HD2 is -60.1 dB (sfdr 52.6 dB at tt).

Sampling-edge delay on the drawn sampler
   On the drawn sampler the bottom-plate gate crossed 1.35 V 5.9 ns after bs, against 0.69 ns on
   the schematic. The bs and bt drivers stood in the bottom rows, 450 um from the switches, so
   the level shifter's outputs carried 122 and 95 fF of wiring (34 fF between them) and gbs
   185 fF, all charged through the 0.5 um pull-ups and the driver. Slow drift on vboost then
   moved the sampling instant, and the spurs next to the tone held sfdr at 52.6 dB at tt.
   Pull-ups of 2/0.3 um halved the delay but raised HD3 to -50.5 dB for a reason not found, and
   were withdrawn. The inverters, level shifters and drivers of bs and bt now form a row under
   the switches, with 15 and 12 fF on the level shifter's outputs and 56 fF on gbs, and the edge
   arrives 1.30 ns after bs (sampling_edge, extracted). sfdr at tt is 54.1 dB, with HD2 at
   -78.8 dB and HD3 at -54.1 dB (sfdr in the converter, extracted sampler).

HD3 of the drawn sampler at ss_cold (open)
   With the sampling edge mended, HD3 is the largest spur of the drawn sampler in the converter
   at tt, ss_cold and ff_cold, and it holds sfdr at 49.1 dB at ss_cold (held HD3 -46.9 dB) and
   52.4 dB at ff_cold, against 65.1 and 67.5 dB on the schematic. The held figure is as large as
   at the ota output, so HD3 arises before the hold transfer. With the 538 extracted wiring
   capacitors of the input side (inp, inn, a1p to b2n and the t nodes, the Cs fringe kept)
   removed from a copy of the netlist, ss_cold gave 50.6 dB with HD3 at -50.6 dB and the held
   tone at 211 mV against 125 mV. That wiring costs most of the tone but only 1.5 dB of HD3, so
   the rest lies elsewhere in the drawn sampler. The converter keeps the schematic sampler until
   it is found.

OTA and mdac
------------

Low DC gain
   PMOS top sources near saturation held the gain to 54 to 62 dB. An input cascode, 3 um top
   sources, a resistor-set cascode gate and 120 uA instead of 140 uA in the top sources raise
   ss_hot from 66.5 to 70.1 dB and cut its settling from 48 to 33 ns.

Floating common-mode node in the loop bench
   At 125 C junction leakage overwhelmed a 1 Tohm resistor on the CMFB node, so the operating
   point had both outputs near 1.47 V. The loop bench holds that node with 1 Gohm and the summing
   nodes with chokes, and its second phase needs a nodeset at ss_cold.

Noise over 400 uV at ss_hot
   Once the noise bench ran at the operating point of conversion and counted each kT/C at its
   real weight, it gave 404.6 uV at ss_hot. The ota made 263 uV of it at the end of the hold
   transfer and 309 uV at the output of each multiply phase, 38 % from the input pair and 20 %
   from the PMOS top sources. The input pair went from 32/0.5 um to 64/0.25 um in 16 fingers,
   which keeps the gate area and so the offset, and its larger gm shrinks every other device's
   share. At ss_hot the ota's share fell to 245 uV and the total to 389.0 uV. The DC gain rose
   to 72.2 dB at ss_hot, and the phase margin fell from 70.5 to 65.8 degrees at tt and from 70.4
   to 65.9 at ff_cold (ota_loop, schematic). The eight DC levels then gave an endpoint error
   of 1.67 LSB at tt and 2.40 LSB at ss_hot (dc_levels, schematic).

Cascode bias from a fixed drop
   The p-side cascode gate sat a fixed IR drop (0.27 V across R1) below a diode of M6's density.
   With the passives low at 1.62 V and 125 C the drop fell to 0.24 to 0.27 V, where M4 and M5
   need about 0.2 V, so their output conductance rose to about 50 uS and the DC gain fell to
   66.5, 67.1 and 67.3 dB at ss, tt and ff (signoff run signoff/low_passives.toml, commit
   8239fae). No locked corner pairs the hot end with low passives, and the crossed ff_hot had run
   with typical passives (70.15 dB). M18 is now 5 um wide, six times M6's density, so that vbpc
   carries an overdrive step that grows with the current sources' saturation voltage, and R1 is
   halved for a fixed 0.14 V. M4 keeps 0.12 to 0.17 V above its saturation voltage at every
   corner run, and the gain is 71.5 to 71.9 dB at those crossings (commit b21223f).

Noise over 400 uV with the capacitors low
   The same crossings gave 400.8 to 405.1 uV. The low capacitors widen the noise bandwidth: ff
   at 1.62 V and 125 C gives 392.1 uV with typical passives. More headroom under the cascodes
   raised the noise to 406.2 uV at ff, because M4 and M5 then divert less of the input pair's
   signal current and the loop bandwidth rises. Wider n-side sinks at a higher cascode level
   bought 10 uV but left the n-side in triode at the low end of the swing at ss_hot. A 100 fF
   MIM across the outputs narrows the noise bandwidth instead: 388.0 to 392.3 uV at the
   crossings and 369.6 uV at ss_hot, with settling of 31.7 against 27.5 ns at ss_hot (noise and
   ota_settle, schematic, commit b21223f).

Comparator and ladder
---------------------

Kick-back offset
   With 100 fF on the ladder taps the trip point was -25 mV, because the taps jumped about 80 mV
   at the strobe while the ota side moved 5 to 10 mV. About 1 pF on each tap, close to the ota's
   output load, brings it within 2.4 mV at every corner.

History in the decisions
   A NAND latch driven straight from the StrongARM outputs gave decisions that depended on the
   previous one. Inverters and a NOR latch replaced it.

Offset
   Input pairs of 4/0.3 um gave about 15 mV of offset sigma over six samples. 8/0.5 um inputs and
   2/0.3 um latch devices give about 8.3 mV.

Threshold follows the output common mode
   The two input pairs of the StrongARM share one tail, so each pair's gain follows its own
   common mode. With the ota output 90 mV below the ladder's 0.9 V the output pair has less
   overdrive than the threshold pair and both thresholds move out beyond 170 mV, and at 120 mV
   above it they move in below 110 mV (comparator bench at tt and ff_cold, 30 mV cases). The
   redundancy absorbs threshold errors below 125 mV, so no fix was made. The ota output sits at
   856 to 873 mV before the first two strobes (ota_settle), where the shift is smaller, and the
   two common modes of the bench are the extremes over a frame, gaps included.

Conversion schedule
-------------------

Residue error from the release edge
   In the first whole-circuit runs every multiply phase missed 2V - D Vref by 10 to 50 mV, in
   the sense of a larger reference for D = +1 and -1, and the error was -0.54 times the
   differential voltage left on the floating summing nodes when the incoming set closed (the
   ratio of the summing-node parasitic, about 160 fF a side, to Cf). That voltage was set at the
   release edge k+1, where the outgoing set opened its s-plate, Cf o-plate and reference switches
   together. Whichever o-plate switch opened first injected charge that depends on the output or
   on the reference (vrefp on one side, vrefn on the other), and Cs or Cf carried it onto the
   summing node before the s-plate switch opened. Retiming the comparator strobe to the falling
   edge, which was tried first on the suspicion of kick-back, changed nothing. The release now
   follows the bottom-plate rule: at k+1 only the s-plate switches open, the references and the
   Cs o-plate switch open at k+2, and Cf stays on the output throughout. The
   residue error fell to about 5 mV, and the endpoint error of the eight DC levels at tt went
   from 30.3 LSB to 2.0 LSB (dc_levels, schematic).

Summing-node difference left by the s-plate release
   With the bottom-plate rule in place every multiply phase still missed 2V - D Vref by up to
   7.2 mV at tt. dc_levels now prints the miss of each phase (benches/residue.py), and a
   least-squares fit of all misses gave a gain error of -0.72 % with no reference error and no
   offset, so the loss scaled with the sampled residue and not with the reference step.
   Waveforms of one conversion showed the cause. When the outgoing set opens its s-plate switches
   at k+1, the summing nodes are left floating on the ota's input capacitance with a difference of
   about 26 mV per volt of output (-12.8 mV after a -0.44 V residue), and the incoming set takes
   that charge when it closes at k+2. The sequencer now drives eq, which shorts sump to sumn
   through a small transmission gate in the first half of the release period. A falling-edge flop
   ends the pulse, so it opens 4 ns before the incoming set closes and no gated-clock glitch can
   fall on the make. The largest miss at tt fell from 7.2 to 0.55 mV, and the endpoint error of
   the eight levels from 2.44 to 0.52 LSB, with 0.99, 2.07 and 1.50 LSB at ss_hot, ss_cold and
   ff_cold (signoff sim dc_levels at each corner, schematic).

Trim range at the crossed corners
   At ff transistors with the passives high, -40 C and 1.98 V, the trim search ends at the
   lowest conductance code and feedthrough_27c is -57.6 dB, and three other crossed corners end
   at the highest code (make crossed, schematic, commit 914ea7f). bridge_bias holds the replica
   gate equal to the replica resistor, but the replica's share of NMOS and PMOS conductance is not
   the bridge's, and the res_high_po corners move r against both, so the null moves by more than
   the 16 steps of 1.5 % span. Not fixed yet: a wider trim step or a replica that splits its
   conductance as the bridge does are the candidates (signoff/pending).

Sampler transfer error under mismatch
   The .ci/run of 2026-12-21 on commit 313edad, with the summing-node short, failed dc_mismatch:
   sample 4 gave 3.48 LSB (the others 0.71 to 1.76 LSB). In that sample the hold transfer alone
   is off the line through the eight inputs by up to 3.2 mV at +-0.25 V, an odd, cubic-like error
   of the sampler that is ten times its nominal size, and the old schedule's -0.72 % gain error
   had partly offset it. The same sample gave 2.33 LSB with eq held low, and 3.51, 3.51 and
   3.22 LSB with the earlier bridge_bias, sampler and ota netlists, so none of the other changes
   of the session caused it. Withdrawing the short was tried (commit d58e174), and its .ci/run
   gave 3.44 LSB for function at ss_cold and 2.93 LSB at tt before it was stopped, so the short
   stays. The same sample with the trim at code 14 or 15, the null of the typical corner, gave
   2.33 LSB, so the error grows with the bridge imbalance that an untrimmed part keeps: code 0
   lies two steps off the typical null. The fix lengthens the fixed part of r in both bridges from
   2.02 to 2.1 um (373 to 382 ohm), so the reset code 0 now sits at the typical null (the tt search
   keeps code 1, -66.39 dB, with code 0 at -65.87 dB). With it the five samples give 0.84 to
   2.48 LSB, and function gives 1.00, 0.99, 1.48 LSB at tt, ss_hot and ss_cold (signoff sim
   dc_levels, schematic, before the CI run).

Falling-edge strobe
   Moving the comparator strobe half a period after the sampling set opens, to keep kick-back
   off the sample, made the low comparator decide D = 0 for an output of -310 mV (170 mV of
   overdrive) in two of the first three phases. The comparator is not the cause. A conversion of
   the whole circuit at tt with the strobe flop on the falling clk edge (a patched copy of the
   present sequencer) decided all ten residues correctly, -314.3 mV among them, at most 1.1 ns
   after the strobe and 3.5 ns before the register edge. The
   comparator bench decides every residue 170 mV or more from a threshold correctly at every
   corner with 3.7 ns left, at both ends of the output common mode (see the design review,
   R18).

   The failure is reproduced in the sequencer as it stood then, whose registered output ck was
   both the strobe and the qualifier of the decision register (register_now && ck). Moving that
   flop to the falling edge while it still takes ck_next, which belongs to the coming period,
   makes the strobe rise half a period before the sampling set opens instead of after, and at
   the register edge ck is already low again. No decision is ever registered, so D stays at its
   reset value 0 at any overdrive (Icarus, ten strobes and none registered, code 512 with every
   decision meant to be -1). The present sequencer qualifies the register with its own strobe
   flop and drives ck from it, so a later strobe must be made from that flop. The strobe stays
   on the rising edge, because the residue error it was meant to cure came from the release
   edge (above).

Sequencer interface
-------------------

Wide d_cosim vectors
   The ngspice shim reads output bits with (1 << i) on an int, so a vector of more than 32 bits
   returns wrong bits. The wrapper has one input vector and two output vectors (code with valid,
   and the switch controls), and the build checks the port order that Verilator writes.

Sequencer flow
--------------

Decision path through the redundancy sum
   In the routed sequencer the comparators' decision took 3.36 ns from dhi to sum[10] at
   ss_100C_1v60, because it entered the 12-bit sum at its least significant bit and rippled
   through the carry. With ck leaving 2.1 ns after the clk edge and the comparators' 4 ns, the
   worst setup slack was -1.295 ns with the 5 % derate (make flow-report, routed layout). Mapping
   the adder through ABC instead of the platform's half-adder ripple gained 0.13 ns, and the
   flow's repair cannot restructure the rest. The sequencer now registers the decision alone and
   adds it into the sum a period later, and the last decision joins the sum when the code is
   formed. Setup then meets with 0.751 ns, and the sequencer's testbench gives the same codes.

Benches
-------

sfdr phases did not follow the sequencer
   The sfdr deck drove cm1 and cm2 with an 8-period repeat, so from its second cycle both CMFB
   phases were on together and tied the ota outputs to vcm, and it also opened set B's plates in
   periods 1 and 11 and set A's in period 11, where the sequencer keeps them on the output. Each
   source now follows the RTL, and tests/test_sfdr_schedule.py reads the RTL's levels from an
   Icarus run (tests/schedule_tb.sv) and compares every control in every period of the deck's
   16-period cycle. With the corrected phases the held output at tt gave 68.9 dB, with HD3 at
   -68.9 dB at the ota output and -73.7 dB across the held sampling capacitors (schematic,
   commit 3a7d86f without the summing-node short).
ota_settle on stand-ins
   The first ota_settle held the CMFB control node through 1 Gohm from a servo source, took
   vboost from a source, drove the switches from sources, and opened the feedback capacitor at
   k+1, which the sequencer no longer does. It now converts -0.55 V once through the whole
   circuit, with the sequencer's RTL through d_cosim, the CMFB on cm1 and cm2 and the boost on
   the pump pulse, and reads every multiply phase that ends at a residue of 280 mV or more. The
   sampling set opening with the strobe moves the output by about 1 mV, so a phase ends where the
   strobe starts to rise. The worst phase depends on the residues. With the earlier input pair
   the run at ss_hot gave 35.3 ns in phase 9, a step to -306 mV, where the present one ends
   phase 9 near zero. A run at ss_hot with +0.55 V gave the mirror image (25.3 ns to +283.7 mV),
   as the schematic without mismatch is symmetric.

Noise around a broken operating point
   The noise bench tied cm2 low, so junction leakage set the CMFB control node, the outputs sat
   at 0.068 V at tt and 1.60 V at ss_hot, and the ota share at ss_hot read 125 uV against 261 uV
   from ota_noise. It also weighted set B's capture of the held output by 1/4, where it enters
   the first multiply phase at full weight. In conversion the output common mode sits 27 to
   44 mV below vcm and the summing nodes 49 to 69 mV below it at the end of the hold transfer
   (ota_settle), so a servo to vcm would miss too. The bench now holds the CMFB in its refresh
   phase and sets the summing nodes and the CMFB node through chokes to the levels that the
   ota_settle runs give (benches/conversion_levels.spice), and stops unless both common modes
   are within 20 mV of them before .noise, which is integrated from 100 kHz as in ota_noise.
   benches/noise_budget.py adds the shares and splits the hold transfer into the ota's blocks
   and the input side, and the ota's part agrees with ota_noise within 1 %. The CMFB phase at the end of the hold transfer alternates from frame
   to frame. The bench holds the refresh phase as ota_noise does, and a run at ss_hot in the
   other phase gave 392.3 uV against 389.0 uV.

Print step capped the timestep
   A .tran print step of 0.1 ns also sets the largest timestep, so the first whole-circuit run
   made at least 40,000 points for 4 us. The whole-circuit decks use a 10 ns print step and the
   solver picks its own steps.

Start-up check too loose
   The first startup bench passed when vgh was above 0.9 V and below vboost, which it was at
   every corner 7 us after the ramp, while vgh was still rising (1.42 V at tt against a
   regulated 1.54 V, 0.99 V at ss_cold). The bench now also requires vgh to move less than
   5 mV over the last 0.4 us, and the row is open (see signoff/pending).

Comparisons in control lines
   In an ngspice .control block, < and > are taken as redirections, so a let with them fails
   with an invalid right-hand side and leaves no vector. The benches use lt, gt and and.

sfdr depends on the charge tolerance
   Run at chgtol = 1e-13 to save a quarter of its time, the sfdr bench at tt gave 56.1 dB with
   HD2 at -61.7 dB, against 54.9 dB with HD2 at -84.4 dB at the default 1e-14 (schematic, same
   record). The spurs near -60 dB are partly numerical, so the sfdr deck keeps the default and
   takes only KLU, which changes no figure (54.9 dB at tt in the .ci/run of 2026-12-21).

sfdr record taken during start-up
   The first sfdr bench started from an operating point in which the pumped rail was wrong, so
   the bridge loop was still settling through the whole record and its residue mixed into the
   held samples (5 to 29 dB). The bench now starts from the regulated rail, and ss_hot gives
   64.8 dB.

sfdr record taken during the CMFB's settling
   The sfdr deck starts from an operating point that leaves the ota outputs at about 0.16 V and
   the summing nodes at 0.58 V, and the CMFB takes about nine samples to bring them to 0.88 and
   0.85 V. With four samples of warm-up the first five samples of the record were taken while
   the summing-node common mode still rose from 0.81 V (signoff sim sfdr at tt, schematic). The
   deck now runs twelve samples of warm-up, and sfdr.py fails a record over which the
   summing-node common mode departs by more than 20 mV from its final level.

Held voltage as a stand-in for the sampled input
   The first hold_timing measurement referred each capture to the voltage held across Cs 20 ns
   after the sampling instant and gave -22.7 dB at tt. Once the bottom plates float, they follow
   the top plates by the share of their own capacitance, and the top plates keep tracking the
   input until the bridges close, so that voltage is no measure of the sampled charge and
   differs between live and frozen cycles. The capture depends only on the input at the
   sampling instant and on the top plates at the end of the hold, so the measurement now fits
   the live and the frozen captures as sinusoids in the tone's phase at the sampling instant and
   takes their difference (-64.3 dB at tt with ten cycles, against -65.87 dB from the static
   bench at the reset code).

Feedthrough captured at one instant
   With the input gated off at the sampling instant, the captures at the strobe still scattered
   by 0.1 to 0.35 mV between cycles that saw the tone at the same phase, as much as the
   feedthrough itself, and a tolerance ten times tighter gave the same captures. During the hold
   the ota output carries the feedthrough as a continuous 200 MHz tone, whose level changes with
   the boost's pump pattern (a three-cycle repeat in this deck, -66.4 to -73.7 dB at tt), and the
   first gated cycle after a full one also carried about 1e-3 of the previous capture. The bench
   now takes the tone over the two periods before each strobe in every gated cycle and reports
   the worst cycle.

Static rig with its pins exchanged
   The first static rig in hold_timing.sp closed bt and left br open, because its pins were
   given in the order bs, br, bt, and read -2.7 dB, the track response. The rig now follows the
   sampler's pin order bs, bt, br and reads -65.85 dB at tt, as the feedthrough bench does.

Model
-----

Bridge resistances at the common mode
   Taken from operating points with a small differential input, r(code) of 339 ohm against an
   r_sw of 499 ohm put the hold residue at -41 dB at tt, where the feedthrough bench reads
   -65.9 dB. Bridge 1's switches see the whole swing and their resistance falls to 295 ohm at
   0.43 V on the pins, so the bridges balance near 0.3 V and only on average over a 1 Vppd tone.
   The bench now sweeps the level in hold and the model takes bridge 1's r_sw at each level, with
   the fundamental of the residue over the tone's swing.

Summing-node charge taken from an unsettled output
   The first ota model recomputed the island's charge from the output at every switch edge. At
   the bridges' close, one period after the sampler joined the summing nodes, the output had
   settled only 92 %, and the held charge was lost (codes 18 to 22 off at the small levels, and
   each code depended on the level before it). The island's charge is now kept as state, changed
   only by the capacitors that join or leave it, and cleared when it empties, as eq does.

Static residue against the transient feedthrough
   With the static residue and one code-independent term measured at the reset code, the model
   keeps trim code 15 at tt and reads -73.3 dB there, where the transient feedthrough deck reads
   -65.23 dB against -66.13 dB at code 1. The code dependence at 200 MHz lies in the bridges' own delays (the
   quadrature part changes sign across the codes), which the DC operating points cannot give.
   Not fixed; the trim target is not built on this model (signoff/pending).
