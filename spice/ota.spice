* ------------------------------------------------------------------------------
* ota.spice                gain-boosted folded-cascode OTA
* ------------------------------------------------------------------------------

* ==============================================================================
* NMOS-side booster
* ==============================================================================
* Both fold nodes drive one folded-cascode stage. A third input at the reference
* sets the output common mode through the load mirror, so the differential path
* never sees the mirror pole.

.subckt ota_boostn vdd vss inp inn ref outp outn pbias nbias ncas pcas
XM1   tail   pbias  vdd    vdd   sg13_lv_pmos  w=48u  l=0.5u  ng=6    $ 24 uA, pbias density
XM2   foldp  inp    tail   tail  sg13_lv_pmos  w=16u  l=0.3u  ng=2    $ 6 uA, PMOS senses a 0.17 V node
XM3   foldn  inn    tail   tail  sg13_lv_pmos  w=16u  l=0.3u  ng=2
XM4   foldr  ref    tail   tail  sg13_lv_pmos  w=32u  l=0.3u  ng=4    $ twice XM2 for the CM branch
XM5   foldp  nbias  vss    vss   sg13_lv_nmos  w=22u  l=1u    ng=2    $ 11 uA, 5 uA left for the branch
XM6   foldn  nbias  vss    vss   sg13_lv_nmos  w=22u  l=1u    ng=2
XM7   foldr  nbias  vss    vss   sg13_lv_nmos  w=44u  l=1u    ng=4
XM8   outp   ncas   foldp  vss   sg13_lv_nmos  w=4u   l=1u    ng=1    $ ncas density, fold at nref; 1 um for booster gain
XM9   outn   ncas   foldn  vss   sg13_lv_nmos  w=4u   l=1u    ng=1
XM10  mirror ncas   foldr  vss   sg13_lv_nmos  w=8u   l=1u    ng=1
XM11  outp   pcas   loadp  vdd   sg13_lv_pmos  w=4u   l=0.5u  ng=1    $ pcas density
XM12  outn   pcas   loadn  vdd   sg13_lv_pmos  w=4u   l=0.5u  ng=1
XM13  mirror pcas   loadr  vdd   sg13_lv_pmos  w=8u   l=0.5u  ng=1
XM14  loadp  mirror vdd    vdd   sg13_lv_pmos  w=16u  l=1u    ng=2    $ low density for 0.15 V headroom
XM15  loadn  mirror vdd    vdd   sg13_lv_pmos  w=16u  l=1u    ng=2
XM16  loadr  mirror vdd    vdd   sg13_lv_pmos  w=32u  l=1u    ng=4
.ends ota_boostn

* ==============================================================================
* PMOS-side booster
* ==============================================================================

.subckt ota_boostp vdd vss inp inn ref outp outn pbias nbias ncas pcas
XM1   tailc  nbias  vss    vss   sg13_lv_nmos  w=48u  l=1u    ng=6    $ 24 uA, nbias density
XM2   tail   ncas   tailc  vss   sg13_lv_nmos  w=12u  l=0.5u  ng=2    $ holds XM1 at the replica drain voltage
XM3   foldp  inp    tail   vss   sg13_lv_nmos  w=8u   l=0.3u  ng=1    $ 6 uA, NMOS senses a vdd-0.15 V node
XM4   foldn  inn    tail   vss   sg13_lv_nmos  w=8u   l=0.3u  ng=1
XM5   foldr  ref    tail   vss   sg13_lv_nmos  w=16u  l=0.3u  ng=2    $ twice XM3 for the CM branch
XM6   foldp  pbias  vdd    vdd   sg13_lv_pmos  w=18u  l=0.5u  ng=2    $ 9 uA, 3 uA left for the branch
XM7   foldn  pbias  vdd    vdd   sg13_lv_pmos  w=18u  l=0.5u  ng=2
XM8   foldr  pbias  vdd    vdd   sg13_lv_pmos  w=36u  l=0.5u  ng=4
XM9   outp   pcas   foldp  vdd   sg13_lv_pmos  w=3u   l=0.5u  ng=1    $ pcas density
XM10  outn   pcas   foldn  vdd   sg13_lv_pmos  w=3u   l=0.5u  ng=1
XM11  mirror pcas   foldr  vdd   sg13_lv_pmos  w=6u   l=0.5u  ng=1
XM12  outp   ncas   loadp  vss   sg13_lv_nmos  w=2u   l=0.5u  ng=1    $ ncas density
XM13  outn   ncas   loadn  vss   sg13_lv_nmos  w=2u   l=0.5u  ng=1
XM14  mirror ncas   loadr  vss   sg13_lv_nmos  w=4u   l=0.5u  ng=1
XM15  loadp  mirror vss    vss   sg13_lv_nmos  w=8u   l=1u    ng=1    $ low density for 0.15 V headroom
XM16  loadn  mirror vss    vss   sg13_lv_nmos  w=8u   l=1u    ng=1
XM17  loadr  mirror vss    vss   sg13_lv_nmos  w=16u  l=1u    ng=2
.ends ota_boostp

