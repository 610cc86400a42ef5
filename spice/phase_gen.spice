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
* One delay line times every switch from the rising clock edge. top_window and
* bottom_window stay high from the falling edge until the top-plate and
* bottom-plate opening times after the next rising edge, and settled is high
* from the closing time to the falling edge. Nothing moves at the rising edge
* itself, so the sequencer outputs only have to settle before tap_top rises
* (0.5 ns after the edge at the fast corner).

xdelay1           delay1            clk                                                    vdd vss sg13g2_dlygate4sd3_1
xdelay2           tap_top           delay1                                                 vdd vss sg13g2_dlygate4sd1_1
xdelay3           delay3            tap_top                                                vdd vss sg13g2_dlygate4sd3_1
xdelay4           tap_bottom        delay3                                                 vdd vss sg13g2_dlygate4sd1_1
xdelay5           delay5            tap_bottom                                             vdd vss sg13g2_dlygate4sd3_1
xdelay6           tap_close         delay5                                                 vdd vss sg13g2_dlygate4sd3_1
xtop_window       top_window        clk               tap_top                              vdd vss sg13g2_nand2_2
xbottom_window    bottom_window     clk               tap_bottom                           vdd vss sg13g2_nand2_2
xsettled_b        settled_b         clk               tap_close                            vdd vss sg13g2_nand2_1
xsettled          settled           settled_b                                              vdd vss sg13g2_inv_2

* ==============================================================================
* Switch drivers
* ==============================================================================
* Each switch keeps its state in a nand2 and o21ai loop,
* state = in & settled | state & (in | window), so a switch that closes waits
* for settled, one that opens waits for the end of its window, and one that
* stays never moves. The output is a copy of the loop nand2 and the complement
* an inverter on the loop, which keeps the two within about 10 ps. Every
* channel has the same loop, so that the hold nodes carry equal loads and all
* switches of a kind move together.

xsmp_set          smp_set           smp               settled                              vdd vss sg13g2_nand2_2
xsmp_top_hold     smp_top_hold      smp               top_window        smp_top_state      vdd vss sg13g2_o21ai_1
xsmp_top_state    smp_top_state     smp_set           smp_top_hold                         vdd vss sg13g2_nand2_2
xsmp_top_drive    smp_e             smp_set           smp_top_hold                         vdd vss sg13g2_nand2_2
xsmp_top_b        smp_eb            smp_top_state                                          vdd vss sg13g2_inv_2
xsmp_bottom_hold  smp_bottom_hold   smp               bottom_window     smp_bottom_state   vdd vss sg13g2_o21ai_1
xsmp_bottom_state smp_bottom_state  smp_bottom_hold   smp_set                              vdd vss sg13g2_nand2_2
xsmp_bottom_drive smp_l             smp_bottom_hold   smp_set                              vdd vss sg13g2_nand2_1
xsmp_bottom_b     smp_lb            smp_bottom_state                                       vdd vss sg13g2_inv_2

xt12cmi_set       t12cmi_set        t12cmi            settled                              vdd vss sg13g2_nand2_1
xt12cmi_hold      t12cmi_hold       t12cmi            top_window        t12cmi_state       vdd vss sg13g2_o21ai_1
xt12cmi_state     t12cmi_state      t12cmi_set        t12cmi_hold                          vdd vss sg13g2_nand2_2
xt12cmi_drive     t12cmi_e          t12cmi_set        t12cmi_hold                          vdd vss sg13g2_nand2_2

xt12sum_set       t12sum_set        t12sum            settled                              vdd vss sg13g2_nand2_1
xt12sum_hold      t12sum_hold       t12sum            top_window        t12sum_state       vdd vss sg13g2_o21ai_1
xt12sum_state     t12sum_state      t12sum_set        t12sum_hold                          vdd vss sg13g2_nand2_2
xt12sum_drive     t12sum_e          t12sum_set        t12sum_hold                          vdd vss sg13g2_nand2_2

xt3cmi_set        t3cmi_set         t3cmi             settled                              vdd vss sg13g2_nand2_1
xt3cmi_hold       t3cmi_hold        t3cmi             top_window        t3cmi_state        vdd vss sg13g2_o21ai_1
xt3cmi_state      t3cmi_state       t3cmi_set         t3cmi_hold                           vdd vss sg13g2_nand2_2
xt3cmi_drive      t3cmi_e           t3cmi_set         t3cmi_hold                           vdd vss sg13g2_nand2_2

xt3sum_set        t3sum_set         t3sum             settled                              vdd vss sg13g2_nand2_1
xt3sum_hold       t3sum_hold        t3sum             top_window        t3sum_state        vdd vss sg13g2_o21ai_1
xt3sum_state      t3sum_state       t3sum_set         t3sum_hold                           vdd vss sg13g2_nand2_2
xt3sum_drive      t3sum_e           t3sum_set         t3sum_hold                           vdd vss sg13g2_nand2_2

xpre_set          pre_set           pre               settled                              vdd vss sg13g2_nand2_1
xpre_hold         pre_hold          pre               bottom_window     pre_state          vdd vss sg13g2_o21ai_1
xpre_state        pre_state         pre_hold          pre_set                              vdd vss sg13g2_nand2_2
xpre_drive        pre_l             pre_hold          pre_set                              vdd vss sg13g2_nand2_1

