Azurite datasheet
=================

Azurite is a 10-bit, 500 kS/s cyclic analog-to-digital converter hard macro in SKY130. It
sub-samples the 1 Vppd differential output of an optical modulator driver, centred near 0.9 V,
at tones up to 247 MHz, so that the driver's nonlinearity can be measured and predistorted in
the field. The macro runs from one supply of 1.62 to 1.98 V between -40 and 125 C.

The input is a Wheatstone sampler. In track, the signal reaches the 600 fF sampling capacitors
through resistors only. At the sampling instant the bottom plates open, two cascaded bridges of
res_high_po resistors and cross-coupled transmission gates close, and the top plates are pulled
to the input common mode, so a 1 Vppd input that keeps arriving during the hold is nulled twice. The
gate level of the bridges (vgh) is regulated against a replica, and a four-bit trim of the
bridge resistor removes what the replica leaves. The sampled charge moves onto capacitor set A
around a fully differential folded-cascode ota, and nine multiply phases with 1.5-bit decisions
at ±Vref/4 follow. A synthesised sequencer drives every switch and adds the redundant decisions
into the code.

::

                res_high_po        bridge 1          bridge 2
     inp ──┬── R_iso ──●── r ──●── R_2 ──●── r ──●── Cs ──┬── sump ──┐
           │           ╳ cross TGs       ╳ cross TGs      │          │  ota  ├─ outp/outn ─┬─ mdac sets A and B
     inn ──┴── R_iso ──●── r ──●── R_2 ──●── r ──●── Cs ──┴── sumn ──┘  SC CMFB          ├─ comparator high (+Vref/4)
            trim[3:0] sets r in both bridges    vgh ◄── bridge_bias ◄── vboost            └─ comparator low (-Vref/4)
                                                                         ▲                         │
     sequencer pump ──► boost (compared with vcm) ───────────────────────┘                         │
     clk, rst_n, enable, test_hold ──► sequencer ◄── decisions ─────────────────────────────────────┘
                                         │ phases to every switch driver
                                         └──► code[9:0], valid
     ibias ──► bias mirror ──► ota, bridge_bias, boost

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function and level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, analog and logic
   * - inp, inn
     - input
     - differential input, full scale ±Vref (1.12 Vppd), common mode 0.9 V ± 0.1 V
   * - vcm
     - input
     - 0.9 V, common mode of the core and reference of the boost
   * - vrefp, vrefn
     - input
     - 1.18 V and 0.62 V, so Vref = 0.56 V, decoupled on the board
   * - ibias
     - input
     - 10 µA sunk by the bias mirror
   * - clk
     - input
     - 125 MHz, 250 periods a conversion
   * - rst_n
     - input
     - asynchronous reset, active low
   * - enable
     - input
     - free-running conversions while high, sampled at each frame start
   * - test_hold
     - input
     - keeps the bridges closed through the frame, forces D1 to D4 to zero and forms the code
       from D5 to D14, so the held residue reaches the code amplified 16 times
   * - trim[3:0]
     - input
     - static code of the bridge resistor r, two's complement, 0 at mid-range
   * - code[9:0]
     - output
     - offset binary, 512 at zero input, one code is Vref/512 = 1.094 mV
   * - valid
     - output
     - high for one clk period at the end of every conversion

Timing
------

A frame is 250 clk periods (2 µs at 125 MHz). Period 0 starts at the sampling instant, the clk
edge at which the sequencer lowers bs and the bottom plates of Cs open. Track takes the 150
periods before it. The hold transfer and each of the nine multiply phases take 8 periods, with
the comparator strobe ck at period 10 and every 8 periods after it. The code of a conversion
is valid in period 84 after its sampling instant (period 116 in test_hold), so the latency is
84 clk periods. The first sampling instant comes 150 periods after rst_n rises.

