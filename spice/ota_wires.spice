* ------------------------------------------------------------------------------
* ota_wires.spice          estimated wire loads of the OTA schematic
* ------------------------------------------------------------------------------
* Included in the simulation header, ahead of the cells. The OTA schematic
* sets ota_wire_loads to 1 after it; an extracted OTA does not, so there the
* loads are zero and the extracted wiring stands alone. Inner nets are reached
* through the OTA instance, as in xota.foldp.

.param ota_wire_loads = 0

.subckt ota_wires vss outp outn foldp foldn loadp loadn tail ngatep ngaten pgatep pgaten cmfb
Cwoutp   outp   vss  {5f*ota_wire_loads}
Cwoutn   outn   vss  {5f*ota_wire_loads}
Cwfoldp  foldp  vss  {3f*ota_wire_loads}
Cwfoldn  foldn  vss  {3f*ota_wire_loads}
Cwloadp  loadp  vss  {3f*ota_wire_loads}
Cwloadn  loadn  vss  {3f*ota_wire_loads}
Cwtail   tail   vss  {3f*ota_wire_loads}
Cwngp    ngatep vss  {2f*ota_wire_loads}
Cwngn    ngaten vss  {2f*ota_wire_loads}
Cwpgp    pgatep vss  {2f*ota_wire_loads}
Cwpgn    pgaten vss  {2f*ota_wire_loads}
Cwcmfb   cmfb   vss  {5f*ota_wire_loads}
.ends ota_wires
