* ------------------------------------------------------------------------------
* boot_switch.spice        bootstrapped sampling switch with pre-track gate
* ------------------------------------------------------------------------------

.subckt boot_switch vdd vss in out trk pre

* ==============================================================================
* Control buffers
* ==============================================================================
* Internal copies of trk and pre drive every gate, so the boosted nodes do not
* kick the driver in front of the pins. trk_off lags trk_on: the bottom plate
* is released only once the gate has drawn its charge from the top plate,
* which would otherwise pull the floating bottom plate below vss, and it is
* grounded again only after the charge path has closed.

XM1  trk_b    trk      vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM2  trk_b    trk      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM3  trk_on   trk_b    vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM4  trk_on   trk_b    vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM5  trk_off  trk_on   vss      vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM6  trk_off  trk_on   vdd      vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XC1  trk_off  vss      cap_cmim  w=6u   l=6u   ; 54 fF, slows trk_off

XM7  pre_b    pre      vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM8  pre_b    pre      vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM9  pre_on   pre_b    vss      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM10 pre_on   pre_b    vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ==============================================================================
* Bootstrap capacitor and its charge path
* ==============================================================================
* The charge path is two PMOS in series. The one on trk_on opens as track
* starts, before the gate rises, so vdd cannot top up the capacitor while it
* shares its charge with the gate and the boost stays set by the capacitor
* ratio.

XC2  top      bottom   cap_cmim  w=10u  l=10u  ; 150 fF, 1.12 V of boost at 1.32 V
XM11 charge   trk_on   vdd      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM12 top      gate     charge   top  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XM13 bottom   trk_off  vss      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ; grounds the bottom before the gate falls
XM14 bottom   gate     in       vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ==============================================================================
* Gate drive
* ==============================================================================

* gate from the top plate
XM15 gate     control  top      top  sg13_lv_pmos  w=2u    l=0.13u  ng=1
XM16 control  trk_on   vdd      vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1
XM17 control  trk_on   bottom   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
XM18 control  gate     bottom   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* cascoded pull-down
XM19 gate     vdd      middle   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM20 middle   trk_off  vss      vss  sg13_lv_nmos  w=0.3u  l=0.5u   ng=1  ; weak, lets the bottom fall first

* ==============================================================================
* Switches
* ==============================================================================

* sampling switch, pre-track gate
XM21 in       gate     out      vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  ; ron under 2 kOhm at slow_cold
XM22 in       pre_on   out      vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XM23 in       pre_b    out      vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

Cw1  gate     vss  2f
Cw2  top      vss  1f
Cw3  bottom   vss  1f
Cw4  control  vss  1f
Cw5  trk_on   vss  1f
Cw6  trk_off  vss  1f
Cw7  pre_on   vss  1f
Cw8  in       vss  1f
Cw9  out      vss  1f

.ends boot_switch
