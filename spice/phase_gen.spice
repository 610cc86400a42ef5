* ------------------------------------------------------------------------------
* phase_gen.spice          non-overlapping switch phases from kit cells
* ------------------------------------------------------------------------------

.subckt phase_gen vdd vss clk bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out
+    selp seln selcm cmp
+    ota_en pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+    b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb
+    strobe ck1 ck2

* ==============================================================================
* Delay line and windows
* ==============================================================================
* One delay line times every switch from the rising clock edge. A switch opens
* once its tap has risen (top plates at tap_top, bottom plates at tap_bottom)
* and closes once settled has risen (tap_close to the falling edge). The taps
* fall well after settled does, because a loop that sees its tap and settled
* high together closes whatever its input. The sequencer outputs only have to
* settle before tap_top. The clock pin is buffered once, because without the
* buffer a fast-corner run stopped with 'timestep too small' on clk.

xclock            clock          clk                                   vdd vss sg13g2_buf_1
xdelay_top        tap_top        clock                                 vdd vss sg13g2_dlygate4sd3_1
xdelay_bottom     tap_bottom     tap_top                               vdd vss sg13g2_buf_4
xdelay_close      delay_close    tap_bottom                            vdd vss sg13g2_dlygate4sd3_1
xdelay_settle     delay_settle   delay_close                           vdd vss sg13g2_dlygate4sd2_1
xdelay_last       tap_close      delay_settle                          vdd vss sg13g2_buf_1

xbottom_window    bottom_window  tap_bottom                            vdd vss sg13g2_inv_1
xsettled_b        settled_b      clock          tap_close              vdd vss sg13g2_nand2_1
xsettled          settled        settled_b                             vdd vss sg13g2_inv_2

* ==============================================================================
* Top-plate switches
* ==============================================================================
* Each switch keeps its state in a two-gate loop,
* state = !(in_b & tap | keep), keep = !(state | settled), so a switch that
* closes waits for settled, one that opens waits for its tap, and one that
* stays never moves. in_b is the complementary sequencer output (t12sum for
* t12cmi, b1out for smp), and the loop gate drives the switch itself.

xt12cmi_loop      t12cmi_e       t12sum         tap_top        t12cmi_keep    vdd vss sg13g2_a21oi_2
xt12cmi_keep      t12cmi_keep    t12cmi_e       settled                vdd vss sg13g2_nor2_1

xt12sum_loop      t12sum_e       t12cmi         tap_top        t12sum_keep    vdd vss sg13g2_a21oi_2
xt12sum_keep      t12sum_keep    t12sum_e       settled                vdd vss sg13g2_nor2_1

xt3cmi_loop       t3cmi_e        t3sum          tap_top        t3cmi_keep     vdd vss sg13g2_a21oi_2
xt3cmi_keep       t3cmi_keep     t3cmi_e        settled                vdd vss sg13g2_nor2_1

xt3sum_loop       t3sum_e        t3cmi          tap_top        t3sum_keep     vdd vss sg13g2_a21oi_2
xt3sum_keep       t3sum_keep     t3sum_e        settled                vdd vss sg13g2_nor2_1

xsmp_loop         smp_e          b1out          tap_top        smp_keep       vdd vss sg13g2_a21oi_2
xsmp_keep         smp_keep       smp_e          settled                vdd vss sg13g2_nor2_1
xsmp_b            smp_eb         smp_e                                 vdd vss sg13g2_inv_2

* ==============================================================================
* Bottom-plate switches
* ==============================================================================
* The same loops run on tap_bottom. Where the sequencer has no complementary
* output, a small inverter makes one. The wide output switches get a second
* loop gate on the same inputs, so that the buffer of one gate and the
* inverter of the other each have a node of their own.

xsmp_late         smp_l          b1out          tap_bottom     smp_late_keep  vdd vss sg13g2_a21oi_2
xsmp_late_keep    smp_late_keep  smp_l          settled                vdd vss sg13g2_nor2_1
xsmp_late_b       smp_lb         smp_l                                 vdd vss sg13g2_inv_2

xb1out_loop       b1out_state    smp            tap_bottom     b1out_keep     vdd vss sg13g2_a21oi_2
xb1out_copy       b1out_copy     smp            tap_bottom     b1out_keep     vdd vss sg13g2_a21oi_2
xb1out_keep       b1out_keep     b1out_state    settled                vdd vss sg13g2_nor2_1
xb1out_b          b1out_lb       b1out_state                           vdd vss sg13g2_inv_8
xb1out            b1out_l        b1out_copy                            vdd vss sg13g2_buf_8

xb2out_in         b2out_b        b2out                                 vdd vss sg13g2_inv_1
xb2out_loop       b2out_state    b2out_b        tap_bottom     b2out_keep     vdd vss sg13g2_a21oi_2
xb2out_copy       b2out_copy     b2out_b        tap_bottom     b2out_keep     vdd vss sg13g2_a21oi_2
xb2out_keep       b2out_keep     b2out_state    settled                vdd vss sg13g2_nor2_1
xb2out_b          b2out_lb       b2out_state                           vdd vss sg13g2_inv_8
xb2out            b2out_l        b2out_copy                            vdd vss sg13g2_buf_8

