* ---------------------------------------------------------------------------
* lubro.spice  LUBRO boost controller top level
* ---------------------------------------------------------------------------

.include bias_reference.spice
.include oscillator.spice
.include pwm_comparator.spice
.include error_amplifier.spice
.include feedback_divider.spice
.include gate_driver.spice
.include power_switch.spice

.subckt lubro vout vdrv sw vref en vss
* the fourth bias output is spare, the driver's timer runs from the rail
xbias   vout vss ibias_osc ibias_pwm ibias_ea ibias_spare bias_reference
xosc    vout vss ibias_osc ramp clk                      oscillator
xpwm    vout vss ibias_pwm ramp vc set                   pwm_comparator
xamp    vout vss ibias_ea vref fb en vc                  error_amplifier
xdiv    vout fb vss                                      feedback_divider
xdrv    vout vdrv vss set clk en gate                    gate_driver
xswitch sw gate vss                                      power_switch

* estimated routing between blocks
cw_ibias_osc ibias_osc vss 10f
cw_ibias_pwm ibias_pwm vss 10f
cw_ibias_ea  ibias_ea  vss 10f
cw_ramp      ramp      vss 15f
cw_clk       clk       vss 15f
cw_vc        vc        vss 10f
cw_set       set       vss 10f
cw_fb        fb        vss 10f
cw_gate      gate      vss 60f
.ends lubro
