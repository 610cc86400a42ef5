OTA loop stability: residue loop, common-mode feedback and gain boosters
* ------------------------------------------------------------------------------
* ota_loop.sp              OTA phase margins with the real MDAC
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies, references and bias
* ==============================================================================

Vdd      vdd      0  {vdd}
Vrefp    vrefp    0  0.80
Vrefn    vrefn    0  0.30
Vcm      vcm      0  0.55
Vcmi     vcmi     0  0.30
Ibias    ibias    0  10u

Ven      en_src   0  {vdd}
Ren      en_src   en 1k

* common-mode feedback held in ck1: switched caps across output and cmfb
Vck1     ck1_src  0  {vdd}
Vck2     ck2_src  0  0
Rck1     ck1_src  ck1 1k
Rck2     ck2_src  ck2 1k

* sampling reset off
Vrst     rst_src  0  0
Rrst     rst_src  rst 1k

Xladder  vrefp vrefn 0 tapp tapn ref_ladder

* ==============================================================================
* Amplifier, capacitor array and comparators
* ==============================================================================
* The p-side summing node has its caps to outp, so it drives inn.

Xota     vdd 0 inp inn outp outn vcm ibias en ck1 ck2 rst ota
Xwota    0 outp outn xota.foldp xota.foldn xota.loadp xota.loadn xota.tail
+        xota.ngatep xota.ngaten xota.pgatep xota.pgaten xota.cmfb ota_wires
Xmdac    vdd 0 smpp smpn sump sumn outp outn vrefp vrefn vcm vcmi
+        smp_e smp_eb smp_l smp_lb t12cmi t12sum t3cmi t3sum b1out b1out_b b2out b2out_b
+        selp selp_b seln seln_b selcm selcm_b trim6 trim5 trim4 trim3 trim2 trim1 trim0 mdac
Xhigh    vdd 0 outp outn tapp tapn strobe highp highn comparator
Xlow     vdd 0 outp outn tapn tapp strobe lowp lown comparator
Vstrobe  strobe   0  0

* stage wiring
Cwoutp   outp     0  8f
Cwoutn   outn     0  8f
Cwsmpp   smpp     0  5f
Cwsmpn   smpn     0  5f

* ==============================================================================
* Static switch drives
* ==============================================================================
* Levels are set per configuration in the control section.

Vsmp_e    d_smp_e    0 0
Vsmp_eb   d_smp_eb   0 0
Vsmp_l    d_smp_l    0 0
Vsmp_lb   d_smp_lb   0 0
Vt12cmi   d_t12cmi   0 0
Vt12sum   d_t12sum   0 0
Vt3cmi    d_t3cmi    0 0
Vt3sum    d_t3sum    0 0
Vb1out    d_b1out    0 0
Vb1out_b  d_b1out_b  0 0
Vb2out    d_b2out    0 0
Vb2out_b  d_b2out_b  0 0
Vselp     d_selp     0 0
Vselp_b   d_selp_b   0 0
Vseln     d_seln     0 0
Vseln_b   d_seln_b   0 0
Vselcm    d_selcm    0 0
Vselcm_b  d_selcm_b  0 0
Vtrim6    d_trim6    0 0
Vtrim5    d_trim5    0 0
Vtrim4    d_trim4    0 0
Vtrim3    d_trim3    0 0
Vtrim2    d_trim2    0 0
Vtrim1    d_trim1    0 0
Vtrim0    d_trim0    0 0

Rsmp_e    d_smp_e    smp_e    1k
Rsmp_eb   d_smp_eb   smp_eb   1k
Rsmp_l    d_smp_l    smp_l    1k
Rsmp_lb   d_smp_lb   smp_lb   1k
Rt12cmi   d_t12cmi   t12cmi   1k
Rt12sum   d_t12sum   t12sum   1k
Rt3cmi    d_t3cmi    t3cmi    1k
Rt3sum    d_t3sum    t3sum    1k
Rb1out    d_b1out    b1out    1k
Rb1out_b  d_b1out_b  b1out_b  1k
Rb2out    d_b2out    b2out    1k
Rb2out_b  d_b2out_b  b2out_b  1k
Rselp     d_selp     selp     1k
Rselp_b   d_selp_b   selp_b   1k
Rseln     d_seln     seln     1k
Rseln_b   d_seln_b   seln_b   1k
Rselcm    d_selcm    selcm    1k
Rselcm_b  d_selcm_b  selcm_b  1k
Rtrim6    d_trim6    trim6    1k
Rtrim5    d_trim5    trim5    1k
Rtrim4    d_trim4    trim4    1k
Rtrim3    d_trim3    trim3    1k
Rtrim2    d_trim2    trim2    1k
Rtrim1    d_trim1    trim1    1k
Rtrim0    d_trim0    trim0    1k

