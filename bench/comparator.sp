comparator thresholds, decision time and supply current
* ------------------------------------------------------------------------------
* comparator.sp            both comparators on one ladder
* ------------------------------------------------------------------------------

.options reltol=1e-4
* The trip points are read to 0.1 mV, finer than the default tolerance holds.

.param vcm    = 0.55
.param span   = 0.2
.param period = 50n

* ==============================================================================
* Supplies and references
* ==============================================================================
* The comparators have a supply of their own so that their current is not
* mixed with that of the strobe buffer and the output loads.

Vcmp    vddc    0  {vdd}
Vdig    vddd    0  {vdd}
Vrefp   vrefp   0  0.80
Vrefn   vrefn   0  0.30

Xladder vrefp vrefn 0 tapp tapn ref_ladder

* ==============================================================================
* Differential input
* ==============================================================================
* The first pass ramps 16 mV a strobe across both thresholds. The control
* section then rewrites the ramp.

Vdiff   diff    0  pwl(0 {-span} {25*period} {span})
Bsrcp   srcp    0  v = {vcm} + 0.5*v(diff)
Bsrcn   srcn    0  v = {vcm} - 0.5*v(diff)
Rsrcp   srcp    inp  1k
Rsrcn   srcn    inn  1k

* ==============================================================================
* Strobe
* ==============================================================================

Vclock  clock   0  pulse(0 {vdd} 24.5n 1n 1n 24n {period})
Rclock  clock   clock_in  1k
Xbuffer strobe  clock_in  vddd 0 sg13g2_buf_2

* ==============================================================================
* Comparators
* ==============================================================================

Xhigh   vddc 0 inp inn tapp tapn strobe outp_high outn_high comparator
Xlow    vddc 0 inp inn tapn tapp strobe outp_low  outn_low  comparator

* next stage inputs
Xload1  load1 outp_high vddd 0 sg13g2_inv_1
Xload2  load2 outn_high vddd 0 sg13g2_inv_1
Xload3  load3 outp_low  vddd 0 sg13g2_inv_1
Xload4  load4 outn_low  vddd 0 sg13g2_inv_1

.control
save v(vddc) v(diff) v(strobe) v(outp_high) v(outp_low) i(vcmp)
set period = 50e-9
set coarse = 16e-3
set lead   = 300e-9

* ==============================================================================
* Coarse pass
* ==============================================================================

tran 5n 1.27u
meas tran supply_volts find v(vddc) at=1n
let half = supply_volts/2
set half = "$&half"

let t_low  = -1
let t_high = -1
meas tran t_low  when v(outp_low)=$half  rise=1 td=60n
meas tran t_high when v(outp_high)=$half rise=1 td=60n
if t_low < 0 or t_high < 0
  echo "comparator bench: no trip point in the coarse ramp"
  quit 1
end
meas tran d_low  find v(diff) at=t_low
meas tran d_high find v(diff) at=t_high

* ==============================================================================
* Window passes
* ==============================================================================
* A trip lies within one step of the previous pass below the input that first
* showed it. Each pass ramps a window four of its own steps wider than that
* span on either side, 1 mV a strobe and then 0.1 mV a strobe, the high window
* straight after the low one. Six strobes at the window's start come first,
* because the ladder taps take a few strobes to reach the steady ripple that
* the strobes pump into them.

set previous = $coarse
foreach step 1e-3 0.1e-3
  let guess_low  = d_low  - $previous/2
  let guess_high = d_high - $previous/2
  let reach  = $previous/2 + 4*$step
  let count  = floor(2*reach/$step + 0.5)
  let window = count*$period
  set window = "$&window"
  let ramp = vector(10)
  let ramp[0] = 0
  let ramp[1] = guess_low - reach
  let ramp[2] = $lead
  let ramp[3] = guess_low - reach
  let ramp[4] = $lead + window
  let ramp[5] = guess_low + reach
  let ramp[6] = $lead + window + 10n
  let ramp[7] = guess_high - reach
  let ramp[8] = $lead + 2*window + 10n
  let ramp[9] = guess_high + reach
  let start_high = $lead + window
  set start_high = "$&start_high"
  let stop = $lead + 2*window + 30n
  set stop = "$&stop"
  alter @vdiff[pwl] = ramp
  tran 5n $stop

  let t_low  = -1
  let t_high = -1
  meas tran t_low  when v(outp_low)=$half  rise=1 td=60n
  meas tran t_high when v(outp_high)=$half rise=1 td=$start_high
  if t_low < 0 or t_high < 0
    echo "comparator bench: no trip point in the $step V window"
    quit 1
  end
  meas tran d_low  find v(diff) at=t_low
  meas tran d_high find v(diff) at=t_high
  set previous = $step
