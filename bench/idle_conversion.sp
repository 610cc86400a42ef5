poicyc conversion after a long idle with start low
* ------------------------------------------------------------------------------
* idle_conversion.sp       first code after idle against the next one
* ------------------------------------------------------------------------------
* start stays low for 4 us after the supply ramp, so the sequencer idles in
* the pre-track state with the sampling reset on and the CMFB clocked. Then
* start rises and one DC input is converted twice; the first code must lie
* within 1 LSB of the second.

.include ../spice/stage.spice
.include ../spice/poicyc.spice
.include ../spice/sequencer.spice
.include converter.inc

.param start_at = 4u
.param vd = -0.2345
Vinp   inp_src 0 {0.55+vd/2}
Vinn   inn_src 0 {0.55-vd/2}

.tran 5n 6.2u uic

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
rusage time
* without quit, batch mode runs the .tran a second time
quit
.endc
