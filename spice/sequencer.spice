* ------------------------------------------------------------------------------
* sequencer.spice          sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------------------
* The RTL runs from build/rtl/poicyc_sequencer.vvp, and signoff replaces $ROOT
* by the project root. A deck run by hand needs ROOT=<project root> in the
* environment, which ngspice expands in .include but not in sim_args, and a
* link named $root to the project root in the folder it runs in, because
* ngspice lowers the case of sim_args. That path must stay lower case.
*     ln -s /path/to/project '$root'; ROOT=/path/to/project ngspice -b deck.sp

.subckt sequencer vdd vss clk rst_n start en force_en fc3 fc2 fc1 fc0 fd1 fd0 hi lo
+    bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid

* ==============================================================================
* Inputs
* ==============================================================================

ainputs [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(en vss) %vd(force_en vss)
+        %vd(fc3 vss) %vd(fc2 vss) %vd(fc1 vss) %vd(fc0 vss) %vd(fd1 vss) %vd(fd0 vss)
+        %vd(hi vss) %vd(lo vss)]
+       [clk_d rst_n_d start_d en_d force_en_d fc3_d fc2_d fc1_d fc0_d fd1_d fd0_d
+        hi_d lo_d] sequencer_inputs

* sg13g2_buf_1 as the input buffer
.model sequencer_inputs adc_bridge
+    in_low     = {vdd/2}
+    in_high    = {vdd/2}
+    rise_delay = 80p
+    fall_delay = 80p

* ==============================================================================
* RTL
* ==============================================================================
* Ports go in the module's declaration order, vectors most significant bit
* first. delay is the sg13g2_dfrbpq_1 clock-to-output time at typical less
* half of the output ramp.

acore [clk_d rst_n_d start_d en_d force_en_d fc3_d fc2_d fc1_d fc0_d fd1_d fd0_d
+      hi_d lo_d]
+     [bias_en_d pre_q trk_d smp_q t12cmi_q t12sum_d t3cmi_q t3sum_d b1out_d
+      b2out_d selp_d seln_d selcm_d cmp_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d
+      d1_d d0_d valid_d] sequencer_rtl

.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/poicyc_sequencer.vvp"] delay=180p

* d_cosim delivers nothing before its first event, so at the operating point
* every register would read 0. The registers that reset high get their reset
* value from rst_n here, as the RTL's asynchronous reset gives it.
arstb  rst_n_d rst_d sequencer_gate
apre   [pre_q rst_d]    pre_d    sequencer_or
asmp   [smp_q rst_d]    smp_d    sequencer_or
at12   [t12cmi_q rst_d] t12cmi_d sequencer_or
at3    [t3cmi_q rst_d]  t3cmi_d  sequencer_or
.model sequencer_gate d_inverter rise_delay=1p fall_delay=1p input_load=1f
.model sequencer_or   d_or       rise_delay=1p fall_delay=1p input_load=1f

* ==============================================================================
* Outputs
* ==============================================================================
* Registers that are still unknown read low (out_undef = 0).

aoutputs [bias_en_d pre_d trk_d smp_d t12cmi_d t12sum_d t3cmi_d t3sum_d b1out_d
+         b2out_d selp_d seln_d selcm_d cmp_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d
+         d2_d d1_d d0_d valid_d]
+        [%vd(bias_en vss) %vd(pre vss) %vd(trk vss) %vd(smp vss) %vd(t12cmi vss)
+         %vd(t12sum vss) %vd(t3cmi vss) %vd(t3sum vss) %vd(b1out vss) %vd(b2out vss)
+         %vd(selp vss) %vd(seln vss) %vd(selcm vss) %vd(cmp vss) %vd(d9 vss)
+         %vd(d8 vss) %vd(d7 vss) %vd(d6 vss) %vd(d5 vss) %vd(d4 vss) %vd(d3 vss)
+         %vd(d2 vss) %vd(d1 vss) %vd(d0 vss) %vd(valid vss)] sequencer_outputs

* 50 ps 20-80 % transition of a kit output into a few gate loads
.model sequencer_outputs dac_bridge
+    out_low    = 0
+    out_high   = {vdd}
+    out_undef  = 0
+    input_load = 3f
+    t_rise     = 80p
+    t_fall     = 80p

.ends
