* ------------------------------------------------------------------------------
* residue_step.inc         sequencer stand-in for the residue step
* ------------------------------------------------------------------------------
* Zero input is sampled and the stage amplifies with d = +1 (-0.5 V) for two
* periods. At the step edge (325 ns) the decision flips to d = -1, so C2 moves
* the output by 1 V through the amplify loop, non-overlap included.

.include ../spice/stage.spice
.include stage_board.inc
.include phase_board.inc

* ==============================================================================
* Sequencer stand-in
* ==============================================================================
* Registers switch 0.3 ns after the rising edges at 25 ns + k 50 ns.
.param e1 = 75.3n e3 = 175.3n e4 = 225.3n e6 = 325.3n
Vseq_bias   bias_en 0 {vdd}
Vseq_pre    pre     0 pwl(0 {vdd} {e1} {vdd} {e1+0.1n} 0)
Vseq_trk    trk     0 pwl(0 0 {e1} 0 {e1+0.1n} {vdd} {e3} {vdd} {e3+0.1n} 0)
Vseq_smp    smp     0 pwl(0 {vdd} {e3} {vdd} {e3+0.1n} 0)
Vseq_t12cmi t12cmi  0 pwl(0 {vdd} {e3} {vdd} {e3+0.1n} 0)
Vseq_t12sum t12sum  0 pwl(0 0 {e3} 0 {e3+0.1n} {vdd})
Vseq_t3cmi  t3cmi   0 {vdd}
Vseq_t3sum  t3sum   0 0
Vseq_b1out  b1out   0 pwl(0 0 {e3} 0 {e3+0.1n} {vdd})
Vseq_b2out  b2out   0 pwl(0 0 {e3} 0 {e3+0.1n} {vdd} {e4} {vdd} {e4+0.1n} 0)
Vseq_cmp    cmp     0 pwl(0 0 {e3} 0 {e3+0.1n} {vdd} {e4} {vdd} {e4+0.1n} 0)
Vseq_selp   selp    0 pwl(0 0 {e4} 0 {e4+0.1n} {vdd} {e6} {vdd} {e6+0.1n} 0)
Vseq_seln   seln    0 pwl(0 0 {e6} 0 {e6+0.1n} {vdd})
Vseq_selcm  selcm   0 0

Vinp   inp_src 0 0.55
Vinn   inn_src 0 0.55
