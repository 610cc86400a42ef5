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

The figures below come from the clean-clone CI run of commit bd42776
(`.ci/run`, which runs `signoff run` on signoff/poicyc.toml and
signoff/ota.toml), with fixed mismatch seeds; the clean-clone CI run of
e74b88f, which changed only documents and the locked limits' copy, gave the
same figures in every row of the table. The OTA is the drawn core with
matched halves (design note 3.1.1), extracted by Magic (capacitance only), in
every bench: signoff/ota.toml simulates Magic's netlist as it is, and
signoff/poicyc.toml the same netlist with identical parallel fingers merged
(design note 2.22). The other blocks are schematics. Model figures come from
the real-number model with parameters from block runs at the same corner
(datasheet section 8). Each figure is the worst over the corners or samples
that the row names. Verdicts: SIGNOFF OPEN for poicyc (the one row that
fails is in signoff/pending), SIGNOFF PASS for the drawn OTA alone. The
datasheet (doc/datasheet.rst) gives the same table with each row's source.

| Row | Limit | Figure | Where | Source | State |
|---|---|---|---|---|---|
| OTA DC gain at output common mode | >= 80 dB | 86.25 dB | slow | extracted | met |
| OTA DC gain, fast devices at 1.08 V and 85 C (project row) | >= 80 dB | 82.94 dB | fast | extracted | met |
| Residue loop phase margin | >= 55 deg | 60.76 deg | slow_cold | extracted | met |
| CMFB loop phase margin | >= 55 deg | 91.28 deg | fast | extracted | met |
| Gain-boost loops phase margin | >= 55 deg | 60.69 deg | slow_cold | extracted | met |
| OTA start-up after supply ramp and en | <= 1.0 us | 0.80 us | slow_cold | extracted | met |
| Residue error 35 ns after a 1 V step | <= 0.5 mV | 0.025 mV | slow | extracted | met |
| Residue error 23 ns after a 1 V step (stretch) | <= 0.5 mV | 7.11 mV | slow | extracted | missed, stretch |
| Gain error after trim, 8 samples | +-0.025 % | -0.059 % | tt, sample 3 | extracted | pending (F1) |
| Sampling gain spread, 8 samples (project row) | <= 0.2 % | 0.011 % | tt, sample 6 | extracted | met |
| Comparator threshold error, 8 samples | <= 60 mV | 15.30 mV | tt, sample 1 | schematic | met |
| Comparator threshold spread, 8 samples (project row) | <= 60 mV | 22.81 mV | tt, sample 1 | schematic | met |
| Phase generator reset margin (project row) | >= 0.5 ns | 0.652 ns | fast | schematic | met |
| Phase generator least gap (project row) | >= 0.5 ns | 0.530 ns | fast | schematic | met |
| Phase generator largest gap (project row) | <= 2.0 ns | 1.891 ns | slow | schematic | met |
| CMFB clocks least gap (project row) | >= 0.5 ns | 0.700 ns | fast | schematic | met |
| CMFB clocks largest gap (project row) | <= 2.0 ns | 1.692 ns | slow | schematic | met |
| Power, bench references excluded | <= 1.5 mW | 0.658 mW | tt | extracted | met |
| Code error, six DC conversions, offset removed | <= 1.0 LSB | 0.827 LSB | tt | extracted | met |
| Code error, five DC conversions, offset removed | <= 2.0 LSB | 0.718 LSB | slow_cold | extracted | met |
| Model against transistors, five DC conversions | <= 1 LSB | 1 LSB | tt, slow, slow_cold | model, extracted | met |
| DNL after trim, code found at tt held | <= 0.5 LSB | 0.498 LSB | fast | model | met |
| DNL after trim at tt (project row) | <= 0.5 LSB | 0.378 LSB | tt | model | met |
| ENOB after trim | >= 9.0 bit | 9.06 bit | fast | model | met |
| SNDR after trim (stretch) | >= 58 dB | 56.33 dB | fast | model | missed, stretch |
| Sequencer bench failures | 0 | 0 | - | model and RTL | met |
| Sequencer bench checks | >= 1000 | 9,912 | - | model and RTL | met |
| Sequencer setup slack, slow, 5 % derate | >= 0 ns | 18.04 ns | slow | routed | met |
| Sequencer hold slack, fast, 5 % derate | >= 0 ns | 0.103 ns | fast | routed | met |
| Sequencer route DRC violations | 0 | 0 | - | routed | met |
| Sequencer antenna violations | 0 | 0 | - | routed | met |

