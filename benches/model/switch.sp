Switch bench for the model: on resistance and off-state drain capacitance
* ---------------------------------------------------------------------------
* switch.sp  power switch parameters
* ---------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.param rail=1.8

* ---------------------------------------------------------------------------
* Switch on
* ---------------------------------------------------------------------------

vgate_on  gate_on   0  {rail}
idrain    0  drain_on  20m
xon       drain_on  gate_on  0  power_switch

* ---------------------------------------------------------------------------
* Switch off
* ---------------------------------------------------------------------------

vdrain    drain_off 0  dc 1.0 ac 1
xoff      drain_off 0  0  power_switch

* ---------------------------------------------------------------------------
* Measurement
* ---------------------------------------------------------------------------

.control
save v(drain_on) i(vdrain)
op
let switch_ohms = v(drain_on)/20m
print switch_ohms

* the source current flows out of the drain, so the admittance is its negative
ac lin 1 1meg 1meg
let admittance = -i(vdrain)
let switch_capacitance_pf = imag(admittance)/(2*pi*1e6)/1p
print switch_capacitance_pf
.endc

.end
