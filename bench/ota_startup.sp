OTA start-up after supply ramp and enable, outputs preset at either rail
* ------------------------------------------------------------------------------
* ota_startup.sp           OTA bias and common-mode start-up
* ------------------------------------------------------------------------------
* The stage is parked around the OTA (outputs shorted and reset to VCM,
* summing nodes at VCMI, bottom plates at VCM). Two runs hold the outputs at
* vdd and at vss until en rises; the common-mode feedback is clocked from
* t = 0 as phase_gen clocks it.

.param ramp   = 100n
.param t_en   = 150n
.param period = 50n

* ==============================================================================
* Supplies, references and bias
* ==============================================================================
* The OTA has a supply of its own so that its current can be told apart. The
* bench reference current ramps with the supply, as a current source loses
* its compliance without one.

Vdda     vdda     0  pwl(0 0 10n 0 {10n+ramp} {vdd})
Vdd      vdd      0  pwl(0 0 10n 0 {10n+ramp} {vdd})
Vrefp    vrefp    0  0.80
Vrefn    vrefn    0  0.30
Vcm      vcm      0  0.55
Vcmi     vcmi     0  0.30
Ibias    ibias    0  pwl(0 0 10n 0 {10n+ramp} 10u)
Cpad     ibias    0  1p

Ven      en_src   0  pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
Ren      en_src   en 1k

Xladder  vrefp vrefn 0 tapp tapn ref_ladder

* ==============================================================================
* Clock
* ==============================================================================
* Non-overlapping CMFB phases as phase_gen makes them: ck1 and ck2 swap just
* after every rising edge of the 20 MHz clock, each high for one whole period,
* buffered by kit inverters on the ramped supply.

Vck1     ck1_src  0  pulse(0 {vdd} 1n  1n 1n {period - 3n} {2*period})
Vck2     ck2_src  0  pulse(0 {vdd} {period + 1n} 1n 1n {period - 3n} {2*period})
Rck1     ck1_src  ck1_in 1k
Rck2     ck2_src  ck2_in 1k
Xck1a    ck1_b    ck1_in vdd 0 sg13g2_inv_1
Xck1b    ck1      ck1_b  vdd 0 sg13g2_inv_2
Xck2a    ck2_b    ck2_in vdd 0 sg13g2_inv_1
Xck2b    ck2      ck2_b  vdd 0 sg13g2_inv_2

* ==============================================================================
* Amplifier, parked capacitor array and comparators
* ==============================================================================

Xota     vdda 0 inp inn outp outn vcm ibias en ck1 ck2 rst ota
Xwota    0 outp outn xota.foldp xota.foldn xota.loadp xota.loadn xota.tail
+        xota.ngatep xota.ngaten xota.pgatep xota.pgaten xota.cmfb ota_wires
Xmdac    vdd 0 smpp smpn inn inp outp outn vrefp vrefn vcm vcmi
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

* park drives: smp, t12cmi, t3cmi and selcm high, trim code 64. The OTA's
* sampling reset is on, as smp_e holds it in the stage whenever the sequencer
* is reset, parked or waiting, so the presets only have to be pulled back to
* VCM while the bias starts.
Rrst      vdd  rst      1k
Rsmp_e    vdd  smp_e    1k
Rsmp_l    vdd  smp_l    1k
Rt12cmi   vdd  t12cmi   1k
Rt3cmi    vdd  t3cmi    1k
Rselcm    vdd  selcm    1k
Rb1out_b  vdd  b1out_b  1k
Rb2out_b  vdd  b2out_b  1k
Rselp_b   vdd  selp_b   1k
Rseln_b   vdd  seln_b   1k
Rtrim6    vdd  trim6    1k

