Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the
requirements and the plan as their only inputs. They worked concrete cases by hand and reported
faults that they could show. A second reading of the plan added four cases (S1 to S4). Each fault
below has its fix in the design, and the run that covers it is named with the figure it gave. A
figure that still misses its budget is listed in signoff/pending.
Figures come from the schematic (transistors, junction areas and estimated wire loads) unless
the row says otherwise.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Run and figure
   * - R1
     - Bridge switches at 0.9 V with their gates at most vdd have about 30 mV of NMOS overdrive
       at ss, 1.62 V, -40 C, so the bridges never balance.
     - blocker
     - vboost = 1.85 V from a cycle-skipping charge pump; bridge_bias regulates vgh from it
       against a replica of r.
     - bridge_bias_sweep at each corner (doc/review_runs): vgh 1.43 to 1.72 V, headroom to vboost 129 to 422 mV, R_replica/r 1.000 to 1.012, except 1.039 at ss_cold with 1.0 V input common mode, which misses 2 % and stays open. boost bench: vboost 1.852 to 1.856 V at every corner. function_tt met at tt (dc_levels, 2.0 LSB).
   * - R2
     - MDAC, vcm and bottom-plate switches driven from vdd are near cut-off at ss_cold, so
       residues do not settle.
     - blocker
     - NMOS gates of every switch passing 0.4 to 1.3 V are driven from vboost.
     - switches bench: largest mdac switch 287, 341, 411 and 227 ohm at tt, ss_hot, ss_cold and ff_cold (limit 500 ohm). ota_settle runs with the real switches.
   * - R3
     - With the bridge PMOS n-well on vgh, the loop has a stable state near vgh = 0 when the
       inputs are up before vdd.
     - blocker
     - PMOS n-well and off level on vdd; the loop acts on the NMOS gate only, so conductance
       rises monotonically with vgh.
     - bridge_bias_sweep: replica conductance rises monotonically with vgh at every corner (monotonic = 1). startup bench, second case, starts with inp, inn and vcm at 0.9 V before the supply ramp.
   * - R4
     - One switch sizing cannot cover ss_cold and ff with only the NMOS gate regulated below
       vdd.
     - blocker
     - As R1; the PMOS on-level is not regulated, because an NMOS sized for ss_cold with its
       gate at vdd is already below r at ff_cold.
     - as R1
   * - R5
     - The replica at vcm misses the bridges at the driver's common mode, 0.1 V away.
     - major
     - The replica sits at the input common mode sensed from inp and inn.
     - feedthrough bench at tt with the 0.9 V trim: -66.35 dB at 0.8 V and -66.05 dB at 1.0 V input common mode (schematic).
   * - R6
     - Edge rules contradicted each other, and the ota had no feedback for a whole period at
       every phase change, so settling was measured from an easier state.
     - major
     - Per-edge schedule (strobe, release, make); ota_settle starts from the state the gap
       leaves.
     - ota_settle from the state the gap leaves, in a conversion of the whole circuit with the sequencer's RTL (see R14): 23.9, 25.3, 24.8 and 18.5 ns at tt, ss_hot, ss_cold and ff_cold (limit 40 ns). The release edge was refined later (see the design failures): only the s-plates open at k+1.
   * - R7
     - In test_hold a -60 dB residue is about one code, and the tone phase repeats every frame.
     - major
     - test_hold forces D1 to D4 to zero; the trim tone is offset from a multiple of the frame
       rate; valid pulses once per conversion (see S1 for the code weights).
     - make logic (Icarus): test_hold holds br, forces D1 to D4 to zero and forms the code from D5 to D14; valid comes once every 250 periods; 0 failures.
   * - R8
     - Noise at ss_hot reaches 400 to 500 uV with the planned capacitors.
     - blocker
     - Cs = 600 fF, C_u = 300 fF, set B samples during the hold transfer.
     - noise bench at ss_hot (see R17): 389.0 uV (sampling, set A reset and set B's capture 135 uV each, hold-transfer ota 245, input side 44, nine cycles 185 uV). ota_noise at ss_hot: 244.9 uV for the hold-transfer share against its 230 uV budget.
   * - R9
     - Track bandwidth at ss_hot was 92 MHz, so a 247 MHz tone loses 9 dB.
     - major
     - Track bandwidth at least 150 MHz at ss_hot (about 1.3 kohm a side into 600 fF).
     - sampler_ac: -3 dB at 200, 151, 162 and 267 MHz and -4.0, -5.6, -5.2 and -2.7 dB at 246.948 MHz at tt, ss_hot, ss_cold and ff_cold.
   * - R10
     - 0.4 fF from an input net into a summing node alone gives -60 dB in quadrature, which
       trim cannot remove.
     - major
     - Feedthrough budget split into -75 dB resistive and -66 dB capacitive; Cs under a vcm
       shield in the layout.
     - feedthrough bench at tt prints the parts of the residue: -66.60 dB in phase and -76.58 dB in quadrature. On the extracted layout (signoff run signoff/sampler.toml): the coupling bench finds no capacitance from an input-side net into botp, botn, sump or sumn, and feedthrough_27c at tt is -65.87 dB, -66.15 dB in phase and -77.88 dB in quadrature.
   * - R11
     - The CI run was never totalled and exceeded two hours on two cores.
     - major
     - CPU table in the plan; a whole-circuit run of eight conversions is held to 5
       CPU-minutes.
     - The .ci/run of 2026-12-21 in a fresh clone took 295 CPU-minutes and 42.5 minutes on 8 cores, against the 135 CPU-minutes planned (354 before the bench clock and solver settings of the design failure 'Simulation cost of the whole circuit'). By bench, from each run folder's file times: dc_levels 129 over nine runs of 13.3 to 18.9 (eight conversions, against the 5 planned), sfdr 86 over four runs of 20.6 to 22.7, startup 39 over four runs of two start-ups each, power 17 over four, feedthrough 14 over twenty, and the ota, bridge_bias and noise benches 6. The overrun stays open in signoff/pending.
   * - S1
     - Forcing D1 to D4 to zero in test_hold does not amplify the residue in the code, because
       D5 to D10 keep their weights of 32 to 1.
     - major
     - test_hold runs thirteen multiply phases and forms the code from D5 to D14 with the weights
       512 to 1, so one code step is 1/16 LSB at the input.
     - make logic: the code in test_hold is checked against D5 to D14 with weights 512 to 1.
   * - S2
     - With Vref = 0.5 V a 1 Vppd input fills the range, so 3 mV of ota offset (12 mV at the
       input) clips the peaks.
     - major
     - vrefp and vrefn are 1.18 V and 0.62 V (Vref = 0.56 V, 1.094 mV a code); the DC levels
       include +-0.5 V.
     - dc_levels at tt: codes 58 and 965 at -0.4995 and +0.4995 V, within 3 of the ideal 55 and 968, so neither end clips.
   * - S3
     - The eight levels at odd multiples of Vref/8 leave D4 to D10 at zero, so a converter with
       three decisions passes.
     - major
     - Eight uneven levels in which each of D4 to D10 takes -1, 0 and +1; the endpoint line is
       fitted against the input measured at each sampling instant.
     - tests/test_levels.py checks that each of D4 to D10 takes -1, 0 and +1 over the eight levels and that a converter with three decisions fails the endpoint line; dc_levels at tt gives 2.0 LSB.
   * - S4
     - The CMFB had no clocking while idle, so leakage rails its control node and the first code
       after enable is wrong.
     - major
     - cm1 and cm2 run continuously outside reset, in track and with enable low.
     - make logic: cm1, cm2 and the boost pump pulse keep running with enable low. A conversion after a disturbed CMFB node is not yet in the startup bench (signoff/pending).
   * - R12
     - Eight conversions cost 17.5 CPU-minutes and the whole run 354 CPU-minutes, because the
       sampler was 266 separate transistor instances and every quiet clk period cost about 27
       solver points, so a 2-core machine could not finish CI inside 120 minutes.
     - major
     - Parallel units merged with m and mult, a breakpoint-free bench clock, xtrtol = 7 and KLU
       (design failure 'Simulation cost of the whole circuit'); the mdac drivers without level
       shifters and the code outputs without kit inverters (86 transistors fewer). Device bypass
       was tried and gives wrong codes.
     - The .ci/run of 2026-12-21 on commit 313edad (with the summing-node short) took 42.4 minutes on 8 cores and 312 CPU-minutes, against the 180 planned, with the ota_settle and noise benches of R14 and R17 added; the overrun stays open in signoff/pending (budget:ci_cpu, budget:whole_circuit_cpu). Device bypass converted -0.5 and +0.5 V to codes 380 and 770 (2.2 us and 16 us runs at tt). The .ci/run of commit 2f147bd took 49 minutes on 8 cores, and its run folders add up to about 345 minutes: dc_levels 137 over nine runs, sfdr 109 over four, startup 35, ota_settle 21, feedthrough 20, power 16, the rest under 10. A profile of the power deck at tt shows about 3,700 accepted points a frame at 4.8 Newton iterations a point and 3.4 ms a matrix load, 79 % of the time in device evaluation: 6 points in every quiet clk period from the restart after the rising-edge marker, and 20 to 50 after every edge of a sequencer output. A 3.9 ns maximum step gave the same number of points, and sfdr needs its 0.2 ns step (R16), so the two locked whole-circuit rows alone exceed the 180 CPU-minutes. With the model bench, the logic bench, the flow and four planted faults added, the .ci/run of commit 3f39d3a took 56.6 minutes on 8 cores with both configurations signed off side by side, and its run folders add up to about 395 minutes: dc_levels 128, sfdr 103, model 49, startup 32, feedthrough 30, ota_settle 21, power 14, sampler configuration 9, flow 4, the rest under 5. The clean-clone .ci/run of commit ba0042d on an otherwise idle machine took 18.4 minutes and 120 CPU-minutes, with eight conversions at tt in 4.1 minutes, but CI's own run of commit 9be08ad on the same day took 52 minutes, so the budget rows stay open.
   * - R13
     - At reltol = 1e-3 the eight codes at tt moved by up to 1 against 1e-4 and the endpoint
       figure went from 2.03 to 2.93 LSB, inside the 3 LSB limit by 0.07.
     - major
     - The whole-circuit decks run at reltol = 1e-4 and chgtol = 1e-13, each checked against a
       run ten times tighter (reltol = 1e-5, chgtol = 1e-14) of the same design at tt.
     - dc_levels at tt on the merged design (commit bdd5121): codes 54, 970, 132, 859, 291, 745, 477 and 554 and endpoint error 0.844 LSB at reltol = 1e-4, and the same eight codes and 0.844 LSB at reltol = 1e-5 with chgtol = 1e-14 (the run folder's deck with the two tolerances changed, 1,994 CPU-seconds). On the design before the summing-node short the two runs differed by one code (856 against 857) and gave 2.444 LSB both.
   * - R14
     - ota_settle held the CMFB control node through 1 Gohm from a servo source, took vboost
       from a source and opened the feedback capacitor at k+1, which the sequencer no longer
       does, so its figure was not the converter's.
     - major
     - ota_settle converts -0.55 V once through the whole circuit: the sequencer's RTL through
       d_cosim, the switched-capacitor CMFB on cm1 and cm2, the boost pumped by the sequencer,
       the mdac sets and both comparators as the load. Every multiply phase that ends at a
       residue of 280 mV or more is read, and the worst is the figure.
     - ota_settle (schematic): 23.9, 25.3, 24.8 and 18.5 ns at tt, ss_hot, ss_cold and ff_cold (limit 40 ns), each the worst of four or five full-scale phases. tests/test_settle.py covers the measurement.
   * - R15
     - The feedthrough bench holds bs, br and bt static and reads the bridge output, while in
       conversion the bridges close 48 ns before the capture and their gate charge sags vgh and
       kicks the switch body net, so the figure need not be the converter's.
     - major
     - hold_timing.sp runs the sampler, the ota, both mdac sets and the comparators on the RTL's
       schedule. After five full cycles, which give the transfer gain, the 200 MHz tone is off at
       each sampling instant and on through the hold, so the ota output after the hold transfer
       carries the feedthrough alone, and its tone over the two periods before each strobe is what
       the strobe and set B capture. A static rig in the same deck (its own sampler, bridge_bias
       and boost, bridges held closed, the same code) gives the static figure. The worst gated
       cycle is the in-timing figure, because the feedthrough differs from cycle to cycle with the
       boost's pump pattern (benches/hold_timing.py, tests/test_hold_timing.py). No circuit change
       was made, because the in-timing figure is the lower one at every corner.
     - signoff sim hold_timing (schematic, reset code, 5 full and 10 gated cycles, commit 004ab97): in-timing -66.4, -73.9, -54.5 and -63.3 dB at tt, ss_hot, ss_cold and ff_cold against -65.8, -70.6, -52.3 and -59.4 dB static, a difference of -0.5, -3.3, -2.2 and -3.9 dB. The tone across Cs in the same window is -63.7, -69.2, -54.1 and -62.3 dB, so the kick makes the bridges 2.1 and 1.4 dB worse than static at tt and ss_hot, and the ota's closed-loop response takes 0.2 to 4.6 dB of the 200 MHz tone off before the strobe. Closing the bridges three periods earlier (period 1 instead of 4, a copy of the deck) gave -63.8 dB at ff_cold, so the kick's recovery is not what separates the two figures there. The static figure that the rows take is therefore an upper bound at the reset code, but the two do not agree within 2 dB at three corners, so the item stays open in signoff/pending (bench:feedthrough_in_timing).
   * - R16
     - The sfdr deck drove cm1 and cm2 with an 8-period repeat, so both CMFB phases were on
       together from the second cycle and every sfdr figure was void.
     - blocker
     - Every phase source follows the RTL: tests/test_sfdr_schedule.py runs tests/schedule_tb.sv
       in Icarus and compares each control in each period of the deck's cycle, with cases that
       shift an edge, overlap the CMFB phases or drop a control. sfdr.py prints HD2 and HD3 of
       the voltage held across the sampling capacitors as well as at the ota output.
     - sfdr in the .ci/run of 2026-12-21 on commit 313edad (schematic sampler): 65.4, 71.8, 65.1 and 67.5 dB at tt, ss_hot, ss_cold and ff_cold (54.9, 64.8, 51.3 and 67.8 dB with the old phases), HD3 at the ota output -65.4 dB at tt and across the held capacitors -71.2 dB, so the largest spur at tt arises in the hold transfer and not in tracking. tests/test_sfdr_schedule.py passes. The 0.2 ns step limit was checked at tt against 0.5 and 0.1 ns: sfdr 61.6 and 66.1 dB and held HD3 -56.5 and -70.6 dB (65.4 and -71.2 dB at 0.2 ns), so 0.2 ns stays. The record then began while the CMFB still brought the outputs up (design failure 'sfdr record taken during the CMFB's settling'); with twelve samples of warm-up and the steady-state check, sfdr at tt is 65.9 dB (signoff sim sfdr, commit d5f207e).
   * - R17
     - The noise bench ran .noise with cm2 tied low, so leakage set the CMFB node and the outputs
       sat at 0.068 V at tt and 1.60 V at ss_hot. Its ota share at ss_hot was half of
       ota_noise's, and set B's capture of the held output was weighted 1/4 instead of 1.
     - major
     - The bench sets the output and summing-node common mode to the levels measured in
       conversion and stops unless both are within 20 mV before .noise. Every kT/C counts at its
       real weight. The corrected sum was 404.6 uV at ss_hot, so the ota's input pair went from
       32/0.5 to 64/0.25 um at the same gate area.
     - noise (schematic): 331.3, 389.0, 292.7 and 291.8 uV at tt, ss_hot, ss_cold and ff_cold (limit 400 uV). Hold-transfer ota share 245.2 uV at ss_hot against 244.9 uV from ota_noise. tests/test_noise_budget.py covers the sum.
   * - R18
     - With the strobe on the falling clk edge the low comparator decided D = 0 for an output of
       -310 mV in the whole circuit, and the cause was not found.
     - major
     - The cause was in the sequencer of that time, not in the comparator. Its strobe flop also
       qualified the decision register, so moved to the falling edge it strobed half a period
       early and let no decision register (see the design failures). The strobe stays on the
       rising edge, and a later strobe must be made from the sequencer's own strobe flop.
     - comparator bench (doc/review_runs, schematic): at every corner no wrong decision for residues 170 mV or more from a threshold, at output common mode 0.81 and 1.02 V, read 7.7 ns after the strobe as the sequencer does and 3.7 ns after it. The worst resolve time is 1.09, 1.78, 1.38 and 0.70 ns at tt, ss_hot, ss_cold and ff_cold, and 1.26, 2.02, 1.92 and 0.80 ns at 1 mV from the trip point. Four 30 mV cases a corner go the other way, because the threshold follows the output common mode (see the design failures). A conversion of the whole circuit at tt with a falling-edge strobe decided all ten residues correctly.
   * - R19
     - Start-up from a supply ramp: once the pump starts after reset, the bridge_bias amplifier
       slews the 60 pF on vgh with its 5 uA tail, so 7 us after the start of the ramp vgh is still
       rising at tt, ss_hot and ss_cold (1.42 V against 1.54 V at tt) and the startup row fails.
     - blocker
     - A comparator in bridge_bias turns on a PMOS from vboost into vgh while nb stands more than
       about 50 mV above na, that is while the replica gate is far below its level, so vgh
       follows vboost up and the amplifier settles only the last millivolts. The startup run
       ends at 6.2 us, before the third sampling instant, and prints the start-up time.
     - startup (signoff sim signoff/azurite.toml startup --corner tt, ss_hot, ss_cold and ff_cold): started = 1 in both cases at every corner, start-up 3.16 to 5.54 us from the start of the ramp (5.54 us at ss_cold with the inputs at zero), vgh within 0.1 mV between its two settling windows. bridge_bias_loop: 82.3, 83.9, 78.3 and 82.0 degrees. bridge_bias_sweep: unchanged, R_replica/r 1.000 to 1.012 except 1.039 at ss_cold with 1.0 V input common mode. The startup run takes 8.1 to 10.9 minutes for its two cases, against 9.8 minutes at ss_cold and 11.8 minutes at tt for the 7 us run.
   * - R20
     - Device stress in the boost: the charge switch lifts the flying node to 2.018 V at ff_cold,
       above the 1.98 V rating, and the boost bench checked only 18 node pairs around the pump.
     - major
     - The boost bench checks every terminal pair of every boost device over the whole run,
       prints max_stress_v and voids the run above 1.98 V. At vdd = 1.98 V the rating leaves no
       room for switching overshoot, so the boost runs from its own rail vddb, which a loop holds
       at about 1.75 V, or at vdd where vdd is lower. vddb below vboost makes every kick of a pump
       plate go into its rail. While vboost is more than about 50 mV below vddb, a comparator holds
       vboost on vddb and blocks every transfer, sampled between pump pulses. The comparator's
       inner-node reset devices are removed, the pump input reaches the pin through a resistive
       divider, and keepers hold the floating stack nodes of two gates.
     - boost (signoff sim signoff/azurite.toml boost --corner X --samples 0, schematic): max_stress_v = 1.898, 1.902, 1.896 and 1.961 V at tt, ss_hot, ss_cold and ff_cold (at ff_cold the pump pin itself, 1.940 V inside the boost), vboost 1.851 to 1.853 V, ripple 5.3 to 6.1 mV, settling 0.26, 1.09, 1.22 and 0.26 us. startup (signoff sim signoff/azurite.toml startup --corner X, schematic): started = 1 in both cases at every corner, start-up 3.29 to 4.24 us. power at tt: 0.733 mW.
   * - R21
     - Each multiply phase missed 2V - D Vref by about 5 mV, so the codes stepped by 2 to 4 LSB
       across the decision thresholds and the 3 LSB rows had nothing left for mismatch.
     - major
     - dc_levels prints the miss of each phase and its fit (benches/residue.py). The cause was
       the summing nodes' difference left by the s-plate release (design failure 'Summing-node
       difference left by the s-plate release'); the sequencer's eq pulse shorts them in the first
       half of the release period.
     - signoff sim dc_levels at tt (schematic): largest miss 0.55 mV (7.2 mV before) and endpoint error 0.52 LSB (2.44 before). The .ci/run of commit 313edad gave 0.52, 0.99, 2.07 and 1.50 LSB at the four corners, and dc_mismatch 3.48 LSB in sample 4 from the sampler's transfer error under mismatch (design failure 'Sampler transfer error under mismatch'), which failed CI. The reset trim code now sits at the typical null (r's fixed part 2.1 um long), and the .ci/run of commit 2f147bd gives function 1.00, 0.99, 1.48 and 1.50 LSB and dc_mismatch 1.26 to 1.74 LSB.
   * - R22
     - In the routed sequencer the comparators' decision entered the 12-bit redundancy sum in the
       comparators' own period, and its carry took 3.36 ns at the slow corner, where that period
       leaves 1.9 ns after the comparators' 4 ns.
     - major
     - The decision register takes only the decode of dhi and dlo, and the sum adds the registered
       decision a period later. The last decision joins the sum where the code is formed, so
       code and valid keep their periods (design failure 'Decision path through the redundancy
       sum').
     - make flow-report (routed layout, flow parasitics): setup slack -1.295 ns before, 0.751 ns at ss_100C_1v60 and hold slack 0.232 ns at ff_n40C_1v95 with the 5 % derate, no routing violation. make logic: 218,111 checks passed with the new sum.
   * - R23
     - The drawn sampler in the converter: the sampling edge arrived 5.9 ns after bs, because the
       bs level shifter drove about 45 fF of long gate wiring, so sfdr at tt fell to 52.6 dB.
     - major
     - The bs and bt level shifters and drivers sit in a row under the bottom-plate switches,
       and their gate nets run on short local columns (doc/layout.rst). The converter still
       simulates the schematic sampler, because HD3 of the drawn sampler at ss_cold misses the
       row (signoff/pending).
     - signoff sim sampling_edge (extracted): 1.30, 1.46, 1.66 and 1.16 ns at tt, ss_hot, ss_cold and ff_cold (0.62 to 0.83 ns on the schematic). sfdr with the extracted sampler in a copy of the converter configuration: 54.08, 54.24, 49.12 and 52.39 dB. signoff run signoff/sampler.toml: SIGNOFF PASS.
   * - R24
     - The real-number model's codes differ from the transistors' by 2 LSB at tt (971 against 969
       at +0.4995 V), against the 1 LSB of model_match, because its hold transfer is 0.19 to
       0.24 % above the transistors' at full scale.
     - major
     - The cause is not found. The capacitor ratio, the ota's DC transfer and the residue in
       hold timing are in the model, and a boost in the hold-timing transient or the real
       summing-node common mode changed nothing (doc/model.rst). The row is met since the ota of
       commit b21223f moved the transistors' full-scale code at tt by one.
     - signoff sim model (model against schematic, commit d5d1346): code_error_lsb 2, 1, 1 and 1 at tt, ss_hot, ss_cold and ff_cold. The clean-clone .ci/run of commit ba0042d: code_error_lsb 1 at every corner, with model codes 53 to 971 against 54 to 970 at tt.
   * - R25
     - The boost at the crossed corner ff_hot (ff, 1.62 V, 125 C, passives low) settles 3.4 %
       under 1.85 V, outside its ±3 % band, with 14 mV of ripple.
     - minor
     - Not fixed. vgh needs 1.447 V there against 1.546 V at ss_hot, so no row depends on the
       missing 62 mV (doc/corners.rst, signoff/pending).
     - make crossed (schematic, commit b21223f): vboost 1.788 V, ripple 14.2 mV, largest device stress 1.885 V at ff_hot and 1.966 V over the seven crossed corners.
   * - R26
     - At 1.62 V and 125 C with low passives the fixed-drop cascode bias gave 66.5 dB and the
       low capacitors 405.1 uV.
     - major
     - M18 six times M6's density, R1 halved, 100 fF across the outputs.
     - signoff/low_passives.toml: 71.5 dB, 392.3 uV.
