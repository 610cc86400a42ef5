poicyc stage, residue settling after a 1 V differential step
* ------------------------------------------------------------------------------
* residue_settle.sp        amplify step from -0.5 V to +0.5 V
* ------------------------------------------------------------------------------
* A second run repeats the step with the references 25 mV either side of VCM
* (a 0.1 V step): a slow pole-zero pair leaves the same fraction of either
* step, a headroom limit only of the large one. Only node voltages are read,
* so the deck runs on the extracted OTA too; residue_probe.sp adds the device
* currents on the schematic.

.include residue_step.inc

* ==============================================================================
* Run
* ==============================================================================
* The settled value is read 200 ns after the step. Besides the error, the run
* prints the output common mode over the step, the least drain-source voltage
* of the low side's NMOS cascode and sink, and the range of the four booster
* outputs.
.options reltol=1e-4
.tran 1n 527n

.control
optran 0 0 0 1n 1u 0
save v(outp) v(outn) v(xst.xota.foldn) v(xst.xota.ngatep) v(xst.xota.ngaten) v(xst.xota.pgatep) v(xst.xota.pgaten)
run
let residue = v(outp) - v(outn)
let common = 0.5*(v(outp) + v(outn))
set wr_singlescale
set wr_vecnames
wrdata residue_step.txt residue common
let cascode_vds = v(outn) - v(xst.xota.foldn)
let sink_vds = v(xst.xota.foldn)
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
meas tran cas_vds min cascode_vds from=340n to=375n
meas tran snk_vds min sink_vds from=340n to=375n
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
let cascode_vds_min_mv = cas_vds * 1e3
let sink_vds_min_mv = snk_vds * 1e3
print step_v error_10ns_mv error_15ns_mv error_23ns_mv error_35ns_mv error_50ns_mv error_35ns_pct
print cm_before cm_low cm_high cascode_vds_min_mv sink_vds_min_mv
print ngp_min ngp_max ngn_min ngn_max pgp_min pgp_max pgn_min pgn_max

* 0.1 V step
alterparam ref_half = 0.025
reset
optran 0 0 0 1n 1u 0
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
rusage time
* without quit, batch mode runs the .tran a second time
quit
.endc
