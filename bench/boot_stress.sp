boot_switch device stress with plates far from the input
* ------------------------------------------------------------------------------
* boot_stress.sp           peak device voltages through pre-track and track
* ------------------------------------------------------------------------------

.param period = 50n

* ==============================================================================
* Supply and controls
* ==============================================================================
* Pre-track is phase 19 and track phases 0 and 1, with a 1 ns gap between
* them, after one phase of hold. Each switch has a buf_1 of its own on each
* control, about the share of the NAND gate that drives two switches in the
* stage.

Vdd      vdd       0  {vdd}
Vpre     pre_src   0  pulse(0 {vdd} {period}       1n 1n {period - 2n}   1u)
Vtrk     trk_src   0  pulse(0 {vdd} {2*period + 1n} 1n 1n {2*period - 3n} 1u)
Vpark    park_src  0  pwl(0 0 1n {vdd} {2*period - 1n} {vdd} {2*period} 0)
Rpre     pre_src   pre_in  1k
Rtrk     trk_src   trk_in  1k
Rpark    park_src  park_in 1k
Xpre1    pre1      pre_in  vdd 0 sg13g2_buf_1
Xpre2    pre2      pre_in  vdd 0 sg13g2_buf_1
Xpre3    pre3      pre_in  vdd 0 sg13g2_buf_1
Xpre4    pre4      pre_in  vdd 0 sg13g2_buf_1
Xtrk1    trk1      trk_in  vdd 0 sg13g2_buf_1
Xtrk2    trk2      trk_in  vdd 0 sg13g2_buf_1
Xtrk3    trk3      trk_in  vdd 0 sg13g2_buf_1
Xtrk4    trk4      trk_in  vdd 0 sg13g2_buf_1
Xpre5    pre5      park_in vdd 0 sg13g2_buf_1
Xpre6    pre6      park_in vdd 0 sg13g2_buf_1
Xtrk5    trk5      trk_in  vdd 0 sg13g2_buf_1
Xtrk6    trk6      trk_in  vdd 0 sg13g2_buf_1

* ==============================================================================
* Six cases
* ==============================================================================
* Each input has 2 pF behind 1 kOhm. The plates (0.5 pF) are held at their
* old voltage through 1 kOhm until 40 ns. Cases 5 and 6 start parked (pre-track
* gate on from the start, as with en low or idle) with the plates at VCM, and
* enter track through the same pre-track phase.

.model preset sw(vt={vdd/2} vh=0.1 ron=1k roff=1e12)
Vhold    hold      0  pwl(0 {vdd} 40n {vdd} 41n 0)

Vsource1 source1   0  0.80
Vsource2 source2   0  0.90
Vsource3 source3   0  0.30
Vsource4 source4   0  0.20
Vplate1  plate1    0  0.30
Vplate2  plate2    0  0.30
Vplate3  plate3    0  0.80
Vplate4  plate4    0  0.80
Vsource5 source5   0  0.90
Vsource6 source6   0  0.20
Vplate5  plate5    0  0.55
Vplate6  plate6    0  0.55

Rin1     source1   in1  1k
Rin2     source2   in2  1k
Rin3     source3   in3  1k
Rin4     source4   in4  1k
Rin5     source5   in5  1k
Rin6     source6   in6  1k
XCin1    in1       0  cap_cmim  w=36.5u  l=36.5u
XCin2    in2       0  cap_cmim  w=36.5u  l=36.5u
XCin3    in3       0  cap_cmim  w=36.5u  l=36.5u
XCin4    in4       0  cap_cmim  w=36.5u  l=36.5u
XCin5    in5       0  cap_cmim  w=36.5u  l=36.5u
XCin6    in6       0  cap_cmim  w=36.5u  l=36.5u

