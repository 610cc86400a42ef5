.. ------------------------------------------------------------------------------
.. design_review.rst        design review findings and their coverage
.. ------------------------------------------------------------------------------

Design review
=============

The plan was reviewed against the requirements before design work started,
and the first converter on transistors was reviewed again from a clean-clone
CI run (DR11 to DR16). A second reading of the plan gave three more cases
(P1 to P3), the gain runs one more (F1), and the model and the sequencer's
flow of this release two more (F2, F3). Each finding below is kept with its failing case, severity, fix,
the test or run that covers it, and its state in this release. "Open" means
the covering test or run does not exist yet, or does not meet its limit; every
open finding is also a row of signoff/pending.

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
       8 mismatch samples; adc_model runs its DNL ramp with the thresholds at
       +-30 mV beyond the ladder's, in both orders (DR15)
     - closed for the model: the DNL row sees the pair at every corner
   * - DR2
     - Trim step and range were given in C1 terms, half the gain terms.
     - serious
     - C1 step 0.05 % over 6.4 % (gain 0.025 % over +-1.6 %), series cap
       17 fF, C1 fixed part 242 fF, fit in 1/C1 and search around the fit.
     - gain_trim prints the recurring gain at each code it searches and the
       chosen code
     - closed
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
     - closed (row ota_phase_margin)
   * - DR5
     - With sinks of 150 uA against a 160 uA tail, a cascode turns off while
       slewing and recovery adds 2-3 ns.
     - serious
     - Tail 160 uA, sources 120 uA, sinks 200 uA.
     - make residue-probe prints the least NMOS cascode current, and
       residue_settle the booster output range, during the 1 V step at slow
       and slow_cold
     - see design note 4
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
     - closed
   * - DR8
     - The trim series node has no DC path, so the stage .op is singular.
     - minor
     - NMOS reset of that node during track (now at VCMI, design note 1.3).
     - .op of the stage with static switch drives, no convergence aid, at
       slow_cold (design note 2.16); the benches' start as DR11
     - closed
   * - DR9
     - The plan's benches did not fit the CI time.
     - serious
     - 180 CPU-minute budget, conversion timed first, six conversions in
       adc_typical, faults on short benches, CPU seconds printed.
     - whole CI run; wall time and bench CPU seconds in the README
     - superseded by DR14
   * - DR10
     - Noise is about 0.28 mV, not 0.2 mV.
     - minor
     - Noise term for every cycle in the model.
     - adc_model prints noise_uv (input-referred estimate from .noise and
       kT/C) beside ENOB at every corner
     - closed: the estimate is 0.32 to 0.43 mV, ENOB 9.06 to 9.30 bit
       (design note 5.3)
   * - DR11
     - The stage and converter found no operating point at slow_cold and in 4
       of 8 gain_trim samples, so those rows printed no figure.
     - serious
     - Sampling reset in the OTA (outputs to VCM, CMFB node to nbias), trim
       series node and off units at VCMI, no .nodeset or .ic. The remaining
       cause was ngspice's homotopy on chains of kit delay cells in phase_gen
       (design note 2.16): stage benches use the transient operating point
       alone, converter benches power up from zero supply.
     - every corner of residue_settle, conversion_corners and
       model_agreement, and every gain_trim sample, in the CI run
     - closed: every corner and sample printed its figure in the CI run of
       89a88a7
   * - DR12
     - gain_trim took the worse of the first-cycle and recurring gains, which
       differ by 0.30 to 0.40 %; only the recurring gain sets linearity.
     - serious
     - gain_trim measures the sampling, first amplify, transfer and recurring
       gains and the DAC step apart; the row is the recurring gain error.
       The first-cycle gain follows the capacitor mismatch that the trim
       corrects in the recurring gain only (design note 3.1).
     - gain_trim at tt over 8 samples; make trim-transistors (the
       forced-decision search on transistors with residue-extended codes,
       beside the model's search on the same seed's parameters)
     - row built, open under mismatch as F1; the two searches found codes
       58 and 59 on transistors and 59 and 59 on the model for samples 1
       and 2 (design note 4.7)
   * - DR13
     - The 1 V residue step left 5.3 mV at 35 ns at slow, with a tail that
       seemed to follow the output common mode.
     - serious
     - The waveform and a 0.1 V step traced the tail to the trim array's off
       switches at VCM (design note 2.15); off units and series node at VCMI,
       bit switches sized by weight. residue_settle prints the error at 10,
       15, 23, 35 and 50 ns, the common mode over the step, the low side's
       cascode and sink Vds and the 0.1 V step; make residue-probe prints the
       cascode currents and Vds - Vdsat on the schematic. The booster loops'
       crossovers are printed by ota_loop.
     - residue_settle at slow and slow_cold on the extracted OTA
     - closed: 0.110 mV at slow and 0.019 mV at slow_cold at 35 ns (CI run
       of 89a88a7); the 23 ns stretch row stays missed (6.24 mV)
   * - DR14
     - The whole sign-off would cost about 485 CPU-minutes, more than a
       2-core machine finishes in CI's 120 minutes.
     - serious
     - 200 CPU-minute budget for the whole .ci/run; phase_gen with fewer
       kit transistors, gain_trim as one transient a sample, shorter stage
       decks, the transient operating point with 1 ns steps, and the
       extracted OTA's identical parallel fingers merged into one transistor
       each (445 to 104, design note 2.22).
     - the final clean-clone CI run, its wall time and CPU total in the README
     - open: 235.4 CPU-minutes and 37 minutes 10 s on 8 cores, longest run
       1,239 CPU seconds (adc_agree at fast), in the CI run of e74b88f; the
       same work took 191.6 CPU-minutes in the CI run of bd42776
   * - DR15
     - A threshold pair at +50 and -50 mV passes the comparator row and costs
       0.40 LSB of DNL at the last decision.
     - serious
     - Row comparator_spread holds abs(e_hi - e_lo) to 60 mV over the mismatch
       samples; the model's DNL with the widest pair comes with the model.
     - comparator bench, spread_mv over 8 samples at tt; adc_model's DNL
       with the pair at +30/-30 and -30/+30 mV at every corner
     - closed: both parts built; the DNL row is met (P1)
   * - DR16
     - Start-up, idle and the first track after the parked state were not
       shown with the real sequencer.
     - minor
     - CMFB clocks run whenever the bias is on, the idle state is the
       pre-track state with the sampling reset on, and every first
       conversion enters through pre-track.
     - make first-conversion, make idle-conversion, make boot-stress (parked
       cases 5 and 6), results in design note 4
     - see design note 4
   * - F1
     - Found in this release: the recurring gain depends on which of the two
       CMFB capacitor sets is connected in the amplify phases, by about
       0.22 % (nine trim codes), and which one a conversion meets depends on
       how long start waited after en.
     - serious
     - The drawn OTA's inputs had 4.0 and 7.8 fF to fixed nodes; its halves
       are now drawn as mirror images with matched wiring (design note
       3.1.1), which brings the split to 0.002 % without mismatch. gain_trim
       searches on one parity and measures the chosen code on the other, and
       the row takes the larger error.
     - gain_trim at tt over 8 samples (gain_error_search_pct,
       gain_error_shifted_pct)
     - open under mismatch: the sets still differ by up to 0.07 %;
       gain_error_trimmed in signoff/pending
   * - P1
     - The DNL row does not see comparator mismatch, so a converter beyond
       0.5 LSB can pass.
     - serious
     - The model runs its DNL with the widest threshold pair that the spread
       row allows, including each corner's systematic error.
     - adc_model at every corner prints dnl_wide_high_lsb and
       dnl_wide_low_lsb, and the row takes the worse
     - closed: the DNL with the pair is 0.38, 0.28, 0.46 and 0.50 LSB at tt,
       slow, slow_cold and fast in the CI run of bd42776
   * - P2
     - Nothing keeps the SC CMFB clocked during the start-up wait or while
       start is low, so the first conversion after idle may start with a
       wrong common mode.
     - serious
     - As DR16: ck1 and ck2 come from the clock whenever the bias is on, and
       the sampling reset holds the outputs at VCM in idle.
     - make idle-conversion (start low for 4 us, first code against the
       next), make first-conversion
     - see design note 4
   * - P3
     - A first conversion that skips pre-track would put the boosted gate
       against plates at VCM, 1.57 V gate to drain at 1.32 V.
     - serious
     - Idle and parked states keep the pre-track gate on, so the plates
       follow the input, and every first conversion enters through
       pre-track.
     - make boot-stress, parked cases 5 and 6 (inputs 0.90 and 0.20 V,
       plates preset at VCM), at fast
     - closed for the switch (1.247 V); edge ringing as DR6
   * - F2
     - Found by the sequencer's flow (one-off STA of the routed netlist): the
       switch-control outputs leave the sequencer 0.76 to 0.93 ns after the
       clock pin at slow, while phase_gen's first delay tap, before which
       they must settle, rises about 0.76 to 0.79 ns after the edge (0.47 to
       0.58 against 0.48 ns at typical).
     - serious
     - Not mended yet. Either phase_gen's first tap moves later or the
       control outputs come from registers nearer the pins; the transistor
       runs take the sequencer through d_cosim bridges with fixed delays and
       do not see the race.
     - a row on the control outputs' arrival against phase_gen's tap at the
       slow corner (not built)
     - open; review:F2 in signoff/pending
   * - F3
     - Found by the model's block runs: the transfer output misses the
       residue by an amount that follows the comparators' decision in that
       phase (-0.07, -0.59 and -0.38 mV for d = -1, 0 and +1 at tt, -0.14,
       -0.95 and -0.43 mV at fast), so a transfer taken as a gain and offset
       puts the recurring gain 0.5 % low and 0.3 % apart between corners.
     - serious
     - The model takes one transfer error for each decision (design note
       5.2). The OTA's matched halves (F1) bring the errors to 0.11 mV or
       less at tt and 0.38 mV at fast.
     - adc_model and adc_agree print param_transfer_minus, _zero and _plus
       at every corner
     - closed with F1's layout
