# poicyc

poicyc is a 10-bit, 1 MS/s cyclic ADC for the column readout of CMOS image
sensors, on IHP SG13G2 lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). One
fully differential 1.5-bit stage is used nine times per conversion, and the
sequencer adds the nine decisions with RSD correction. Interstage gain is set
by one trimmed feedback capacitor (7 bits of 0.025 %), and a forced-decision
test mode lets a production tester find the trim code. Every analog block is
a hand-written SPICE subcircuit for ngspice, and the sequencer is
synthesisable SystemVerilog that runs in Icarus through ngspice's d_cosim in
the transistor simulations.

## Block diagram

```
        inp/inn --[boot_switch x2]--+            trim[6:0] (static)
                                    v                 v
 vrefp -+------------------> +----------------------------+     outp/outn
 vrefn -+                    | mdac: C1+trim, C2, C3,     |--+------------+
 vcm   -+                    | switches, top/bottom plates|  |            |
 vcmi  -+                    +----------+-------^---------+  |            |
                                  sum p/n|       |out p/n     |            |
                                        v       |            v            v
 ibias -------------------------> [ ota: folded cascode, 2 boosters, SC CMFB ]
                                                         [ref_ladder]-> [comparator x2]
                                                                          | hi, lo
 clk, rst_n, start, en,     +----------------------+  phase types, d      |
 force_en, force_cycle,  -->| sequencer (SV, RSD)  |--------> [phase_gen]-> switch drives
 force_d                    +----------+-----------+<---------------------+
                                       v
                                 data[9:0], valid
```

## Results

RESULTS_TABLE

## Use

Two commands set up and run the project on a machine with the chip tools
(ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT,
Python 3 with NumPy and pytest, and `signoff`):

    make demo     # a few conversions at typical on transistors, printing input and code
    make test     # what CI runs: RTL test, Python tests, then signoff run on signoff/poicyc.toml

`.ci/run` installs the Python packages and calls `make test`. Other targets are
`make sim BENCH=name CORNER=tt` for one bench at one corner,
`make boot-stress` and `make first-conversion`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines
(`signoff help`). `signoff run signoff/poicyc.toml` runs every bench at the
corners of the locked limits in signoff/poicyc.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which CI prints; each row there gives its reason and best
figure.

## Files

The folders of the project are listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | one block a file; stage.spice and poicyc.spice above them; sequencer.spice, the d_cosim wrapper |
| rtl/ | sequencer SystemVerilog |
| bench/ | ngspice decks and bench commands |
| python/poicyc/ | measurement code, with tests in python/tests/ |
| tests/ | RTL test, planted faults |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table, design notes |
