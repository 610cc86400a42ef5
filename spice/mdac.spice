* ------------------------------------------------------------------------------
* mdac.spice               1.5-bit MDAC capacitors and switches
* ------------------------------------------------------------------------------
* C1 = 242 fF + trim, feedback in hold and amplify. C2 = 250 fF in two halves,
* so that d = 0 puts one half on each reference and no switch sits at mid-rail.
* C3 = 250 fF, bottom plate tied to the output, feedback in transfer.

.subckt mdac vdd vss smpp smpn sump sumn outp outn vrefp vrefn vcm vcmi
+ smp_e smp_eb smp_l smp_lb t12cmi t12sum t3cmi t3sum b1out b1out_b b2out b2out_b
+ selp selp_b seln seln_b selcm selcm_b trim6 trim5 trim4 trim3 trim2 trim1 trim0

* ==============================================================================
* Capacitors, p side
* ==============================================================================
XC1p0  t12p smpp cap_cmim w=6.30u l=6.30u    $ 60.5 fF units, C1 fixed 242 fF
XC1p1  t12p smpp cap_cmim w=6.30u l=6.30u
XC1p2  t12p smpp cap_cmim w=6.30u l=6.30u
XC1p3  t12p smpp cap_cmim w=6.30u l=6.30u
XC2p0  t12p b2ap cap_cmim w=6.40u l=6.40u    $ 62.5 fF units, C2 250 fF
XC2p1  t12p b2ap cap_cmim w=6.40u l=6.40u
XC2p2  t12p b2bp cap_cmim w=6.40u l=6.40u
XC2p3  t12p b2bp cap_cmim w=6.40u l=6.40u
XC3p0  t3p  outp cap_cmim w=6.40u l=6.40u    $ C3 250 fF
XC3p1  t3p  outp cap_cmim w=6.40u l=6.40u
XC3p2  t3p  outp cap_cmim w=6.40u l=6.40u
XC3p3  t3p  outp cap_cmim w=6.40u l=6.40u
XTRp   vdd vss t12p smpp vcmi smp_e trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim

* ==============================================================================
* Capacitors, n side
* ==============================================================================
XC1n0  t12n smpn cap_cmim w=6.30u l=6.30u
XC1n1  t12n smpn cap_cmim w=6.30u l=6.30u
XC1n2  t12n smpn cap_cmim w=6.30u l=6.30u
XC1n3  t12n smpn cap_cmim w=6.30u l=6.30u
XC2n0  t12n b2an cap_cmim w=6.40u l=6.40u
XC2n1  t12n b2an cap_cmim w=6.40u l=6.40u
XC2n2  t12n b2bn cap_cmim w=6.40u l=6.40u
XC2n3  t12n b2bn cap_cmim w=6.40u l=6.40u
XC3n0  t3n  outn cap_cmim w=6.40u l=6.40u
XC3n1  t3n  outn cap_cmim w=6.40u l=6.40u
XC3n2  t3n  outn cap_cmim w=6.40u l=6.40u
XC3n3  t3n  outn cap_cmim w=6.40u l=6.40u
XTRn   vdd vss t12n smpn vcmi smp_e trim6 trim5 trim4 trim3 trim2 trim1 trim0 trim

* ==============================================================================
* Top-plate switches
* ==============================================================================
* Top plates sit at VCMI = 0.30 V, where a lone NMOS is strongest.
XS12p  t12p t12sum sump vss sg13_lv_nmos w=8u l=0.13u ng=4    $ in the loop, 340 ohm at slow_cold
XS12n  t12n t12sum sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XR12p  t12p t12cmi vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2    $ samples with 0.5 pF
XR12n  t12n t12cmi vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XS3p   t3p  t3sum  sump vss sg13_lv_nmos w=8u l=0.13u ng=4    $ in the loop in transfer
XS3n   t3n  t3sum  sumn vss sg13_lv_nmos w=8u l=0.13u ng=4
XR3p   t3p  t3cmi  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XR3n   t3n  t3cmi  vcmi vss sg13_lv_nmos w=4u l=0.13u ng=2
XRSp   sump smp_e  vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1    $ OTA input reset only
XRSn   sumn smp_e  vcmi vss sg13_lv_nmos w=1u l=0.13u ng=1

