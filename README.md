# Azurite

Azurite is a 10-bit, 500 kS/s cyclic ADC hard macro in SKY130. It sub-samples the 1 Vppd
differential output of an optical modulator driver, centred near 0.9 V, at tones up to 247 MHz,
so that the driver's nonlinearity can be measured and predistorted in the field. Its input is a
Wheatstone sampler: two cascaded bridges of res_high_po resistors and cross-coupled transmission
gates, whose gate level is regulated against a replica so that the hold-mode feedthrough of a
1 Vppd input is nulled at every corner, with a four-bit trim of the bridge resistor for what
remains. The macro runs from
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

The datasheet (`doc/datasheet.rst`) gives every row of the specification at every corner, with
its limit and source, the timing and the ports. The table below repeats the main rows. Every
figure in it comes from the `.ci/run` of 2026-12-22 on commit ba0042d in a fresh clone with an
empty HOME, which ended SIGNOFF PASS for signoff/azurite.toml, signoff/low_passives.toml and
signoff/sampler.toml, except the sfdr figures of the drawn sampler, which come from a copy of the
converter configuration with the sampler's layout (commit 376025f, before the ota change).

The transistor figures come from the schematic (transistors with junction areas, and the
sequencer's RTL through d_cosim). The sampler is drawn in Magic and passes its own sign-off on
the extracted layout (`signoff/sampler.toml`, figures in `doc/layout.rst`), but the converter
configuration still simulates its schematic, so its SIGNOFF PASS does not cover the drawn
sampler: in the converter the extracted sampler gives 49.1 dB of sfdr at ss_cold, under the
50 dB row, which stays open in `signoff/pending`. The feedthrough figures are for a 1 Vppd input
from 50 Ω a side at the code trimmed with that input. The null and the best code move with the
input amplitude and source, so a smaller input sees much more feedthrough. The model rows
compare the real-number model (`doc/model.rst`) with the transistors, and the flow rows come from
the routed sequencer (`doc/flow.rst`). `signoff/low_passives.toml` runs the ota's loop and the
noise estimate with the passives low at 1.62 V and 125 C (`doc/corners.rst`).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt, function: endpoint error of eight DC levels | 3 LSB | 0.84 | 0.99 | 1.48 | 1.50 |
| dc_mismatch: the same, five mismatch samples, reset trim | 3 LSB | 0.71 to 1.51 | | | |
| feedthrough_27c: 200 MHz hold feedthrough at 27 C after trim | -60 dB | -66.3 | -67.2 | -67.2 | -62.8 |
| feedthrough: the same at 1.62/1.98 V and -40/125 C, worst | -54 dB | -57.7 | -58.9 | -58.9 | -57.4 |
| sfdr: tracking, 246.948 MHz, through the hold transfer, drawn sampler (schematic) | 50 dB | 54.1 (68.1) | 54.2 (70.3) | 49.1, missed (61.9) | 52.4 (68.5) |
| ota_settling: worst full-scale multiply phase of one conversion | 40 ns | 23.2 | 31.9 | 23.4 | 20.1 |
| ota_gain: open-loop DC gain | 70 dB | 76.8 | 73.4 | 75.7 | 76.8 |
| ota_phase_margin, ota_cm_phase_margin | 60 deg | 68.4, 85.5 | 69.9, 84.9 | 72.2, 81.8 | 68.4, 85.7 |
| bridge_bias_phase_margin | 60 deg | 82.3 | 83.9 | 78.3 | 82.0 |
| startup: rails, bias, CMFB and vgh settled 6.2 us after the ramp starts | 1 | 1 | 1 | 1 | 1 |
| noise: input-referred, estimate from .noise plus kT/C | 400 uV | 317.4 | 369.6 | 276.3 | 281.0 |
| power: frame average of the analog part, each process at 1.8 V and 27 C | 2 mW | 0.73 | 0.72 | 0.72 | 0.75 |
| model_match: model codes against transistor codes, eight levels | 1 LSB | 1 | 1 | 1 | 1 |
| sndr (stretch): model, 246.948 MHz | 48 dB | 54.7 | 51.7 | 53.8 | 55.2 |
| logic_bench, logic_reset: failures around the model, unknown outputs after reset | 0 | 0, 0 | | | |
| flow_violations, setup_slack, hold_slack: routed sequencer, 5 % derate | 0, 0 ns, 0 ns | 0, 0.751, 0.232 | | | |

The routed sequencer draws an estimated 0.82 mW at the typical corner and 125 MHz (`make
flow-report`), which brings the converter to about 1.55 mW at tt. The three planted faults of
`signoff/azurite.toml` (the ota's cascode bias, the bridge_bias loop sign and a make before
release in the sequencer) and the layout fault of `signoff/sampler.toml` were all caught in
that run.

Crossed corners and mismatch runs outside CI are in `doc/corners.rst`.

The startup bench ramps vdd, ibias and clk from zero in 1 µs and releases reset 100 ns later.
Its start-up time runs from the start of the ramp until vboost is within 3 % of 1.85 V and vgh
within 10 mV of its final level, and by the end of the run the output common mode is within
50 mV of 0.9 V as well. The datasheet quotes 4.3 µs, which covers the slowest case.

| Corner | inputs at zero | inputs, vcm and references up before the ramp |
|---|---|---|
| tt | 4.24 µs | 3.60 µs |
| ss_hot | 4.18 µs | 3.48 µs |
| ss_cold | 3.73 µs | 3.29 µs |
| ff_cold | 4.18 µs | 3.67 µs |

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
`make model` compiles the real-number model (`model/`, Icarus), whose parameters the bench
`model` measures at each corner in the same run (`doc/model.rst`). `make flow` takes the
sequencer through the stock OpenROAD flow on sky130_fd_sc_hd and `make flow-report` prints its
violations, slacks and power (`doc/flow.rst`). `make logic` runs the sequencer's reset test in
Icarus; the bench `logic` runs it and then the sequencer's self-checking bench around the model.
`python3 doc/plots.py RUN_FOLDER "run"` draws the datasheet's model plots from the parameters of a
model bench run.

`make convert` took 3.6 minutes in a fresh clone with an empty HOME on an otherwise idle machine
(commit ba0042d). The `.ci/run` of 2026-12-22 on the same commit took 18.4 minutes on 8 cores
there, with the three configurations signed off side by side, and 120 CPU-minutes in all: dc_levels 35 over nine
runs, sfdr 30 over four, startup 10, ota_settle 5, power 4.5, and the model, feedthrough, flow
and the sampler's own configuration in the rest. Eight conversions at tt took 4.1 minutes in one
thread. CI's own run of commit 9be08ad on the same day took 52 minutes, with the converter's
rows at 2974 s against 1020 s here, so on a 2-core machine of that speed CI would not end within
its two hours; the CPU budgets stay open in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | top level and the sequencer's d_cosim wrapper |
| rtl/ | sequencer (SystemVerilog) and its Verilator wrapper |
| layout/ | the sampler layout script (Magic) and its picture |
| model/ | real-number SystemVerilog model, one module a block, around the sequencer's RTL |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and report reader |
| benches/ | ngspice benches and the measurements that read their waveforms |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | tests of the measurements, sequencer testbench, test inputs in tests/cases/ |
| doc/ | datasheet, design review, design failures, model, flow, sampler layout, review runs |
