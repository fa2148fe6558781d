Oscillator bench for the model: frequency, ramp slope and clock pulse with real loads
* ---------------------------------------------------------------------------
* oscillator.sp  oscillator parameters on a 1.8 V rail
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rail=1.8

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------

* The rail rises in 1 us so that the run starts from the all-off state.
vsupply    supply         0    pwl(0 0 1u {rail})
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

venable    enable_source  0    {rail}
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
save v(vdd) v(clk) v(ramp)
tran 1n 15u

* frequency over 14 cycles once the reference has settled
meas tran rail avg v(vdd) from=4u to=15u
let level = rail/2
meas tran first_edge when v(clk)=$&level rise=1 td=4u
meas tran last_edge when v(clk)=$&level rise=15 td=4u
let frequency_mhz = 14/(last_edge - first_edge)/1e6

* the eighth pulse of the window
meas tran pulse_start when v(clk)=$&level rise=8 td=4u
meas tran pulse_end when v(clk)=$&level fall=1 from=$&pulse_start
let clock_pulse_ns = (pulse_end - pulse_start)*1e9

* ramp slope on the rise that follows that pulse, between 20% and 70% of
* its peak, so that a ramp of any height is measured on its straight part
meas tran ramp_peak max v(ramp) from=$&first_edge to=$&last_edge
let slope_low = 0.2*ramp_peak
let slope_high = 0.7*ramp_peak
meas tran ramp_low when v(ramp)=$&slope_low rise=1 td=$&pulse_end
meas tran ramp_high when v(ramp)=$&slope_high rise=1 td=$&pulse_end
let ramp_slope_v_per_us = (slope_high - slope_low)/(ramp_high - ramp_low)/1e6

print frequency_mhz ramp_slope_v_per_us clock_pulse_ns
.endc

.end