* ==============================================================================
* Output short
* ==============================================================================
XSOn   outp smp_e  outn vss sg13_lv_nmos w=2u l=0.13u ng=1
XSOp   outp smp_eb outn vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ==============================================================================
* Bottom-plate switches, p side
* ==============================================================================
* The output swings 0.30-0.80 V, so the output switches are transmission gates.
* b1out is in the loop in hold and amplify and is the widest.
XB1pn  smpp b1out   outp vss sg13_lv_nmos w=36u l=0.13u ng=18   $ 1.8 kOhm at slow_cold mid-rail, 60 deg in hold
XB1pp  smpp b1out_b outp vdd sg13_lv_pmos w=72u l=0.13u ng=36
XBApn  b2ap b2out   outp vss sg13_lv_nmos w=12u l=0.13u ng=6    $ in the loop in hold, 5.4 kOhm at slow_cold
XBApp  b2ap b2out_b outp vdd sg13_lv_pmos w=24u l=0.13u ng=12
XBBpn  b2bp b2out   outp vss sg13_lv_nmos w=12u l=0.13u ng=6
XBBpp  b2bp b2out_b outp vdd sg13_lv_pmos w=24u l=0.13u ng=12
XKApn  smpp smp_l   b2ap vss sg13_lv_nmos w=2u  l=0.13u ng=1    $ C2 tracks the input behind C1
XKApp  smpp smp_lb  b2ap vdd sg13_lv_pmos w=4u  l=0.13u ng=2
XKBpn  smpp smp_l   b2bp vss sg13_lv_nmos w=2u  l=0.13u ng=1
XKBpp  smpp smp_lb  b2bp vdd sg13_lv_pmos w=4u  l=0.13u ng=2

* DAC: d = +1 both halves to vrefp, d = -1 both to vrefn, d = 0 one each
XDApp  b2ap selp_b  vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2    $ 0.8 V, PMOS alone
XDApz  b2ap selcm_b vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDApn  b2ap seln    vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1    $ 0.3 V, NMOS alone
XDBpp  b2bp selp_b  vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDBpn  b2bp seln    vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBpz  b2bp selcm   vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1

* ==============================================================================
* Bottom-plate switches, n side
* ==============================================================================
XB1nn  smpn b1out   outn vss sg13_lv_nmos w=36u l=0.13u ng=18
XB1np  smpn b1out_b outn vdd sg13_lv_pmos w=72u l=0.13u ng=36
XBAnn  b2an b2out   outn vss sg13_lv_nmos w=12u l=0.13u ng=6
XBAnp  b2an b2out_b outn vdd sg13_lv_pmos w=24u l=0.13u ng=12
XBBnn  b2bn b2out   outn vss sg13_lv_nmos w=12u l=0.13u ng=6
XBBnp  b2bn b2out_b outn vdd sg13_lv_pmos w=24u l=0.13u ng=12
XKAnn  smpn smp_l   b2an vss sg13_lv_nmos w=2u  l=0.13u ng=1
XKAnp  smpn smp_lb  b2an vdd sg13_lv_pmos w=4u  l=0.13u ng=2
XKBnn  smpn smp_l   b2bn vss sg13_lv_nmos w=2u  l=0.13u ng=1
XKBnp  smpn smp_lb  b2bn vdd sg13_lv_pmos w=4u  l=0.13u ng=2

XDAnp  b2an seln_b  vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDAnz  b2an selcm_b vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDAnn  b2an selp    vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBnp  b2bn seln_b  vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2
XDBnn  b2bn selp    vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1
XDBnz  b2bn selcm   vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================
Cwt12p t12p vss 4f
Cwt12n t12n vss 4f
Cwt3p  t3p  vss 3f
Cwt3n  t3n  vss 3f
Cwsump sump vss 3f
Cwsumn sumn vss 3f
Cwb1p  smpp vss 5f
Cwb1n  smpn vss 5f
Cwb2ap b2ap vss 3f
Cwb2an b2an vss 3f
Cwb2bp b2bp vss 3f
Cwb2bn b2bn vss 3f
Cwsx   sump sumn 0.5f

.ends mdac
