# Azurite

Azurite is a 10-bit, 500 kS/s cyclic ADC hard macro in SKY130. It sub-samples the 1 Vppd
differential output of an optical modulator driver, centred near 0.9 V, at tones up to 247 MHz,
so that the driver's nonlinearity can be measured and predistorted in the field. Its input is a
Wheatstone sampler: two cascaded bridges of res_high_po resistors and cross-coupled transmission
gates, whose gate level is regulated against a replica so that hold-mode feedthrough is nulled at
every corner, with a four-bit trim of the bridge resistor for what remains. The macro runs from
one supply of 1.62 to 1.98 V between -40 and 125 C.

```
            res_high_po        bridge 1          bridge 2
 inp ──┬── R_iso ──●── r ──●── R_2 ──●── r ──●── Cs ──┬── sump ──┐
       │           ╳ cross TGs       ╳ cross TGs      │          │  ota  ├─ outp/outn ─┬─ mdac sets A and B
 inn ──┴── R_iso ──●── r ──●── R_2 ──●── r ──●── Cs ──┴── sumn ──┘  SC CMFB          ├─ comparator high (+Vref/4)
        trim[3:0] sets r in both bridges    vgh ◄── bridge_bias ◄── vboost            └─ comparator low (-Vref/4)
                                                                     ▲                         │
 sequencer pump ──► boost (compared with vcm) ───────────────────────┘                         │
 clk, rst_n, enable, test_hold ──► sequencer (SystemVerilog) ◄── decisions ─────────────────────┘
                                     │ phases to every switch driver
                                     └──► code[9:0], valid
 ibias ──► bias mirror ──► ota, bridge_bias, boost
```

The sampler tracks through resistors only. At the sampling instant the bottom plates of its
600 fF capacitors open, the bridges close and pull the top plates to the input common mode, and
the sampled charge moves onto set A of the MDAC around the ota. Nine multiply phases with
decisions at ±Vref/4 follow, and the sequencer adds the redundant decisions into the code.

## Results

All figures come from the schematic (transistors with junction areas, and the sequencer's RTL
through d_cosim). The sampler is drawn in Magic and passes its own sign-off on the extracted
layout (`signoff/sampler.toml`, figures in `doc/layout.rst`), but the converter configuration
still simulates its schematic, because the extracted sampler misses sfdr in the converter
(`signoff/pending`). The schematic sampler has lost its wire estimates to the layout's LVS.

The `.ci/run` of 2026-12-21 on commit 313edad, whose design files equal the present ones, passed
every row that is met below and failed dc_mismatch, so **CI fails on dc_mismatch** until the
sampler's transfer error under mismatch is mended (`doc/design_failures.rst`). The figures of
each row name their run in the last column.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|---|
| function_tt, function: endpoint error of eight DC levels | 3 LSB | 0.52 | 0.99 | 2.07 | 1.50 | .ci/run, 313edad |
| dc_mismatch: the same, five mismatch samples, reset trim | 3 LSB | 0.71 to **3.48** (fails in sample 4) | | | | .ci/run, 313edad |
| feedthrough_27c: 200 MHz hold feedthrough at 27 C after trim | -60 dB | -66.0 | -67.7 | -67.7 | -62.8 | signoff sim feedthrough, 3fa321a |
| feedthrough: the same at 1.62/1.98 V and -40/125 C | -54 dB | -56.8 | -59.4 | -59.4 | -56.5 | signoff sim feedthrough, 3fa321a |
| sfdr: tracking, 246.948 MHz, through the hold transfer | 50 dB | 65.4 | 71.8 | 65.1 | 67.5 | .ci/run, 313edad |
| ota_settling: worst full-scale multiply phase of one conversion | 40 ns | 23.9 | 25.3 | 24.8 | 18.5 | signoff sim ota_settle, ae3327a |
| ota_gain: open-loop DC gain | 70 dB | 74.8 | 72.2 | 75.7 | 74.6 | signoff sim ota_loop, ae3327a |
| ota_phase_margin, ota_cm_phase_margin | 60 deg | 65.8, 85.6 | 67.4, 84.9 | 70.0, 81.8 | 65.9, 85.8 | signoff sim ota_loop, ae3327a |
| bridge_bias_phase_margin | 60 deg | 82.3 | 83.9 | 78.3 | 82.0 | signoff sim bridge_bias_loop, 3b357fc |
| startup: rails, bias, CMFB and vgh settled 6.2 us after the ramp starts | 1 | 1 | 1 | 1 | 1 | signoff sim startup, 3b357fc |
| noise: input-referred, estimate from .noise plus kT/C | 400 uV | 331.0 | 388.7 | 292.4 | 291.5 | .ci/run, d58e174 (stopped) |
| power: frame average at 1.8 V and 27 C | 2 mW | 0.70 | 0.69 | 0.69 | 0.69 | signoff sim power, 3fa321a |
| logic_reset: unknown sequencer outputs after reset (Icarus) | 0 | 0 | | | | .ci/run, 313edad |
| model_match, sndr, ft_untrimmed, ft_trimmed (model) | | | | | | model not built |
| logic_bench, flow_violations, setup_slack, hold_slack | | | | | | not built |

