.. ------------------------------------------------------------------------------
.. design_notes.rst         departures from the plan and design failures
.. ------------------------------------------------------------------------------

Design notes
============

1 Departures from the plan
--------------------------

1.1 C2 is split in two halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan connects both C2 bottom plates to VCM for d = 0. A transmission gate
at 0.55 V is at its weakest: at slow_cold a 4/8 um gate measured 8.5 kOhm at
mid-rail against 0.68 kOhm at 0.30 V (ngspice, ss, 1.08 V, -20 C, DC sweep of
the switch alone). C2 is therefore drawn as two 125 fF halves. For d = 0 one
half of each side goes to VREFP and the other to VREFN, which gives the same
charge as VCM, and every DAC switch sees 0.8 V (PMOS) or 0.3 V (NMOS).

1.2 Idle plates follow the input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan parks the bottom plates at VCM. With split C2 halves the only path to
a reference would short VREFP to VREFN through the sampling-side switches, so
in idle and with en low the sequencer keeps the plain pre-track gate on
instead. The bottom plates then follow the input through that gate and never
float, the bootstrapped switch stays off and its capacitor charges, the top
plates sit at VCMI and the outputs are shorted, as the plan asks.

1.3 Trim off units and series node at VCMI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan puts the off units of the trim array and its series node at VCM.
Both carry signal charge in every amplify and transfer phase, and an NMOS at
0.55 V is weak (design note 2.15). They are parked at VCMI (0.30 V) instead,
which changes no charge balance because the series node is reset there in
track, and every bit switch is sized by the weight of its units.

1.4 Sampling reset in the OTA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The OTA has a pin rst, driven by the top-plate sampling phase smp_e. While it
is high (pre-track, track, idle and parked) the outputs are held at VCM
through transmission gates and the CMFB node at nbias. The sense capacitors
then hold exactly VCM - nbias at the start of every conversion, and both
nodes have a DC path, so the operating point needs no hint on an inner node.
The outputs are no longer pulled to vss when en is low.

1.5 Operating point of the stage and converter benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Stage benches take their operating point from ngspice's transient operating
point alone (optran 0 0 0 1n 1u 0 in the control section), which settles the
circuit for 1 us with every source at its t = 0 value. The clock starts high,
so that every phase_gen state loop follows its input. Converter benches
start with the supplies, references and bias at zero and ramp them in 20 ns,
as the part powers up, and run their transient with uic; the sequencer's
24-clock wait after reset covers the OTA start-up. Neither uses a .nodeset or
.ic on an inner node.

2 Design failures
-----------------

Each note gives what failed, the cause, and the fix. Figures name the bench
and corner that gave them.

2.1 OTA gain short of the row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first OTA gave 74 to 82 dB. The lv NMOS devices lose output resistance
at about 1/V of drain current whatever their length, so a 200 uA sink is only
about 5 kOhm. Fixed with folded-cascode gain boosters, 1 um sinks and 0.5 um
cascodes, with the cascode bias drawn at the same current density so that the
booster fold nodes sit at 0.16 V. ota_ac now gives 83.9 dB at slow and 88.8 dB
at tt.

2.2 PMOS-side booster dead at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Its NMOS tail, with 0.7 V on the drain, drew 30 % more than the fold sources
could supply. The tail is now cascoded so that it sees the replica's drain
voltage.

2.3 Booster common-mode branch starved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common-mode branch of each booster was sized 1.75 times its partners
instead of 2, and carried 0.1 to 0.5 uA. Every device in that branch is now
exactly twice its partner.

2.4 OTA start-up near the limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB driving the whole sinks, 3 pF sat on its control node and
start-up after en took about 0.9 us. 86 % of each sink now sits on the replica
bias and 14 % under common-mode control, with 48 fF switched capacitors;
ota_startup gives 0.4 to 0.7 us over the corners. The sink-to-replica ratio
then left a 17 mV output common-mode error until the fixed sinks were resized.

2.5 Booster loops short of phase margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NMOS-side booster's 1.8 uA branches put a pole near 200 MHz, and the
PMOS-side booster was too fast with a 0.15 um cascode (52 to 58 degrees). The
NMOS-side booster now runs about 4.5 uA a branch and the main PMOS cascode is
0.3 um long, which gives 60 degrees or more at every corner in ota_loop. Its
noise is about 30 % of the OTA's at 10 MHz, and a larger booster current would
cost margin at slow_cold.

2.6 Residue loop margin at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ota_loop gave 46 degrees in hold at slow_cold with the first MDAC. The b1out
gate measured 5.4 kOhm at 0.55 V there, against 347 Ohm at tt. The b1out and
b2out gates were made three times wider, which gave 61 degrees in hold on a
local copy of the loop.

2.7 Operating point of the converter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first converter run stopped at the operating point. d_cosim delivers no
output before its first event, so every sequencer output read 0 and every
plate node floated. The registers that reset high (pre, smp, t12cmi, t3cmi)
now take their reset value from rst_n in the co-simulation wrapper, as the
RTL's asynchronous reset gives it.

