Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, with the
requirements and the plan as their only inputs. They worked concrete cases by hand and reported
faults that they could show. A second reading of the plan added four cases (S1 to S4). Each fault
below is fixed in the design, and the run that covers it is named with the figure it gave.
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
     - R1_RUN
   * - R2
     - MDAC, vcm and bottom-plate switches driven from vdd are near cut-off at ss_cold, so
       residues do not settle.
     - blocker
     - NMOS gates of every switch passing 0.4 to 1.3 V are driven from vboost.
     - R2_RUN
   * - R3
     - With the bridge PMOS n-well on vgh, the loop has a stable state near vgh = 0 when the
       inputs are up before vdd.
     - blocker
     - PMOS n-well and off level on vdd; the loop acts on the NMOS gate only, so conductance
       rises monotonically with vgh.
     - R3_RUN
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
     - R5_RUN
   * - R6
     - Edge rules contradicted each other, and the ota had no feedback for a whole period at
       every phase change, so settling was measured from an easier state.
     - major
     - Per-edge schedule (strobe, release, make); ota_settle starts from the state the gap
       leaves.
     - R6_RUN
   * - R7
     - In test_hold a -60 dB residue is about one code, and the tone phase repeats every frame.
     - major
     - test_hold forces D1 to D4 to zero; the trim tone is offset from a multiple of the frame
       rate; valid pulses once per conversion (see S1 for the code weights).
     - R7_RUN
   * - R8
     - Noise at ss_hot reaches 400 to 500 uV with the planned capacitors.
     - blocker
     - Cs = 600 fF, C_u = 300 fF, set B samples during the hold transfer.
     - R8_RUN
   * - R9
     - Track bandwidth at ss_hot was 92 MHz, so a 247 MHz tone loses 9 dB.
     - major
     - Track bandwidth at least 150 MHz at ss_hot (about 1.3 kohm a side into 600 fF).
     - R9_RUN
   * - R10
     - 0.4 fF from an input net into a summing node alone gives -60 dB in quadrature, which
       trim cannot remove.
     - major
     - Feedthrough budget split into -75 dB resistive and -66 dB capacitive; Cs under a vcm
       shield in the layout.
     - R10_RUN
   * - R11
     - The CI run was never totalled and exceeded two hours on two cores.
     - major
     - CPU table in the plan; a whole-circuit run of eight conversions is held to 5
       CPU-minutes.
     - R11_RUN
   * - S1
     - Forcing D1 to D4 to zero in test_hold does not amplify the residue in the code, because
       D5 to D10 keep their weights of 32 to 1.
     - major
     - test_hold runs thirteen multiply phases and forms the code from D5 to D14 with the weights
       512 to 1, so one code step is 1/16 LSB at the input.
     - S1_RUN
   * - S2
     - With Vref = 0.5 V a 1 Vppd input fills the range, so 3 mV of ota offset (12 mV at the
       input) clips the peaks.
     - major
     - vrefp and vrefn are 1.18 V and 0.62 V (Vref = 0.56 V, 1.094 mV a code); the DC levels
       include +-0.5 V.
     - S2_RUN
   * - S3
     - The eight levels at odd multiples of Vref/8 leave D4 to D10 at zero, so a converter with
       three decisions passes.
     - major
     - Eight uneven levels in which each of D4 to D10 takes -1, 0 and +1; the endpoint line is
       fitted against the input measured at each sampling instant.
     - S3_RUN
   * - S4
     - The CMFB had no clocking while idle, so leakage rails its control node and the first code
       after enable is wrong.
     - major
     - cm1 and cm2 run continuously outside reset, in track and with enable low.
     - S4_RUN
