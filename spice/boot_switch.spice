* ------------------------------------------------------------------------------
* boot_switch.spice        bootstrapped sampling switch with pre-track gate
* ------------------------------------------------------------------------------

.subckt boot_switch vdd vss in out trk pre

* ==============================================================================
* Complements
* ==============================================================================

XM1  trk_b    trk      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM2  trk_b    trk      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM3  pre_b    pre      vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM4  pre_b    pre      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Bootstrap capacitor and its charge path
* ==============================================================================
* The charge path is two PMOS in series. The one on trk opens as track starts,
* before the gate rises, so vdd cannot top up the capacitor while it shares
* its charge with the gate and the boost stays set by the capacitor ratio.

XC1  top      bottom   cap_cmim  w=10u  l=10u
XM5  charge   trk      vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM6  top      gate     charge   top  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM7  bottom   trk_b    vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ; grounds the bottom before the gate falls
XM8  bottom   gate     in       vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Gate drive
* ==============================================================================

XM9  gate     control  top      top  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM10 control  trk      vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XM11 control  trk      bottom   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM12 control  gate     bottom   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* cascoded pull-down
XM13 gate     vdd      middle   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM14 middle   trk_b    vss      vss  sg13_lv_nmos  w=0.3u  l=0.5u   ng=1  ; weak, lets the bottom fall first

* ==============================================================================
* Switches
* ==============================================================================

XM15 in       gate     out      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ; ron under 2 kOhm at slow_cold
XM16 in       pre      out      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM17 in       pre_b    out      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

Cw1  gate     vss  2f
Cw2  top      vss  1f
Cw3  bottom   vss  1f
Cw4  control  vss  1f
Cw5  in       vss  1f
Cw6  out      vss  1f

.ends boot_switch
