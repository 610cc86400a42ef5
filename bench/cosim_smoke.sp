cosim_smoke: one forced conversion of the sequencer through d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp           sequencer co-simulation smoke test
* ------------------------------------------------------------------------------
* Every comparator decision is 0 and cycle 3 is forced to +1, so the code is
* 576 only when the bit order of force_cycle, force_d and data is right.

.param vdd = 1.2

.include "$ROOT/spice/sequencer.spice"

* ==============================================================================
* Supply and stimulus
* ==============================================================================

vsupply   vdd      0  {vdd}
vclock    clk_src  0  pulse(0 {vdd} 10n 1n 1n 24n 50n)
rclock    clk_src  clk  1k
vreset    rst_src  0  pwl(0 0 100n 0 101n {vdd})
rreset    rst_src  rst_n  1k

* ==============================================================================
* Sequencer
* ==============================================================================

xsequencer vdd 0 clk rst_n vdd vdd vdd 0 0 vdd vdd 0 vdd 0 vdd
+    bias_en pre trk smp t12cmi t12sum t3cmi t3sum b1out b2out selp seln selcm cmp
+    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sequencer

* ==============================================================================
* Code
* ==============================================================================

.control
save v(valid) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
tran 1n 2.6u
let half = 0.5 * vecmax(v(valid))
meas tran valid_at when v(valid) = half rise = 1
meas tran b9 find v(d9) when v(valid) = half fall = 1
meas tran b8 find v(d8) when v(valid) = half fall = 1
meas tran b7 find v(d7) when v(valid) = half fall = 1
meas tran b6 find v(d6) when v(valid) = half fall = 1
meas tran b5 find v(d5) when v(valid) = half fall = 1
meas tran b4 find v(d4) when v(valid) = half fall = 1
meas tran b3 find v(d3) when v(valid) = half fall = 1
meas tran b2 find v(d2) when v(valid) = half fall = 1
meas tran b1 find v(d1) when v(valid) = half fall = 1
meas tran b0 find v(d0) when v(valid) = half fall = 1
let code = 512*(b9 gt half) + 256*(b8 gt half) + 128*(b7 gt half) + 64*(b6 gt half) + 32*(b5 gt half) + 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
let valid_ns = valid_at * 1e9
print code valid_ns
rusage time
.endc

.end
