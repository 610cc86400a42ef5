* ------------------------------------------------------------------------------
* converter.inc            board around the whole converter
* ------------------------------------------------------------------------------
* The including deck adds the input sources inp_src / inn_src and the run.
* Supplies, references and bias rise from zero over supply_ramp, as on the
* part, so that the operating point is the trivial one at zero supply and the
* decks start their transient with uic. en follows the supply unless en_rise
* sets a later edge.

.param trim_code = 64
.param tbit6 = {floor(trim_code/64)}
.param tbit5 = {floor(trim_code/32) - 2*floor(trim_code/64)}
.param tbit4 = {floor(trim_code/16) - 2*floor(trim_code/32)}
.param tbit3 = {floor(trim_code/8)  - 2*floor(trim_code/16)}
.param tbit2 = {floor(trim_code/4)  - 2*floor(trim_code/8)}
.param tbit1 = {floor(trim_code/2)  - 2*floor(trim_code/4)}
.param tbit0 = {trim_code           - 2*floor(trim_code/2)}
.param force_on = 0 force_cycle = 1 force_d = 0
.param supply_ramp = 20n en_rise = 20n

* ==============================================================================
* Supplies and references
* ==============================================================================
Vdda   vdda 0 pwl(0 0 {supply_ramp} {vdd})
Vddd   vddd 0 pwl(0 0 {supply_ramp} {vdd})
Vrefp  refp_src 0 pwl(0 0 {supply_ramp} 0.80)
Vrefn  refn_src 0 pwl(0 0 {supply_ramp} 0.30)
Vcm    cm_src   0 pwl(0 0 {supply_ramp} 0.55)
Vcmi   cmi_src  0 pwl(0 0 {supply_ramp} 0.30)
Rrefp  refp_src vrefp 10
Rrefn  refn_src vrefn 10
Rcm    cm_src   vcm   10
Rcmi   cmi_src  vcmi  10
Cdrefp vrefp 0 100p
Cdrefn vrefn 0 100p
Cdcm   vcm   0 100p
Cdcmi  vcmi  0 100p
Ibias  ibias 0 pwl(0 0 {supply_ramp} 10u)
Cpad   ibias 0 1p

* ==============================================================================
* Clock and control pins
* ==============================================================================
Vclk   clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk   clk_src clk 1k
Vrst   rst_src 0 pwl(0 0 60n 0 61n {vdd})
Rrst   rst_src rst_n 1k
Vstart start_src 0 pwl(0 0 {supply_ramp} {vdd})
Rstart start_src start 1k
Ven    en_src 0 pwl(0 0 {en_rise} {en_rise > supply_ramp ? 0 : vdd} {en_rise+1n} {vdd})
Ren    en_src en 1k

Vt6    t6_src 0 pwl(0 0 {supply_ramp} {vdd*tbit6})
Vt5    t5_src 0 pwl(0 0 {supply_ramp} {vdd*tbit5})
Vt4    t4_src 0 pwl(0 0 {supply_ramp} {vdd*tbit4})
Vt3    t3_src 0 pwl(0 0 {supply_ramp} {vdd*tbit3})
Vt2    t2_src 0 pwl(0 0 {supply_ramp} {vdd*tbit2})
Vt1    t1_src 0 pwl(0 0 {supply_ramp} {vdd*tbit1})
Vt0    t0_src 0 pwl(0 0 {supply_ramp} {vdd*tbit0})
Rt6    t6_src trim6 1k
Rt5    t5_src trim5 1k
Rt4    t4_src trim4 1k
Rt3    t3_src trim3 1k
Rt2    t2_src trim2 1k
Rt1    t1_src trim1 1k
Rt0    t0_src trim0 1k

Vfen   fen_src 0 {vdd*force_on}
Vfc3   fc3_src 0 {vdd*(floor(force_cycle/8))}
Vfc2   fc2_src 0 {vdd*(floor(force_cycle/4) - 2*floor(force_cycle/8))}
Vfc1   fc1_src 0 {vdd*(floor(force_cycle/2) - 2*floor(force_cycle/4))}
Vfc0   fc0_src 0 {vdd*(force_cycle - 2*floor(force_cycle/2))}
Vfd1   fd1_src 0 {force_d < 0 ? vdd : 0}
Vfd0   fd0_src 0 {force_d != 0 ? vdd : 0}
Rfen   fen_src force_en 1k
Rfc3   fc3_src fc3 1k
Rfc2   fc2_src fc2 1k
Rfc1   fc1_src fc1 1k
Rfc0   fc0_src fc0 1k
Rfd1   fd1_src fd1 1k
Rfd0   fd0_src fd0 1k

* ==============================================================================
* Analog input
* ==============================================================================
Rinp   inp_src inp 1k
Rinn   inn_src inn 1k

* ==============================================================================
* Converter
* ==============================================================================
XDUT   vdda 0 vddd 0 inp inn vrefp vrefn vcm vcmi ibias clk rst_n start en
+      trim6 trim5 trim4 trim3 trim2 trim1 trim0 force_en fc3 fc2 fc1 fc0 fd1 fd0
+      data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid poicyc


* output pins drive one kit gate input each
Cld9   data9 0 3f
Cld8   data8 0 3f
Cld7   data7 0 3f
Cld6   data6 0 3f
Cld5   data5 0 3f
Cld4   data4 0 3f
Cld3   data3 0 3f
Cld2   data2 0 3f
Cld1   data1 0 3f
Cld0   data0 0 3f
Cldv   valid 0 3f
