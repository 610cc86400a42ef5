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

The figures below come from one `signoff run signoff/poicyc.toml` on a clean
clone of commit 10a1863 (schematic netlists, fixed mismatch seeds), unless the
row says otherwise. Each is the worst over the corners or samples that the
row names. Rows of the real-number model and the sequencer flow are not built
yet, and every unmet row is listed in signoff/pending with its reason.

| Row | Limit | Figure | Where | State |
|---|---|---|---|---|
| OTA DC gain at output common mode | >= 80 dB | 83.8 dB | slow | met |
| Residue loop phase margin, hold/transfer/amplify, codes 0/64/127 | >= 55 deg | 60.8 deg | slow_cold | met |
| CMFB loop phase margin | >= 55 deg | 92.3 deg | fast | met |
| Gain-boost loops phase margin | >= 55 deg | 61.6 deg | slow_cold | met |
| OTA start-up after supply ramp and en | <= 1.0 us | 0.70 us | slow_cold | met |
| Comparator threshold error, 8 mismatch samples | <= 60 mV | 15.3 mV | tt | met (bench as committed; see below) |
| Residue error 35 ns after a 1 V step | <= 0.5 mV | 5.40 mV | slow | pending |
| Interstage gain error after trim, 8 samples | +-0.025 % | 0.204 % | tt | pending |
| Power, bench references excluded | <= 1.5 mW | 0.650 mW | tt | met |
| Code error, six DC conversions, offset removed | <= 1.0 LSB | 0.74 LSB | tt | met |
| Code error, five DC conversions, offset removed | <= 2.0 LSB | 0.63 LSB | tt, slow; slow_cold has no operating point | pending |

OTA power is 0.612 mW at tt (ota_ac). In that run the post-processing of
adc_typical stopped on the column names of its table; the 0.74 LSB above is
bench/adc_codes.py run afterwards on the table that the run wrote, with the
reader since mended. The six conversions gave codes 57, 234, 423, 617, 807 and
962 for -443.7, -271.3, -86.9, 102.1, 287.7 and 438.9 mV. The comparator row of that run used an
earlier comparator deck in which two samples found no trip point; the deck as
committed sets its own reltol, and `signoff sim` on it gave 3.1 to 15.3 mV over
the same eight samples. The new phase_gen rows (reset margin, non-overlap gap)
were run with `signoff sim` at the four corners, not in that run: reset margin
0.81 ns (fast), gap 0.506 to 1.885 ns.

In the run on 10a1863 the benches took about 70 minutes on 8 cores, shared
with other simulations, and the run was stopped before its verdict while
adc_typical repeated its transient in batch mode (since mended with quit in
the decks). The faults check was not reached in that run. The slowest benches are
gain_trim (about 2,100 CPU seconds a sample), adc_agree (about 2,000 CPU
seconds a corner, both transients counted) and adc_typical (about 2,400 CPU
seconds for its first transient), far above the
180 CPU-minute budget of the plan. The phase generator's 336 kit transistors
are about half of every converter simulation.

## Use

Two commands set up and run the project on a machine with the chip tools
(ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT,
KLayout's Python module in $PYTHON_EXE, Python 3 with NumPy and pytest, and
`signoff`):

    make demo     # six conversions at typical on transistors, printing input and code
    make test     # what CI runs: RTL test, Python tests, then signoff on both configurations

`.ci/run` installs the Python packages and calls `make test`. Other targets
are `make sim BENCH=name CORNER=tt` for one bench at one corner,
`make layout` (the drawn OTA core in build/layout/ota.gds), `make layout-png`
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
| layout/ | OTA layout script and the script that draws its picture |
| tests/ | RTL test, planted faults |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | design review table, design notes, OTA layout |
