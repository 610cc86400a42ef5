phase_gen: switch phase timing behind the sequencer
* ------------------------------------------------------------------------------
* phase_gen.sp             phase_gen gaps, strobe reset and CMFB clocks
* ------------------------------------------------------------------------------

.include "$ROOT/spice/sequencer.spice"
.include "$ROOT/spice/phase_gen.spice"

* ==============================================================================
* Supply and stimulus
* ==============================================================================
* The sequencer counts most of its 24 wait clocks on a 100 MHz burst that
* phase_gen does not see, which halves the run. Both clocks have the same
* 20 MHz edges from 360 ns on, three clocks before the first pretrack phase. The
* comparator outputs move 3 ns after each falling edge, so that the decisions
* run +1, 0, -1 in turn and every DAC selection is exercised.

vsupply   vdd        0          {vdd}
vburst    burst      0          pulse(0 {vdd} 10n 1n 1n 4n 10n 30)
vtick     clk_seq_s  burst      pulse(0 {vdd} 360n 1n 1n 24n 50n)
rtick     clk_seq_s  clk_seq    1k
vclock    clk_src    0          pulse(0 {vdd} 360n 1n 1n 24n 50n)
rclock    clk_src    clk        1k
vreset    rst_src    0          pwl(0 0 95n 0 96n {vdd})
rreset    rst_src    rst_n      1k
vhigh     hi_src     0          pulse(0 {vdd} 638n 1n 1n 98n 300n)
rhigh     hi_src     hi         1k
vlow      lo_src     0          pulse(0 {vdd} 638n 1n 1n 198n 300n)
rlow      lo_src     lo         1k

* ==============================================================================
* Sequencer and phase_gen
* ==============================================================================

xsequencer vdd 0 clk_seq rst_n vdd vdd 0 0 0 0 0 0 0 hi lo
+    bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sequencer

xphase_gen vdd 0 clk bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out
+    selp seln selcm cmp
+    ota_en pre_l trk_l smp_e smp_eb smp_l smp_lb t12cmi_e t12sum_e t3cmi_e t3sum_e
+    b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb seln_l seln_lb selcm_l selcm_lb
+    strobe ck1 ck2 phase_gen

* ==============================================================================
* Loads
* ==============================================================================
* Each load is the gate width that the stage, both comparators and the OTA
* put on the pin, both sides together.

* top-plate NMOS switches, OTA input reset, output short and trim reset
xload_smp_e      0    smp_e     0    0    sg13_lv_nmos w=4.6u l=0.13u ng=2
xload_t12cmi_e   0    t12cmi_e  0    0    sg13_lv_nmos w=8u   l=0.13u ng=4
xload_t12sum_e   0    t12sum_e  0    0    sg13_lv_nmos w=16u  l=0.13u ng=8
xload_t3cmi_e    0    t3cmi_e   0    0    sg13_lv_nmos w=8u   l=0.13u ng=4
xload_t3sum_e    0    t3sum_e   0    0    sg13_lv_nmos w=16u  l=0.13u ng=8

* output short, PMOS half
xload_smp_eb     vdd  smp_eb    vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* bottom-plate transmission gates and DAC switches
xload_smp_l      0    smp_l     0    0    sg13_lv_nmos w=8u   l=0.13u ng=4
xload_smp_lb     vdd  smp_lb    vdd  vdd  sg13_lv_pmos w=16u  l=0.13u ng=8
xload_b1out_l    0    b1out_l   0    0    sg13_lv_nmos w=72u  l=0.13u ng=36
xload_b1out_lb   vdd  b1out_lb  vdd  vdd  sg13_lv_pmos w=144u l=0.13u ng=72
xload_b2out_l    0    b2out_l   0    0    sg13_lv_nmos w=48u  l=0.13u ng=24
xload_b2out_lb   vdd  b2out_lb  vdd  vdd  sg13_lv_pmos w=96u  l=0.13u ng=48
xload_selp_l     0    selp_l    0    0    sg13_lv_nmos w=4u   l=0.13u ng=2
xload_selp_lb    vdd  selp_lb   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xload_seln_l     0    seln_l    0    0    sg13_lv_nmos w=4u   l=0.13u ng=2
xload_seln_lb    vdd  seln_lb   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xload_selcm_l    0    selcm_l   0    0    sg13_lv_nmos w=4u   l=0.13u ng=2
xload_selcm_lb   vdd  selcm_lb  vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4