2.8 Operating point at slow corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_settle stopped at the operating point at slow. The switched-capacitor
CMFB node of the OTA had no DC path, and gmin and source stepping did not
converge. A .nodeset on that node helped at slow only. The sampling reset of
design note 1.4 now gives that node a DC path, and design note 2.16 gives the
remaining cause and its fix.

2.9 Ideal bias source
~~~~~~~~~~~~~~~~~~~~~

An ideal 10 uA source on ibias stopped a transient at t = 0 with 'timestep too
small'. The boards now carry 1 pF of pad capacitance on that pin.

2.10 Simulation time
~~~~~~~~~~~~~~~~~~~~

A time step argument caps ngspice's step, so `.tran 0.1n` forced 7,760 of the
11,180 accepted points of residue_settle at tt, where the matrix load took
85 % of 286 seconds (ngspice acct and rusage). The stage decks now cap the
step at 1 ns and the converter decks at 5 ns: residue_settle at slow moved
from 5.2971 to 5.2790 mV at 35 ns and from 334 to 209 CPU seconds, and
adc_typical at tt gave the same six codes in 1,806 against 1,904 CPU seconds
(both on the circuit of that time). In a converter run 45 % of the time
points fall within 3 ns after the rising clock edge and 30 % at the falling
edge, and the 24-clock wait costs almost as much a clock as converting.
reltol of 1e-3 moved the first-cycle gain by 0.1 % against 1e-4, so the gain
and settling benches keep 1e-4 and the converter decks run at the default.

2.11 Comparator kickback through the source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A StrongARM comparator with a switched tail put its thresholds 41 and 37 mV
outward behind the 1 kOhm bench source. The falling tail kicks each input gate
in proportion to its overdrive, the stiff ladder taps recover and the signal
side does not. A double-tail comparator with drain-switched input pairs and a
slow integration of about 1 ns brought the error to about 2 mV. Its first
drain switch (0.3/1 um) left the input pairs in triode and the mismatch offset
above 40 mV, and the 2/0.3 um switch now acts as a cascode. The latch offset
then dominated (sigma about 16 mV) until larger stage-2 pull-downs and latch
PMOS brought it to 5 to 7 mV.

2.12 Comparator bench resolution
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two of the eight mismatch samples found no trip point in a 0.1 mV window,
because reltol of 1e-3 moved the trip by about 0.3 mV. The deck sets reltol to
1e-4 and widens each window by four steps on either side.

2.13 Bootstrap level set by the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single charging PMOS gated by the switch gate topped the capacitor up from
vdd while the gate rose, so the boost came out near vdd whatever the capacitor
size. Two PMOS in series, one of them on the internal track signal, now set
the boost by the capacitor ratio (1.12 V at 1.32 V). With the bottom-plate
release only one inverter behind, the floating bottom plate was pulled to
-0.14 V and devices saw up to 1.55 V; a 54 fF load on that inverter fixed it.

2.14 Phase generator size and timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first phase generator used latches (528 transistors) and took twice the
simulation time; the second, of nand2/o21ai state loops on one delay line,
had 336. Its bench loaded b1out and b2out with 4 to 6 um of gate where the
stage puts 72/144 um and 48/96 um, and with the real loads that generator
failed both gap rows (0.18 ns at fast, 2.16 ns at slow). The present one keeps
each switch state in a two-gate loop (an a21oi and a nor2), gives the wide
b1out and b2out drives a second loop gate for the other polarity, and takes
the comparator strobe from the b2out state: 274 transistors with the CMFB
clock counter of design note 2.18 and the clock buffer. Three
failures were met on the way. A first loop form glitched 143 times at the
falling edge, because its hold and follow inputs came from two gates that
both switch on that edge; the loops now take the delay-line taps, which fall
well after settled. The wide drivers added 0.1 to 0.2 ns of skew and the
largest gap reached 2.4 ns at slow, mended with the second loop gate and a
shorter tap between the top-plate and bottom-plate openings. A fast-corner
run stopped with 'timestep too small' on clk, mended with a buffer on the
clock pin.

2.15 Settling tail from the trim switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

residue_settle at slow left 5.40 mV at 35 ns (schematic, step at 475 ns of
the earlier deck). The waveform read at slow showed the error falling with a
local time constant that grew from 3.7 ns at 15 ns to 10 ns at 50 ns, while
the output common mode sat 12 mV low and recovered over 100 ns. A 0.1 V step
kept 0.215 % of the step at 35 ns against 0.54 % for the 1 V step, so the
tail was mostly a slow pole-zero pair, not headroom. Damping the bias lines
with 100 pF and unboosting both cascodes left the tail as it was (0.24 % and
0.18 % at 35 ns). The trim array's off units sat behind 0.3 to 0.5 um NMOS
switches at VCM, about 100 kOhm at slow, in series with part of C1, so C1's
effective value moved with a time constant of several nanoseconds after each
step. With the off units and the series node at VCMI and the bit switches
sized by weight, the same 1 V step left 0.005 mV at 35 ns, and the 0.1 V step
0.022 % (runs of the same deck with only the trim changed).