The macro is started when vboost is within 3 % of 1.85 V and vgh within 10 mV of its final
level. From a supply, bias and clock ramp of 1 µs from zero, that takes at most 4.24 µs over the
four corners (startup bench, schematic, the clean-clone .ci/run of commit ba0042d),
so conversions are valid from 4.3 µs after the ramp starts.

The table gives the periods of a frame in which each internal control is high. cm1 and cm2
exchange their spans from one frame to the next, and both stay low for one period after each
strobe. eq is high for the first half of its period only.

.. include:: controls.rst

Production trim
---------------

The trim code is chosen at production test with test_hold high, so that the sampler stays in
hold and the residue of the bridges reaches the code amplified 16 times. A 200 MHz tone of
1 Vppd is driven from 50 Ω a side, the amplitude and source that the macro sees in use and that
the sign-off runs apply. trim[3:0] is stepped at 27 C, and the code kept is the one whose
captured 200 MHz residue has the least amplitude. The amplitude is read from captures at two
tone phases a quarter period apart, or from a tone slightly off 200 MHz, so that the
converter's offset drops out too. A frame is exactly 400 periods of a 200 MHz tone, so every
conversion captures the same tone phase. A capture at one phase alone can keep a code that
misses feedthrough_27c, as was seen on the drawn sampler at tt, 27 C and 1.8 V.

The null and the best code move with the input amplitude and source, so the trim holds for the
1 Vppd input it was made with, and a smaller input sees much more feedthrough. In the sign-off
runs the feedthrough bench searches the codes on the sampler's transistors at 1.8 V and 27 C
for each process corner, with the same input. The search on the model (a make target) is not
provided, because the model's feedthrough does not follow the transistors' across the trim codes
(``signoff/pending``).

Specifications
--------------

.. include:: figures.rst

The table's figures come from the clean-clone ``.ci/run`` of commit ba0042d, which ended
SIGNOFF PASS for each configuration. Every transistor figure but the sfdr row's first figures
comes from the schematic, with the sampler's schematic in the converter, so that SIGNOFF PASS
does not cover the drawn sampler. The sfdr row gives first the drawn sampler in the converter
(extracted, from a copy of the converter configuration with the sampler's layout, commit
376025f, before the ota change) and the schematic in parentheses. The drawn sampler misses the
row at ss_cold, which stays open (``doc/layout.rst``, ``signoff/pending``). The feedthrough
figures are for a 1 Vppd input from 50 Ω a side at the code trimmed with that input. The null
and the best code move with the input amplitude and source, so a smaller input sees much more
feedthrough. model_match, sndr, ft_untrimmed and ft_trimmed compare the real-number model with
the transistors, and the flow rows come from the routed sequencer.

The noise figure is an estimate from ``.noise`` around the hold-transfer operating point plus
the kT/C of each sampling capacitor at its weight, because ngspice has no periodic noise
analysis and its devices are silent in transient. The power row covers the transistors of the
analog blocks over a frame, with the boost in regulation. The routed sequencer adds an estimated 0.82 mW at the typical corner
and 125 MHz (``doc/flow.rst``), so the converter draws about 1.55 mW at tt.

Curves
------

The model curves below come from the real-number model (``doc/model.rst``) with the block
parameters that the model bench measured at tt in the run named on each plot, drawn by
``doc/plots.py``. The model's codes match the transistors' within the model_match figure of the
table above.

.. figure:: model_spectrum.png

   Output spectrum of a 1 Vppd 246.948 MHz input (model, with kT/C and ota noise).

.. figure:: model_dnl_inl.png

   DNL and INL from the code transitions of a slow ramp (model, noise off). The ramp's step of
   0.13 LSB sets the resolution of the DNL.

.. figure:: model_feedthrough_trim.png

   Hold feedthrough of a 1 Vppd 200 MHz input at 27 C against the trim code (model). The model's
   feedthrough does not follow the transistors' across the codes (``doc/model.rst``), so the
   curve is the model's estimate only. The extracted sampler's curve is not drawn.

.. figure:: sampler_layout.png

   The drawn sampler core (``layout/sampler.py``, rendered by ``make picture``).
