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

The figures below are to come from the clean-clone CI run of this commit
(`.ci/run`, which runs `signoff run` on signoff/poicyc.toml and
signoff/ota.toml), with fixed mismatch seeds. The OTA is the drawn core after
extraction (capacitance only) in every bench; the other blocks are
schematics. Each figure is the worst over the corners or samples that the row
names. Rows of the real-number model and the sequencer flow are not built
yet, and every unmet row is listed in signoff/pending with its reason.

The table of this release follows from that run.

## Use

Two commands set up and run the project on a machine with the chip tools
(ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT,
KLayout's Python module in $PYTHON_EXE, Python 3 with NumPy and pytest, and
`signoff`):

    make demo     # six conversions at typical on transistors, printing input and code
    make test     # what CI runs: RTL test, Python tests, then signoff on both configurations

`.ci/run` installs the Python packages and calls `make test`. Other targets
are `make sim BENCH=name CORNER=tt` for one bench at one corner,
`make layout` (the drawn OTA core in build/layout/ota.gds, and Magic's
extraction of it with parallel fingers merged in build/layout/ota_merged.spice,
which the converter benches simulate), `make layout-png`
(doc/ota_layout.png from it), and the runs outside the rows: `make
boot-stress`, `make first-conversion`, `make idle-conversion`, `make
residue-probe` and `make phase-gen`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the chip machines
(`signoff help`). `signoff run signoff/poicyc.toml` runs every bench at the
corners of the locked limits in signoff/poicyc.limits.toml and holds each
figure to the specification. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in signoff/pending, which CI prints; each row there gives its reason and best
figure. The drawn OTA is also judged alone by `signoff run signoff/ota.toml`
(`make signoff-ota`) on DRC, LVS and its extracted gain; both sign-off targets
build the layout first.

## Files

The folders of the project are listed in the following table.

| Folder | Contents |
|---|---|
| spice/ | one block a file; stage.spice and poicyc.spice above them; sequencer.spice, the d_cosim wrapper |
| rtl/ | sequencer SystemVerilog |
| bench/ | ngspice decks and bench commands |
| python/poicyc/ | measurement code, with tests in python/tests/ |
| layout/ | OTA layout script, the finger merge of its extraction, and the script that draws its picture |
| tests/ | RTL test, planted faults |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table, design notes, OTA layout |