2.16 Operating point with the kit delay cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB node given a DC path, the stage still found no operating point
at slow_cold, and the converter neither. The stage with static switch drives
in place of phase_gen converged at once. A chain of five kit delay cells
followed by a nand2 of the clock and the chain's end fails ngspice's gmin
stepping on its own, at -20 C and at 85 C, with the clock high or low; four
cells converge. ngspice then spent minutes in source stepping and in a 10 us
transient operating point with 100 ns steps, which failed at slow_cold. The
stage benches now run the transient operating point alone with 1 ns steps
(36 CPU-s at slow_cold), and the converter benches power up from zero supply
(design note 1.5).

2.17 Output common mode from the replica cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replica branch that sets nbias had its cascode drain 8 to 20 mV below the
fold nodes, because its 5 um cascode was squeezed between nbias and the sink.
The sinks then ran 2 % above the replica and the output common mode sat 2.8,
10.5 and 4.1 mV low at tt, slow and slow_cold and 2.2 mV high at fast
(operating point of ota_ac). A 6 um replica cascode gives +0.9, -5.4, -0.7 and
+5.0 mV.

2.18 CMFB clocks inside the settling window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn OTA, residue_settle left 2.76 mV at 35 ns at slow and 1.26 mV
at slow_cold. The waveform read at slow showed the error at -1.6 mV 28 ns
after the step, jumping to -7.9 mV at 30 ns and resettling: ck2 closed there,
25 ns into the phase, and its switched capacitors swung from the outputs to
VCM, coupling into the outputs through the drawn wiring. On the schematic the
same edge moved the residue by 9 uV. ck1 and ck2 now swap only in the
non-overlap after every rising clock edge, each high for a whole period, from
a counter of two latches of kit gates that runs while the bias is on. The
same step then left 0.127 mV at slow and 0.002 mV at slow_cold (signoff sim,
extracted OTA). Such a counter has no single DC state, so the benches need
the transient operating point of design note 1.5.

2.19 Coupled halves in the first OTA layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout ran both halves' tracks side by side: foldp to foldn coupled
105 fF, outp to outn 68 fF, ngatep to ngaten 57 fF, and the unity-gain
frequency at tt fell to 118 MHz. Separate channels for the two halves, a
double pitch between complementary tracks and a 0.8 um track pitch bring the
coupling to 13 to 19 fF. One half's wiring was also longer (foldn 72 fF to
vss against 41 fF for foldp), mended by centring the rows, alternating the
track depth by row and mirroring the trunks innermost.

2.20 CMFB capacitors far from their switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the CMFB capacitors under the wiring band, 35 to 45 fF sat on the
switched nodes and 117 fF on cmfb, and ota_startup settled to 0.601 V and
failed. The capacitors now form a core row beside their switches (11 to 27 fF
on those nets).

2.21 OTA gain at the hot end with fast devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing of fast devices with 1.08 V and 85 C gave 79.8 dB (ota_ac by hand
on the deck that signoff wrote, schematic and extracted alike), under the
80 dB row. The NMOS-side booster's gain set the cascode's output resistance:
its cascodes and loads at 1 um (widths doubled) give 82.9 dB there on the
extracted OTA, and 86.3 dB at slow. The crossing is now a row of its own.

2.22 Cost of the extracted OTA in every run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first 2.3 us of adc_typical at tt (the start-up wait and one conversion,
deck of signoff sim on the circuit of this release, ngspice acct) took 16,238
time points, 29 % of them rejected, and 61,958 iterations; the matrix load
took 420 of 483 seconds, so the time goes into evaluating devices. The
converter held 939 transistors, 445 of them in the extracted OTA, because
Magic writes every drawn finger as a transistor of its own. The OTA that the
benches of signoff/poicyc.toml simulate is now Magic's extraction with each
set of identical parallel transistors written as one with m, and dummies with
all four terminals on one net left out (layout/merge_fingers.py): 104
transistors. The same deck then took 259 seconds and gave the same code (57)
and 0.656143 against 0.656140 mW. ota_ac at tt and slow printed every figure
equal on both netlists (signoff sim on each configuration: 121.24 and 103.89
MHz unity gain, 25.56 and 28.82 nV/rtHz, 90.57 and 86.245 dB), and
signoff/ota.toml still simulates Magic's netlist as it is. Adding the widths
into one device of ng fingers instead gave 132.29 MHz at tt, because PSP does
not model ng fingers as separate transistors, so that form was dropped.

