PWM comparator delay into the gate driver
* ---------------------------------------------------------------------------
* pwm.sp  PWM comparator delay with the gate driver as its load
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice
.include ../cells/pwm_comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/power_switch.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

vsupply   vdd       0         {vdd}

xbias     vdd 0 ibias_osc ibias_pwm ibias_ea ibias_spare bias_reference
* outputs of the absent blocks
vspare_o  vdd       ibias_osc 0
vspare_e  vdd       ibias_ea  0

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------

xpwm      vdd 0 ibias_pwm ramp vc set                     pwm_comparator
xdrv      vdd vdd 0 set clk en gate                       gate_driver
xswitch   drain gate 0                                    power_switch
rdrain    vdd drain 300

* routing as in the top cell
cw_set    set   0  10f
cw_gate   gate  0  60f
cw_ramp   ramp  0  15f
cw_clk    clk   0  15f

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* ramp and clock with a 500 ns period, the clock pulse on the ramp reset
vramp     ramp_in   0  pulse(0 0.6 0 480n 10n 0 500n)
rramp     ramp_in   ramp  1k
vclk      clk_in    0  pulse(0 {vdd} 480n 5n 5n 10n 500n)
rclk      clk_in    clk   1k

* enable rises at 1 us
ven       en_in     0  pwl(0 0 995n 0 1005n {vdd})
ren       en_in     en    1k

* mid-range VC from the amplifier output impedance
vvc       vc_in     0  1.28
rvc       vc_in     vc    10k

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.save v(ramp) v(set) v(xpwm.shift)
.tran 0.2n 5.6u

* cycle from 5.0 us, once the reference and the level shift have settled
.meas tran cross    when v(ramp)=v(xpwm.shift) rise=1 td=5.0u
.meas tran set_on   when v(set)='vdd/2' rise=1 td=5.0u
.meas tran delay_ns param='(set_on-cross)/1n'

.end
