OTA gain, unity-gain frequency and noise at output common mode
* ------------------------------------------------------------------------------
* ota_ac.sp                OTA gain and noise in the transfer loop
* ------------------------------------------------------------------------------
* The OTA sits in the transfer configuration of the real MDAC, so it carries
* its working load (C1 and C2 bottoms, C3 as feedback, both comparators). The
* gain is the open-loop differential gain between the OTA's own pins.

* The load blocks come in as schematics where they are no cells of the
* configuration, as when the drawn OTA is judged alone.
.include ../spice/mdac.spice
.include ../spice/trim.spice
.include ../spice/comparator.spice
.include ../spice/ref_ladder.spice

* ==============================================================================
* Supplies, references and bias
* ==============================================================================
* The OTA has a supply of its own so that its power can be told apart.

Vdda     vdda     0  {vdd}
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

Xota     vdda 0 inp inn outp outn vcm ibias en ck1 ck2 rst ota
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
* Transfer drives, trim code 64
* ==============================================================================

Vhigh    d_high   0  {vdd}
Vlow     d_low    0  0

Rt12cmi   d_high  t12cmi   1k
Rt3sum    d_high  t3sum    1k
Rb1out    d_high  b1out    1k
Rb2out    d_high  b2out    1k
Rsmp_eb   d_high  smp_eb   1k
Rsmp_lb   d_high  smp_lb   1k
Rselp_b   d_high  selp_b   1k
Rseln_b   d_high  seln_b   1k
Rselcm_b  d_high  selcm_b  1k
Rtrim6    d_high  trim6    1k

Rt12sum   d_low   t12sum   1k
Rt3cmi    d_low   t3cmi    1k
Rb1out_b  d_low   b1out_b  1k
Rb2out_b  d_low   b2out_b  1k
Rsmp_e    d_low   smp_e    1k
Rsmp_l    d_low   smp_l    1k
Rselp     d_low   selp     1k
Rseln     d_low   seln     1k
Rselcm    d_low   selcm    1k
Rtrim5    d_low   trim5    1k
Rtrim4    d_low   trim4    1k
Rtrim3    d_low   trim3    1k
Rtrim2    d_low   trim2    1k
Rtrim1    d_low   trim1    1k
Rtrim0    d_low   trim0    1k

* ==============================================================================
* Test sources at the OTA inputs
* ==============================================================================
* The p-side summing node has its caps to outp, so it drives inn.

Vtestp   inp   sumn  dc 0 ac 0.5
Vtestn   inn   sump  dc 0 ac -0.5

* ==============================================================================
* DC paths, open at AC
* ==============================================================================
* With static drives the summing nodes, the trim series nodes and cmfb only
* hold charge, so the operating point would be singular. 1 GH inductors give
* each the level it keeps in operation and are open above a few hertz: the
* summing nodes sit a level shift below the outputs (VCMI at output common
* mode; the shifts also set the output swing), the series nodes at vcm as
* after their reset, and cmfb where the switched capacitors settle, nbias
* plus the output common-mode error.

Lsump    outp      sumdcp   1G
Vsump    sumdcp    sump     0.25
Lsumn    outn      sumdcn   1G
Vsumn    sumdcn    sumn     0.25
Lserp    xmdac.xtrp.ser  vcm   1G
Lsern    xmdac.xtrn.ser  vcm   1G
Lcmfb    xota.cmfb cmfbdc   1G
Bcmfb    cmfbdc    0  v = v(xota.nbias) + 0.5*(v(outp)+v(outn)) - v(vcm)

* ==============================================================================
* Run
* ==============================================================================

.control
* results live in the constant plot, so they outlast each analysis
let failures = 0
let power = 0
let cm_out = 0
let cm_in = 0
let gain_lf = 0
let unity = 0
let swing_db = 999
let vdiff = 0
let g10 = 0
let closed = 1
let spot = 0
let noise_uv = 0

* operating point and power; the bench's 10 uA reference is left out
op
let cm_out = 0.5*(v(outp)+v(outn))
let cm_in = 0.5*(v(inp)+v(inn))
if abs(cm_out - 0.55) > 0.03 | abs(cm_in - 0.30) > 0.03
  echo "operating point off: out cm $&cm_out in cm $&cm_in"
  let failures = failures + 1
end
let power = v(vdda)*(-i(vdda) - 10e-6)*1e3
echo "output_cm_v = $&cm_out"
echo "ota_power_mw = $&power"
let taps = (v(tapp) - v(tapn))*1e3
echo "ladder_taps_mv = $&taps"

* gain at output common mode
ac dec 20 1 1e10
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
meas ac gain_at_10hz find gain_db at=10
meas ac unity_hz when gain_db=0
let gain_lf = gain_at_10hz
let unity = unity_hz/1e6
echo "ugf_mhz = $&unity"
let phase_deg = 180/pi*cph(gain)
set wr_singlescale
set wr_vecnames
wrdata ota_ac.txt gain_db phase_deg

* gain with each output 0.25 V off common mode, both ways
foreach shift 0.5 0
  let other = 0.5 - $shift
  alter vsump dc = $shift
  alter vsumn dc = other
  op
  let vdiff = v(outp) - v(outn)
  if abs(abs(vdiff) - 0.5) > 0.02
    echo "swing not reached: $&vdiff"
    let failures = failures + 1
  end
  ac dec 10 1 1e3
  let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
  let g10 = gain_db[10]
  echo "gain at output difference $&vdiff V: $&g10 dB"
  if g10 < swing_db
    let swing_db = g10
  end
end
alter vsump dc = 0.25
alter vsumn dc = 0.25
echo "swing_gain_db = $&swing_db"

* input-referred noise, an estimate from .noise (ngspice has no periodic noise
* analysis): spot density at 1 MHz, and the output noise over 1 kHz to 10 GHz
* referred to the input by the low-frequency loop gain from the test source
noise v(outp,outn) vtestp dec 20 1e3 1e10
set totals = $curplot
setplot previous
let closed = onoise_spectrum[20]/inoise_spectrum[20]
let spot = inoise_spectrum[60]*1e9
setplot $totals
let noise_uv = onoise_total/closed*1e6
let output_uv = onoise_total*1e6
echo "input_noise_nv = $&spot"
echo "input_noise_uv = $&noise_uv"
echo "output_noise_uv = $&output_uv"

if failures > 0
  let gain_lf = 0
end
echo "dc_gain_db = $&gain_lf"
rusage time
.endc

.end
