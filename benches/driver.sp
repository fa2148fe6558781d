PWM comparator, gate driver and power switch
* ---------------------------------------------------------------------------
* driver.sp  PWM path from ramp and VC to the switch gate
* ---------------------------------------------------------------------------

.include ../cells/bias_reference.spice
.include ../cells/pwm_comparator.spice
.include ../cells/gate_driver.spice
.include ../cells/power_switch.spice

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* Each block takes the rail through its own 0 V meter, and so does each bias
* input, so that the block current can be given without its bias leg.
vsupply   vdd       0         {vdd}
vmeter_p  vdd       vdd_pwm   0
vmeter_d  vdd       vdd_drv   0
vmeter_t  vdd       vdrv      0

xbias     vdd 0 ibias_osc bias_pwm ibias_ea ibias_spare bias_reference
vbias_p   ibias_pwm bias_pwm  0
* outputs of the absent blocks
vspare_o  vdd       ibias_osc 0
vspare_e  vdd       ibias_ea  0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xpwm      vdd_pwm 0 ibias_pwm ramp vc set                 pwm_comparator
xdrv      vdd_drv vdrv 0 set clk en gate                  gate_driver
xswitch   drain gate 0                                    power_switch
rdrain    vdd drain 300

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

* VC below the ramp floor, then mid range, then above the zero-duty level
vvc       vc_in     0  pwl(0 0.3 5.99u 0.3 6.01u 1.28 10.99u 1.28 11.01u 1.75)
rvc       vc_in     vc    10k

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.save v(ramp) v(set) v(gate) v(clk) v(vc) v(xpwm.shift) v(xdrv.armed)
+ i(vmeter_p) i(vmeter_d) i(vmeter_t) i(vbias_p)
.tran 0.2n 14u

* enable low holds the switch off
.meas tran gate_en_low_v max v(gate) from=0 to=0.99u

* highest duty, VC below the ramp floor, cycle ending at 5.48 us
.meas tran on_max   when v(gate)='vdd/2' rise=1 td=4.98u
.meas tran off_max  when v(gate)='vdd/2' fall=1 td=5.0u
.meas tran duty_max param='(off_max-on_max)/500n'

* blanking after the clock pulse
.meas tran clk_end  when v(clk)='vdd/2' fall=1 td=4.9u
.meas tran armed    when v(xdrv.armed)='vdd/2' rise=1 td=4.9u
.meas tran blank_ns param='(armed-clk_end)/1n'

* mid-range VC, cycle ending at 10.48 us
.meas tran vc_mid   find v(vc) at=10.2u
.meas tran level    find v(xpwm.shift) at=10.2u
.meas tran shift_v  param='vc_mid-level'
.meas tran cross    when v(ramp)=v(xpwm.shift) rise=1 td=10.0u
.meas tran set_on   when v(set)='vdd/2' rise=1 td=10.0u
.meas tran delay_ns param='(set_on-cross)/1n'
.meas tran gate_on  when v(gate)='vdd/2' rise=1 td=10.0u
.meas tran gate_off when v(gate)='vdd/2' fall=1 td=10.0u
.meas tran duty_mid param='(gate_off-gate_on)/500n'
.meas tran set_to_gate_ns param='(gate_on-set_on)/1n'
.meas tran clk_on   when v(clk)='vdd/2' rise=1 td=10.0u
.meas tran clk_to_off_ns param='(gate_off-clk_on)/1n'
.meas tran gate_rise trig v(gate) val='0.1*vdd' rise=1 td=10.0u targ v(gate) val='0.9*vdd' rise=1 td=10.0u
.meas tran gate_fall trig v(gate) val='0.9*vdd' fall=1 td=10.0u targ v(gate) val='0.1*vdd' fall=1 td=10.0u
.meas tran gate_rise_ns param='gate_rise/1n'
.meas tran gate_fall_ns param='gate_fall/1n'
.meas tran set_off  when v(set)='vdd/2' fall=1 td=10.4u
.meas tran set_release_ns param='(set_off-clk_on)/1n'

* block currents without the bias legs, mid cycle and at zero duty
.meas tran ip_mid   avg i(vmeter_p) from=10u to=10.5u
.meas tran ibp_mid  avg i(vbias_p)  from=10u to=10.5u
.meas tran ipwm_ua  param='(ip_mid-ibp_mid)/1u'
.meas tran ip_zero  avg i(vmeter_p) from=12u to=14u
.meas tran ibp_zero avg i(vbias_p)  from=12u to=14u
.meas tran ipwm_zero_ua param='(ip_zero-ibp_zero)/1u'
.meas tran id_zero  avg i(vmeter_d) from=12u to=14u
.meas tran idrv_ua  param='id_zero/1u'
.meas tran ibias_pwm_ua param='ibp_zero/1u'
.meas tran it_mid   avg i(vmeter_t) from=10u to=10.5u
.meas tran ivdrv_ua param='it_mid/1u'
.meas tran gate_zero_v max v(gate) from=11.5u to=14u

.end
