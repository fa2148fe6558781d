Driver bench for the model: PWM delay, level shift, blanking, gate delays and gate charge
* ---------------------------------------------------------------------------
* driver.sp  PWM path parameters on a 1.8 V rail
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rail=1.8

* ---------------------------------------------------------------------------
* Supply and bias
* ---------------------------------------------------------------------------

* The driver rail has its own 0 V meter, so that the gate charge is seen alone.
vsupply   vdd       0         {rail}
vmeter_t  vdd       vdrv      0

xbias     vdd 0 ibias_osc ibias_pwm ibias_ea ibias_spare bias_reference
* outputs of the absent blocks
vspare_o  vdd       ibias_osc 0
vspare_e  vdd       ibias_ea  0

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------

xpwm      vdd 0 ibias_pwm ramp vc set                     pwm_comparator
xdrv      vdd vdrv 0 set clk en gate                      gate_driver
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
vclk      clk_in    0  pulse(0 {rail} 480n 5n 5n 10n 500n)
rclk      clk_in    clk   1k

* enable rises at 1 us
ven       en_in     0  pwl(0 0 995n 0 1005n {rail})
ren       en_in     en    1k

* VC below the ramp floor, then mid range, then 0.2 V lower
vvc       vc_in     0  pwl(0 0.3 5.99u 0.3 6.01u 1.28 10.99u 1.28 11.01u 1.08)
rvc       vc_in     vc    10k

* ---------------------------------------------------------------------------
* Run and measures
* ---------------------------------------------------------------------------

.save v(ramp) v(set) v(gate) v(clk) v(vc) v(xpwm.shift) v(xdrv.armed) i(vmeter_t)
.tran 0.2n 13.6u

* blanking after the clock pulse, VC below the ramp floor
.meas tran clk_end  when v(clk)='rail/2' fall=1 td=4.9u
.meas tran armed    when v(xdrv.armed)='rail/2' rise=1 td=4.9u
.meas tran blanking_ns param='(armed-clk_end)/1n'

* mid-range VC, cycle ending at 10.48 us
.meas tran vc_mid   find v(vc) at=10.2u
.meas tran level    find v(xpwm.shift) at=10.2u
.meas tran level_shift_v param='vc_mid-level'
.meas tran level_shift_vc_v param='vc_mid'
.meas tran cross    when v(ramp)=v(xpwm.shift) rise=1 td=10.0u
.meas tran set_on   when v(set)='rail/2' rise=1 td=10.0u
.meas tran pwm_delay_ns param='(set_on-cross)/1n'
.meas tran gate_on  when v(gate)='rail/2' rise=1 td=10.0u
.meas tran gate_on_delay_ns param='(gate_on-set_on)/1n'
.meas tran clk_on   when v(clk)='rail/2' rise=1 td=10.0u
.meas tran gate_off when v(gate)='rail/2' fall=1 td=10.0u
.meas tran gate_off_delay_ns param='(gate_off-clk_on)/1n'

* The follower's body effect gives the shifted level less than unit gain
* from VC, which scales the modulator gain of the loop.
.meas tran vc_low    find v(vc) at=13.2u
.meas tran level_low find v(xpwm.shift) at=13.2u
.meas tran level_shift_gain param='(level-level_low)/(vc_mid-vc_low)'

* charge drawn from the driver rail over that cycle
.meas tran drive_current avg i(vmeter_t) from=10u to=10.5u
.meas tran gate_charge_pc param='drive_current*500n/1p'

.end
