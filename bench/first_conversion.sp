poicyc first conversion after supply ramp and en rising
* ------------------------------------------------------------------------------
* first_conversion.sp      first valid code against the later ones
* ------------------------------------------------------------------------------
* The supply ramps from 0 in 200 ns, en rises at 400 ns and start is held high.
* One DC input is converted three times; the first valid code must lie within
* 1 LSB of the other two.

.include ../spice/stage.spice
.include ../spice/poicyc.spice
.include ../spice/sequencer.spice
.include converter.inc

.param supply_ramp = 200n en_rise = 400n
.param vd = 0.1234
Vinp   inp_src 0 {0.55+vd/2}
Vinn   inn_src 0 {0.55-vd/2}

.tran 1n 4.8u uic
.meas tran valid1 when v(valid)={vdd/2} rise=1
.meas tran valid3 when v(valid)={vdd/2} rise=3

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.trk) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+    v(data4) v(data3) v(data2) v(data1) v(data0)
run
let vin = v(inp) - v(inn)
let trk = v(xdut.trk)
wrdata conversions.txt vin trk v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+      v(data4) v(data3) v(data2) v(data1) v(data0)
* without quit, batch mode runs the .tran a second time
quit
.endc
