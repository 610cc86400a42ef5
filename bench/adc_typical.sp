poicyc whole converter, six DC conversions at typical
* ------------------------------------------------------------------------------
* adc_typical.sp           six DC conversions and supply power
* ------------------------------------------------------------------------------

.include ../spice/stage.spice
.include ../spice/poicyc.spice
.include ../spice/sequencer.spice
.include converter.inc

* ==============================================================================
* Input schedule
* ==============================================================================
* Conversions start near 1.26 us and take 1 us; each input changes half-way
* through the conversion before the one that samples it.
.param vd1 = -0.4437 vd2 = -0.2713 vd3 = -0.0869 vd4 = 0.1021 vd5 = 0.2877 vd6 = 0.4389
.param tc = 1.76u
Vinp   inp_src 0 pwl(0 {0.55+vd1/2} {tc} {0.55+vd1/2} {tc+1n} {0.55+vd2/2} {tc+1u} {0.55+vd2/2}
+                    {tc+1.001u} {0.55+vd3/2} {tc+2u} {0.55+vd3/2} {tc+2.001u} {0.55+vd4/2}
+                    {tc+3u} {0.55+vd4/2} {tc+3.001u} {0.55+vd5/2} {tc+4u} {0.55+vd5/2} {tc+4.001u} {0.55+vd6/2})
Vinn   inn_src 0 pwl(0 {0.55-vd1/2} {tc} {0.55-vd1/2} {tc+1n} {0.55-vd2/2} {tc+1u} {0.55-vd2/2}
+                    {tc+1.001u} {0.55-vd3/2} {tc+2u} {0.55-vd3/2} {tc+2.001u} {0.55-vd4/2}
+                    {tc+3u} {0.55-vd4/2} {tc+3.001u} {0.55-vd5/2} {tc+4u} {0.55-vd5/2} {tc+4.001u} {0.55-vd6/2})

* ==============================================================================
* Run
* ==============================================================================
.tran 1n 7.45u uic
.meas tran idda avg i(vdda) from=1.3u to=7.3u
.meas tran iddd avg i(vddd) from=1.3u to=7.3u
.meas tran power_mw param='-(idda+iddd)*vdd*1e3'

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(xdut.trk) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+    v(data4) v(data3) v(data2) v(data1) v(data0) i(vdda) i(vddd)
run
let vin = v(inp) - v(inn)
let trk = v(xdut.trk)
wrdata conversions.txt vin trk v(valid) v(data9) v(data8) v(data7) v(data6) v(data5)
+      v(data4) v(data3) v(data2) v(data1) v(data0)
* without quit, batch mode runs the .tran a second time
quit
.endc
