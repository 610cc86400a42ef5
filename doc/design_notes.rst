.. ------------------------------------------------------------------------------
.. design_notes.rst         departures from the plan and design failures
.. ------------------------------------------------------------------------------

Design notes
============

1 Departures from the plan
--------------------------

1.1 C2 is split in two halves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan connects both C2 bottom plates to VCM for d = 0. A transmission gate
at 0.55 V is at its weakest: at slow_cold a 4/8 um gate measured 8.5 kOhm at
mid-rail against 0.68 kOhm at 0.30 V (ngspice, ss, 1.08 V, -20 C, DC sweep of
the switch alone). C2 is therefore drawn as two 125 fF halves. For d = 0 one
half of each side goes to VREFP and the other to VREFN, which gives the same
charge as VCM, and every DAC switch sees 0.8 V (PMOS) or 0.3 V (NMOS).

1.2 Idle plates follow the input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan parks the bottom plates at VCM. With split C2 halves the only path to
a reference would short VREFP to VREFN through the sampling-side switches, so
in idle and with en low the sequencer keeps the plain pre-track gate on
instead. The bottom plates then follow the input through that gate and never
float, the bootstrapped switch stays off and its capacitor charges, the top
plates sit at VCMI and the outputs are shorted, as the plan asks.

2 Design failures
-----------------
