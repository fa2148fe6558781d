Oscillator bench: frequency, reset pulse, delay and current with real loads
* ---------------------------------------------------------------------------
* oscillator.sp  oscillator frequency with its real loads
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice
.include ../cells/oscillator.spice
.include ../cells/pwm_comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/power_switch.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

* The rail rises in 1 us so that the run starts from the all-off state. The
* operating point of the running circuit is not found reliably at slow_cold.
vsupply    supply         0    pwl(0 0 1u {vdd})
rsupply    supply         vdd  2

* ---------------------------------------------------------------------------
* Reference and oscillator
* ---------------------------------------------------------------------------

* the error amplifier output of the reference sinks straight from vdd
xbias      vdd 0 ibias_osc ibias_pwm vdd ibias_spare bias_reference

* zero-volt sources sense the oscillator's supply and bias currents
vosc_vdd   vdd            osc_vdd   0
vosc_bias  osc_bias       ibias_osc 0
xosc       osc_vdd 0 osc_bias ramp clk              oscillator

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

vcontrol   control_source 0    1.3
rcontrol   control_source vc   10k
xpwm       vdd 0 ibias_pwm ramp vc set              pwm_comparator

venable    enable_source  0    {vdd}
renable    enable_source  en   1k
xdrv       vdd vdd 0 set clk en gate                gate_driver

xswitch    sw gate 0                                power_switch
rswitch    vdd            sw   1k

* routing as in the top cell
cw_ramp    ramp           0    15f
cw_clk     clk            0    15f
cw_vc      vc             0    10f
cw_set     set            0    10f
cw_gate    gate           0    60f

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save v(vdd) v(clk) v(ramp) v(xosc.threshold) i(vosc_vdd) i(vosc_bias)

* Five cycles from 4 us, once the reference has settled. They give the
* frequency of fourteen cycles within 0.03% at tt, slow_cold and fast_hot.
* The run pauses at every clk crossing of half the rail and ends with the
* sixth pulse after 4 us, so its length is a count of cycles. 12 us only
* bounds a run whose clock never starts.
stop when time > 4u
tran 2n 12u
let half = v(vdd)[length(time)-1]/2
let rises = 0
let running = 1
while running
  delete all
  stop when v(clk) < $&half
  resume
  delete all
  if rises < 6
    stop when v(clk) > $&half
    resume
    let rises = rises + 1
  else
    let running = 0
  end
  if time[length(time)-1] > 11.99u
    let running = 0
  end
end

meas tran rail avg v(vdd) from=4u
let level = rail/2
meas tran first_edge when v(clk)=$&level rise=1 td=4u
meas tran last_edge when v(clk)=$&level rise=6 td=4u
let frequency_mhz = 5/(last_edge - first_edge)/1e6

* pulse, delay and threshold kick of the third cycle
meas tran previous_edge when v(clk)=$&level rise=2 td=4u
let crossing = 0
meas tran pulse_start when v(clk)=$&level rise=3 td=4u
meas tran pulse_end when v(clk)=$&level fall=1 from=$&pulse_start
let pulse_ns = (pulse_end - pulse_start)*1e9
meas tran crossing when v(ramp)=v(xosc.threshold) rise=1 td=$&previous_edge
meas tran threshold_high max v(xosc.threshold) from=$&previous_edge to=$&pulse_start
meas tran threshold_low min v(xosc.threshold) from=$&previous_edge to=$&pulse_start
let kick_mv = (threshold_high - threshold_low)*1e3

* cell current less the bias line that the reference sinks
meas tran supply avg i(vosc_vdd) from=$&first_edge to=$&last_edge
meas tran bias avg i(vosc_bias) from=$&first_edge to=$&last_edge
let current_ua = (supply - bias)*1e6

meas tran ramp_peak_v max v(ramp) from=$&first_edge to=$&last_edge
print frequency_mhz pulse_ns kick_mv current_ua

* Far outside its range (V_H halved at fast_hot) the comparator trips before
* the ramp reaches the threshold, and then no delay is printed.
let crossing_found = crossing
if crossing_found > 0
  let delay_ns = (pulse_start - crossing)*1e9
  print delay_ns
else
  echo "delay: the ramp never crossed the threshold before the clock edge"
end
.endc

.end
