* ------------------------------------------------------------------------------
* comparator.spice         double-tail latched comparator with reference pair
* ------------------------------------------------------------------------------

.subckt comparator vdd vss inp inn refp refn strobe outp outn

* ==============================================================================
* Input stage
* ==============================================================================
* The signal and reference pairs share both drains. With (inp - inn) equal to
* (refp - refn) each side sees the same two gate voltages, so the threshold is
* exact by symmetry at any common mode.
* The pairs are switched at their drains and their sources stay at vss. Their
* channels are then present through reset, and the gate charge that they
* return when the strobe rises is a fraction of what a switched tail returns.

XM1  pair_left   inp       vss           vss  sg13_lv_nmos  w=1.4u  l=1.4u   ng=1  ; matching, about 25 fF
XM2  pair_right  inn       vss           vss  sg13_lv_nmos  w=1.4u  l=1.4u   ng=1
XM3  pair_left   refn      vss           vss  sg13_lv_nmos  w=1.4u  l=1.4u   ng=1
XM4  pair_right  refp      vss           vss  sg13_lv_nmos  w=1.4u  l=1.4u   ng=1

XM5  left        strobe    pair_left     vss  sg13_lv_nmos  w=2u    l=0.3u   ng=1  ; cascode, never limits
XM6  right       strobe    pair_right    vss  sg13_lv_nmos  w=2u    l=0.3u   ng=1

* reset to vdd
XM7  left        strobe    vdd           vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XM8  right       strobe    vdd           vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1

* ==============================================================================
* Latch stage
* ==============================================================================

* strobe complement and latch supply
XM9  strobe_b    strobe    vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM10 strobe_b    strobe    vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM11 latch_vdd   strobe_b  vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* cross-coupled pair
XM12 decide_p    decide_n  latch_vdd     vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1  ; matching
XM13 decide_n    decide_p  latch_vdd     vdd  sg13_lv_pmos  w=2u    l=0.5u   ng=1
XM14 decide_p    decide_n  vss           vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1
XM15 decide_n    decide_p  vss           vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1

* held low until the input stage has integrated
* Their gate load stretches integration to about a nanosecond, long after the
* strobe kick on the inputs has decayed through the source.
XM16 decide_p    left      vss           vss  sg13_lv_nmos  w=4u    l=1u     ng=1  ; slows integration
XM17 decide_n    right     vss           vss  sg13_lv_nmos  w=4u    l=1u     ng=1

* ==============================================================================
* Buffers and SR latch
* ==============================================================================
* Equal inverters load the regenerative nodes the same way whatever state
* the SR latch holds.

XM18 set_p_b     decide_p  vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM19 set_p_b     decide_p  vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM20 set_n_b     decide_n  vss           vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM21 set_n_b     decide_n  vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* outp = nand(set_p_b, outn)
XM22 outp        set_p_b   vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM23 outp        outn      vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM24 outp        set_p_b   nand_p        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM25 nand_p      outn      vss           vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* outn = nand(set_n_b, outp)
XM26 outn        set_n_b   vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM27 outn        outp      vdd           vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM28 outn        set_n_b   nand_n        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM29 nand_n      outp      vss           vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

Cw1  left        vss  1f
Cw2  right       vss  1f
Cw3  pair_left   vss  1f
Cw4  pair_right  vss  1f
Cw5  decide_p    vss  1f
Cw6  decide_n    vss  1f
Cw7  inp         vss  1f
Cw8  inn         vss  1f
Cw9  refp        vss  1f
Cw10 refn        vss  1f
Cw11 strobe      vss  1f
Cw12 outp        vss  1f
Cw13 outn        vss  1f

.ends comparator
