* ------------------------------------------------------------------------------
* stage.spice              1.5-bit cyclic stage, sampling to residue
* ------------------------------------------------------------------------------

.subckt stage vdda vssa inp inn vrefp vrefn vcm vcmi ibias outp outn
+ ota_en ck1 ck2 pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+ b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb
+ trim6 trim5 trim4 trim3 trim2 trim1 trim0

* ==============================================================================
* Sampling switches
* ==============================================================================
XBSp   vdda vssa inp smpp trk_l pre_l boot_switch
XBSn   vdda vssa inn smpn trk_l pre_l boot_switch

* ==============================================================================
* Capacitor array and switches
* ==============================================================================
XMD    vdda vssa smpp smpn sump sumn outp outn vrefp vrefn vcm vcmi
+      smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e b1out_l b1out_lb b2out_l b2out_lb
+      selp_l selp_lb seln_l seln_lb selcm_l selcm_lb trim6 trim5 trim4 trim3 trim2 trim1 trim0 mdac

* ==============================================================================
* Amplifier
* ==============================================================================
* The p-side summing node carries the caps to outp, so it is the inverting input.
XOTA   vdda vssa sumn sump outp outn vcm ibias ota_en ck1 ck2 smp_e ota
XWOTA  vssa outp outn xota.foldp xota.foldn xota.loadp xota.loadn xota.tail
+      xota.ngatep xota.ngaten xota.pgatep xota.pgaten xota.cmfb ota_wires

* ==============================================================================
* Estimated wire loads
* ==============================================================================
Cwoutp outp vssa 8f
Cwoutn outn vssa 8f
Cwsmpp smpp vssa 5f
Cwsmpn smpn vssa 5f

.ends stage
