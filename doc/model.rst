Real-number model
=================

The model in ``model/`` is SystemVerilog with real-valued voltages, one module a block, joined in
``azurite_model`` by the sequencer's own RTL (``rtl/sequencer.sv``, unchanged). It runs in Icarus
(``iverilog -g2012``, ``make model``). Every voltage in it is differential. Its parameters are
measured by the ``model`` bench at the corner it runs at, written to ``model.parameters`` in the
run folder and read by the model at start-up, in the same run. No parameter is typed in.

The input is given as a tone (offset, amplitude, frequency and phase of the driver's
differential voltage behind its 50 ohm), so that the sampler can take its value at any instant
without a fine time step. Noise comes from ``$dist_normal`` with the seed of ``+seed`` and is
switched on with ``+noise``.

Blocks and equations
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 50 34

   * - Module
     - Equations
     - Parameters and their source
   * - ``sampler``
     - Track: first-order response ``G / (1 + j f / f3db)``, HD2 growing with the amplitude and
       HD3 with its square. Sampling instant: ``bs`` falling plus the driver's delay, with kT/C
       noise of ``2 kT / Cs``. Hold: the top plates go to the residue of the two bridges,
       bridge 1 with ``r1(code, v)`` and ``r_sw1(v)`` at the level ``v`` on the pins, bridge 2
       with ``r(code)`` and ``r_sw`` at the input common mode. Each bridge's residue is
       ``(r_sw - r) / (r_sw + r)``, about ``(r_sw - r) / 2r``, and the two multiply through the
       dividers of ``r_iso`` and ``r2``. A tone takes the fundamental of that residue over its
       swing, plus a term that grows with frequency and does not follow the trim.
     - ``sampler_ac.sp`` (gain, f3db); a track transient of a 1 Vppd 246.948 MHz tone (HD2,
       HD3, delay from ``bs`` to the switch gate); hold-mode DC sweeps at -40, 27 and 125 C
       (``r``, ``r_sw``, ``r_iso``, ``r2``); one transient of ``benches/feedthrough.py``'s deck at
       the reset code (the term beside the bridges); a transient of the hold timing at four DC
       levels (what the timing adds to the static residue); ``Cs`` from the netlist's geometry
       at the corner's capacitor model.
   * - ``ota``
     - Sets A and B and the sampler's capacitor on the summing nodes. Every capacitor keeps its
       voltage while a plate floats. The island on the summing nodes keeps its charge while its
       members change, and ``sum(C (v_sum - u)) + C_in v_sum = Q`` with ``v_sum`` from the ota's
       DC transfer gives the output. The output settles to it with the loop's time constant, and
       each capture adds kT/C of both capacitors of a set and the ota's noise.
     - DC sweep of the ota with its common mode held (input for each output level);
       ``ota_loop.sp`` (crossover, ``tau = 1 / (2 pi f_c)``); ``ota_noise.sp`` (noise);
       ``Cs`` and ``Cf`` of the mdac from the netlist; ``C_in`` from the top level's wiring.
   * - ``ladder``
     - Taps as fractions of ``vrefp - vrefn``.
     - Operating point of the ladder with its comparators.
   * - ``comparator``
     - ``q = (out - threshold - offset) > 0`` at the rising edge of ``ck``.
     - A rising sweep of one 4 mV step a strobe around each threshold, with the ladder on the
       threshold inputs and a kit inverter on ``ck``.
   * - ``azurite_model``
     - The blocks and ``rtl/sequencer.sv``.
     - none
   * - ``model_tb``
     - DC levels from a file (``+levels``), a tone (``+tone``), or the production trim
       (``+trim``: ``test_hold`` with a tone at every trim code).
     -

The hold residue is nonlinear. At the reset code and 27 C, bridge 1's ``r_sw`` falls from 496
to 295 ohm between 0.02 and 0.43 V on the pins, while ``r`` stays within 2 %, so the bridges
balance at about 0.3 V and only on average over a 1 Vppd tone. At the common mode alone the
residue is -41 dB (an operating point at tt).

The bench
---------