* ==============================================================================
* OTA
* ==============================================================================

.subckt ota vdd vss inp inn outp outn vcm ibias en ck1 ck2 rst

* control inverters
XMI1  en_b   en     vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1    $ static, minimum
XMI2  en_b   en     vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u ng=1
XMI3  ck1_b  ck1    vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1    $ drives two 4 um gates
XMI4  ck1_b  ck1    vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u ng=1
XMI5  ck2_b  ck2    vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMI6  ck2_b  ck2    vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u ng=1
XMI7  rst_b  rst    vss    vss   sg13_lv_nmos  w=1u   l=0.13u ng=1
XMI8  rst_b  rst    vdd    vdd   sg13_lv_pmos  w=2u   l=0.13u ng=1

* bias input and gate line
XMB1  ibias  ibias  vdd    vdd   sg13_lv_pmos  w=20u  l=0.5u  ng=2    $ 10 uA at 0.5 uA/um, the pbias unit
XMB2  pbias  en     ibias  vss   sg13_lv_nmos  w=1u   l=0.13u ng=1    $ gate line only, no DC current
XMB3  pbias  en_b   ibias  vdd   sg13_lv_pmos  w=2u   l=0.13u ng=1
XMB4  pbias  en     vdd    vdd   sg13_lv_pmos  w=1u   l=0.13u ng=1    $ turns every PMOS source off

* NMOS cascode bias and booster reference
XMB5  ncas   pbias  vdd    vdd   sg13_lv_pmos  w=20u  l=0.5u  ng=2    $ 10 uA
XMB6  ncas   ncas   nref   vss   sg13_lv_nmos  w=5u   l=0.5u  ng=1    $ 2 uA/um, the ncas density
XRB1  nref   vss    vss    rppd  w=0.5u l=30u b=0                     $ 16 kOhm, fold nodes at 0.16 V

* PMOS cascode bias and booster reference
XRB2  vdd    pref   vss    rppd  w=0.5u l=30u b=0                     $ 16 kOhm, load nodes at vdd-0.16 V
XMB7  pcas   pcas   pref   vdd   sg13_lv_pmos  w=10u  l=0.5u  ng=1    $ 1 uA/um, the pcas density
XMB8  pcas   ncas   pcasdeg vss  sg13_lv_nmos  w=5u   l=0.5u  ng=1    $ copy of XMB6 and XRB1, 10 uA
XRB3  pcasdeg vss   vss    rppd  w=0.5u l=30u b=0

* replica of one output branch, sets nbias
* nbias is the sink gate voltage at which the sinks take exactly the sources'
* current plus half the tail at the same drain voltages, so it also serves as
* the common-mode feedback reference.
XMB9  repp   pbias  vdd    vdd   sg13_lv_pmos  w=20u  l=0.5u  ng=2    $ 1/13 of a load source
XMB10 nbias  pcas   repp   vdd   sg13_lv_pmos  w=10u  l=0.5u  ng=1
XMB11 nbias  ncas   repn   vss   sg13_lv_nmos  w=6u   l=0.5u  ng=1    $ puts repn at the fold voltage, CM error within 6 mV
XMB12 repn   nbias  vss    vss   sg13_lv_nmos  w=20u  l=1u    ng=2    $ 1/21.5 of a fold sink

* power-down clamps
XMD1  ncas   en_b   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1    $ static, minimum
XMD2  nbias  en_b   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMD3  cmfb   en_b   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMD4  ngatep en_b   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMD5  ngaten en_b   vss    vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMD8  pcas   en     vdd    vdd   sg13_lv_pmos  w=0.5u l=0.13u ng=1
XMD9  pgatep en     vdd    vdd   sg13_lv_pmos  w=0.5u l=0.13u ng=1
XMD10 pgaten en     vdd    vdd   sg13_lv_pmos  w=0.5u l=0.13u ng=1

* input pair and tail
XM1   tail   pbias  vdd    vdd   sg13_lv_pmos  w=320u l=0.5u  ng=32   $ 160 uA, 0.25 V headroom at slow_cold
XM2   foldn  inp    tail   tail  sg13_lv_pmos  w=96u  l=0.25u ng=12   $ near weak inversion at 0.30 V input
XM3   foldp  inn    tail   tail  sg13_lv_pmos  w=96u  l=0.25u ng=12