The six conversions at tt gave codes 57, 234, 423, 617, 807 and 962 for
-443.6, -271.3, -86.9, 102.1, 287.6 and 438.8 mV, and the five at each corner
codes 131, 350, 524, 701 and 943 for -371.5, -158.1, 11.3, 183.9 and 420.6 mV.
The model gave the same codes but one, a code lower, at tt, slow and
slow_cold, and all five at fast. The forced-decision search on the tt model
finds trim code 60, and with it held the DNL with the comparator pair at
-30/+30 mV is 0.38, 0.28, 0.46 and 0.50 LSB at tt, slow, slow_cold and fast,
and ENOB 9.30, 9.29, 9.30 and 9.06 bit; the noise estimate referred to the
input is 0.32 to 0.43 mV (design note 5.3). The gain row's search ends within
-0.012 to +0.011 % in all eight samples on the CMFB clock parity that it
searches, but the other parity, which a conversion may meet as well, gives
-0.059 to +0.056 % (design note 3.1.1). The four planted faults (OTA cascode
on the static bias, OTA layout input well, the trim's largest group on bit
5, and the sequencer's forced cycle counted from zero) were each caught. The
sequencer draws 64.7 uW at 20 MHz (flow's power report at typical).

The clean-clone CI run of e74b88f, on 8 cores with nothing else running,
took 2,230 s of wall time and 235.4 CPU-minutes (user 14,047 s and system
66 s, /usr/bin/time around `.ci/run`). That is over the 150 CPU-minutes aimed
at and over the 200 CPU-minute budget of the design review, and about 118
minutes on 2 cores, close to the 120-minute limit on CI. The same work took
191.6 CPU-minutes (1,819 s) in the clean-clone run of bd42776 in an earlier
session; the sign-off's cost is not yet cut. The benches' own CPU seconds in
the run of e74b88f (their cpu_s lines) were:

| Bench | Runs | CPU seconds | Longest run |
|---|---|---|---|
| gain_trim | 8 samples | 5,107 | 748 |
| adc_agree | 4 corners | 4,562 | 1,239 |
| adc_typical | 1 | 1,220 | 1,220 |
| adc_model | 4 corners | 682 | 205 |
| comparator | 8 samples | 505 | 78 |
| phase_gen | 4 corners | 356 | 93 |
| ota_loop | 4 corners | 278 | 77 |
| residue_settle | 2 corners | 250 | 126 |
| ota_startup | 4 corners | 186 | 54 |
| seq_flow | 1 | 139 | 139 |
| ota_ac | 5 runs | 84 | 30 |
| seq_bench | 1 | 2 | 2 |

The rest (the RTL test, the Python tests, the layout, DRC, LVS, extraction,
the planted faults and signoff/ota.toml) took about 740 CPU seconds.

## Use

Two commands set up and run the project on a machine with the chip tools
(ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT,
KLayout's Python module in $PYTHON_EXE, OpenROAD, Yosys and
OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with NumPy and pytest, and
`signoff`):

    make demo     # one conversion at typical on transistors (about 6 CPU-minutes), printing input and code
    make test     # what CI runs: RTL test, Python tests, then signoff on both configurations

`.ci/run` installs the Python packages and calls `make test`. Other targets
are `make sim BENCH=name CORNER=tt` for one bench at one corner,
`make layout` (the drawn OTA core in build/layout/ota.gds, and Magic's
extraction of it with parallel fingers merged in build/layout/ota_merged.spice,
which the converter benches simulate), `make layout-png`
(doc/ota_layout.png from it), and the runs outside the rows: `make
boot-stress`, `make first-conversion`, `make idle-conversion`, `make
residue-probe` and `make phase-gen`.

The converter model and the sequencer have targets of their own:

| Target | What it does |
|---|---|
| `make demo-model` | converts a 4096-point sine through the model with model/poicyc_tt.params in seconds, printing ENOB and the first codes |
| `make model-params` | runs adc_model at tt and writes model/poicyc_tt.params from it |
| `make trim-transistors` | the forced-decision trim search on transistors at tt for mismatch samples 1 and 2, beside the model's search on each sample's parameters (about 40 CPU-minutes each, one core each) |
| `make seq-bench` | the sequencer's self-checking bench around the model, with its reset test, in Icarus |
| `make flow` | the sequencer through OpenROAD-flow-scripts on sg13g2_stdcell, with its slack, DRC, antenna and power figures |
| `make datasheet-plots` | runs the benches behind the datasheet's curves and writes its PNG files (needs matplotlib) |

The flow's own `make lvs` fails as installed and is not used.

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
| model/ | real-number stage model, the converter model around the sequencer, its conversion driver, and tt parameters |
| bench/ | ngspice decks and bench commands |
| python/poicyc/ | measurement code (codes, gains, trim, linearity, block parameters, model runs, flow reports), with tests in python/tests/ |
| layout/ | OTA layout script, the finger merge of its extraction, and the script that draws its picture |
| flow/ | the sequencer's OpenROAD flow: its script, configuration, SDC and timing script |
| tests/ | RTL tests and the sequencer bench, planted faults |
| signoff/ | configuration, locked limits copy, pending list |
| doc/ | datasheet and its generators, design review table, design notes, OTA layout |