end

let supply_end = $lead + 10*$period
set supply_end = "$&supply_end"
meas tran supply_current avg i(vcmp) from=$lead to=$supply_end
let trip_low  = d_low  - $previous/2
let trip_high = d_high - $previous/2
let error_high_mv = 1000*(trip_high - 0.125)
let error_low_mv  = 1000*(trip_low + 0.125)
let error_sum_mv  = abs(error_high_mv) + abs(error_low_mv)
* the last decision's middle code widens by the signed difference
let spread_mv     = abs(error_high_mv - error_low_mv)
let threshold_error_mv = max(abs(error_high_mv), abs(error_low_mv))
* supply current per comparator
let supply_ua = -1e6*supply_current/2
set error_high_mv      = "$&error_high_mv"
set error_low_mv       = "$&error_low_mv"
set error_sum_mv       = "$&error_sum_mv"
set spread_mv          = "$&spread_mv"
set threshold_error_mv = "$&threshold_error_mv"
set supply_ua          = "$&supply_ua"

* ==============================================================================
* Decision time at 1 mV overdrive
* ==============================================================================
* Each timed strobe follows one that took the opposite decision 50 mV away,
* so the SR latch has to flip. The first level is held for the lead-in.

let levels = vector(8)
let levels[0] = trip_high - 50m
let levels[1] = trip_high + 1m
let levels[2] = trip_high + 50m
let levels[3] = trip_high - 1m
let levels[4] = trip_low  - 50m
let levels[5] = trip_low  + 1m
let levels[6] = trip_low  + 50m
let levels[7] = trip_low  - 1m
let steps = vector(32)
let index = 0
while index < 8
  let steps[4*index]     = $lead + (index - 1)*$period + 41n
  let steps[4*index + 1] = levels[index]
  let steps[4*index + 2] = $lead + index*$period + 40n
  let steps[4*index + 3] = levels[index]
  let index = index + 1
end
let steps[0] = 0
alter @vdiff[pwl] = steps
let rise_high = $lead + 60n
let fall_high = $lead + 110n
let rise_low  = $lead + 260n
let fall_low  = $lead + 310n
let stop      = $lead + 400n
set rise_high = "$&rise_high"
set fall_high = "$&fall_high"
set rise_low  = "$&rise_low"
set fall_low  = "$&fall_low"
set stop      = "$&stop"
tran 0.05n $stop 0 0.2n

* strobes 8, 10, 12 and 14 take the 1 mV decisions
let delay_rise_high = -1
let delay_fall_high = -1
let delay_rise_low  = -1
let delay_fall_low  = -1
meas tran delay_rise_high trig v(strobe) val=$half rise=8  targ v(outp_high) val=$half rise=1 td=$rise_high
meas tran delay_fall_high trig v(strobe) val=$half rise=10 targ v(outp_high) val=$half fall=1 td=$fall_high
meas tran delay_rise_low  trig v(strobe) val=$half rise=12 targ v(outp_low)  val=$half rise=1 td=$rise_low
meas tran delay_fall_low  trig v(strobe) val=$half rise=14 targ v(outp_low)  val=$half fall=1 td=$fall_low
if delay_rise_high < 0 or delay_fall_high < 0 or delay_rise_low < 0 or delay_fall_low < 0
  echo "comparator bench: a 1 mV decision was not taken"
  quit 1
end
let decision_ns = 1e9*max(max(delay_rise_high, delay_fall_high), max(delay_rise_low, delay_fall_low))

* ==============================================================================
* Figures
* ==============================================================================

echo "error_high_mv = $error_high_mv"
echo "error_low_mv = $error_low_mv"
echo "error_sum_mv = $error_sum_mv"
echo "spread_mv = $spread_mv"
echo "threshold_error_mv = $threshold_error_mv"
echo "decision_ns = $&decision_ns"
echo "supply_ua = $supply_ua"
.endc

.end
