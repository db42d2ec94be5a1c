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

RESULTS_TABLE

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
Verilator, Icarus Verilog, Yosys and the SKY130 kit under `$PDK_ROOT`, and the sign-off command
`signoff`. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed off. Until every
row is met, the last line is `SIGNOFF OPEN`, and the rows still open stand in `signoff/pending`
with their reasons.

On a fresh machine:

```
make convert    # netlists, sequencer, then the eight DC levels through the whole circuit at tt
make test       # measurement tests, sequencer testbench, then signoff run on each configuration
```

`make convert` prints the input at each sampling instant, the eight codes and the endpoint-line
error. `make test` installs the Python packages it uses. `.ci/run` installs what the machine
lacks and calls `make test`. `make review` runs the benches of the design review at every corner
and writes their figures to `doc/review_runs/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, one block a file |
| spice/ | top level and the sequencer's d_cosim wrapper |
| rtl/ | sequencer (SystemVerilog) and its Verilator wrapper |
| benches/ | ngspice benches and the measurements that read their waveforms |
| signoff/ | configuration, locked limits and the list of open items |
| tests/ | tests of the measurements, sequencer testbench, test inputs in tests/cases/ |
| doc/ | design review, design failures, review runs |