Rsmp_eb   0    smp_eb   1k
Rsmp_lb   0    smp_lb   1k
Rselcm_b  0    selcm_b  1k
Rt12sum   0    t12sum   1k
Rt3sum    0    t3sum    1k
Rb1out    0    b1out    1k
Rb2out    0    b2out    1k
Rselp     0    selp     1k
Rseln     0    seln     1k
Rtrim5    0    trim5    1k
Rtrim4    0    trim4    1k
Rtrim3    0    trim3    1k
Rtrim2    0    trim2    1k
Rtrim1    0    trim1    1k
Rtrim0    0    trim0    1k

* ==============================================================================
* Output preset
* ==============================================================================
* Wide kit switches hold both outputs at one rail until en rises. The control
* section picks the rail for each run by swapping the gate resistors.

Vhi_act   hi_act   0  pwl(0 0 {t_en} 0 {t_en+1n} {vdd})
Vhi_idle  hi_idle  0  pwl(0 0 10n 0 {10n+ramp} {vdd})
Vlo_act   lo_act   0  pwl(0 0 10n 0 {10n+ramp} {vdd} {t_en} {vdd} {t_en+1n} 0)
Vlo_idle  lo_idle  0  0
Rhi_act   hi_act   pre_hi_b 1k
Rhi_idle  hi_idle  pre_hi_b 1T
Rlo_act   lo_act   pre_lo   1T
Rlo_idle  lo_idle  pre_lo   1k
Xpre_p1  outp  pre_hi_b  vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
Xpre_p2  outn  pre_hi_b  vdda vdda sg13_lv_pmos w=10u l=0.13u ng=2
Xpre_n1  outp  pre_lo    0    0    sg13_lv_nmos w=10u l=0.13u ng=2
Xpre_n2  outn  pre_lo    0    0    sg13_lv_nmos w=10u l=0.13u ng=2

* ==============================================================================
* Run
* ==============================================================================
* Common mode and OTA supply current are averaged over each clock period. The
* settling time runs from en rising to the end of the last period whose mean
* common mode is over 5 mV, or whose mean current is over 1 %, from the mean
* of the final period. Those tolerances allow a looser reltol than the
* default, which halves the run time.

.options reltol=1e-3

.control
let worst = 0
let failures = 0
let t_en = 150e-9
let period = 50e-9
let step = 1e-9

foreach rail 1 0
  if $rail = 1
    alter rhi_act = 1k
    alter rhi_idle = 1T
    alter rlo_act = 1T
    alter rlo_idle = 1k
    set railname = vdd
  else
    alter rhi_act = 1T
    alter rhi_idle = 1k
    alter rlo_act = 1k
    alter rlo_idle = 1T
    set railname = vss
  end
  tran 1n 1.3u 0 2n uic
  linearize v(outp) v(outn) i(vdda)
  let cm = 0.5*(v(outp) + v(outn))
  let supply = -i(vdda)
  let cm_start = cm[t_en/step - 2]
  let per = period/step
  let nper = floor((length(cm) - 1)/per)
  let last = nper - 1
  let cm_final = mean(cm[last*per, (last+1)*per - 1])
  let i_final = mean(supply[last*per, (last+1)*per - 1])
  let first = t_en/period
  let settled = t_en
  let k = first
  while k < nper
    let cm_k = mean(cm[k*per, (k+1)*per - 1])
    let i_k = mean(supply[k*per, (k+1)*per - 1])
    if abs(cm_k - cm_final) > 5e-3 | abs(i_k - i_final) > 0.01*i_final
      let settled = (k + 1)*period
    end
    let k = k + 1
  end
  let settle_run = (settled - t_en)*1e6
  let i_ua = i_final*1e6
  echo "preset at $railname: common mode $&cm_start V before en, settled in $&settle_run us to $&cm_final V, supply $&i_ua uA"
  if settled > (nper - 4)*period
    echo "not settled before the last periods with the preset at $railname"
    let failures = failures + 1
  end
  if abs(cm_final - 0.55) > 0.03
    echo "final common mode off with the preset at $railname"
    let failures = failures + 1
  end
  if settle_run > worst
    let worst = settle_run
  end
  destroy all
end

if failures > 0
  let worst = 99
end
echo "settle_us = $&worst"
rusage time
.endc

.end
