* The cells of bench oscillator
* bias_reference, extracted by Magic
.subckt bias_reference vdd vss ibias_osc ibias_pwm ibias_ea ibias_drv
.ends
* oscillator, extracted by Magic
.subckt oscillator vdd vss ibias ramp clk
.ends
* pwm_comparator, extracted by Magic
.subckt pwm_comparator vdd vss ibias ramp vc set
.ends
* gate_driver, schematic
.subckt gate_driver vdd vdrv vss ibias set clk en gate
.ends
