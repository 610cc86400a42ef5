* ------------------------------------------------------------------------------
* phase_board.inc          phase generator behind the stage board
* ------------------------------------------------------------------------------
* The including deck adds the sequencer outputs, seq_* sources driving the
* phase_gen inputs.

XPG    vddd 0 clk bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+      ota_en pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+      b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb strobe ck1 ck2 phase_gen