* folded cascode
XM4   foldp  nbias  vss    vss   sg13_lv_nmos  w=370u l=1u    ng=37   $ 172 uA fixed, long for output resistance
XM5   foldn  nbias  vss    vss   sg13_lv_nmos  w=370u l=1u    ng=37
XM6   foldp  cmfb   vss    vss   sg13_lv_nmos  w=60u  l=1u    ng=6    $ 28 uA under common-mode control
XM7   foldn  cmfb   vss    vss   sg13_lv_nmos  w=60u  l=1u    ng=6
XM8   outp   ngatep foldp  vss   sg13_lv_nmos  w=160u l=0.5u  ng=16   $ 120 uA, 0.13 V saturation at 0.30 V out
XM9   outn   ngaten foldn  vss   sg13_lv_nmos  w=160u l=0.5u  ng=16
XM10  outp   pgatep loadp  vdd   sg13_lv_pmos  w=120u l=0.3u  ng=12   $ 120 uA, 0.14 V saturation at 0.80 V out
XM11  outn   pgaten loadn  vdd   sg13_lv_pmos  w=120u l=0.3u  ng=12
XM12  loadp  pbias  vdd    vdd   sg13_lv_pmos  w=260u l=0.5u  ng=26   $ 120 uA at 0.16 V drain-source
XM13  loadn  pbias  vdd    vdd   sg13_lv_pmos  w=260u l=0.5u  ng=26

* gain boosters
* The sense resistors isolate each fold node from its booster input, so that
* the booster loops can be measured from the nets on either side.
XRS1  foldp  nsensep vss   rppd  w=0.5u l=1.6u b=0                    $ 1 kOhm, pole above 10 GHz
XRS2  foldn  nsensen vss   rppd  w=0.5u l=1.6u b=0
XRS3  loadp  psensep vss   rppd  w=0.5u l=1.6u b=0
XRS4  loadn  psensen vss   rppd  w=0.5u l=1.6u b=0
XA1   vdd vss nsensep nsensen nref ngatep ngaten pbias nbias ncas pcas ota_boostn
XA2   vdd vss psensep psensen pref pgatep pgaten pbias nbias ncas pcas ota_boostp

* switched-capacitor common-mode feedback
* ck1 puts the switched caps across output and cmfb, ck2 charges them to
* vcm - nbias.
XC1   cmfb   outp   cap_cmim w=5.6u l=5.6u                            $ 48 fF sense caps
XC2   cmfb   outn   cap_cmim w=5.6u l=5.6u
XC3   cmswp  cmoutp cap_cmim w=5.6u l=5.6u                            $ equal to the sense caps, halves the error each cycle
XC4   cmswn  cmoutn cap_cmim w=5.6u l=5.6u
XMS1  cmoutp ck1    outp   vss   sg13_lv_nmos  w=2u   l=0.13u ng=1    $ gates at mid-rail outputs
XMS2  cmoutp ck1_b  outp   vdd   sg13_lv_pmos  w=4u   l=0.13u ng=2
XMS3  cmoutn ck1    outn   vss   sg13_lv_nmos  w=2u   l=0.13u ng=1
XMS4  cmoutn ck1_b  outn   vdd   sg13_lv_pmos  w=4u   l=0.13u ng=2
XMS5  cmswp  ck1    cmfb   vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1    $ 0.25 V node, small for low injection
XMS6  cmswn  ck1    cmfb   vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMS7  cmoutp ck2    vcm    vss   sg13_lv_nmos  w=2u   l=0.13u ng=1
XMS8  cmoutp ck2_b  vcm    vdd   sg13_lv_pmos  w=4u   l=0.13u ng=2
XMS9  cmoutn ck2    vcm    vss   sg13_lv_nmos  w=2u   l=0.13u ng=1
XMS10 cmoutn ck2_b  vcm    vdd   sg13_lv_pmos  w=4u   l=0.13u ng=2
XMS11 cmswp  ck2    nbias  vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMS12 cmswn  ck2    nbias  vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1

* sampling reset
* While rst is high (pre-track, track, idle and parked) the outputs sit at vcm
* and cmfb at nbias, which charges the sense caps to exactly vcm - nbias and
* gives both nodes a DC path, so the operating point needs no hint. The
* sources' and sinks' mismatch current then flows through the output gates,
* which are wide for it: 2/4 um gates left the outputs 49 mV high at
* slow_cold.
XMR1  outp   rst    vcm    vss   sg13_lv_nmos  w=8u   l=0.13u ng=4    $ 4 kOhm at slow_cold mid-rail; outputs shorted too
XMR2  outp   rst_b  vcm    vdd   sg13_lv_pmos  w=16u  l=0.13u ng=8
XMR3  outn   rst    vcm    vss   sg13_lv_nmos  w=8u   l=0.13u ng=4
XMR4  outn   rst_b  vcm    vdd   sg13_lv_pmos  w=16u  l=0.13u ng=8
XMR5  cmfb   rst    nbias  vss   sg13_lv_nmos  w=0.5u l=0.13u ng=1    $ 0.25 V node, small for low injection

.ends ota

* ==============================================================================
* Estimated wire loads
* ==============================================================================
* The benches and the stage place ota_wires beside each OTA. Its loads count
* only where this schematic is simulated: an extracted OTA leaves this card
* out, so ota_wire_loads keeps its default of zero from the simulation header.

.param ota_wire_loads = 1
