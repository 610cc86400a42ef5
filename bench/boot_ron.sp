boot_switch on-resistance and track settling
* ------------------------------------------------------------------------------
* boot_ron.sp              switch resistance over the input range, settling
* ------------------------------------------------------------------------------

.param period = 50n
.param cycle  = {5*period}

* ==============================================================================
* Supply and controls
* ==============================================================================
* Every cycle holds for two phases, then pre-track for one and track for two,
* with a 1 ns gap before track.

Vdd      vdd       0  {vdd}
Vpre     pre_src   0  pulse(0 {vdd} {2*period}      1n 1n {period - 2n}   {cycle})
Vtrk     trk_src   0  pulse(0 {vdd} {3*period + 1n} 1n 1n {2*period - 3n} {cycle})
Rpre     pre_src   pre_in  1k
Rtrk     trk_src   trk_in  1k
Xprebuf  pre       pre_in  vdd 0 sg13g2_buf_2
Xtrkbuf  trk       trk_in  vdd 0 sg13g2_buf_2

* ==============================================================================
* Resistance
* ==============================================================================
* The input steps 50 mV a cycle from 0.30 V to 0.80 V at the pin, each step
* early in a hold phase. A sink of 20 uA, on only in track, sets the drop
* across the switch.

Vsweep   sweep     0  pwl(0 0.32)
Rsweep   sweep     in_sweep  1k
Xsweep   vdd 0 in_sweep out_sweep trk pre boot_switch
XCsweep  out_sweep 0  cap_cmim  w=18.2u  l=18.2u
Bsink    out_sweep 0  i = 20u*v(trk)/{vdd}

* ==============================================================================
* Settling
* ==============================================================================
* The plates hold the far end of the range through 1 kOhm until the pre-track
* phase of each cycle, as the residue of a conversion would.

.model preset sw(vt={vdd/2} vh=0.1 ron=1k roff=1e12)
Vsettle  settle    0  pwl(0 0.80 {cycle + 5n} 0.80 {cycle + 6n} 0.30)
Vplate   plate     0  pwl(0 0.30 {cycle + 5n} 0.30 {cycle + 6n} 0.80)
Vhold    hold      0  pulse({vdd} 0 {2*period - 10n} 1n 1n {3*period + 8n} {cycle})
Rsettle  settle    in_settle  1k
Xsettle  vdd 0 in_settle out_settle trk pre boot_switch
XCsettle out_settle 0  cap_cmim  w=18.2u  l=18.2u
Spreset  out_settle plate hold 0 preset

.control
let steps = 11
let cycle = 250n
let sink  = 20u
let ramp = vector(4*steps)
let index = 0
while index < steps
  let ramp[4*index]     = index*cycle + 6n
  let ramp[4*index + 1] = 0.30 + 0.05*index + sink*1k
  let ramp[4*index + 2] = (index + 1)*cycle + 5n
  let ramp[4*index + 3] = 0.30 + 0.05*index + sink*1k
  let index = index + 1
end
alter @vsweep[pwl] = ramp
let stop = steps*cycle
set stop = "$&stop"

save v(in_sweep) v(out_sweep) v(xsweep.gate) v(settle) v(out_settle) v(trk)
tran 0.1n $stop 0 1n

* ==============================================================================
* Figures
* ==============================================================================
* Each cycle is read 2 ns before track ends. The boost is the switch's
* gate-source voltage there.

let drop_wave  = v(in_sweep) - v(out_sweep)
let boost_wave = v(xsweep.gate) - v(in_sweep)
let error_wave = v(out_settle) - v(settle)
let ron = vector(steps)
let boost = vector(steps)
let index = 0
while index < steps
  let at = index*cycle + 5*50n - 2n
  set at = "$&at"
  let drop = -1
  let gate_source = -1
  meas tran drop find drop_wave at=$at
  meas tran gate_source find boost_wave at=$at
  if drop < 0 or gate_source < 0
    echo "boot_ron bench: nothing read at $at s"
    quit 1
  end
  let ron[index] = drop/sink
  let boost[index] = gate_source
  let index = index + 1
end
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let boost_max_v = vecmax(boost)
let boost_min_v = vecmin(boost)

let error = vector(2)
let index = 0
while index < 2
  let at = index*cycle + 5*50n - 2n
  set at = "$&at"
  let difference = 1
  meas tran difference find error_wave at=$at
  if difference = 1
    echo "boot_ron bench: no settling error read at $at s"
    quit 1
  end
  let error[index] = 1000*abs(difference)
  let index = index + 1
end
let settling_error_mv = vecmax(error)

echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_min_ohm = $&ron_min_ohm"
echo "boost_max_v = $&boost_max_v"
echo "boost_min_v = $&boost_min_v"
echo "settling_error_mv = $&settling_error_mv"
rusage time
.endc

.end
