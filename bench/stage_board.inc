* ------------------------------------------------------------------------------
* stage_board.inc          board around the stage and its comparators
* ------------------------------------------------------------------------------
* The including deck adds the input sources inp_src / inn_src and the
* switch drives: phase_gen (phase_board.inc) behind sequencer sources, or
* sources of its own.

.param trim_code = 64
.param tbit6 = {floor(trim_code/64)}
.param tbit5 = {floor(trim_code/32) - 2*floor(trim_code/64)}
.param tbit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param tbit3 = {floor(trim_code/8)  - 2*floor(trim_code/16)}
.param tbit2 = {floor(trim_code/4)  - 2*floor(trim_code/8)}
.param tbit1 = {floor(trim_code/2)  - 2*floor(trim_code/4)}
.param tbit0 = {trim_code           - 2*floor(trim_code/2)}

* ==============================================================================
* Supplies and references
* ==============================================================================
* Supplies and references are on from the start. The decks take their
* operating point from ngspice's transient operating point alone (optran 0 0 0
* in the control section): Newton, gmin and source stepping fail on the chains
* of kit delay cells in phase_gen at every corner tried, and waste minutes
* before ngspice falls back to it. The clock starts high and falls in the first
* nanosecond, so that every phase_gen state loop follows its input there.
.param ref_half = 0.25
Vdda   vdda 0 {vdd}
Vddd   vddd 0 {vdd}
Vrefp  refp_src 0 {0.55+ref_half}
Vrefn  refn_src 0 {0.55-ref_half}
Vcm    cm_src   0 0.55
Vcmi   cmi_src  0 0.30
Rrefp  refp_src vrefp 10
Rrefn  refn_src vrefn 10
Rcm    cm_src   vcm   10
Rcmi   cmi_src  vcmi  10
Cdrefp vrefp 0 100p
Cdrefn vrefn 0 100p
Cdcm   vcm   0 100p
Cdcmi  vcmi  0 100p
Ibias  ibias 0 10u
Cpad   ibias 0 1p

Vclk   clk_src 0 pulse({vdd} 0 0 1n 1n 24n 50n)
Rclk   clk_src clk 1k

Vt6    t6_src 0 pwl(0 {vdd*tbit6})
Vt5    t5_src 0 pwl(0 {vdd*tbit5})
Vt4    t4_src 0 pwl(0 {vdd*tbit4})
Vt3    t3_src 0 pwl(0 {vdd*tbit3})
Vt2    t2_src 0 pwl(0 {vdd*tbit2})
Vt1    t1_src 0 pwl(0 {vdd*tbit1})
Vt0    t0_src 0 pwl(0 {vdd*tbit0})
Rt6    t6_src trim6 1k
Rt5    t5_src trim5 1k
Rt4    t4_src trim4 1k
Rt3    t3_src trim3 1k
Rt2    t2_src trim2 1k
Rt1    t1_src trim1 1k
Rt0    t0_src trim0 1k

Rinp   inp_src inp 1k
Rinn   inn_src inn 1k

* ==============================================================================
* Stage and the comparators that load it
* ==============================================================================
XST    vdda 0 inp inn vrefp vrefn vcm vcmi ibias outp outn
+      ota_en ck1 ck2 pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+      b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb
+      trim6 trim5 trim4 trim3 trim2 trim1 trim0 stage
XRL    vrefp vrefn 0 tapp tapn ref_ladder
XCH    vdda 0 outp outn tapp tapn strobe hi hib comparator
XCL    vdda 0 outp outn tapn tapp strobe lo lob comparator
Cldhi  hi  0 3f
Cldlo  lo  0 3f