* boot_switch control inverters
xload_pre_n      0    pre_l     0    0    sg13_lv_nmos w=2u   l=0.13u ng=1
xload_pre_p      vdd  pre_l     vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xload_trk_n      0    trk_l     0    0    sg13_lv_nmos w=2u   l=0.13u ng=1
xload_trk_p      vdd  trk_l     vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2

* comparator clocks, OTA enable and CMFB switches
xload_strobe_c   0    strobe    0    0    sg13_lv_nmos w=8u   l=0.3u  ng=4
xload_strobe_n   0    strobe    0    0    sg13_lv_nmos w=1u   l=0.13u ng=1
xload_strobe_p   vdd  strobe    vdd  vdd  sg13_lv_pmos w=4u   l=0.13u ng=2
xload_ota_en_n   0    ota_en    0    0    sg13_lv_nmos w=1.5u l=0.13u ng=1
xload_ota_en_p   vdd  ota_en    vdd  vdd  sg13_lv_pmos w=3.5u l=0.13u ng=2
xload_ck1_n      0    ck1       0    0    sg13_lv_nmos w=5.5u l=0.13u ng=3
xload_ck1_p      vdd  ck1       vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1
xload_ck2_n      0    ck2       0    0    sg13_lv_nmos w=5.5u l=0.13u ng=3
xload_ck2_p      vdd  ck2       vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1

* ==============================================================================
* Timing
* ==============================================================================
* The run keeps one whole conversion, from the idle edge before its pretrack
* phase to the pretrack edge of the next one. Each rising edge gets an 8 ns
* window. A switch opens when its closed-high waveform (complements inverted)
* falls there and closes when it rises. Any other crossing of a switch
* waveform counts as a glitch. ck1 and ck2 must swap once in every window and
* never move outside one.

.control
save clk vdd strobe ck1 ck2 smp_e smp_eb t12cmi_e t12sum_e t3cmi_e t3sum_e
+    pre_l trk_l smp_l smp_lb b1out_l b1out_lb b2out_l b2out_lb selp_l selp_lb
+    seln_l seln_lb selcm_l selcm_lb
tran 5p 1.52u 0.5u 5n
linearize

let half  = 0.5 * mean(vdd)
let step  = time[1] - time[0]
let start = time[0]
let first = ceil((start + 1n - 10.5n) / 50n)
let edges = floor((time[length(time) - 1] - 8n - 10.5n) / 50n) - first + 1
let span  = floor(8n / step)
let none  = vector(edges) * 0

let open_first   = none + 1
let open_last    = none
let close_first  = none + 1
let close_last   = none
let top_first    = none + 1
let top_last     = none
let bottom_first = none + 1
let bottom_last  = none
let plate_open   = none
let strobe_fall  = none
let clock_rise   = none
let ck_rise      = none
let ck_fall      = none
let ck_moves     = none
let glitches     = 0
let ck_glitches  = 0

let smp_eb_c   = 2 * half - smp_eb
let smp_lb_c   = 2 * half - smp_lb
let b1out_lb_c = 2 * half - b1out_lb
let b2out_lb_c = 2 * half - b2out_lb
let selp_lb_c  = 2 * half - selp_lb
let seln_lb_c  = 2 * half - seln_lb
let selcm_lb_c = 2 * half - selcm_lb
let strobe_c   = strobe
let clock      = clk
let ck1_c      = ck1
let ck2_c      = ck2

* bottom: 1 for bottom plates
* kind: 1 for the C1/C2 top plates, 2 strobe, 3 clock, 4 CMFB clocks
compose bottom values 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0
compose kind   values 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2 3 4 4

