poicyc stage, device currents and saturation during the residue step
* ------------------------------------------------------------------------------
* residue_probe.sp         cascode currents and Vds - Vdsat, schematic only
* ------------------------------------------------------------------------------
* Device probes need the schematic's instance names, so this deck is run with
* --schematic (make residue-probe), outside the rows.

.include residue_step.inc

.options reltol=1e-4
.tran 1n 400n

.control
optran 0 0 0 1n 1u 0
save v(outp) v(outn)
+    @n.xst.xota.xm8.nsg13_lv_nmos[ids] @n.xst.xota.xm9.nsg13_lv_nmos[ids]
+    @n.xst.xota.xm9.nsg13_lv_nmos[vds] @n.xst.xota.xm9.nsg13_lv_nmos[vdss]
+    @n.xst.xota.xm5.nsg13_lv_nmos[vds] @n.xst.xota.xm5.nsg13_lv_nmos[vdss]
run
let cascode_p = @n.xst.xota.xm8.nsg13_lv_nmos[ids]
let cascode_n = @n.xst.xota.xm9.nsg13_lv_nmos[ids]
let cascode_margin = @n.xst.xota.xm9.nsg13_lv_nmos[vds] - @n.xst.xota.xm9.nsg13_lv_nmos[vdss]
let sink_margin = @n.xst.xota.xm5.nsg13_lv_nmos[vds] - @n.xst.xota.xm5.nsg13_lv_nmos[vdss]
meas tran cas_p_min min cascode_p from=325n to=360n
meas tran cas_n_min min cascode_n from=325n to=360n
meas tran cas_margin min cascode_margin from=340n to=375n
meas tran snk_margin min sink_margin from=340n to=375n
let cascode_p_min_ua = cas_p_min * 1e6
let cascode_n_min_ua = cas_n_min * 1e6
let cascode_margin_mv = cas_margin * 1e3
let sink_margin_mv = snk_margin * 1e3
print cascode_p_min_ua cascode_n_min_ua cascode_margin_mv sink_margin_mv
rusage time
quit
.endc
