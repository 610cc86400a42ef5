* ------------------------------------------------------------------------------
* ref_ladder.spice         comparator threshold taps from the references
* ------------------------------------------------------------------------------

.subckt ref_ladder vrefp vrefn vss tapp tapn

* ==============================================================================
* Ladder, eight equal units split 3:2:3
* ==============================================================================
* Equal units keep the ratio through process and temperature.

XR1  vrefp  upper1  vss  rppd  w=1u  l=47u  b=0  ; 12.5 kOhm, 5 uA in all
XR2  upper1 upper2  vss  rppd  w=1u  l=47u  b=0
XR3  upper2 tapp    vss  rppd  w=1u  l=47u  b=0
XR4  tapp   middle  vss  rppd  w=1u  l=47u  b=0
XR5  middle tapn    vss  rppd  w=1u  l=47u  b=0
XR6  tapn   lower1  vss  rppd  w=1u  l=47u  b=0
XR7  lower1 lower2  vss  rppd  w=1u  l=47u  b=0
XR8  lower2 vrefn   vss  rppd  w=1u  l=47u  b=0

* ==============================================================================
* Tap decoupling
* ==============================================================================
* Each tap takes the kick of two comparator gates at every strobe edge and
* recovers through 23 kOhm. 1.8 pF holds the threshold shift to about 1.5 mV.

XC1  tapp  vss  cap_cmim  w=35u  l=35u
XC2  tapn  vss  cap_cmim  w=35u  l=35u

.ends ref_ladder