let index = 0
foreach signal smp_e t12cmi_e t12sum_e t3cmi_e t3sum_e smp_eb_c pre_l trk_l smp_l smp_lb_c b1out_l b1out_lb_c b2out_l b2out_lb_c selp_l selp_lb_c seln_l seln_lb_c selcm_l selcm_lb_c strobe_c clock ck1_c ck2_c
  let wave      = $signal
  let level     = wave gt half
  let n         = length(level)
  let crossings = mean(abs(level[1,n-1] - level[0,n-2])) * (n - 1)
  let k = 0
  while k lt edges
    let i0 = floor((10.5n + 50n * (first + k) - 1n - start) / step)
    let i1 = i0 + span
    if level[i0] ne level[i1]
      let crossings = crossings - 1
      let high = mean(level[i0,i1]) * (span + 1)
      let ic = i0 + high
      if level[i1]
        let ic = i1 + 1 - high
      end
      let t = start + step * (ic - 1 + (half - wave[ic-1]) / (wave[ic] - wave[ic-1]))
      if kind[index] eq 2
        let strobe_fall[k] = t
      end
      if kind[index] eq 3
        let clock_rise[k] = t
      end
      if kind[index] eq 4
        let ck_moves[k] = ck_moves[k] + 1
        if level[i1]
          let ck_rise[k] = t
        else
          let ck_fall[k] = t
        end
      end
      if kind[index] lt 2
        if level[i1]
          if t lt close_first[k]
            let close_first[k] = t
          end
          if t gt close_last[k]
            let close_last[k] = t
          end
        else
          if t lt open_first[k]
            let open_first[k] = t
          end
          if t gt open_last[k]
            let open_last[k] = t
          end
          if bottom[index]
            if t lt bottom_first[k]
              let bottom_first[k] = t
            end
            if t gt bottom_last[k]
              let bottom_last[k] = t
            end
          else
            if t lt top_first[k]
              let top_first[k] = t
            end
            if t gt top_last[k]
              let top_last[k] = t
            end
          end
          if kind[index] eq 1
            let plate_open[k] = t
          end
        end
      end
    end
    let k = k + 1
  end
  if kind[index] lt 2
    let glitches = glitches + crossings
  end
  if kind[index] eq 4
    let ck_glitches = ck_glitches + crossings
  end
  let index = index + 1
end

* edges without the pair in question drop out through the 1 s offsets
let switching    = (open_last gt 0) * (close_last gt 0)
let both         = (top_last gt 0) * (bottom_last gt 0)
let resetting    = (plate_open gt 0) * (strobe_fall gt 0)
let gap_min_ns   = 1e9 * vecmin(close_first - open_last + (1 - switching))
let gap_max_ns   = 1e9 * vecmax(close_last - open_first - (1 - switching))
let late_min_ns  = 1e9 * vecmin(bottom_first - top_last + (1 - both))
let late_max_ns  = 1e9 * vecmax(bottom_last - top_first - (1 - both))
let reset_margin_ns = 1e9 * vecmin(strobe_fall - plate_open + (1 - resetting))

* An edge where ck1 and ck2 do not swap, or a swap outside the windows,
* counts as no gap at all.
let swapped       = (ck_moves eq 2) * (ck_rise gt 0) * (ck_fall gt 0)
let ck_gap_min_ns = 1e9 * vecmin((ck_rise - ck_fall) * swapped) * (ck_glitches eq 0)
let ck_gap_max_ns = 1e9 * vecmax(ck_rise - ck_fall)
let ck_open_ns    = 1e9 * vecmin(ck_fall - clock_rise)
let ck_close_ns   = 1e9 * vecmax(ck_rise - clock_rise)
let close_ns      = 1e9 * vecmax(close_last - clock_rise - (1 - switching))
let ck_swaps      = mean(swapped) * edges
let ck_edges      = edges

print gap_min_ns
print gap_max_ns
print late_min_ns
print late_max_ns
print reset_margin_ns
print close_ns
print glitches
print ck_gap_min_ns
print ck_gap_max_ns
print ck_open_ns
print ck_close_ns
print ck_swaps
print ck_edges
print ck_glitches
rusage time
.endc

.end
