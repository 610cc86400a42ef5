poicyc stage, residue settling after a 1 V differential step
* ------------------------------------------------------------------------------
* residue_settle.sp        amplify step from -0.5 V to +0.5 V
* ------------------------------------------------------------------------------
* Zero input is sampled and the stage amplifies with d = +1 (-0.5 V) for two
* periods. At the step edge the decision flips to d = -1, so C2 moves the output
* by 1 V through the amplify loop, non-overlap included. A second run repeats
* the step with the references 25 mV either side of VCM (a 0.1 V step): a slow
* pole-zero pair leaves the same fraction of either step, a headroom limit
* only of the large one.

.include ../spice/stage.spice
.include stage_board.inc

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

* ==============================================================================
* Run
* ==============================================================================
* The step edge is at 325 ns and the settled value is read 200 ns later.
* Besides the error, the run prints the output common mode over the step, the
* least Vds - Vdsat of the low side's NMOS cascode and sink, the least current
* of the NMOS cascodes and the range of the four booster outputs, because a
* cascode that turns off or a sink pushed out of saturation costs nanoseconds.
.options reltol=1e-4
.tran 0.1n 527n uic

.control
set step_at = 325n
save v(outp) v(outn) v(xst.xota.ngatep) v(xst.xota.ngaten) v(xst.xota.pgatep) v(xst.xota.pgaten)
+    @n.xst.xota.xm8.nsg13_lv_nmos[ids] @n.xst.xota.xm9.nsg13_lv_nmos[ids]
+    @n.xst.xota.xm9.nsg13_lv_nmos[vds] @n.xst.xota.xm9.nsg13_lv_nmos[vdss]
+    @n.xst.xota.xm5.nsg13_lv_nmos[vds] @n.xst.xota.xm5.nsg13_lv_nmos[vdss]
run
let residue = v(outp) - v(outn)
let common = 0.5*(v(outp) + v(outn))
let cascode_p = @n.xst.xota.xm8.nsg13_lv_nmos[ids]
let cascode_n = @n.xst.xota.xm9.nsg13_lv_nmos[ids]
let cascode_margin = @n.xst.xota.xm9.nsg13_lv_nmos[vds] - @n.xst.xota.xm9.nsg13_lv_nmos[vdss]
let sink_margin = @n.xst.xota.xm5.nsg13_lv_nmos[vds] - @n.xst.xota.xm5.nsg13_lv_nmos[vdss]
meas tran before find residue at=324n
meas tran final  find residue at=525n
meas tran at10   find residue at=335n
meas tran at15   find residue at=340n
meas tran at23   find residue at=348n
meas tran at35   find residue at=360n
meas tran at50   find residue at=375n
meas tran cm_before find common at=324n
meas tran cm_low  min common from=325n to=375n
meas tran cm_high max common from=325n to=375n
meas tran cas_margin min cascode_margin from=340n to=375n
meas tran snk_margin min sink_margin from=340n to=375n
meas tran cas_p_min min cascode_p from=325n to=360n
meas tran cas_n_min min cascode_n from=325n to=360n
meas tran ngp_min min v(xst.xota.ngatep) from=325n to=360n
meas tran ngp_max max v(xst.xota.ngatep) from=325n to=360n
meas tran ngn_min min v(xst.xota.ngaten) from=325n to=360n
meas tran ngn_max max v(xst.xota.ngaten) from=325n to=360n
meas tran pgp_min min v(xst.xota.pgatep) from=325n to=360n
meas tran pgp_max max v(xst.xota.pgatep) from=325n to=360n
meas tran pgn_min min v(xst.xota.pgaten) from=325n to=360n
meas tran pgn_max max v(xst.xota.pgaten) from=325n to=360n
let step_v = final - before
let error_10ns_mv = abs(at10 - final) * 1e3
let error_15ns_mv = abs(at15 - final) * 1e3
let error_23ns_mv = abs(at23 - final) * 1e3
let error_35ns_mv = abs(at35 - final) * 1e3
let error_50ns_mv = abs(at50 - final) * 1e3
let error_35ns_pct = 100 * abs(at35 - final) / abs(step_v)
let cascode_margin_mv = cas_margin * 1e3
let sink_margin_mv = snk_margin * 1e3
let cascode_p_min_ua = cas_p_min * 1e6
let cascode_n_min_ua = cas_n_min * 1e6
print step_v error_10ns_mv error_15ns_mv error_23ns_mv error_35ns_mv error_50ns_mv error_35ns_pct
print cm_before cm_low cm_high cascode_margin_mv sink_margin_mv cascode_p_min_ua cascode_n_min_ua
print ngp_min ngp_max ngn_min ngn_max pgp_min pgp_max pgn_min pgn_max

* 0.1 V step
alterparam ref_half = 0.025
reset
run
let residue = v(outp) - v(outn)
meas tran small_before find residue at=324n
meas tran small_final  find residue at=525n
meas tran small_at23   find residue at=348n
meas tran small_at35   find residue at=360n
let small_step_v = small_final - small_before
let small_error_23ns_pct = 100 * abs(small_at23 - small_final) / abs(small_step_v)
let small_error_35ns_pct = 100 * abs(small_at35 - small_final) / abs(small_step_v)
print small_step_v small_error_23ns_pct small_error_35ns_pct
* without quit, batch mode runs the .tran a second time
quit
.endc
