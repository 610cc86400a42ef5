poicyc stage, residue settling after a 1 V differential step
* ------------------------------------------------------------------------------
* residue_settle.sp        amplify step from -0.5 V to +0.5 V
* ------------------------------------------------------------------------------
* Zero input is sampled and the stage amplifies with d = +1 (-0.5 V) for five
* periods. At the step edge the decision flips to d = -1, so C2 moves the output
* by 1 V through the amplify loop, non-overlap included.

.include ../spice/stage.spice
.include stage_board.inc

* ==============================================================================
* Sequencer stand-in
* ==============================================================================
* Registers switch 0.3 ns after the rising edges at 25 ns + k 50 ns.
.param e1 = 75.3n e3 = 175.3n e4 = 225.3n e9 = 475.3n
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
Vseq_selp   selp    0 pwl(0 0 {e4} 0 {e4+0.1n} {vdd} {e9} {vdd} {e9+0.1n} 0)
Vseq_seln   seln    0 pwl(0 0 {e9} 0 {e9+0.1n} {vdd})
Vseq_selcm  selcm   0 0

Vinp   inp_src 0 0.55
Vinn   inn_src 0 0.55

* ==============================================================================
* Run
* ==============================================================================
* Besides the settling error, the run prints the least current of the NMOS
* cascodes and the range of the four booster outputs during the step, because
* a cascode that turns off while slewing costs nanoseconds of recovery.
.options reltol=1e-4
.tran 1n 776n
.save v(outp) v(outn) v(xst.xota.ngatep) v(xst.xota.ngaten) v(xst.xota.pgatep) v(xst.xota.pgaten)
+     @n.xst.xota.xm8.nsg13_lv_nmos[ids] @n.xst.xota.xm9.nsg13_lv_nmos[ids]

.control
run
let residue = v(outp) - v(outn)
let cascode_p = @n.xst.xota.xm8.nsg13_lv_nmos[ids]
let cascode_n = @n.xst.xota.xm9.nsg13_lv_nmos[ids]
meas tran before find residue at=474n
meas tran final  find residue at=774n
meas tran at23   find residue at=498n
meas tran at35   find residue at=510n
meas tran cas_p_min min cascode_p from=475n to=510n
meas tran cas_n_min min cascode_n from=475n to=510n
meas tran ngp_min min v(xst.xota.ngatep) from=475n to=510n
meas tran ngp_max max v(xst.xota.ngatep) from=475n to=510n
meas tran ngn_min min v(xst.xota.ngaten) from=475n to=510n
meas tran ngn_max max v(xst.xota.ngaten) from=475n to=510n
meas tran pgp_min min v(xst.xota.pgatep) from=475n to=510n
meas tran pgp_max max v(xst.xota.pgatep) from=475n to=510n
meas tran pgn_min min v(xst.xota.pgaten) from=475n to=510n
meas tran pgn_max max v(xst.xota.pgaten) from=475n to=510n
let step_v = final - before
let error_23ns_mv = abs(at23 - final) * 1e3
let error_35ns_mv = abs(at35 - final) * 1e3
let cascode_p_min_ua = cas_p_min * 1e6
let cascode_n_min_ua = cas_n_min * 1e6
print step_v error_23ns_mv error_35ns_mv cascode_p_min_ua cascode_n_min_ua
print ngp_min ngp_max ngn_min ngn_max pgp_min pgp_max pgn_min pgn_max
rusage time
* without quit, batch mode runs the .tran a second time
quit
.endc
