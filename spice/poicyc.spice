* ------------------------------------------------------------------------------
* poicyc.spice             10-bit cyclic ADC, analog top level
* ------------------------------------------------------------------------------

.subckt poicyc vdda vssa vddd vssd inp inn vrefp vrefn vcm vcmi ibias clk rst_n start en
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 force_en fc3 fc2 fc1 fc0 fd1 fd0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid

* ==============================================================================
* Stage
* ==============================================================================
XST    vdda vssa inp inn vrefp vrefn vcm vcmi ibias outp outn
+      ota_en ck1 ck2 pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+      b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb
+      trim6 trim5 trim4 trim3 trim2 trim1 trim0 stage

* ==============================================================================
* Sub-ADC
* ==============================================================================
XRL    vrefp vrefn vssa tapp tapn ref_ladder
XCH    vdda vssa outp outn tapp tapn strobe hi hib comparator
XCL    vdda vssa outp outn tapn tapp strobe lo lob comparator

* ==============================================================================
* Sequencer and phases
* ==============================================================================
XSEQ   vddd vssd clk rst_n start en force_en fc3 fc2 fc1 fc0 fd1 fd0 hi lo
+      bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid sequencer
XPG    vddd vssd clk bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+      ota_en pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+      b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb strobe ck1 ck2 phase_gen

.ends poicyc