* ==============================================================================
* Loop break and injection
* ==============================================================================
* Residue loop: Middlebrook's break at the OTA inputs, a differential voltage
* source in series and a differential current into the OTA side. The common-
* mode and booster loops close inside the OTA, so each is taken from two
* current injections at the nets on both sides of a passive link (the sense
* capacitors, the booster sense resistors):
* T = -y12 (y21 - y12) / (y11 y22 - y12^2), exact while the return path
* through the link is passive.

Vbreakp   inp   sumn   dc 0 ac 0
Vbreakn   inn   sump   dc 0 ac 0
Ibreakp   0     inp    dc 0 ac 0
Ibreakn   0     inn    dc 0 ac 0

Icmfb     0     xota.cmfb     dc 0 ac 0
Ioutp     0     outp          dc 0 ac 0
Ioutn     0     outn          dc 0 ac 0
Insensep  0     xota.nsensep  dc 0 ac 0
Insensen  0     xota.nsensen  dc 0 ac 0
Ifoldp    0     xota.foldp    dc 0 ac 0
Ifoldn    0     xota.foldn    dc 0 ac 0
Ipsensep  0     xota.psensep  dc 0 ac 0
Ipsensen  0     xota.psensen  dc 0 ac 0
Iloadp    0     xota.loadp    dc 0 ac 0
Iloadn    0     xota.loadn    dc 0 ac 0

* ==============================================================================
* DC paths, open at AC
* ==============================================================================
* With static drives the summing nodes, the trim series nodes and cmfb only
* hold charge, so the operating point would be singular. 1 GH inductors give
* each the level it keeps in operation and are open above a few hertz: the
* summing nodes sit 0.25 V below the outputs (VCMI at output common mode),
* the series nodes at vcm as after their reset, and cmfb where the switched
* capacitors settle, nbias plus the output common-mode error.

Lsump     outp      sumdcp   1G
Vsump     sumdcp    sump     0.25
Lsumn     outn      sumdcn   1G
Vsumn     sumdcn    sumn     0.25
Lserp     xmdac.xtrp.ser  vcm   1G
Lsern     xmdac.xtrn.ser  vcm   1G
Lcmfb     xota.cmfb cmfbdc   1G
Bcmfb     cmfbdc    0  v = v(xota.nbias) + 0.5*(v(outp)+v(outn)) - v(vcm)

* ==============================================================================
* Run
* ==============================================================================

.control
let vh = @vdd[dc]
let worst_residue = 999
let worst_cmfb = 999
let worst_boost = 999
let failures = 0