Xswitch1 vdd 0 in1 out1 trk1 pre1 boot_switch
Xswitch2 vdd 0 in2 out2 trk2 pre2 boot_switch
Xswitch3 vdd 0 in3 out3 trk3 pre3 boot_switch
Xswitch4 vdd 0 in4 out4 trk4 pre4 boot_switch
Xswitch5 vdd 0 in5 out5 trk5 pre5 boot_switch
Xswitch6 vdd 0 in6 out6 trk6 pre6 boot_switch

XCout1   out1      0  cap_cmim  w=18.2u  l=18.2u
XCout2   out2      0  cap_cmim  w=18.2u  l=18.2u
XCout3   out3      0  cap_cmim  w=18.2u  l=18.2u
XCout4   out4      0  cap_cmim  w=18.2u  l=18.2u
XCout5   out5      0  cap_cmim  w=18.2u  l=18.2u
XCout6   out6      0  cap_cmim  w=18.2u  l=18.2u
Spreset1 out1 plate1 hold 0 preset
Spreset2 out2 plate2 hold 0 preset
Spreset3 out3 plate3 hold 0 preset
Spreset4 out4 plate4 hold 0 preset
Spreset5 out5 plate5 hold 0 preset
Spreset6 out6 plate6 hold 0 preset

.control
set cases  = ( 1 2 3 4 5 6 )
set nodes  = ( trk_b trk_on trk_off pre_b pre_on top bottom charge gate control middle )

* device terminals: drain, gate, source
set devices = ( xm1   xm2   xm3    xm4    xm5     xm6     xm7   xm8   xm9    xm10   xm11   xm12   xm13    xm14   xm15    xm16    xm17    xm18    xm19   xm20    xm21 xm22   xm23  )
set drains  = ( trk_b trk_b trk_on trk_on trk_off trk_off pre_b pre_b pre_on pre_on charge top    bottom  bottom gate    control control control gate   middle  in   in     in    )
set gates   = ( trk   trk   trk_b  trk_b  trk_on  trk_on  pre   pre   pre_b  pre_b  trk_on gate   trk_off gate   control trk_on  trk_on  gate    vdd    trk_off gate pre_on pre_b )
set sources = ( vss   vdd   vss    vdd    vss     vdd     vss   vdd   vss    vdd    vdd    charge vss     in     top     vdd     bottom  bottom  middle vss     out  out    out   )
let count = 23

save v(vdd)
foreach case $cases
  save v(in$case) v(out$case) v(trk$case) v(pre$case)
  foreach node $nodes
    save v(xswitch{$case}.{$node})
  end
end
tran 0.02n 400n 0 0.1n

define peak(a, b) vecmax(abs(a - b))
let gate_source = vector(count)*0
let gate_drain  = vector(count)*0
let drain_source = vector(count)*0
let n_vdd = v(vdd)
let n_vss = 0*v(vdd)

foreach case $cases
  let n_in  = v(in$case)
  let n_out = v(out$case)
  let n_trk = v(trk$case)
  let n_pre = v(pre$case)
  foreach node $nodes
    let n_$node = v(xswitch{$case}.{$node})
  end
  let index = 1
  while index <= count
    set i = "$&index"
    let gate_source[index-1]  = max(gate_source[index-1],  peak(n_$gates[$i], n_$sources[$i]))
    let gate_drain[index-1]   = max(gate_drain[index-1],   peak(n_$gates[$i], n_$drains[$i]))
    let drain_source[index-1] = max(drain_source[index-1], peak(n_$drains[$i], n_$sources[$i]))
    let index = index + 1
  end
end

* ==============================================================================
* Figures
* ==============================================================================

let index = 1
while index <= count
  set i = "$&index"
  let value = gate_source[index-1]
  echo "$devices[$i]_gs_v = $&value"
  let value = gate_drain[index-1]
  echo "$devices[$i]_gd_v = $&value"
  let value = drain_source[index-1]
  echo "$devices[$i]_ds_v = $&value"
  let index = index + 1
end
let vmax_v = max(vecmax(gate_source), max(vecmax(gate_drain), vecmax(drain_source)))
echo "vmax_v = $&vmax_v"
.endc

.end
