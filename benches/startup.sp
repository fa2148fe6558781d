Start-up bench: first full-swing clock edge after a 5 us rail ramp
* ---------------------------------------------------------------------------
* startup.sp  reference and oscillator start from a rising rail
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice
.include ../cells/oscillator.spice
.include ../cells/pwm_comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/power_switch.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

vsupply    supply         0    pwl(0 0 5u {vdd})
rsupply    supply         vdd  2

* ---------------------------------------------------------------------------
* Reference and oscillator
* ---------------------------------------------------------------------------

* the error amplifier output of the reference sinks straight from vdd
xbias      vdd 0 ibias_osc ibias_pwm vdd ibias_spare bias_reference
xosc       vdd 0 ibias_osc ramp clk                 oscillator

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------

vcontrol   control_source 0    1.3
rcontrol   control_source vc   10k
xpwm       vdd 0 ibias_pwm ramp vc set              pwm_comparator

* enable follows the rail
venable    enable_source  0    pwl(0 0 5u {vdd})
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
save v(vdd) v(clk)
tran 2n 30u

* first rise through 90% of the rail once the ramp has ended
meas tran rail find v(vdd) at=30u
let high = 0.9*rail
let low = 0.1*rail
meas tran edge when v(clk)=$&high rise=1 td=5u

* A clock that drifts up with a dead reference is not an edge. The rise from
* 10% must lie within the 100 ns before the 90% point, and a failed search
* leaves the figure undefined.
let search = edge - 100n
meas tran edge_start when v(clk)=$&low rise=1 from=$&search
let rise_ns = (edge - edge_start)*1e9
let edge_time_us = edge*1e6
print rise_ns edge_time_us
.endc

.end