xtrk_set          trk_set           trk               settled                              vdd vss sg13g2_nand2_1
xtrk_hold         trk_hold          trk               bottom_window     trk_state          vdd vss sg13g2_o21ai_1
xtrk_state        trk_state         trk_hold          trk_set                              vdd vss sg13g2_nand2_2
xtrk_drive        trk_l             trk_hold          trk_set                              vdd vss sg13g2_nand2_1

xb1out_set        b1out_set         b1out             settled                              vdd vss sg13g2_nand2_1
xb1out_hold       b1out_hold        b1out             bottom_window     b1out_state        vdd vss sg13g2_o21ai_1
xb1out_state      b1out_state       b1out_hold        b1out_set                            vdd vss sg13g2_nand2_2
xb1out_drive      b1out_l           b1out_hold        b1out_set                            vdd vss sg13g2_nand2_1
xb1out_b          b1out_lb          b1out_state                                            vdd vss sg13g2_inv_2

xb2out_set        b2out_set         b2out             settled                              vdd vss sg13g2_nand2_1
xb2out_hold       b2out_hold        b2out             bottom_window     b2out_state        vdd vss sg13g2_o21ai_1
xb2out_state      b2out_state       b2out_hold        b2out_set                            vdd vss sg13g2_nand2_2
xb2out_drive      b2out_l           b2out_hold        b2out_set                            vdd vss sg13g2_nand2_1
xb2out_b          b2out_lb          b2out_state                                            vdd vss sg13g2_inv_2

xselp_set         selp_set          selp              settled                              vdd vss sg13g2_nand2_1
xselp_hold        selp_hold         selp              bottom_window     selp_state         vdd vss sg13g2_o21ai_1
xselp_state       selp_state        selp_hold         selp_set                             vdd vss sg13g2_nand2_2
xselp_drive       selp_l            selp_hold         selp_set                             vdd vss sg13g2_nand2_1
xselp_b           selp_lb           selp_state                                             vdd vss sg13g2_inv_2

xseln_set         seln_set          seln              settled                              vdd vss sg13g2_nand2_1
xseln_hold        seln_hold         seln              bottom_window     seln_state         vdd vss sg13g2_o21ai_1
xseln_state       seln_state        seln_hold         seln_set                             vdd vss sg13g2_nand2_2
xseln_drive       seln_l            seln_hold         seln_set                             vdd vss sg13g2_nand2_1
xseln_b           seln_lb           seln_state                                             vdd vss sg13g2_inv_2

xselcm_set        selcm_set         selcm             settled                              vdd vss sg13g2_nand2_1
xselcm_hold       selcm_hold        selcm             bottom_window     selcm_state        vdd vss sg13g2_o21ai_1
xselcm_state      selcm_state       selcm_hold        selcm_set                            vdd vss sg13g2_nand2_2
xselcm_drive      selcm_l           selcm_hold        selcm_set                            vdd vss sg13g2_nand2_1
xselcm_b          selcm_lb          selcm_state                                            vdd vss sg13g2_inv_2

* ==============================================================================
* Comparator strobe
* ==============================================================================
* strobe = cmp & !clk | strobe & (cmp | settled_b) rises on the falling edge
* of a hold or transfer phase and falls with settled after the next rising
* edge, well after the top plates have opened.

xstrobe_set       strobe_set        clk               cmp                                  vdd vss sg13g2_nand2b_1
xstrobe_hold      strobe_hold       cmp               settled_b         strobe             vdd vss sg13g2_o21ai_1
xstrobe           strobe            strobe_set        strobe_hold                          vdd vss sg13g2_nand2_2

* ==============================================================================
* CMFB clocks and OTA enable
* ==============================================================================
* ck1 and ck2 each rise a delay-line time after their own clock edge, which
* keeps them apart by that time at both edges.

xck1              ck1               clk               delay5                               vdd vss sg13g2_and2_2
xck2              ck2               clk               delay5                               vdd vss sg13g2_nor2_2
xota_en           ota_en            bias_en                                                vdd vss sg13g2_buf_1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

Cw_clk            clk               vss  3f
Cw_top_window     top_window        vss  3f
Cw_bottom_window  bottom_window     vss  4f
Cw_settled        settled           vss  6f
Cw_ota_en         ota_en            vss  5f
Cw_pre_l          pre_l             vss  5f
Cw_trk_l          trk_l             vss  5f
Cw_smp_e          smp_e             vss  5f
Cw_smp_eb         smp_eb            vss  5f
Cw_smp_l          smp_l             vss  5f
Cw_smp_lb         smp_lb            vss  5f
Cw_t12cmi_e       t12cmi_e          vss  5f
Cw_t12sum_e       t12sum_e          vss  5f
Cw_t3cmi_e        t3cmi_e           vss  5f
Cw_t3sum_e        t3sum_e           vss  5f
Cw_b1out_l        b1out_l           vss  5f
Cw_b1out_lb       b1out_lb          vss  5f
Cw_b2out_l        b2out_l           vss  5f
Cw_b2out_lb       b2out_lb          vss  5f
Cw_selp_l         selp_l            vss  5f
Cw_selp_lb        selp_lb           vss  5f
Cw_seln_l         seln_l            vss  5f
Cw_seln_lb        seln_lb           vss  5f
Cw_selcm_l        selcm_l           vss  5f
Cw_selcm_lb       selcm_lb          vss  5f
Cw_strobe         strobe            vss  5f
Cw_ck1            ck1               vss  5f
Cw_ck2            ck2               vss  5f

.ends