ngspice sets trtol to 1 in every deck that holds the sequencer's XSPICE
devices. On the same deck xtrtol = 7 gave code 99 for 57; 2 and 3 kept code 57
and saved 20 and 29 % of the iterations, too little for the risk, so the
converter decks keep trtol at 1. In gain_trim, reltol = 1e-3 against 1e-4 (one
transient of the bench's first plan, tt) moved the third residue of the
recurring-gain conversion by 102 uV and the recurring gain by 0.013 %, half
of the row's 0.025 %, so gain_trim keeps 1e-4.

With the merged OTA, adc_typical at tt gave the same six codes, 0.8258
against 0.8257 LSB and 0.657559 against 0.657562 mW, in 1,049 against 1,749
CPU seconds (signoff sim of each netlist on this release, both sharing the
machine with other runs). The clean-clone CI runs of 89a88a7
and ef17efa took 170.4 and 186.9 CPU-minutes and 29 and 30 minutes on 8
cores; the README lists each bench's CPU seconds.

3 Open findings
---------------

3.1 Recurring gain follows the CMFB capacitor set
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

gain_trim's search conversions took 7 clocks, so successive conversions met
phase_gen's CMFB clock counter in alternate states, and their amplify phases
used alternate CMFB capacitor sets. A deck built from the bench's slot plan
(tt, no mismatch, extracted OTA, reltol 1e-4) that converts at codes 64, 20,
20, 20 gave recurring gains of 1.98742, 2.00693, 2.01139 and 2.00692; at 20,
20, 64, 64 it gave 2.01039, 2.00693, 1.98848 and 1.98393. At code 20 the
three conversions of one parity gave 2.00692 to 2.00693 and the two of the
other 2.01039 (the run's first conversion) and 2.01139, so the parities
differ by about 0.0045 (0.22 %, some nine trim codes). In the 8 mismatch samples of that bench the search
took codes 6 to 117, never bracketed the crossing and left -0.187 to +0.108 %
(signoff sim of gain_trim at tt on this release before the change below),
because it compared gains of both parities.

In the converter every conversion takes 20 clocks, so the conversions after
one start share the counter's state, but the state at their first clock
depends on how many clocks the part waited for start after en, which the
system decides. A trim code therefore holds for one of the two states only.
The split comes with the drawn OTA. gain_trim without mismatch at tt
(signoff sim on 273ebae) gave, with the schematic OTA and its estimated wire
loads, 2.000093 on the search parity and 2.000123 one clock later at code 61
(0.0015 % apart), and with the extracted OTA 2.000072 and 2.004580 at code 31
(0.225 % apart). The two candidates were the drawn OTA's unequal input
parasitics (Magic's extraction: inp to tail 12.0 fF, inn to tail 4.75 fF),
which turn a common-mode kick of the CMFB swap into a differential one, and
unequal wiring of the two capacitor sets; note 3.1.1 isolates the first and
gives the layout change. A phase_gen change that set
the counter in the track phase was tried and dropped: the track phase lasts
two clocks, so the counter stopped for three phases, which the phase_gen
bench reads as missing swaps (ck_gap_min 0 at every corner).

gain_trim now starts every search conversion with pretrack, as the converter
does, and gives it 8 clocks, so that the search compares one parity; it then
converts the chosen code once more one clock later and takes the larger of
the two errors as the row's figure (gain_error_search_pct,
gain_error_shifted_pct). In the 8 samples (signoff sim of gain_trim at tt,
this release) the search parity then ends within -0.012 to +0.003 % in seven
samples, and at -0.086 % in the eighth, which needs more than code 0 gives
(1.963 at code 64, 1.998 at code 0). The shifted conversion gives +0.15 to
+0.42 % in seven samples and -0.18 % in one, so the difference between the
sets grows and even changes sign with mismatch, as a mismatch between the
two sets' capacitors, converted to a differential error by the OTA's
unequal input parasitics, would make it. gain_error_trimmed stays in
signoff/pending until the two sets give the same gain.

Attempts on gain_error_trimmed, each with its figure:

1. In the first CI run the row took the worse of the first-cycle and
   recurring gains, and the chosen codes (69 to 74) left 0.157 to 0.204 % in
   the four samples that ran. The row's figure then became the recurring
   gain error, measured apart from the first-cycle gain (DR12).
2. Off units and series node parked at VCMI, bit switches sized by weight
   (notes 1.3 and 2.15), and a search that fits 1/(G - 1) in the code: two
   samples at tt gave -0.074 % (code 23, not bracketed) and -0.022 %
   (signoff sim before the CI run of the previous release).
3. Search on one CMFB parity (this note): seven samples within -0.012 to
   +0.003 % on the search parity, none within the limit on both parities.

The trim is also off centre with the drawn OTA: without mismatch the
recurring gain crosses 2 near code 31 on the search parity (1.9826 at code
64 in the run above), where the schematic OTA crosses near code 61 (1.9986
at code 64). That leaves one sample of eight beyond the end of the range.

The first-cycle gain (gain_first) is not trimmed: over the same 8 samples it
ran from 1.973 to 2.028 at the chosen code, lowest in the sample that needed
the highest code, so it follows the capacitor mismatch that the trim
corrects in the recurring gain only. It scales the whole transfer and does
not set linearity.

3.1.1 Unequal input wiring of the drawn OTA
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The transfer gain and the CMFB set dependence came from the wiring of the
OTA inputs. In the drawn OTA before this change, the following figures were
read from the stage run of adc_model (signoff sim, one corner each, the code
64 recurring gain, AMPLIFY_CK1 = 0 unless stated).

=====================  ===========  ===========  ============
OTA                    Corner       Transfer     Recurring
=====================  ===========  ===========  ============
schematic              tt           1.00026      1.99890
schematic              fast         1.00045      1.99934
schematic              slow         0.99988      1.99806
schematic              slow_cold    0.99995      1.99830
drawn, before          tt           0.99463      1.98732
drawn, before, ck1     tt           0.99456      1.98339
drawn, before          fast         0.99176      1.98175
=====================  ===========  ===========  ============

The extracted netlist was then edited by hand and simulated at tt. With every
wiring capacitor of a pair of complementary nets (inp and inn, outp and outn,
the CMFB nets, the booster nets) set to the mean of the two, the stage gave
1.00041 and 1.99900, and 1.99894 with AMPLIFY_CK1 = 1, as the schematic does.
The same on the input nets alone gave 1.00044 and 1.99906; on the outputs
and the CMFB nets alone it changed nothing (0.99462, 1.98742). The mean of
inp to vss (4.04 fF) and inn to vss (7.81 fF) alone gave 1.00003 and
1.99816, and the mean of the two tail capacitances alone 0.99418 and 1.98652.
The gain therefore follows the inputs' capacitance to fixed nodes, and hardly
their capacitance to the tail, which follows the input common mode. Each
femtofarad of difference cost about 0.13 % of gain at tt.

The layout had drawn the dummies' tail strap next to the inp strap, and both
ran side by side to the left channel (12.0 fF), while the inn strap, outermost,
faced the next row's tie strip. The remaining pairs differed by up to 19 fF
(foldp 143.9 fF against foldn 124.8 fF), and a clock trunk (ck2_b) ran beside
foldp for the height of the core (10.7 fF). layout/ota.py now matches the
wiring of the two halves (OTA layout, section 2). The attempts and their
figures follow (adc_model as above; each run is named by its label and
corner).

1. Levels stacked p half, common nets, n half; common wires across both
   channels; vss shield trunks; mirror-image rows and capacitor stubs
   (attempt1_tt): 0.99872 and 1.99561 at tt. The inputs still differed by
   0.8 fF to vss and 0.8 fF to the tail.
2. A rail wire closing each end of a split stack, so that both inputs have
   the tail strap beside them (attempt2_tt, attempt2_fast): 0.99981 and
   1.99777 at tt, 0.99960 and 1.99745 at fast, 0.045 to 0.094 % low. The inn
   trunk ran 3.2 um longer than the inp trunk, 0.24 fF more to foldn.
3. Every trunk of a half as long as its image, the halves' band lines between
   vss shield lines and as long as their images, a rail level on either side
   of a common middle, columns on the grid so that mirrored wires share a
   level, the booster and clamp rows reordered into mirror images
   (attempt3_*): the inputs carry 21.40 and 21.41 fF. The figures are in the
   following table.

=====================  ===========  ===========  ============
Run                    Corner       Transfer     Recurring
=====================  ===========  ===========  ============
attempt3_tt            tt           1.00041      1.99896
attempt3_ck1_tt        tt, ck1      1.00045      1.99892
attempt3_fast          fast         1.00049      1.99917
attempt3_ck1_fast      fast, ck1    1.00046      1.99907
attempt3_slow          slow         0.99997      1.99806
attempt3_slow_cold     slow_cold    0.99985      1.99868
=====================  ===========  ===========  ============

Against the schematic the transfer gain is within -0.010 to +0.015 % and the
recurring gain within -0.008 to +0.019 % at every corner. The two CMFB sets
give recurring gains 0.002 % (tt) and 0.005 % (fast) apart, against 0.198 %
before. Finding F1 is mended in the stage's gains. gain_trim and its pending row gain_error_trimmed were not run
again; the row stays in signoff/pending until they are.

The matched wiring adds capacitance: 2,598 against 2,212 fF in all, cmfb 119
against 91 fF, tail 148 against 96 fF, each CMFB clock about 10 fF. After
the change, signoff/ota.toml gave SIGNOFF PASS (86.25 dB at slow, UGF 120.4
against 121.2 MHz at tt), and ota_loop gave phase margins of 60.8, 91.4 and
60.7 degrees at slow_cold and 73.1, 91.3 and 62.0 degrees at fast (residue
loop, CMFB, boosters), against 59.8, 90.8, 61.1 and 72.4, 90.9, 62.5 degrees
before. ota_startup settles in 0.8 us at slow_cold, against 0.7 us before.
Its mean output common mode alternates by 4 mV between the CMFB clock phases,
against 2 mV before and 0.8 mV for the schematic, so the 5 mV settling
criterion is met two to three clock periods later. Netlists that mixed the wiring
of both layouts traced the alternation to the wiring of ck1_b and ck2_b.

3.2 Operating point at slow_cold and with some mismatch draws (closed)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the .nodeset of note 2.8, the operating point failed at slow_cold
(residue_settle, adc_agree) and in 4 of 8 gain_trim samples at tt. The
sampling reset in the OTA (note 1.4), the trim's parked nodes (note 1.3) and
the start of note 1.5 mended it: every corner and sample printed its figure
in the CI run of the README.

4 Runs outside CI
-----------------

The runs below are make targets or `signoff sim` runs on the schematics, run
once and not part of the sign-off rows.

4.1 First conversion after power-up and after idle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make first-conversion` (bench first_conversion, tt) ramps the supply from 0
in 200 ns, raises en at 400 ns and holds start high. In the run of the first
converter the first valid pulse came at 2.63 us and the three conversions of
123.4 mV all gave code 638 (design-review finding DR7). It was not run again
on this release.

`make idle-conversion` (bench idle_conversion, tt, commit 4281b43) holds start
low for 4 us after the supply ramp, so the sequencer idles in the pre-track
state with the sampling reset on and the CMFB clocked, then converts -234.46 mV
twice. Both conversions gave code 272, so the first code after the idle lies
0 LSB from the next (findings DR16 and P2). The run took 2,024 CPU seconds
(user and system time of the signoff sim command).

In the parked and idle states the sampling reset holds the OTA outputs at VCM
(design note 1.4), so the outputs cannot start at a rail on the part. The OTA
alone restoring its common mode from either rail is the ota_startup row; with
the reset held off, as an OTA without its stage, it took 0.9 to 1.1 us at the
four corners with the CMFB clocked at half rate (signoff sim, commit ad76a47),
and with the reset on, as the stage holds it, 0.3 us at tt and 0.7 us at
slow_cold (commit 89ce894).

4.2 Bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~

boot_ron gives at most 842 Ohm over 0.30 to 0.80 V at slow_cold and 424 Ohm
at fast, against the 2 kOhm budget, and a track settling error of 0.5 uV with
0.5 pF behind the switch. `make boot-stress` (bench boot_stress, fast, commit
9910e7f) prints the peak gate-source, gate-drain and drain-source voltage of
all 23 devices in six cases: plates preset 0.5 to 0.6 V away from the input,
and two cases that start parked with the pre-track gate on and the plates at
VCM against inputs of 0.90 and 0.20 V (findings DR16 and P3). The boosted
devices stay within the 1.32 V budget (switch 1.247 V gate-source, 1.244 V
gate-drain, the same with and without the parked cases), but edge ringing on
control nodes driven to the rails reaches 1.364 V for tens of picoseconds
(the charge-path PMOS gate and the pre-track inverters). Design-review
finding DR6 stays open on that figure.

4.3 Comparators at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator bench without mismatch gave the following threshold errors and
decision times at 1 mV overdrive.

==========  ==============  =============  ============  ===========
Corner      error_high_mv   error_low_mv   decision_ns   current uA
==========  ==============  =============  ============  ===========
tt          -0.36           +0.41          2.22          5.36
slow        -0.28           +0.25          3.08          4.14
slow_cold   -0.47           +0.46          2.78          3.94
fast        -0.64           +0.65          1.67          6.73
==========  ==============  =============  ============  ===========

With eight mismatch samples at tt the worst error is 15.3 mV and the largest
sum of both errors 22.8 mV, which is 0.09 LSB of last-decision DNL. Three
crossings run by hand in ngspice (ff 85 C 1.08 V bcs; ff -20 C 1.32 V wcs;
ss 85 C 1.08 V bcs) kept every threshold within 0.95 mV and every decision
within 3.1 ns.

4.4 Phase generator
~~~~~~~~~~~~~~~~~~~

The phase generator now has 63 kit cells (274 transistors). The phase_gen bench, which loads
every pin with the gates that the stage, the comparators and the OTA put on
it, gave the following timing at the four corners (signoff sim, commit
ad76a47; fast again on commit 89ce894 with the buffered clock pin, within
1 ps of these).

==========  =======  =======  ============  ========  ==========  =========
Corner      gap min  gap max  reset margin  close     CMFB gap    CMFB gap
            ns       ns       ns            ns        min ns      max ns
==========  =======  =======  ============  ========  ==========  =========
tt          0.769    1.224    0.936         1.98      1.013       1.088
slow        1.191    1.888    1.437         3.02      1.562       1.689
slow_cold   1.109    1.809    1.348         2.89      1.476       1.596
fast        0.530    0.845    0.652         1.38      0.700       0.749
==========  =======  =======  ============  ========  ==========  =========

The least gap at fast clears 0.5 ns by 30 ps. Switches close 3.0 ns after the
clock edge at slow, the 3 ns that the settling budget allows for non-overlap
and drivers.

4.5 Crossings of the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each block's shortest bench was run once by hand in ngspice on the deck that
`signoff sim` wrote at the nearest corner, with the model sections, supply
and temperature of the crossing put in its header. ss at 1.08 V and -20 C is
the slow_cold corner of the rows. The OTA figures are from the drawn OTA
after extraction, with the NMOS-side booster of design note 2.21; the
comparator ran without mismatch, and the comparator, boot switch and phase
generator as schematics.

=========================  ========  =======  ==========  ========  ==========
Crossing                   OTA gain  OTA UGF  comparator  boot Ron  least gap
                           dB        MHz      spread mV   max Ohm   ns
=========================  ========  =======  ==========  ========  ==========
ff, 1.08 V, 85 C, bcs      82.95     107.2    1.67        708       0.819
ss, 1.08 V, 85 C, bcs      84.22     107.2    0.08        882       1.191
ff, 1.32 V, -20 C, wcs     92.81     135.3    1.90        403       0.530
=========================  ========  =======  ==========  ========  ==========

Every comparator decision at 1 mV overdrive took under 3.1 ns, every boosted
switch settled its track within 0.01 mV, and the phase generator kept its
gaps between 0.53 and 1.89 ns, its comparator reset 0.65 ns or more after the
top plates and its CMFB clock gaps between 0.70 and 1.69 ns, with no glitch.
Before the booster change the first crossing gave 79.8 dB, under the gain
row, and it is now a row of its own (ota_dc_gain_fast_hot_low_supply). The
stage was not run at the crossings.

4.6 Cascode currents during the residue step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make residue-probe` (bench residue_probe, schematic, commit 89ce894) gives
the least NMOS cascode current during the 1 V step as 34.1 uA at slow and
30.4 uA at slow_cold, so no cascode turns off (finding DR5). The low side's
cascode ends 39 mV under PSP's Vdsat at slow and 15 mV over it at slow_cold,
and its sink 33 and 66 mV over; the residue still settles (design note 2.18).

4.7 Trim search on transistors and on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make trim-transistors` (bench trim_transistors, tt, extracted OTA) runs the
tester's forced-decision search on the whole converter in one transient. The
input is 123.4 mV DC, and at every trim code that the bisection asks for,
cycle 1 is forced to 0 and then to +1, with the trim and force pins moved in
pretrack. Each code is extended by the last residue and the last decision of
its conversion (design-review finding DR12), and the difference at a code is
the extended code with 0 less the one with +1. The same bench extracts the
block parameters of its own mismatch sample and runs the model's search on
them (128 conversions a force level, with noise). `signoff sim` takes no
single mismatch sample, so the target runs samples 1 and 2 side by side, one
core each; each took about 2,100 CPU seconds.

The run on commit 3f99b38 (the drawn OTA with matched halves) found
transistor codes 58 and 59 for samples 1 and 2. The model's search in that
run took the first-cycle DAC step from a 3-by-3 fit of conversions at
-0.05, +0.45 and -0.45 V and found 76 and 50. The block runs now take the
DAC step for each decision from inputs of -0.05 and +0.05 V (design note
5.3); the model's search on the same two samples' headers with that
extraction (blocks.extract and adc_model's search run once by hand on the
run's header files) found 59 and 59, one code and no code from the
transistors. The differences that the searches measured, in LSB:

=====  ==============  ========  ==============  ========
Code   Sample 1        Sample 1  Sample 2        Sample 2
       transistors     model     transistors     model
=====  ==============  ========  ==============  ========
32     +1.706          +1.797    +1.793          +1.812
48     +0.619          +0.570    +0.705          +0.648
56     +0.098          +0.203    +0.174          +0.281
57     +0.033          -         -               -
58     -0.030          +0.094    +0.052          +0.102
59     -               -0.062    -0.015          -0.008
60     -0.158          -0.156    -0.079          -0.102
64     -0.409          -0.430    -0.330          -0.383
=====  ==============  ========  ==============  ========

Both fall by about 0.065 LSB a code, and at the codes that both measured the
model lies within 0.12 LSB of the transistors. The transistor figures carry no
noise; the model's carry its seeded noise averaged over 128 conversions,
about 0.04 LSB. Before the OTA's halves were matched, the same target on
commit 9f5f596 gave transistor codes 57 and 59.

5 Converter model
-----------------

5.1 Block parameters and the CMFB clock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's gains, offsets, DAC steps and settling come from one stage
transient of 37 clocks (python/poicyc/blocks.py): six conversions, at trim
code 64 an input of -0.05 V with d = 0 in every cycle, +0.45 V with d = +1
twice, -0.45 V with d = -1 twice, -0.05 V with d = -1 and +0.05 V with d = +1
in the first cycle, and at code 0 the first conversion again. Every residue
stays within +-0.45 V, inside the output swing. The switches are driven by sources timed as phase_gen's
outputs at tt (top plates open 0.85 ns after the edge, bottom plates 1.0 ns,
closing at 2.05 ns) instead of phase_gen itself, because phase_gen's 336 kit
transistors made the run 3.7 times longer (136 against 37 CPU seconds for 29
clocks at tt). On the same plan the residues of the two runs agree within
10 uV and the recurring gain within 0.05 %. The run starts from a DC
operating point in pretrack, and one pretrack clock ahead of the first
conversion gives the same parameters as five (within 1e-6).

The recurring gain depends on which CMFB capacitor set the amplify phases
meet (note 3.1), so the stage run must meet the converter's. A converter run
at tt (adc_agree's deck stopped at 1.8 us, ck1 and the amplify selects saved)
has ck1 low in every amplify phase of conversions that start right after the
24-clock wait, and the stage run drives ck1 that way. adc_agree reads ck1 in
the amplify phases of its own transistor run at every corner and stops if it
differs. Before the OTA's halves were matched, the other set gave a
recurring gain 0.20 % lower on the same stage plan (1.98339 against 1.98732 at
code 64, tt); after, the two agree within 0.002 % (note 3.1.1).

5.2 Transfer error that follows the decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first fit took the transfer as a gain and an offset from three transfers
of two conversions, and gave a recurring gain 0.51 % away from the residue
ratio of one conversion. The transfer output misses the residue by amounts
that are no straight line in the residue but follow the comparators'
decision in that phase, whose strobe falls in the middle of it: at tt
-0.07 mV after d = -1 (residues near -0.2 V), -0.59 mV after d = 0 (near
-0.1 V) and -0.38 mV after d = +1 (near +0.4 V), the same within 0.03 mV at
codes 0 and 64. C1 and C2 sample that output, so the model takes the
transfer as unity with one error for each decision, applied when the strobe
decides (finding F3). Taken as a gain, the same residues read as a transfer
loss of 0.54 % at tt, 0.17 % at slow, 0.38 % at slow_cold and 0.82 % at
fast; taken by decision, the recurring gain at code 64 is 1.99806, 1.99774,
1.99782 and 1.99822 at the four corners, within 0.03 % of each other and of
the schematic OTA's 1.99890 and 1.99806 (tt, slow).

The errors change with the corner (-0.14, -0.95 and -0.43 mV at fast, +0.01,
-0.13 and -0.09 mV at slow) and are larger with the drawn OTA than with the
schematic one (-0.10, -0.06 and +0.47 mV at fast), which points at the
comparators' kick on the output common mode, which the slow CMFB loop
restores, turned into a differential error by the drawn OTA's asymmetry as
in finding F1. A step of 0.5 to 0.8 mV between neighbouring decisions is a
code jump at every decision boundary of that cycle, which the trim cannot
remove.

Reading the hold outputs before the hold strobe, so that the sampling fit
would see the charge rather than the kicked output, was tried and dropped:
it moved the sampling cubic term from 0.0009 to 0.0039 at tt and 0.0149 at
slow_cold, and the DNL to 0.54, 1.29 and 0.70 LSB at tt, slow_cold and fast
(signoff sim of adc_model).

5.3 Trim search and linearity on the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The forced-decision search of adc_model converts +0.1234 V with cycle 1
forced to 0 and to +1, 128 times each with the model's noise, and bisects
trim[6:0] on the mean code difference. It zeroes the code jump at the
cycle-1 transitions. At tt it finds code 60 on the drawn OTA with matched
halves (59 before the matching, 60 on the schematic OTA). The runs of
attempts 1 and 2 below used 20 hits a code; the bench now uses 16.7.

The DNL ramp runs the model without noise (the static transfer; 17 hits a
code of a noisy ramp read about 0.25 LSB of counting noise on every code),
with the thresholds 30 mV beyond the ladder's either way, so the last
decision's middle code is 60 mV of residue wider or narrower (0.24 LSB).
That pair is the floor of about +-0.24 LSB on every code in the DNL plot.
The attempts on the DNL and ENOB rows, each with its figures (signoff sim of
adc_model, worst of the two pair orders):

1. Transfer as gain and offset: trim code 41; DNL 0.34, 1.23, 1.08 and 0.60
   LSB and ENOB 9.32, 8.80, 8.77 and 8.83 bit at tt, slow, slow_cold and
   fast.
2. Transfer by decision: trim code 59; DNL 0.47, 0.42, 0.98 and 0.68 LSB and
   ENOB 9.29, 9.23, 8.96 and 8.99 bit.
3. Holds before the strobe (dropped, note 5.2): DNL 0.54, -, 1.29 and 0.70
   LSB.
4. Drawn OTA with matched halves (design note 3.1.1): trim code 60; DNL
   0.38, 0.28, 0.92 and 0.50 LSB and ENOB 9.30, 9.29, 9.07 and 9.06 bit.
5. First-cycle DAC step from one input with d = 0 and d = -1 instead of the
   3-by-3 fit: DNL 0.38, 0.28, 0.34 and 0.50 LSB.
6. DAC steps for d = +1 and d = -1 apart (this release): trim code 60; DNL
   0.38, 0.28, 0.46 and 0.50 LSB and ENOB 9.30, 9.29, 9.30 and 9.06 bit.

With the matched halves the transfer errors shrink to -0.06, -0.02 and +0.11
mV at tt and -0.09, -0.04 and +0.38 mV at fast (d = -1, 0, +1), and the
recurring gain at code 64 is 1.99814, 1.99813, 1.99898 and 1.99820 at the
four corners. The 0.92 LSB of attempt 4 at slow_cold sat at the cycle-1
transitions, where the 3-by-3 fit of the first cycle read a DAC step 0.21 %
above the recurring one. That fit takes the step from the +-0.45 V inputs,
whose hold outputs carry a strobe kick of their own decision, so two
conversions of one input now give the step directly. A first version used
d = +1 at -0.05 V, which takes the residue to -0.6 V, past the output swing,
and read the step 0.17 % low at slow_cold (DNL 0.58 LSB there); d = -1 gives
+0.4 V. With mismatch the steps for d = +1 and d = -1 differ by up to 0.08 %
(VREFP and VREFN reach C2 through PMOS and NMOS switches), and one step for
both put the model's trim search 6 codes from the transistors' (note 4.7),
so each decision now has its own, in the first cycle and in the recurring
ones. The first-cycle steps then agree with the recurring ones within
0.004 %.

The DNL is 0.46 LSB at slow_cold and 0.498 LSB at fast, both at the cycle-1
transitions with the pair at -30/+30 mV, which is inside the row but with
little margin.

With the schematic OTA the same bench gives DNL 0.42 LSB and ENOB 9.04 bit at
fast. The noise estimate referred to the input is 0.34 mV at tt, 0.36 mV at
slow, 0.32 mV at slow_cold and 0.43 mV at fast; SNDR, a stretch row, is
57.7 dB at tt, slow and slow_cold and 56.3 dB at fast (attempt 6).