``benches/model.py`` is the command bench ``model`` of ``signoff/azurite.toml``. It writes its
decks in the run folder with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, runs
``benches/dc_levels.sp`` through the same netlist for the transistors' codes of the eight DC
levels (``benches/endpoint.py`` reads them), and runs the model at the same inputs at the
sampling instants with the noise off. It prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``code_error_lsb``
     - largest difference between the model's and the transistors' codes at the eight levels
   * - ``sndr_db``
     - the model's SNDR of 64 coherent samples of 246.9453 MHz (31609 cycles), 1 Vppd, noise on
   * - ``ft_untrimmed_db``
     - the model's hold feedthrough of a 1 Vppd 200 MHz tone at the reset code, at the corner's
       temperature
   * - ``ft_trimmed_db``
     - the same at the code that the model's production trim keeps
   * - ``trim_code``, ``trimN_amplitude``
     - the trim: ``test_hold``, 24 conversions at each code of a tone 5/24 of the frame rate above
       200 MHz, at 27 C and the corner's supply; the amplitude of the tone in the codes

Runs and figures
----------------

Each row is the model bench at one corner in the clean-clone ``.ci/run`` of commit ba0042d. The codes, sndr_db and the ft figures are the model's, with the
parameters that the same run measured on the schematic netlists. The transistor codes and the
transient feedthrough in parentheses are the schematic's. The trim runs at 27 C, so ft_trimmed_db
at a hot or cold corner is the feedthrough there of the code kept at 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - code_error_lsb
     - Model / transistor codes at the eight levels
     - sndr_db
     - ft_untrimmed_db (transient at the reset code)
     - trim_code, ft_trimmed_db
     - CPU-seconds: blocks + model + whole circuit
   * - tt
     - 1
     - 53/54 971/970 131/132 859/859 291/291 745/745 477/477 554/554
     - 54.67
     - -65.79 (-65.88)
     - 15, -73.28
     - 35 + 9 + 222
   * - ss_hot
     - 1
     - 53/54 970/969 131/132 859/858 291/291 745/745 477/477 554/554
     - 51.68
     - -70.92 (-70.97)
     - 3, -62.01
     - 36 + 9 + 209
   * - ss_cold
     - 1
     - 55/56 968/968 132/133 858/858 291/291 745/745 477/477 554/554
     - 53.78
     - -52.84 (-52.86)
     - 9, -57.04
     - 39 + 9 + 204
   * - ff_cold
     - 1
     - 53/54 971/970 131/131 859/859 291/292 744/744 477/477 554/553
     - 55.23
     - -58.93 (-59.01)
     - 11, -56.70
     - 45 + 9 + 254

The CPU time is that of the run's own processes, with eight runs side by side on an otherwise
idle machine. The block runs and the model together take 44 to 54 CPU-seconds, against the
2 CPU-minutes planned, and the whole-circuit run 3.4 to 4.2 CPU-minutes. The same bench took 84
to 110 CPU-seconds and 10.0 to 11.9 CPU-minutes in the clean-clone ``.ci/run`` of commit
3f39d3a on a slower machine. There, among the block runs, the bridges' hold-mode
sweeps with the feedthrough transient took about 32 s, the hold-timing transient 23 s, the ota
benches 20 s, the comparator sweep 9 s and the sampler's track runs 7 s, and the trim on the model
took about 12 s of the model's time.

Known limits
------------

The model's feedthrough against the trim code does not follow the transistors. The deck of
``benches/feedthrough.py`` with one rig for each of the sixteen codes, run once by hand at tt,
1.8 V and 27 C with the search's vboost source, gives its least feedthrough at code 1 (-66.13 dB) and -65.23 dB at code 15, where the model gives
-73.3 dB and keeps code 15 (schematic). In the transient the quadrature part moves from -7.8e-4
at code 8 to +4.7e-4 at code 7 and the in-phase part never changes sign, so the bridges' own
delays at 200 MHz set the code dependence, which DC operating points cannot give. The model's
figure matches the transient at the reset code, where its extra term is measured.

The model's hold transfer is about 0.2 % above the transistors' at the full-scale levels at
tt: from -0.4995 to +0.4995 V its codes run from 53 to 971 against the transistors' 54 to 970
(the model bench in the clean-clone ``.ci/run`` of commit ba0042d). The capacitor ratio
(``Cs`` of 600.25 fF against 596.34 fF of set A), the ota's DC transfer and the residue in the
hold timing are in the model, and the difference is not explained yet. It gives 1 LSB of
``code_error_lsb`` at every corner, the specification's limit.

The bench feeds the eight levels as the pins saw them at the sampling instants. At DC the pins
sit 0.05 % below the driver's voltage, because the bulk resistors load it, and the model's track
gain from ``sampler_ac.sp`` carries the same 0.05 %, so the model holds these levels 0.05 % low.

The model has no slewing, no kick-back of the comparators and no mismatch.
