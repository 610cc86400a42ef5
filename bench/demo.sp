poicyc whole converter, one DC conversion at typical
* ------------------------------------------------------------------------------
* demo.sp                  one conversion after the start-up wait
* ------------------------------------------------------------------------------

.include ../spice/stage.spice
.include ../spice/poicyc.spice
.include ../spice/sequencer.spice
.include converter.inc

* ==============================================================================
* Input and run
* ==============================================================================
* The first conversion samples at the end of its second track phase, near
* 1.4 us, and its valid rises near 2.26 us.
.param vd = 0.1839
Vinp   inp_src 0 {0.55+vd/2}
Vinn   inn_src 0 {0.55-vd/2}

.tran 5n 2.3u uic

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
