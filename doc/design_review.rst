.. ------------------------------------------------------------------------------
.. design_review.rst        design review findings and their coverage
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed against the requirements before design work started.
Each finding below is kept with its failing case, severity, fix, the test or
run that covers it, and its state in this release. "Open" means the covering
test or run does not exist yet, or does not meet its limit; every open finding
is also a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - State
   * - DR1
     - Thresholds at +-185 mV give a 370 mV middle code at the last decision,
       DNL +0.48 LSB before the held-trim term.
     - serious
     - Each comparator designed to 30 mV including mismatch. Last-decision DNL
       is 2(|e_hi| + |e_lo|)/Vref, so the model takes both thresholds.
     - comparator bench prints error_hi_mv, error_lo_mv and error_sum_mv at
       8 mismatch samples; DNL known-answer test with forced thresholds
     - open (DNL test comes with the model)
   * - DR2
     - Trim step and range were given in C1 terms, half the gain terms.
     - serious
     - C1 step 0.05 % over 6.4 % (gain 0.025 % over +-1.6 %), series cap
       17 fF, C1 fixed part 242 fF, fit in 1/C1 and search around the fit.
     - gain_trim prints the gains at codes 0, 64 and 127 and at the chosen
       code and its neighbours
     - covered
   * - DR3
     - Comparator reset at the transfer sampling instant returns a charge
       proportional to r_k to C1 and C2.
     - serious
     - Evaluation from the falling clock edge, reset from phase_gen at least
       0.5 ns after the C1/C2 top plates open.
     - phase_gen rows phase_gen_reset_margin, phase_gen_gap_min and
       phase_gen_gap_max at every corner; gain_trim prints gain_split_pct
       (first minus recurring cycle)
     - open: the reset margin rows are new in this configuration; the gains
       differ by 0.30 to 0.40 %, a split that follows the sampling switch,
       not the comparator reset (design note 3.1)
   * - DR4
     - In-loop switches of 2 kOhm put a pole near 370 MHz and cost about 38
       degrees of phase margin in hold.
     - serious
     - Crossover placed with the real switches in the loop; in-loop switches
       sized for the loop.
     - ota_loop with the real mdac in hold, transfer and amplify at codes 0,
       64 and 127, at every corner
     - covered
   * - DR5
     - With sinks of 150 uA against a 160 uA tail, a cascode turns off while
       slewing and recovery adds 2-3 ns.
     - serious
     - Tail 160 uA, sources 120 uA, sinks 200 uA.
     - residue_settle prints the least NMOS cascode current and the booster
       output range during the 1 V step, at slow and slow_cold
     - covered
   * - DR6
     - At 1.32 V the boosted gate meets plates left at the last residue,
       1.4-1.7 V gate to drain.
     - serious
     - Pre-track phase through a plain transmission gate before the boosted
       gate rises; boost at most 1.25 V; cascoded pull-down.
     - make boot-stress (boot_stress bench at fast), result in design note 4
     - open: boosted devices peak at 1.248 V, but edge ringing on rail-driven
       control nodes reaches 1.363 V
   * - DR7
     - The first conversion after power-up or en rising falls inside the OTA
       start-up and is flagged valid.
     - serious
     - Park with the sampling switch off; 24-clock wait after reset or en
       rising; valid low until the first whole conversion.
     - Icarus test of the wait; make first-conversion (supply ramp and en
       rising on transistors), result in design note 4
     - covered
   * - DR8
     - The trim series node has no DC path, so the stage .op is singular.
     - minor
     - NMOS reset of that node to VCM during track.
     - every stage and converter bench starts from a plain .op
     - covered
   * - DR9
     - The plan's benches did not fit the CI time.
     - serious
     - 180 CPU-minute budget, conversion timed first, six conversions in
       adc_typical, faults on short benches, CPU seconds printed.
     - whole CI run; wall time and bench CPU seconds in the README
     - covered
   * - DR10
     - Noise is about 0.28 mV, not 0.2 mV.
     - minor
     - Noise term for every cycle in the model.
     - adc_model prints the noise floor beside ENOB
     - open (comes with the model)