* configurations: 1 hold, 2 amplify, 3 transfer
foreach config 1 2 3

  * every drive low, every complement high
  foreach sig smp_e smp_l t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm
    alter v$sig dc = 0
  end
  foreach sig smp_eb smp_lb b1out_b b2out_b selp_b seln_b selcm_b
    alter v$sig dc = vh
  end
  if $config = 1
    set name = hold
    set high = ( t12sum b1out b2out t3cmi )
    set low = ( b1out_b b2out_b )
  end
  if $config = 2
    set name = amplify
    set high = ( t12sum b1out selcm t3cmi )
    set low = ( b1out_b selcm_b )
  end
  if $config = 3
    set name = transfer
    set high = ( t12cmi t3sum b1out b2out )
    set low = ( b1out_b b2out_b )
  end
  foreach sig $high
    alter v$sig dc = vh
  end
  foreach sig $low
    alter v$sig dc = 0
  end

  * operating point at trim code 64 must sit at the working common modes
  foreach b 6 5 4 3 2 1 0
    alter vtrim$b dc = 0
  end
  alter vtrim6 dc = vh
  op
  let cm_out = 0.5*(v(outp)+v(outn))
  let cm_in = 0.5*(v(inp)+v(inn))
  if abs(cm_out - 0.55) > 0.03 | abs(cm_in - 0.30) > 0.03
    echo "operating point off: $name out cm $&cm_out in cm $&cm_in"
    let failures = failures + 1
  end
  destroy $curplot

  * loops: 0, 64, 127 residue at that trim code, 200 cmfb, 201 NMOS-side
  * booster, 202 PMOS-side booster (both at trim code 64)
  foreach loop 0 64 127 200 201 202

    let code = 64
    if $loop < 128
      let code = $loop
    end
    let bit = 64
    foreach b 6 5 4 3 2 1 0
      if code >= bit
        alter vtrim$b dc = vh
        let code = code - bit
      else
        alter vtrim$b dc = 0
      end
      let bit = bit/2
    end

    * first injection
    if $loop < 128
      alter vbreakp ac = 0.5
      alter vbreakn ac = -0.5
    end
    if $loop = 200
      alter icmfb ac = 1
    end
    if $loop = 201
      alter insensep ac = 0.5
      alter insensen ac = -0.5
    end
    if $loop = 202
      alter ipsensep ac = 0.5
      alter ipsensen ac = -0.5
    end
    ac dec 15 1e5 5e9
    if $loop < 128
      let first = -(v(sumn)-v(sump))/(v(inp)-v(inn))
      let second = first
    end
    if $loop = 200
      let first = v(xota.cmfb)
      let second = 0.5*(v(outp)+v(outn))
    end
    if $loop = 201
      let first = v(xota.nsensep)-v(xota.nsensen)
      let second = v(xota.foldp)-v(xota.foldn)
    end
    if $loop = 202
      let first = v(xota.psensep)-v(xota.psensen)
      let second = v(xota.loadp)-v(xota.loadn)
    end
    set run1 = $curplot
    foreach src vbreakp vbreakn icmfb insensep insensen ipsensep ipsensen
      alter $src ac = 0
    end

    * second injection
    if $loop < 128
      alter ibreakp ac = 0.5
      alter ibreakn ac = -0.5
    end
    if $loop = 200
      alter ioutp ac = 0.5
      alter ioutn ac = 0.5
    end
    if $loop = 201
      alter ifoldp ac = 0.5
      alter ifoldn ac = -0.5
    end
    if $loop = 202
      alter iloadp ac = 0.5
      alter iloadn ac = -0.5
    end
    ac dec 15 1e5 5e9
    if $loop < 128
      let returned = 0.5*(i(vbreakp)-i(vbreakn))
      let tv = {$run1}.first
      let ti = returned/(0.5 - returned)
      let t = (tv*ti - 1)/(tv + ti + 2)
    else
      if $loop = 200
        let z12 = v(xota.cmfb)
        let z22 = 0.5*(v(outp)+v(outn))
      end
      if $loop = 201
        let z12 = v(xota.nsensep)-v(xota.nsensen)
        let z22 = v(xota.foldp)-v(xota.foldn)
      end
      if $loop = 202
        let z12 = v(xota.psensep)-v(xota.psensen)
        let z22 = v(xota.loadp)-v(xota.loadn)
      end
      let z11 = {$run1}.first
      let z21 = {$run1}.second
      let det = z11*z22 - z12*z21
      let y11 = z22/det
      let y22 = z11/det
      let y12 = -z12/det
      let y21 = -z21/det
      let t = -y12*(y21 - y12)/(y11*y22 - y12*y12)
    end
    foreach src ibreakp ibreakn ioutp ioutn ifoldp ifoldn iloadp iloadn
      alter $src ac = 0
    end

    * least phase margin over every unity crossing
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let freq = real(frequency)
    let npts = length(tdb)
    let margin = 999
    let crossing = 0
    let k = 1
    while k < npts
      if tdb[k-1] >= 0 & tdb[k] < 0
        let frac = tdb[k-1]/(tdb[k-1] - tdb[k])
        let pmx = 180 + tph[k-1] + frac*(tph[k] - tph[k-1])
        while pmx > 180
          let pmx = pmx - 360
        end
        while pmx <= -180
          let pmx = pmx + 360
        end
        if pmx < margin
          let margin = pmx
          let crossing = freq[k-1]*(freq[k]/freq[k-1])^frac
        end
      end
      let k = k + 1
    end
    if margin > 900
      echo "no unity crossing: $name $loop"
      let failures = failures + 1
      let margin = 0
    end
    let fc_mhz = crossing/1e6
    echo "loop $name $loop: margin $&margin deg at $&fc_mhz MHz"

    if $loop < 128
      if margin < worst_residue
        let worst_residue = margin
      end
    end
    if $loop = 200
      if margin < worst_cmfb
        let worst_cmfb = margin
      end
    end
    if $loop > 200
      if margin < worst_boost
        let worst_boost = margin
      end
    end
    destroy $run1
    destroy $curplot
  end
end

if failures > 0
  let worst_residue = 0
  let worst_cmfb = 0
  let worst_boost = 0
end
echo "phase_margin_deg = $&worst_residue"
echo "cmfb_phase_margin_deg = $&worst_cmfb"
echo "boost_phase_margin_deg = $&worst_boost"
.endc

.end