xselp_in          selp_b         selp                                  vdd vss sg13g2_inv_1
xselp_loop        selp_l         selp_b         tap_bottom     selp_keep      vdd vss sg13g2_a21oi_2
xselp_keep        selp_keep      selp_l         settled                vdd vss sg13g2_nor2_1
xselp_b           selp_lb        selp_l                                vdd vss sg13g2_inv_2

xseln_in          seln_b         seln                                  vdd vss sg13g2_inv_1
xseln_loop        seln_l         seln_b         tap_bottom     seln_keep      vdd vss sg13g2_a21oi_2
xseln_keep        seln_keep      seln_l         settled                vdd vss sg13g2_nor2_1
xseln_b           seln_lb        seln_l                                vdd vss sg13g2_inv_2

xselcm_in         selcm_b        selcm                                 vdd vss sg13g2_inv_1
xselcm_loop       selcm_l        selcm_b        tap_bottom     selcm_keep     vdd vss sg13g2_a21oi_2
xselcm_keep       selcm_keep     selcm_l        settled                vdd vss sg13g2_nor2_1
xselcm_b          selcm_lb       selcm_l                               vdd vss sg13g2_inv_2

* ==============================================================================
* Input switch controls
* ==============================================================================

xpre_in           pre_b          pre                                   vdd vss sg13g2_inv_1
xpre_loop         pre_l          pre_b          tap_bottom     pre_keep       vdd vss sg13g2_a21oi_2
xpre_keep         pre_keep       pre_l          settled                vdd vss sg13g2_nor2_1

xtrk_in           trk_b          trk                                   vdd vss sg13g2_inv_1
xtrk_loop         trk_l          trk_b          tap_bottom     trk_keep       vdd vss sg13g2_a21oi_2
xtrk_keep         trk_keep       trk_l          settled                vdd vss sg13g2_nor2_1

* ==============================================================================
* Comparator strobe
* ==============================================================================
* The sequencer raises cmp exactly with b2out, so the strobe follows the C2
* output switch: strobe = settled_b & (b2out_l | strobe) rises at the falling
* edge of a hold or transfer phase and falls with settled after the next
* rising edge, after the top plates have opened.

xstrobe_hold      strobe_b       b2out_l        strobe         settled_b      vdd vss sg13g2_o21ai_1
xstrobe           strobe         strobe_b                              vdd vss sg13g2_inv_2

* ==============================================================================
* CMFB clocks and OTA enable
* ==============================================================================
* A master-slave pair counts the clock: count takes next while settled is
* high, and next takes the complement of count while tap_bottom is low. Each
* latch is a set, hold and state loop, which keeps its state through its own
* enable edge. ck1 = count & (next | bottom_window) falls with the bottom
* plates and rises with the closing switches, and ck2 is its mirror, so the
* two swap in the non-overlap interval of every rising edge. The counter runs
* on the clock alone, also while the sequencer waits or idles. bias_en low
* holds count high, because a latch pair has no single DC state of its own.

xnext_set         next_set       count_b        bottom_window          vdd vss sg13g2_nand2_1
xnext_hold        next_b         count_b        tap_bottom     next           vdd vss sg13g2_o21ai_1
xnext             next           next_set       next_b                 vdd vss sg13g2_nand2_1

xcount_set        count_set      next           settled                vdd vss sg13g2_nand2_1
xcount_hold       count_b        next           settled_b      count          vdd vss sg13g2_o21ai_1
xcount            count          count_set      count_b        bias_en vdd vss sg13g2_nand3_1

xck1              ck1            next_b         tap_bottom     count_b        vdd vss sg13g2_a21oi_1
xck2              ck2            next           tap_bottom     count          vdd vss sg13g2_a21oi_1
xota_en           ota_en         bias_en                               vdd vss sg13g2_buf_1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

Cw_clk            clk            vss  3f
Cw_clock          clock          vss  5f
Cw_tap_top        tap_top        vss  8f
Cw_tap_bottom     tap_bottom     vss  10f
Cw_settled        settled        vss  8f
Cw_settled_b      settled_b      vss  5f
Cw_ota_en         ota_en         vss  5f
Cw_pre_l          pre_l          vss  5f
Cw_trk_l          trk_l          vss  5f
Cw_smp_e          smp_e          vss  5f
Cw_smp_eb         smp_eb         vss  5f
Cw_smp_l          smp_l          vss  5f
Cw_smp_lb         smp_lb         vss  5f
Cw_t12cmi_e       t12cmi_e       vss  5f
Cw_t12sum_e       t12sum_e       vss  5f
Cw_t3cmi_e        t3cmi_e        vss  5f
Cw_t3sum_e        t3sum_e        vss  5f
Cw_b1out_l        b1out_l        vss  5f
Cw_b1out_lb       b1out_lb       vss  5f
Cw_b2out_l        b2out_l        vss  5f
Cw_b2out_lb       b2out_lb       vss  5f
Cw_selp_l         selp_l         vss  5f
Cw_selp_lb        selp_lb        vss  5f
Cw_seln_l         seln_l         vss  5f
Cw_seln_lb        seln_lb        vss  5f
Cw_selcm_l        selcm_l        vss  5f
Cw_selcm_lb       selcm_lb       vss  5f
Cw_strobe         strobe         vss  5f
Cw_ck1            ck1            vss  5f
Cw_ck2            ck2            vss  5f

.ends
