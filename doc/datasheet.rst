.. ------------------------------------------------------------------------------
.. datasheet.rst            poicyc 10-bit cyclic ADC datasheet
.. ------------------------------------------------------------------------------

poicyc 10-bit 1 MS/s cyclic ADC
===============================

1 Description
-------------

poicyc is a 10-bit, 1 MS/s cyclic analog-to-digital converter for the column
readout of CMOS image sensors, on IHP SG13G2 lv devices at 1.2 V. One fully
differential 1.5-bit stage is used nine times a conversion, and the sequencer
adds the nine decisions with RSD correction, so comparator offsets up to
+-125 mV are absorbed. The interstage gain is set by one trimmed feedback
capacitor (7 bits of 0.025 % over +-1.6 %), and a forced-decision test mode
lets a production tester find the trim code with DC inputs alone.

The stage holds a bootstrapped NMOS sampling switch, a fully differential
gain-boosted folded-cascode OTA with switched-capacitor common-mode feedback,
two dynamic latched comparators at +-125 mV and an MDAC of three capacitor
pairs on cap_cmim. The OTA core is drawn with the kit's KLayout device cells
and simulated from its extraction. References, bias current and clock come
from the system.

The block diagram is shown below.

::

    inp/inn --[boot_switch]--> [mdac: C1 + trim, C2, C3] <-- vrefp, vrefn, vcm, vcmi
                                  |  sum         ^ out           trim[6:0]
                                  v              |
                     ibias --> [ota, 2 boosters, SC CMFB] --> outp/outn
                                                         |
                                        [ref_ladder] --> [comparator x2] -- hi, lo
                                                                               |
    clk, rst_n, start, en,          +-----------------------+                  |
    force_en, force_cycle, force_d->| sequencer (RSD adder) |<-----------------+
                                    +-----------------------+--> [phase_gen] --> switches
                                                |
                                           data[9:0], valid

2 Pins
------

The pins are listed in the following table.

================================  =========  ==================  ========================================================================
Pin                               Direction  Level               Function
================================  =========  ==================  ========================================================================
vdda, vssa                        supply     1.08 to 1.32 V      analog supply
vddd, vssd                        supply     1.08 to 1.32 V      phase generator and switch drivers
inp, inn                          input      VCM +-0.25 V        input, 1.0 Vpp differential full scale
vrefp, vrefn                      input      0.80, 0.30 V        references, Vref = 0.5 V
vcm, vcmi                         input      0.55, 0.30 V        output and input common mode
ibias                             input      10 uA sunk          bias current
clk                               input      20 MHz, 50 %        one conversion phase a period
rst_n                             input      logic               asynchronous reset, active low, held low until the supplies are in range
start                             input      logic               high: conversions back to back
en                                input      logic               low: stage parked, OTA bias off
trim[6:0]                         input      static              interstage gain trim, 0.025 % a code
force_en                          input      static              forced-decision test mode
force_cycle[3:0], force_d[1:0]    input      static              cycle (1 to 9) and its decision
data[9:0]                         output     logic               conversion result, codes 1 to 1023
valid                             output     logic               one clock wide with each new result
================================  =========  ==================  ========================================================================

force_d is 01 for +1, 00 for 0 and 11 for -1; 10 is reserved and decodes
as 0.

3 Conversion timing
-------------------

A conversion takes 20 periods of clk (1 us at 20 MHz). Each rising edge
starts a phase, and the phase generator opens the top-plate switches before
the bottom-plate ones and closes the next set about 2 ns after the edge. The
comparators evaluate on the falling edge of the hold and transfer phases.
The phases are listed in the following table.

==============  ==============  ===============================================================
Phase           Name            Action
==============  ==============  ===============================================================
19              pretrack        C1 and C2 bottom plates follow the input through a plain gate
0, 1            track           bootstrapped switch on; the input is sampled at the end of 1
2               hold            C1 and C2 around the OTA give the input; decision d1
3, 5 ... 17     amplify         r(k) = 2 r(k-1) - d(k) Vref, C3 samples the residue
4, 6 ... 18     transfer        C3 holds the residue, C1 and C2 sample it; decision d(k+1)
==============  ==============  ===============================================================

The result is D = 512 + sum of d(i) 2^(9 - i) over the nine decisions, and
valid rises with the edge that ends phase 18. After rst_n is released or en
rises, the sequencer waits 24 clocks (1.2 us) for the OTA to start up before
its first pretrack, and valid stays low until the first whole conversion.
rst_n must be held low until vdda and vddd are both within 1.08 to 1.32 V. A
conversion begun at a lower supply can give a wrong code with valid high. A
conversion that en or rst_n breaks gives no valid. With start low the stage
idles in pretrack.

4 Forced-decision trim
----------------------

The trim sets the recurring gain of the stage, which sets the linearity. A
tester finds the code as follows:

1. Apply a DC input near +Vref/4 (+0.1234 V differential) and set
   force_en = 1, force_cycle = 1.
2. For a trial code, convert the input a number of times with force_d = 0
   and as often with force_d = 01 (+1), and take the difference of the mean
   codes (forced 0 minus forced +1). It is positive while the recurring gain
   is too high; a larger code adds feedback capacitance and lowers the gain.
3. Bisect trim[6:0] from the top bit, keeping a trial bit while the
   difference stays positive, then keep the code or the next one, whichever
   gives the smaller difference.

The converter's noise (about 0.3 LSB rms) makes the difference of single
conversions move by more than the 0.063 LSB that one code changes it, so each
difference is averaged; the model's search uses 128 conversions of each
decision. The code found at tt is held at every corner.

5 Electrical characteristics
----------------------------

Unless a row says otherwise, a figure is the worst over the corners tt (1.2
V, 27 C), slow (ss, 1.08 V, 85 C), slow_cold (ss, 1.08 V, -20 C) and fast
(ff, 1.32 V, -20 C), or over 8 mismatch samples at tt. The source column
says whether a figure comes from the model, from the schematic, or from a
circuit whose OTA is the drawn, extracted core. The figures are given in the
following table.

.. include:: datasheet_table.rst

6 Power
-------

The power figures are given in the following table.

.. include:: datasheet_power.rst

7 Typical curves
----------------

DNL and INL of the model after trim at tt, with the comparator pair at the
widest split that the comparator spread row allows, in both orders:

.. image:: datasheet_linearity.png

Output spectrum of the model at tt, a 0.97 Vpp sine of 127 cycles in 4096
conversions, with the model's noise:

.. image:: datasheet_spectrum.png

Open-loop gain and phase of the drawn OTA with its transfer-phase load at tt:

.. image:: datasheet_ota.png

Residue error after a 1 V differential step in amplify, drawn OTA at slow:

.. image:: datasheet_settling.png

The drawn OTA core:

.. image:: ota_layout.png

`make datasheet-plots` runs the benches behind the curves and writes the
PNG files; each names its bench, corner and commit.

8 Converter model
-----------------

The real-number SystemVerilog model (model/poicyc_stage.sv) runs with the
sequencer's own RTL in Icarus. It takes its parameters from fresh block runs
at the corner: one stage transient for the sampling gain and its third-order
term, the first amplify, transfer and recurring gains, the DAC steps,
offsets, the trim's slope, slew and time constant, and the OTA bench's .op,
.ac and .noise for the loop bandwidth, the output noise and the ladder taps
that set the comparator thresholds. ngspice has no periodic noise analysis
and its devices are silent in transient, so the noise of each phase is an
estimate from .noise and kT/C, seeded in the model. `make demo-model`
converts a sine through the model with the parameters in
model/poicyc_tt.params, which `make model-params` writes from a tt run.
