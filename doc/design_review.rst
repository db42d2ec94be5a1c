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
     - ota_settle from the state the gap leaves: 23.2, 33.2, 29.2 and 25.5 ns at tt, ss_hot, ss_cold and ff_cold (limit 40 ns). The release edge was refined later (see the design failures): only the s-plates open at k+1.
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
     - noise bench at tt: 284 uV (sampling 118, set A reset 118, hold-transfer ota 188, nine cycles 134 uV). ota_noise at ss_hot: 261 uV for the hold-transfer share against its 230 uV budget.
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
