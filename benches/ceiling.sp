Highest duty with the oscillator's own clock
* ---------------------------------------------------------------------------
* ceiling.sp  highest duty with the real clock, VC below the ramp floor
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice
.include ../cells/oscillator.spice
.include ../cells/pwm_comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/power_switch.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

* The rail rises in 1 us so that the run starts from the all-off state, as
* in the oscillator bench.
vsupply    supply         0    pwl(0 0 1u {vdd})
rsupply    supply         vdd  2

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

* the error amplifier output of the reference sinks straight from vdd
xbias      vdd 0 ibias_osc ibias_pwm vdd ibias_spare bias_reference
xosc       vdd 0 ibias_osc ramp clk                 oscillator

* VC below the ramp floor, so the latch sets as soon as the blanking ends
vcontrol   control_source 0    0.3
rcontrol   control_source vc   10k
xpwm       vdd 0 ibias_pwm ramp vc set              pwm_comparator

venable    enable_source  0    pwl(0 0 3u 0 3.01u {vdd})
renable    enable_source  en   1k
xdrv       vdd vdd 0 set clk en gate                gate_driver

xswitch    sw gate 0                                power_switch
rswitch    vdd            sw   300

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
save v(vdd) v(clk) v(gate) v(xdrv.armed)
tran 0.1n 6.7u

* one cycle from 5 us, once the reference has settled
meas tran rail avg v(vdd) from=4u to=5u
let half = rail/2
meas tran first_edge when v(clk)=$&half rise=1 td=5u
meas tran second_edge when v(clk)=$&half rise=2 td=5u
meas tran pulse_end when v(clk)=$&half fall=1 td=$&first_edge
meas tran armed when v(xdrv.armed)=$&half rise=1 td=$&first_edge
meas tran gate_on when v(gate)=$&half rise=1 td=$&first_edge
meas tran gate_off when v(gate)=$&half fall=1 td=$&gate_on
let period_ns = (second_edge - first_edge)*1e9
let pulse_ns = (pulse_end - first_edge)*1e9
let blanking_ns = (armed - pulse_end)*1e9
let duty_max = (gate_off - gate_on)/(second_edge - first_edge)
print period_ns pulse_ns blanking_ns duty_max
.endc

.end