The rows from `signoff sim` runs on the commits named were met again in the `.ci/run` of
313edad, which kept no figures for them. The noise bench does not depend on the summing-node
short that d58e174 withdrew for a test. Crossed corners and mismatch runs outside CI are in
`doc/corners.rst`.

The startup bench ramps vdd, ibias and clk from zero in 1 µs and releases reset 100 ns later.
Its start-up time runs from the start of the ramp until vboost is within 3 % of 1.85 V and vgh
within 10 mV of its final level, and by the end of the run the output common mode is within
50 mV of 0.9 V as well. The datasheet will quote 5.6 µs, which covers the slowest case
(`signoff sim startup` at each corner, commit 3b357fc).

| Corner | inputs at zero | inputs, vcm and references up before the ramp |
|---|---|---|
| tt | 3.99 µs | 3.16 µs |
| ss_hot | 3.80 µs | 3.35 µs |
| ss_cold | 5.54 µs | 5.03 µs |
| ff_cold | 4.45 µs | 3.60 µs |

The whole-circuit runs exclude the sequencer's own power, which the flow will estimate. The
datasheet and the model rows are not written yet, and `signoff/pending` lists them with every
open figure.


## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, analog and logic |
| inp, inn | input | differential input, 1 Vppd nominal, common mode 0.9 V ± 0.1 V |
| vcm | input | 0.9 V, common mode of the core and reference of the boost |
| vrefp, vrefn | input | 1.18 V and 0.62 V, so Vref = 0.56 V and one code is 1.094 mV |
| ibias | input | 10 µA sunk by the bias mirror |
| clk | input | 125 MHz, 250 periods a conversion |
| rst_n | input | asynchronous reset, active low |
| enable | input | free-running conversions while high, sampled at each frame start |
| test_hold | input | holds the sampler, forces D1 to D4 to zero and forms the code from D5 to D14 |
| trim[3:0] | input | static code of the bridge resistor r, two's complement, 0 at mid-range |
| code[9:0] | output | offset binary, 512 at zero input |
| valid | output | high for one clk period at the end of every conversion |

The first sampling instant comes 150 clk periods after rst_n rises. A conversion's code is
valid 84 periods after its sampling instant (116 in test_hold).

## Running it

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE, xschem,
Verilator, Icarus Verilog, Yosys, Magic, the SKY130 kit under `$PDK_ROOT`, and the sign-off command
`signoff`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. Until every
row is met, the last line is `SIGNOFF OPEN`, and the rows still open stand in `signoff/pending`
with their reasons.

On a fresh machine:

```
make convert    # netlists, sequencer, sampler layout, then the eight DC levels at tt
make test       # measurement tests, sequencer testbench, then signoff run on each configuration
```

`make convert` prints the input at each sampling instant, the eight codes and the endpoint-line
error. `make test` installs the Python packages it uses. `.ci/run` installs what the machine
lacks and calls `make test`. `make review` runs the benches of the design review at every corner
and writes their figures to `doc/review_runs/`. Two more targets run once, outside CI, and
commit their results: `make crossed` runs each block's shortest bench at the crossed corners of
`mk/crossed.toml` (sf and fs, ff hot at 1.62 V, ss and ff with the passives on the other side)
into `doc/crossed/`, and `make mismatch` runs feedthrough, each sample after its own trim
search, and the comparator bench for five mismatch samples at tt into `doc/mismatch/`.
`make layout` draws and extracts the sampler, and `make picture` renders `doc/sampler_layout.png`.

`make convert` took 14.5 minutes at tt beside other runs (commit bdd5121). The `.ci/run` of 2026-12-21 on commit 313edad took
42.4 minutes on 8 cores and 312 CPU-minutes in all, so a 2-core machine would need about
2.6 hours against CI's 2. Both budgets are missed and stand in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | top level and the sequencer's d_cosim wrapper |
| rtl/ | sequencer (SystemVerilog) and its Verilator wrapper |
| layout/ | the sampler layout script (Magic) and its picture |
| benches/ | ngspice benches and the measurements that read their waveforms |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | tests of the measurements, sequencer testbench, test inputs in tests/cases/ |
| doc/ | design review, design failures, sampler layout, review runs |
